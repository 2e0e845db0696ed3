import concurrent.futures
import csv
import functools
import json
import math
import os
import shlex
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from .. import SizingError, sizing as sizing_module
from . import devices, model, render, wiring as wiring_module
from ..spice import MODELS, SimulationError, corners as read_corners, figures

LIMITS = "signoff/pulsegen.limits.toml"
CONFIG = "signoff/pulsegen.toml"
TABLES = "data/characterisation"
WIRING = "data/wiring.json"
SET_FOLDER = "tests/cases/validation"
MISSES = "tests/cases/validation/misses.toml"
OUT = "build/validate"
RECORD = "data/model_error.json"
LAYOUT_SCRIPT = "layout/pulsegen.tcl"
MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"
CELL = "pulsegen"

# sizings of the set that live outside its folder
BUILT = {"default": "build/pulsegen/sizing.json", "hand": "data/pulsegen-hand.json"}
CORNERS = ("tt_27_1v20", "ss_m40_1v08", "ss_85_1v08", "ff_m40_1v32", "ff_85_1v32")
VCTRL = (0.0, 1.2)
LIMIT_PCT = 25.0

# stimulus of the pulse bench
EDGE_START = 200e-12
EDGE_TIME = 50e-12

# transient window
STEP = 1e-12
MARGIN_TIME = 2e-9
WINDOW_GRID = 1e-10
EXTENSIONS = 3

SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")

NODE_COLUMNS = ["sizing", "corner", "vctrl_v", "node", "edge", "model_t50_ps", "sim_t50_ps", "t50_diff_ps",
                "model_slew_ps", "sim_slew_ps", "slew_diff_ps"]
FIGURE_COLUMNS = ["sizing", "corner", "vctrl_v", "model_fwhm_ps", "sim_fwhm_ps", "fwhm_error_pct",
                  "model_peak_mv", "sim_peak_mv", "peak_error_pct", "window_ns"]


class ValidationError(RuntimeError):
    pass


# the set

def validation_set(folder=SET_FOLDER, built=None):
    """Name and path of every sizing of the set: the JSON files of the folder and the built ones."""
    folder = Path(folder)
    built = BUILT if built is None else built
    found = {path.stem: path for path in sorted(folder.glob("*.json"))}
    if not found:
        raise ValidationError(f"{folder}: no sizing")
    clash = sorted(found.keys() & built.keys())
    if clash:
        raise ValidationError(f"{folder}: {', '.join(clash)} is also the name of a built sizing")
    return {**{name: Path(path) for name, path in built.items()}, **found}


def choose(table, names, what):
    if not names:
        return list(table)
    unknown = [name for name in names if name not in table]
    if unknown:
        raise ValidationError(f"{what} {', '.join(unknown)} is not in the validation set")
    return list(dict.fromkeys(names))


def probes(sizing):
    """Node and edge of each measured crossing, in the order of the model's trace."""
    stages = sizing["delay"]["stages"]
    rows = [(f"d{index}", "fall" if index % 2 else "rise") for index in range(1, stages + 1)]
    rows += [("nd", "fall"), ("nd", "rise")]
    count = len(sizing["buffer"])
    for index in range(1, count + 1):
        node = "g" if index == count else f"b{index}"
        lead, trail = ("rise", "fall") if index % 2 else ("fall", "rise")
        rows += [(node, lead), (node, trail)]
    return rows


# model side

def device_corner(table, name, tables=TABLES):
    return devices.load({name: table[name]}, tables)[name]


def predict(sizing, corner, vctrl, wiring):
    result = model.trace(sizing, corner, vctrl, wiring_module.estimate(wiring, sizing))
    order = [(edge["node"], edge["edge"]) for edge in result["edges"]]
    if order != probes(sizing):
        raise ValidationError(f"model.trace gave the edges {order}, not {probes(sizing)}")
    for key in ("fwhm", "peak"):
        if not math.isfinite(result[key]):
            raise ValidationError(f"model.trace gave a non-finite {key}")
    return result


