import concurrent.futures
import csv
import functools
import json
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from .. import SizingError, sizing as sizing_module
from . import devices, model, render, wiring as wiring_module
from .optimise import REACH_MIN, REFUSED
from ..spice import FIGURE, MODELS, SimulationError, batch, corners as read_corners, figures

LIMITS = "signoff/pulsegen.limits.toml"
CONFIG = "signoff/pulsegen.toml"
TABLES = "data/characterisation"
WIRING = "data/wiring.json"
SET_FOLDER = "tests/cases/validation"
SPEC_FOLDER = "tests/cases/specs"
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
# a run whose driver's gate swings less than this share of the supply gives a runt, not a pulse
RUNT = 0.9
# a node that swings less than this may never cross 50 %, so its crossings may be missing
HALF = 0.55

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
                "model_slew_ps", "sim_slew_ps", "slew_diff_ps", "model_swing", "sim_swing", "wired_t50_ps",
                "wired_diff_ps"]
WIRING_COLUMNS = ["sizing", "corner", "vctrl_v", "extracted_fwhm_ps", "wired_fwhm_ps", "difference_pct"]
FIGURE_COLUMNS = ["sizing", "corner", "vctrl_v", "model_fwhm_ps", "sim_fwhm_ps", "fwhm_error_pct",
                  "model_peak_mv", "sim_peak_mv", "peak_error_pct", "model_swing", "sim_swing", "beyond", "verdict",
                  "window_ns"]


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


def spec_cases(folder=SPEC_FOLDER):
    """Each pulse specification of the project's own set, by the name its sizing takes in the set."""
    return {f"spec_{path.stem}": path for path in sorted(Path(folder).glob("*.toml"))}


def size_case(limits, folder, tool=(sys.executable, "-m", "asaru_pulse"), workers=1):
    """The tool's answer to one specification: its sizing, or the refusal that it printed. workers is the
    check's ngspice runs at once."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    started = time.monotonic()
    out = folder / "sizing.json"
    log = folder / "size.log"
    environment = {**os.environ, "PYTHONPATH": str(Path.cwd())}
    try:
        result = subprocess.run([*tool, "size", str(limits), "--out", str(out), "--workers", str(workers)],
                                capture_output=True, text=True, env=environment)
    except FileNotFoundError as error:
        raise ValidationError(f"{tool[0]} not found") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode == 0 and out.is_file():
        return {"sizing": out, "log": log}, time.monotonic() - started
    if result.returncode == REFUSED and not out.exists():
        said = [line for line in result.stderr.splitlines() if line.strip()]
        return {"refused": said[-1] if said else "", "log": log}, time.monotonic() - started
    raise ValidationError(f"{limits}: size exited {result.returncode}; see {log}")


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


def pairs(sizing):
    """The NAND and buffer nodes, each with its leading edge."""
    return [(node, edge) for index, (node, edge) in enumerate(probes(sizing))
            if index >= sizing["delay"]["stages"] and node not in [item[0] for item in probes(sizing)[:index]]]


# model side

def device_corner(table, name, tables=TABLES):
    return devices.load({name: table[name]}, tables)[name]


def predict(sizing, corner, vctrl, wiring):
    result = model.trace(sizing, corner, vctrl, wiring_module.for_model(wiring, sizing) if wiring else None)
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
    names += [f"{node}_extreme" for node, _ in pairs(sizing)]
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
    for node, lead in pairs(sizing):
        measures.append(f"meas tran x_{node} {'max' if lead == 'rise' else 'min'} v(xdut.{node}) "
                        f"from={EDGE_START * 1e12:.0f}p to={stop_ps}")
        echoes.append(f'echo "{node}_extreme = $&x_{node}"')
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


def swings(values, sizing, vdd):
    """Share of the supply that each NAND and buffer node reached before its trailing edge turned it back."""
    result = {}
    for node, lead in pairs(sizing):
        extreme = values[f"{node}_extreme"]
        result[node] = extreme / vdd if lead == "rise" else (vdd - extreme) / vdd
    return result


def loose_names(sizing, reached):
    """Values that a run may leave unprinted: the crossings of a node that swung less than HALF, and out's
    half-peak crossings when the driver's gate did."""
    names = set()
    for node, edge in probes(sizing):
        if reached.get(node, 1.0) < HALF:
            names |= {f"{node}_{edge}_t50", f"{node}_{edge}_slew"}
    if reached["g"] < HALF:
        names |= {"out_rise", "out_fall"}
    return names