def window(predictions):
    """Transient stop time: twice the latest predicted half-peak fall at out, plus 2 ns."""
    latest = max(prediction["out"]["fall"] for prediction in predictions)
    if not math.isfinite(latest) or latest <= 0:
        raise ValidationError(f"predicted out fall of {latest} s gives no window")
    stop = EDGE_START + EDGE_TIME / 2 + 2 * latest + MARGIN_TIME
    return math.ceil(stop / WINDOW_GRID - 1e-9) * WINDOW_GRID


# ngspice deck

def names_of(sizing):
    names = ["in_t50", "out_peak", "out_rise", "out_fall"]
    for node, edge in probes(sizing):
        names += [f"{node}_{edge}_t50", f"{node}_{edge}_slew"]
    return names + [f"{node}_end" for node in final_levels(sizing)]


def deck(title, netlist, sizing, corner, vctrl, stop):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ValidationError("PDK_ROOT is not set")
    vdd = float(corner["vdd"])
    low, half, high = (f"{fraction * vdd:.6g}" for fraction in (0.2, 0.5, 0.8))
    stop_ps = f"{stop * 1e12:.0f}p"

    measures, echoes = [f"meas tran m_in when v(in)={half} rise=1"], ['echo "in_t50 = $&m_in"']
    # the slew is twice the time between 50 % and the 20 % or 80 % level on the side of the rail that the node
    # leaves (leading edge) or goes to (trailing edge), because a runt pulse on a buffer node turns back before
    # its far level; a straight ramp gives the same as its 20 % to 80 % time
    seen = set()
    for node, edge in probes(sizing):
        probe = f"v(xdut.{node})"
        near = low if edge == "rise" else high
        far = high if edge == "rise" else low
        trailing = node in seen
        seen.add(node)
        label = f"{node}_{edge}"
        first, second = (half, far) if trailing else (near, half)
        measures += [f"meas tran m_{label} when {probe}={half} {edge}=1",
                     f"meas tran s_{label} trig {probe} val={first} {edge}=1 targ {probe} val={second} {edge}=1",
                     f"let d_{label} = 2 * s_{label}"]
        echoes += [f'echo "{label}_t50 = $&m_{label}"', f'echo "{label}_slew = $&d_{label}"']
    measures += [f"meas tran m_out_peak max v(out) from={EDGE_START * 1e12:.0f}p to={stop_ps}",
                 "let out_half = m_out_peak / 2",
                 "meas tran m_out_rise when v(out)=out_half rise=1",
                 "meas tran m_out_fall when v(out)=out_half fall=1"]
    echoes += ['echo "out_peak = $&m_out_peak"', 'echo "out_rise = $&m_out_rise"', 'echo "out_fall = $&m_out_fall"']
    for node in final_levels(sizing):
        measures.append(f"meas tran e_{node} find v(xdut.{node}) at={stop_ps}")
        echoes.append(f'echo "{node}_end = $&e_{node}"')

    lines = [
        f"{title}, {stop * 1e9:.1f} ns window",
        f".lib {Path(pdk) / MODELS} {corner['process']}",
        f".param vdd={vdd}",
        f".temp {corner['temp']}",
        ".option seed=1",
        f".include {Path(netlist).resolve()}",
        "",
        f"xdut in vctrl out vdd vss {CELL}",
        "rload out 0 50",
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        f"vcontrol vctrl 0 {vctrl}",
        # in stays high to the end, because the bench's fall of in at 5.25 ns would cut a wider pulse
        f"vin in 0 pwl(0 0 {EDGE_START * 1e12:.0f}p 0 {(EDGE_START + EDGE_TIME) * 1e12:.0f}p {{vdd}})",
        "",
        ".control",
        f"tran 1p {stop_ps} 0 {STEP * 1e12:.0f}p",
        *measures,
        *echoes,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_log(text, names, where):
    """Values of one run; a missing, repeated, unreadable or non-finite value fails with the deck's path."""
    try:
        return figures(text, names, where)
    except SimulationError as error:
        raise ValidationError(str(error)) from None


def measured(values, sizing, where):
    """Simulated edges and out figures, with times from in's 50 % crossing."""
    start = values["in_t50"]
    edges = []
    for node, edge in probes(sizing):
        slew = values[f"{node}_{edge}_slew"]
        if slew <= 0:
            raise ValidationError(f"{where}: {node} {edge} slew of {slew} s")
        edges.append({"node": node, "edge": edge, "t50": values[f"{node}_{edge}_t50"] - start, "slew": slew})
    out = {"rise": values["out_rise"] - start, "fall": values["out_fall"] - start}
    fwhm = out["fall"] - out["rise"]
    if values["out_peak"] <= 0 or fwhm <= 0:
        raise ValidationError(f"{where}: no pulse at out (peak {values['out_peak']} V, FWHM {fwhm} s)")
    return {"edges": edges, "out": out, "fwhm": fwhm, "peak": values["out_peak"]}


# runs

def spiceinit(root):
    return "\n".join([*SPICEINIT, f"setcs sourcepath = ( $sourcepath '{Path(root).resolve()}' )"]) + "\n"


def final_levels(sizing):
    """Whether each probed node ends high, after its last edge."""
    levels = {}
    for node, edge in probes(sizing):
        levels[node] = edge == "rise"
    return levels


def ran_past(text, sizing, vdd):
    """True when some node has not reached its final level, within 20 % of the rails, by the end of the window."""
    levels = final_levels(sizing)
    try:
        ends = figures(text, [f"{node}_end" for node in levels], "window")
    except SimulationError:
        return False
    return any(ends[f"{node}_end"] < 0.8 * vdd if high else ends[f"{node}_end"] > 0.2 * vdd
               for node, high in levels.items())


def simulate(job, root, simulator=("ngspice",)):
    """One run; a pulse that runs past the window is run again with the window doubled, a few times at most."""
    folder = Path(job["folder"])
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck_path = folder / "run.sp"
    log = folder / "run.log"
    (folder / ".spiceinit").write_text(spiceinit(root))
    started = time.monotonic()
    for attempt in range(EXTENSIONS + 1):
        stop = job["window"] * 2 ** attempt
        deck_path.write_text(job["deck"](stop))
        try:
            result = subprocess.run([*simulator, "-b", deck_path.name], cwd=folder, capture_output=True, text=True)
        except FileNotFoundError as error:
            raise ValidationError(f"{deck_path}: {simulator[0]} not found") from error
        text = result.stdout + result.stderr
        log.write_text(text)
        if result.returncode != 0:
            raise ValidationError(f"{deck_path}: {simulator[0]} exited {result.returncode}; see {log}")
        errors = [line.strip() for line in text.splitlines() if line.lstrip().lower().startswith("error")]
        if not errors:
            break
        if attempt == EXTENSIONS or not ran_past(text, job["sizing"], job["vdd"]):
            raise ValidationError(f"{deck_path}: {errors[0]}; see {log}")
    values = read_log(text, job["names"], deck_path)
    return {**measured(values, job["sizing"], deck_path), "window": stop}, time.monotonic() - started


def command(arguments, folder, log, environment=None):
    try:
        result = subprocess.run(arguments, capture_output=True, text=True, env=environment)
    except FileNotFoundError as error:
        raise ValidationError(f"{arguments[0]} not found") from error
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-10:])
        raise ValidationError(f"{folder}: {arguments[0]} exited {result.returncode}; see {log}\n{tail}")