def vectors(names):
    """The ngspice vectors behind printed values, as the deck names them."""
    result = set()
    for name in names:
        if name.endswith("_t50"):
            result.add("m_" + name[:-4])
        elif name.endswith("_slew"):
            result |= {"s_" + name[:-5], "d_" + name[:-5]}
        else:
            result.add("m_" + name)
    return result


def unexplained(text, allowed=frozenset()):
    """Error lines of a log, less those of a measure that a runt may fail."""
    lines = []
    for line in text.splitlines():
        if not line.lstrip().lower().startswith("error"):
            continue
        if not set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", line)) & set(allowed):
            lines.append(line.strip())
    return lines


def read_run(text, sizing, vdd, where):
    """Values of one run and the swing of each NAND and buffer node; a crossing that a runt never makes may be
    missing, and any other missing, repeated, unreadable or non-finite value fails with the deck's path."""
    extremes = read_log(text, [f"{node}_extreme" for node, _ in pairs(sizing)], where)
    reached = swings(extremes, sizing, vdd)
    loose = loose_names(sizing, reached)
    values = read_log(text, [name for name in names_of(sizing) if name not in loose], where)
    printed = {match.group(1) for match in map(FIGURE.match, text.splitlines()) if match}
    present = [name for name in loose if name in printed]
    values.update(read_log(text, present, where) if present else {})
    return values, reached


def measured(values, sizing, where, reached=None):
    """Simulated edges and out figures, with times from in's 50 % crossing; a crossing that a runt never made
    is None."""
    start = values["in_t50"]
    edges = []
    for node, edge in probes(sizing):
        if f"{node}_{edge}_t50" not in values or f"{node}_{edge}_slew" not in values:
            edges.append({"node": node, "edge": edge, "t50": None, "slew": None})
            continue
        slew = values[f"{node}_{edge}_slew"]
        if slew <= 0:
            raise ValidationError(f"{where}: {node} {edge} slew of {slew} s")
        edges.append({"node": node, "edge": edge, "t50": values[f"{node}_{edge}_t50"] - start, "slew": slew})
    reached = reached or {}
    runt = reached.get("g", 1.0) < RUNT
    if "out_rise" not in values or "out_fall" not in values:
        return {"edges": edges, "out": None, "fwhm": None, "peak": values["out_peak"], "swing": reached}
    out = {"rise": values["out_rise"] - start, "fall": values["out_fall"] - start}
    fwhm = out["fall"] - out["rise"]
    if not runt and (values["out_peak"] <= 0 or fwhm <= 0):
        raise ValidationError(f"{where}: no pulse at out (peak {values['out_peak']} V, FWHM {fwhm} s)")
    return {"edges": edges, "out": out, "fwhm": fwhm if fwhm > 0 else None, "peak": values["out_peak"],
            "swing": reached}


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
        text = batch(deck_path, simulator, ValidationError)
        try:
            extremes = figures(text, [f"{node}_extreme" for node, _ in pairs(job["sizing"])], deck_path)
            allowed = vectors(loose_names(job["sizing"], swings(extremes, job["sizing"], job["vdd"])))
        except SimulationError:
            allowed = set()
        errors = unexplained(text, allowed)
        if not errors:
            break
        if attempt == EXTENSIONS or not ran_past(text, job["sizing"], job["vdd"]):
            raise ValidationError(f"{deck_path}: {errors[0]}; see {log}")
    values, reached = read_run(text, job["sizing"], job["vdd"], deck_path)
    return {**measured(values, job["sizing"], deck_path, reached), "window": stop}, time.monotonic() - started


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
    started = time.monotonic()
    netlist, gds = lay_out(name, source, folder)
    return extract(folder, gds, netlist), time.monotonic() - started


def lay_out(name, source, folder):
    """The rendered netlist and the layout of one sizing in a fresh folder, with the Magic command line of
    make layout."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ValidationError("PDK_ROOT is not set")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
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
    return netlist, gds


def extract(folder, gds, netlist):
    """The extracted netlist of a layout, by signoff extract on a copy of the sign-off configuration's cell."""
    folder = Path(folder)
    config = extraction_config(folder, gds, netlist)
    command(["signoff", "extract", config.as_posix(), CELL, "-j", "1", "--out", (folder / "signoff").as_posix(),
             "--to", (folder / "extracted").as_posix()], folder, folder / "extract.log")
    extracted = folder / "extracted" / f"{CELL}.spice"
    if not extracted.is_file() or extracted.stat().st_size == 0:
        raise ValidationError(f"{folder}: signoff extract wrote no {extracted}")
    return extracted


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


def verdict(model_swing, sim_swing, beyond):
    """How a run is judged. A runt must be predicted as one, where the model's least swing is below the
    optimiser's bound. Other runs are judged on their FWHM, except where the optimiser never goes: a predicted
    runt, or a load or input slew past the stage tables."""
    if sim_swing < RUNT:
        return "runt" if model_swing < REACH_MIN else "runt read as a pulse"
    if model_swing < REACH_MIN or beyond > 0:
        return "outside"
    return "judged"


def compare(name, corner, vctrl, predicted, simulated):
    node_rows = []
    swing = simulated.get("swing") or {}
    for model_edge, sim_edge in zip(predicted["edges"], simulated["edges"]):
        node = sim_edge["node"]
        row = {"sizing": name, "corner": corner, "vctrl_v": vctrl, "node": node, "edge": sim_edge["edge"],
               "model_t50_ps": model_edge["t50"] * 1e12, "sim_t50_ps": "", "t50_diff_ps": "",
               "model_slew_ps": model_edge["slew"] * 1e12, "sim_slew_ps": "", "slew_diff_ps": "",
               "model_swing": predicted["swing"].get(node, ""), "sim_swing": swing.get(node, "")}
        if sim_edge["t50"] is not None:
            row.update({"sim_t50_ps": sim_edge["t50"] * 1e12,
                        "t50_diff_ps": (model_edge["t50"] - sim_edge["t50"]) * 1e12,
                        "sim_slew_ps": sim_edge["slew"] * 1e12,
                        "slew_diff_ps": (model_edge["slew"] - sim_edge["slew"]) * 1e12})
        node_rows.append(row)
    for edge in ("rise", "fall"):
        row = {"sizing": name, "corner": corner, "vctrl_v": vctrl, "node": "out", "edge": edge,
               "model_t50_ps": predicted["out"][edge] * 1e12, "sim_t50_ps": "", "t50_diff_ps": "",
               "model_slew_ps": "", "sim_slew_ps": "", "slew_diff_ps": "", "model_swing": "", "sim_swing": ""}
        if simulated["out"] is not None:
            row.update({"sim_t50_ps": simulated["out"][edge] * 1e12,
                        "t50_diff_ps": (predicted["out"][edge] - simulated["out"][edge]) * 1e12})
        node_rows.append(row)

    sim_swing = gate_swing(simulated)
    judged = verdict(predicted["reach"], sim_swing, predicted["beyond"])
    pulse = not judged.startswith("runt") and simulated["fwhm"] is not None
    figure_row = {
        "sizing": name, "corner": corner, "vctrl_v": vctrl,
        "model_fwhm_ps": predicted["fwhm"] * 1e12,
        "sim_fwhm_ps": simulated["fwhm"] * 1e12 if simulated["fwhm"] is not None else "",
        "fwhm_error_pct": error_pct(predicted["fwhm"], simulated["fwhm"]) if pulse else "",
        "model_peak_mv": predicted["peak"] * 1e3, "sim_peak_mv": simulated["peak"] * 1e3,
        "peak_error_pct": error_pct(predicted["peak"], simulated["peak"]) if pulse else "",
        "model_swing": predicted["reach"], "sim_swing": sim_swing, "beyond": predicted["beyond"],
        "verdict": judged, "window_ns": simulated["window"] * 1e9}
    return node_rows, figure_row


def gate_swing(run):
    """The swing of the driver's gate, where a runt shows: the share of the supply that g reached."""
    swing = run.get("swing")
    if not swing or "g" not in swing:
        raise ValidationError("a run without the swing of g")
    return swing["g"]


def is_judged(row):
    return row.get("verdict", "judged") == "judged"