def extraction_config(folder, gds, netlist, config=CONFIG):
    """A copy of the sign-off configuration's cell entry that points at this folder's layout and netlist."""
    try:
        original = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValidationError(f"{config}: {error}") from error
    cells = [cell for cell in original.get("cell", []) if cell.get("name") == CELL]
    if len(cells) != 1 or "include" not in original:
        raise ValidationError(f"{config}: expected an include and one [[cell]] named {CELL}")
    cell = {**cells[0], "layout": Path(gds).as_posix(), "schematic": Path(netlist).as_posix()}

    def value(item):
        if isinstance(item, bool):
            return "true" if item else "false"
        if isinstance(item, str):
            return json.dumps(item)
        raise ValidationError(f"{config}: cell key of type {type(item).__name__} cannot be copied")

    lines = [f"include = {value(original['include'])}", "", "[[cell]]"]
    lines += [f"{key} = {value(item)}" for key, item in cell.items()]
    path = Path(folder) / f"{CELL}.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def build(name, source, folder):
    """Netlist, layout and extracted netlist of one sizing, each step as the project's own build makes it."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ValidationError("PDK_ROOT is not set")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    started = time.monotonic()

    sizing_path = folder / "sizing.json"
    try:
        text = Path(source).read_text()
    except OSError as error:
        hint = " (make netlist builds it)" if name in BUILT else ""
        raise ValidationError(f"{source}: {error.strerror}{hint}") from error
    sizing_path.write_text(text)
    netlist = render.render(sizing_path, folder)

    gds = folder / f"{CELL}.gds"
    environment = {**os.environ, "SIZING": sizing_path.as_posix(), "GDS": gds.as_posix()}
    command(["magic", "-dnull", "-noconsole", "-rcfile", str(Path(pdk) / MAGICRC), LAYOUT_SCRIPT],
            folder, folder / "magic.log", environment)
    if not gds.is_file() or gds.stat().st_size == 0:
        raise ValidationError(f"{folder}: magic wrote no {gds}")

    config = extraction_config(folder, gds, netlist)
    command(["signoff", "extract", config.as_posix(), CELL, "-j", "1", "--out", (folder / "signoff").as_posix(),
             "--to", (folder / "extracted").as_posix()], folder, folder / "extract.log")
    extracted = folder / "extracted" / f"{CELL}.spice"
    if not extracted.is_file() or extracted.stat().st_size == 0:
        raise ValidationError(f"{folder}: signoff extract wrote no {extracted}")
    return extracted, time.monotonic() - started


def progress(done, total, label, elapsed):
    print(f"[{done:>{len(str(total))}}/{total}] {label} {elapsed:.1f} s", file=sys.stderr, flush=True)


def pool(tasks, workers, report=progress):
    """Runs (label, function, arguments) in a thread pool; the first failure cancels what has not started."""
    if workers < 1:
        raise ValidationError(f"worker count must be 1 or more, got {workers}")
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as executor:
        futures = {executor.submit(function, *arguments): index
                   for index, (_, function, arguments) in enumerate(tasks)}
        try:
            for done, future in enumerate(concurrent.futures.as_completed(futures), start=1):
                index = futures[future]
                results[index], elapsed = future.result()
                report(done, len(tasks), tasks[index][0], elapsed)
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return [results[index] for index in range(len(tasks))]


# comparison

def error_pct(predicted, simulated):
    """Signed error of the model in percent of the simulated value; negative where the model is low."""
    if not math.isfinite(simulated) or simulated <= 0:
        raise ValidationError(f"simulated value {simulated} cannot carry a relative error")
    return (predicted - simulated) / simulated * 100


def worst(errors):
    """The error of greatest magnitude and its key, from a mapping of key to signed error."""
    if not errors:
        raise ValidationError("no errors to pick from")
    key = max(errors, key=lambda item: (abs(errors[item]), str(item)))
    return errors[key], key


def compare(name, corner, vctrl, predicted, simulated):
    node_rows = []
    for model_edge, sim_edge in zip(predicted["edges"], simulated["edges"]):
        node_rows.append({
            "sizing": name, "corner": corner, "vctrl_v": vctrl, "node": sim_edge["node"], "edge": sim_edge["edge"],
            "model_t50_ps": model_edge["t50"] * 1e12, "sim_t50_ps": sim_edge["t50"] * 1e12,
            "t50_diff_ps": (model_edge["t50"] - sim_edge["t50"]) * 1e12,
            "model_slew_ps": model_edge["slew"] * 1e12, "sim_slew_ps": sim_edge["slew"] * 1e12,
            "slew_diff_ps": (model_edge["slew"] - sim_edge["slew"]) * 1e12})
    for edge in ("rise", "fall"):
        node_rows.append({
            "sizing": name, "corner": corner, "vctrl_v": vctrl, "node": "out", "edge": edge,
            "model_t50_ps": predicted["out"][edge] * 1e12, "sim_t50_ps": simulated["out"][edge] * 1e12,
            "t50_diff_ps": (predicted["out"][edge] - simulated["out"][edge]) * 1e12,
            "model_slew_ps": "", "sim_slew_ps": "", "slew_diff_ps": ""})
    figure_row = {
        "sizing": name, "corner": corner, "vctrl_v": vctrl,
        "model_fwhm_ps": predicted["fwhm"] * 1e12, "sim_fwhm_ps": simulated["fwhm"] * 1e12,
        "fwhm_error_pct": error_pct(predicted["fwhm"], simulated["fwhm"]),
        "model_peak_mv": predicted["peak"] * 1e3, "sim_peak_mv": simulated["peak"] * 1e3,
        "peak_error_pct": error_pct(predicted["peak"], simulated["peak"]), "window_ns": simulated["window"] * 1e9}
    return node_rows, figure_row


def summary(figure_rows):
    """Per sizing: the worst FWHM error at each vctrl setting and the worst peak error, with their corners."""
    result = {}
    for name in dict.fromkeys(row["sizing"] for row in figure_rows):
        rows = [row for row in figure_rows if row["sizing"] == name]
        entry = {}
        for vctrl in VCTRL:
            entry[vctrl] = worst({row["corner"]: row["fwhm_error_pct"] for row in rows if row["vctrl_v"] == vctrl})
        entry["fwhm"] = worst({(row["corner"], row["vctrl_v"]): row["fwhm_error_pct"] for row in rows})
        entry["peak"] = worst({(row["corner"], row["vctrl_v"]): row["peak_error_pct"] for row in rows})
        result[name] = entry
    return result


def corner_errors(figure_rows):
    """Worst FWHM error magnitude over the set at each corner."""
    result = {}
    for corner in dict.fromkeys(row["corner"] for row in figure_rows):
        value, _ = worst({(row["sizing"], row["vctrl_v"]): row["fwhm_error_pct"]
                          for row in figure_rows if row["corner"] == corner})
        result[corner] = abs(value)
    return result


def recorded_rows(figure_rows, names, listed):
    """The sizings whose error enters the record, and their rows: all but listed misses marked outside."""
    inside = [name for name in names if not listed.get(name, {}).get("outside")]
    return inside, [row for row in figure_rows if row["sizing"] in inside]


# listed misses

def read_misses(path):
    path = Path(path)
    try:
        document = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValidationError(f"{path}: {error}") from error
    unknown = set(document) - {"miss"}
    if unknown:
        raise ValidationError(f"{path}: unknown key {', '.join(sorted(unknown))}")
    misses = {}
    for index, entry in enumerate(document.get("miss", [])):
        where = f"{path}: miss {index + 1}"
        if not {"name", "fwhm_error_pct", "reason"} <= set(entry) <= {"name", "fwhm_error_pct", "reason", "outside"}:
            raise ValidationError(f"{where}: expected name, fwhm_error_pct, reason and perhaps outside, "
                                  f"got {sorted(entry)}")
        outside = entry.get("outside", False)
        if not isinstance(outside, bool):
            raise ValidationError(f"{where}: outside must be true or false, got {outside!r}")
        name, figure, reason = entry["name"], entry["fwhm_error_pct"], entry["reason"]
        if not isinstance(name, str) or not name:
            raise ValidationError(f"{where}: no name")
        if isinstance(figure, bool) or not isinstance(figure, (int, float)) or not math.isfinite(figure):
            raise ValidationError(f"{where}: fwhm_error_pct of {figure!r} is not the measured figure")
        if not isinstance(reason, str) or not reason.strip():
            raise ValidationError(f"{where}: no reason")
        if name in misses:
            raise ValidationError(f"{where}: {name} is listed twice")
        misses[name] = {"fwhm_error_pct": float(figure), "reason": reason.strip(), "outside": outside}
    return misses


def judge(worst_errors, misses, limit=LIMIT_PCT):
    """Sizings that fail, listed misses that still miss, and listed misses that now pass."""
    failed, missed, passing = [], [], []
    for name, error in worst_errors.items():
        # errors are taken from times in seconds, so an error of exactly the limit may carry a rounding tail
        over = abs(error) > limit + 1e-9
        if over and name in misses:
            missed.append(name)
        elif over:
            failed.append(name)
        elif name in misses:
            passing.append(name)
    return failed, missed, passing


# reports

def ps(value):
    return f"{value * 1e12:.0f}"


def percent(value):
    return f"{value:+.1f} %"


def vctrl_label(vctrl):
    return f"{vctrl:g} V"


def terminal_table(figure_rows, node_rows):
    lines = [f"{'sizing':<28} {'corner':<12} {'vctrl':>6} {'fwhm model':>10} {'sim':>6} {'error':>9} "
             f"{'peak model':>10} {'sim':>6} {'error':>9} {'window':>8}  worst t50"]
    for row in figure_rows:
        nodes = [item for item in node_rows if (item["sizing"], item["corner"], item["vctrl_v"])
                 == (row["sizing"], row["corner"], row["vctrl_v"])]
        diff, node = worst({f"{item['node']} {item['edge']}": item["t50_diff_ps"] for item in nodes})
        lines.append(f"{row['sizing']:<28} {row['corner']:<12} {vctrl_label(row['vctrl_v']):>6} "
                     f"{row['model_fwhm_ps']:>8.0f}ps {row['sim_fwhm_ps']:>4.0f}ps {percent(row['fwhm_error_pct']):>9} "
                     f"{row['model_peak_mv']:>8.1f}mV {row['sim_peak_mv']:>4.0f}mV {percent(row['peak_error_pct']):>9} "
                     f"{row['window_ns']:>6.1f}ns  {diff:+.0f} ps at {node}")
    return "\n".join(lines)


def markdown(summaries, sizings, command_text):
    lines = ["| Sizing | Delay stages | Buffer stages | Driver | FWHM error at 0 V | Corner | FWHM error at 1.2 V | "
             "Corner | Peak error | Corner |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for name, entry in summaries.items():
        sizing = sizings[name]
        low, low_corner = entry[VCTRL[0]]
        high, high_corner = entry[VCTRL[1]]
        peak, (peak_corner, peak_vctrl) = entry["peak"]
        lines.append(f"| {name} | {sizing['delay']['stages']} | {len(sizing['buffer'])} | "
                     f"{sizing['driver']['w']:g} um | {percent(low)} | {low_corner} | {percent(high)} | "
                     f"{high_corner} | {percent(peak)} | {peak_corner}, {vctrl_label(peak_vctrl)} |")
    lines += ["", f"Errors are the model less ngspice over ngspice, from `{command_text}`. "
              "A negative error is a model that reads low."]
    return "\n".join(lines) + "\n"


def write_csv(path, columns, rows):
    with Path(path).open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value for key, value in row.items()})


def peak_errors(figure_rows):
    """Largest share by which the model reads the peak high at each corner, in percent, or 0 where it never
    does: a peak read high is what makes the peak row's lower bound unsafe."""
    result = {}
    for row in figure_rows:
        result[row["corner"]] = max(result.get(row["corner"], 0.0), row["peak_error_pct"])
    return result