def summary(figure_rows):
    """Per sizing: the worst FWHM error at each vctrl setting and the worst peak error over its judged runs,
    with their corners (None where no run is judged), and the count of each other verdict."""
    result = {}
    for name in dict.fromkeys(row["sizing"] for row in figure_rows):
        rows = [row for row in figure_rows if row["sizing"] == name]
        judged = [row for row in rows if is_judged(row)]
        entry = {}
        for vctrl in VCTRL:
            errors = {row["corner"]: row["fwhm_error_pct"] for row in judged if row["vctrl_v"] == vctrl}
            entry[vctrl] = worst(errors) if errors else None
        errors = {(row["corner"], row["vctrl_v"]): row["fwhm_error_pct"] for row in judged}
        entry["fwhm"] = worst(errors) if errors else None
        errors = {(row["corner"], row["vctrl_v"]): row["peak_error_pct"] for row in judged}
        entry["peak"] = worst(errors) if errors else None
        entry["verdicts"] = {kind: sum(1 for row in rows if row.get("verdict", "judged") == kind)
                             for kind in ("judged", "outside", "runt", "runt read as a pulse")}
        result[name] = entry
    return result


def corner_errors(figure_rows):
    """Worst FWHM error magnitude over the judged runs of the set at each corner."""
    result = {}
    judged = [row for row in figure_rows if is_judged(row)]
    for corner in dict.fromkeys(row["corner"] for row in judged):
        value, _ = worst({(row["sizing"], row["vctrl_v"]): row["fwhm_error_pct"]
                          for row in judged if row["corner"] == corner})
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


def judge(worst_errors, misses, limit=LIMIT_PCT, misread=()):
    """Sizings that fail, listed misses that still miss, and listed misses that now pass. A sizing with a runt
    read as a pulse fails whatever its FWHM error."""
    failed, missed, passing = [], [], []
    for name in dict.fromkeys([*worst_errors, *misread]):
        error = worst_errors.get(name, 0.0)
        # errors are taken from times in seconds, so an error of exactly the limit may carry a rounding tail
        over = abs(error) > limit + 1e-9 or name in misread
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


def cell(value, form, unit=""):
    return f"{value:{form}}{unit}" if isinstance(value, float) else "-"


def terminal_table(figure_rows, node_rows):
    lines = [f"{'sizing':<28} {'corner':<12} {'vctrl':>6} {'fwhm model':>10} {'sim':>6} {'error':>9} "
             f"{'peak model':>10} {'sim':>6} {'swing model':>11} {'sim':>5} {'window':>8}  {'verdict':<20} worst t50"]
    for row in figure_rows:
        nodes = [item for item in node_rows if (item["sizing"], item["corner"], item["vctrl_v"])
                 == (row["sizing"], row["corner"], row["vctrl_v"]) and isinstance(item["t50_diff_ps"], float)]
        diff, node = worst({f"{item['node']} {item['edge']}": item["t50_diff_ps"] for item in nodes})
        error = percent(row["fwhm_error_pct"]) if isinstance(row["fwhm_error_pct"], float) else "-"
        lines.append(f"{row['sizing']:<28} {row['corner']:<12} {vctrl_label(row['vctrl_v']):>6} "
                     f"{row['model_fwhm_ps']:>8.0f}ps {cell(row['sim_fwhm_ps'], '>4.0f', 'ps'):>6} {error:>9} "
                     f"{row['model_peak_mv']:>8.1f}mV {row['sim_peak_mv']:>4.0f}mV {row['model_swing']:>11.2f} "
                     f"{row['sim_swing']:>5.2f} {row['window_ns']:>6.1f}ns  {row['verdict']:<20} "
                     f"{diff:+.0f} ps at {node}")
    return "\n".join(lines)


def markdown(summaries, sizings, command_text):
    lines = ["| Sizing | Delay stages | Buffer stages | Driver | FWHM error at 0 V | Corner | FWHM error at 1.2 V | "
             "Corner | Peak error | Corner | Runs judged | Outside | Runts predicted | Runts read as pulses |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, entry in summaries.items():
        sizing = sizings[name]
        cells = []
        for vctrl in VCTRL:
            cells += [percent(entry[vctrl][0]), entry[vctrl][1]] if entry[vctrl] else ["-", "-"]
        if entry["peak"]:
            peak, (peak_corner, peak_vctrl) = entry["peak"]
            cells += [percent(peak), f"{peak_corner}, {vctrl_label(peak_vctrl)}"]
        else:
            cells += ["-", "-"]
        counts = entry["verdicts"]
        cells += [str(counts[kind]) for kind in ("judged", "outside", "runt", "runt read as a pulse")]
        lines.append(f"| {name} | {sizing['delay']['stages']} | {len(sizing['buffer'])} | "
                     f"{sizing['driver']['w']:g} um | " + " | ".join(cells) + " |")
    lines += ["", f"Errors are the model less ngspice over ngspice, from `{command_text}`. "
              "A negative error is a model that reads low. A run outside lies where the optimiser never goes "
              "(a swing below its bound or a load past the stage tables) and is reported but not judged."]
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
    for row in filter(is_judged, figure_rows):
        result[row["corner"]] = max(result.get(row["corner"], 0.0), row["peak_error_pct"])
    return result


def wiring_differences(results, wired_keys):
    """The FWHM on the netlist with estimated wiring against the extracted one, in percent of the extracted;
    a run that gave a runt on either has no FWHM to compare and is left out."""
    rows = []
    for name, corner, vctrl, _ in wired_keys:
        extracted, wired = results[(name, corner, vctrl)], results[(name, corner, vctrl, "wired")]
        if any(run["fwhm"] is None or gate_swing(run) < RUNT
               for run in (extracted, wired)):
            continue
        rows.append({"sizing": name, "corner": corner, "vctrl_v": vctrl, "extracted_fwhm_ps": extracted["fwhm"] * 1e12,
                     "wired_fwhm_ps": wired["fwhm"] * 1e12,
                     "difference_pct": (wired["fwhm"] - extracted["fwhm"]) / extracted["fwhm"] * 100})
    return rows


def beside(node_rows, wired):
    """Node rows with the same edge of the run on the netlist with estimated wiring, and its difference from
    the extracted layout's; empty where there is no such run or the edge never crossed."""
    crossings = {}
    if wired is not None:
        crossings = {(edge["node"], edge["edge"]): edge["t50"] for edge in wired["edges"]}
        if wired["out"] is not None:
            crossings.update({("out", edge): wired["out"][edge] for edge in ("rise", "fall")})
    rows = []
    for row in node_rows:
        time = crossings.get((row["node"], row["edge"]))
        extra = {"wired_t50_ps": "", "wired_diff_ps": ""}
        if time is not None:
            extra["wired_t50_ps"] = time * 1e12
            if row["sim_t50_ps"] != "":
                extra["wired_diff_ps"] = time * 1e12 - row["sim_t50_ps"]
        rows.append({**row, **extra})
    return rows


def wiring_line(rows):
    """The greatest FWHM difference of the estimate over the set, with its run."""
    if not rows:
        return "\nNo run compared the rendered netlist with estimated wiring against the extracted layout.\n"
    row = max(rows, key=lambda item: (abs(item["difference_pct"]), item["sizing"], item["corner"]))
    return (f"\nThe rendered netlist with estimated wiring differs from the extracted layout in FWHM by "
            f"{row['difference_pct']:+.1f} % at most over the set ({row['sizing']} at {row['corner']}, "
            f"{vctrl_label(row['vctrl_v'])}).\n")


def worst_wiring(rows):
    """The greatest difference magnitude, or None where no run compared."""
    return max((abs(row["difference_pct"]) for row in rows), default=None)


def write_record(path, errors, names, command_text, peaks=None, wiring=None):
    document = {"written_by": command_text, "limit_pct": LIMIT_PCT, "sizings": list(names),
                "fwhm_error_pct": {corner: round(value, 2) for corner, value in errors.items()}}
    if peaks is not None:
        document["peak_high_pct"] = {corner: round(value, 2) for corner, value in peaks.items()}
    if wiring is not None:
        document["wiring_fwhm_pct"] = round(wiring, 2)
    Path(path).write_text(json.dumps(document, indent=2) + "\n")
    return Path(path)


def command_line(argv):
    return shlex.join(["PYTHONPATH=.", "python3", "-m", "asaru_pulse", "validate", *argv])


# the whole run

def validate(names=None, corner_names=None, workers=2, out=OUT, limits=LIMITS, tables=TABLES, wiring=WIRING,
             misses=MISSES, record=RECORD, set_folder=SET_FOLDER, spec_folder=SPEC_FOLDER,
             command_text="python3 -m asaru_pulse validate", report=progress):
    root = Path.cwd()
    everything = validation_set(set_folder)
    cases = spec_cases(spec_folder)
    clash = sorted(everything.keys() & cases.keys())
    if clash:
        raise ValidationError(f"{set_folder}: {', '.join(clash)} is also the name of a specification's sizing")
    chosen = choose({**everything, **cases}, names, "sizing")
    table = read_corners(limits)
    unknown = [name for name in corner_names or [] if name not in CORNERS]
    if unknown:
        raise ValidationError(f"corner {', '.join(unknown)} is not a validation corner ({', '.join(CORNERS)})")
    corner_list = [name for name in CORNERS if not corner_names or name in corner_names]
    missing = [name for name in corner_list if name not in table]
    if missing:
        raise ValidationError(f"corner {', '.join(missing)} is not in {limits}")
    listed = read_misses(misses)
    strangers = sorted(set(listed) - set(everything) - set(cases))
    if strangers:
        raise ValidationError(f"{misses}: {', '.join(strangers)} is not in the validation set")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    # the tool's own answers to the project's specifications
    asked = [name for name in chosen if name in cases]
    answers = dict(zip(asked, pool([(f"{name}: size", size_case, (cases[name], out / "specs" / name[len("spec_"):]))
                                    for name in asked], workers, report)))
    refused = {name: answer["refused"] for name, answer in answers.items() if "refused" in answer}
    everything.update({name: answer["sizing"] for name, answer in answers.items() if "sizing" in answer})
    whole = set(chosen) == set(everything) | set(cases)
    chosen = [name for name in chosen if name not in refused]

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
    # every sizing again on the rendered netlist with the wiring estimate, as the size command's check
    # simulates the tool's own, to measure what the estimate leaves out
    own = [name for name in chosen if name == "default" or name in cases]
    for name in chosen:
        stop = window([predictions[(name, corner, VCTRL[-1])] for corner in corner_list])
        netlist = render.render_wired(sizings[name], out / name / "wired", wiring_table)
        for corner in corner_list:
            for vctrl in VCTRL:
                label = f"{corner}_vctrl_{vctrl:.1f}".replace(".", "v")
                title = f"validation run of {CELL} with estimated wiring: {name} at {corner}, vctrl = {vctrl:g} V"
                job = {"folder": out / name / "wired" / "runs" / label, "sizing": sizings[name],
                       "names": names_of(sizings[name]), "window": stop, "vdd": float(table[corner]["vdd"]),
                       "deck": functools.partial(deck, title, netlist, sizings[name], table[corner], vctrl)}
                jobs.append((f"{name} {label} wired", simulate, (job, root)))
                keys.append((name, corner, vctrl, "wired"))
    results = dict(zip(keys, pool(jobs, workers, report)))
    wired_keys = [key for key in keys if len(key) == 4]
    keys = [key for key in keys if len(key) == 3]

    # comparison
    node_rows, figure_rows = [], []
    for name, corner, vctrl in keys:
        nodes, figure = compare(name, corner, vctrl, predictions[(name, corner, vctrl)], results[(name, corner, vctrl)])
        node_rows += beside(nodes, results.get((name, corner, vctrl, "wired")))
        figure_rows.append(figure)
    wiring_rows = wiring_differences(results, wired_keys)
    own_rows = [row for row in wiring_rows if row["sizing"] in own]
    write_csv(out / "wiring.csv", WIRING_COLUMNS, wiring_rows)
    write_csv(out / "nodes.csv", NODE_COLUMNS, node_rows)
    write_csv(out / "figures.csv", FIGURE_COLUMNS, figure_rows)
    summaries = summary(figure_rows)
    (out / "report.md").write_text(markdown(summaries, sizings, command_text) + wiring_line(wiring_rows))

    # a listed miss that lies outside the optimiser's space is run and reported, but the optimiser can never
    # return it, so its error does not enter the margin
    written = None
    if whole and len(corner_list) == len(CORNERS):
        inside, rows = recorded_rows(figure_rows, chosen, listed)
        written = write_record(record, corner_errors(rows), inside, command_text, peak_errors(rows),
                               worst_wiring(own_rows))

    worst_errors = {name: entry["fwhm"][0] for name, entry in summaries.items() if entry["fwhm"]}
    misread = [name for name, entry in summaries.items() if entry["verdicts"]["runt read as a pulse"]]
    failed, missed, passing = judge(worst_errors, listed, misread=misread)
    return {"figure_rows": figure_rows, "node_rows": node_rows, "summaries": summaries, "sizings": sizings,
            "worst": worst_errors, "failed": failed, "missed": missed, "passing": passing, "listed": listed,
            "record": written, "out": out, "refused": refused, "misread": misread, "wiring": wiring_rows,
            "own_wiring": own_rows}