def write_record(path, errors, names, command_text, peaks=None):
    document = {"written_by": command_text, "limit_pct": LIMIT_PCT, "sizings": list(names),
                "fwhm_error_pct": {corner: round(value, 2) for corner, value in errors.items()}}
    if peaks is not None:
        document["peak_high_pct"] = {corner: round(value, 2) for corner, value in peaks.items()}
    Path(path).write_text(json.dumps(document, indent=2) + "\n")
    return Path(path)


def command_line(argv):
    return shlex.join(["PYTHONPATH=.", "python3", "-m", "asaru_pulse", "validate", *argv])


# the whole run

def validate(names=None, corner_names=None, workers=2, out=OUT, limits=LIMITS, tables=TABLES, wiring=WIRING,
             misses=MISSES, record=RECORD, set_folder=SET_FOLDER, command_text="python3 -m asaru_pulse validate",
             report=progress):
    root = Path.cwd()
    everything = validation_set(set_folder)
    chosen = choose(everything, names, "sizing")
    table = read_corners(limits)
    unknown = [name for name in corner_names or [] if name not in CORNERS]
    if unknown:
        raise ValidationError(f"corner {', '.join(unknown)} is not a validation corner ({', '.join(CORNERS)})")
    corner_list = [name for name in CORNERS if not corner_names or name in corner_names]
    missing = [name for name in corner_list if name not in table]
    if missing:
        raise ValidationError(f"corner {', '.join(missing)} is not in {limits}")
    listed = read_misses(misses)
    strangers = sorted(set(listed) - set(everything))
    if strangers:
        raise ValidationError(f"{misses}: {', '.join(strangers)} is not in the validation set")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    # model
    wiring_table = wiring_module.load(wiring)
    device_corners = {name: device_corner(table, name, tables) for name in corner_list}
    sizings, predictions = {}, {}
    for name in chosen:
        path = everything[name]
        if not Path(path).is_file():
            hint = " (make netlist builds it)" if name in BUILT else ""
            raise ValidationError(f"{path}: no such file{hint}")
        try:
            sizings[name] = sizing_module.load(path)
        except SizingError as error:
            raise ValidationError(str(error)) from None
        for corner in corner_list:
            for vctrl in VCTRL:
                predictions[(name, corner, vctrl)] = predict(sizings[name], device_corners[corner], vctrl, wiring_table)

    # layouts and extraction
    builds = pool([(f"{name}: render, layout, extract", build, (name, everything[name], out / name))
                   for name in chosen], workers, report)
    extracted = dict(zip(chosen, builds))

    # simulations
    jobs, keys = [], []
    for name in chosen:
        stop = window([predictions[(name, corner, VCTRL[-1])] for corner in corner_list])
        for corner in corner_list:
            for vctrl in VCTRL:
                label = f"{corner}_vctrl_{vctrl:.1f}".replace(".", "v")
                title = f"validation run of {CELL}: {name} at {corner}, vctrl = {vctrl:g} V"
                job = {"folder": out / name / "runs" / label, "sizing": sizings[name], "names": names_of(sizings[name]),
                       "window": stop, "vdd": float(table[corner]["vdd"]),
                       "deck": functools.partial(deck, title, extracted[name], sizings[name], table[corner], vctrl)}
                jobs.append((f"{name} {label}", simulate, (job, root)))
                keys.append((name, corner, vctrl))
    results = dict(zip(keys, pool(jobs, workers, report)))

    # comparison
    node_rows, figure_rows = [], []
    for name, corner, vctrl in keys:
        nodes, figure = compare(name, corner, vctrl, predictions[(name, corner, vctrl)], results[(name, corner, vctrl)])
        node_rows += nodes
        figure_rows.append(figure)
    write_csv(out / "nodes.csv", NODE_COLUMNS, node_rows)
    write_csv(out / "figures.csv", FIGURE_COLUMNS, figure_rows)
    summaries = summary(figure_rows)
    (out / "report.md").write_text(markdown(summaries, sizings, command_text))

    # a listed miss that lies outside the optimiser's space is run and reported, but the optimiser can never
    # return it, so its error does not enter the margin
    written = None
    if set(chosen) == set(everything) and len(corner_list) == len(CORNERS):
        inside, rows = recorded_rows(figure_rows, chosen, listed)
        written = write_record(record, corner_errors(rows), inside, command_text, peak_errors(rows))

    worst_errors = {name: entry["fwhm"][0] for name, entry in summaries.items()}
    failed, missed, passing = judge(worst_errors, listed)
    return {"figure_rows": figure_rows, "node_rows": node_rows, "summaries": summaries, "sizings": sizings,
            "worst": worst_errors, "failed": failed, "missed": missed, "passing": passing, "listed": listed,
            "record": written, "out": out}
