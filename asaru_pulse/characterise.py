import concurrent.futures
import csv
import math
import os
import re
import shlex
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import jinja2

from . import PACKAGE_DIR, sizing
from .spice import MODELS, SimulationError, batch, error_lines, figures

NFET = sizing.DEVICE_TYPES["n"]
PFET = sizing.DEVICE_TYPES["p"]
HVT = "sky130_fd_pr__pfet_01v8_hvt"

# one width in each of the kit's width bins, two in the 1 um to 3 um bin
LENGTHS = (0.35, 0.5, 1.0)
WIDTHS = (0.42, 0.7, 1.0, 2.0, 4.0, 6.0, 8.0)
LOADS_FF_PER_UM = {"small": 5.0, "large": 20.0}
PARTNER_RATIO = 2.0
OFF_STEPS = 4
HVT_WIDTHS = (0.42, 4.0)
HVT_LENGTH = 0.35
HVT_STEPS = 6

STEP_START, STEP_END, CHARGE_STOP = 20e-12, 40e-12, 80e-12
GMIN = 1e-12
DELAY_FACTOR = 0.7
TOLERANCE = 0.01
ZERO = 1e-18

# hsa bins a multi-finger device by its finger width, as the kit's spinit and the sign-off runs do;
# ten digits keep the difference of two nearly equal leakages readable
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"

TABLES = {
    "switching_resistance": ["corner", "device", "w_um", "l_um", "nf", "quantity", "partner_w_um",
                             "load_small_ff_per_um", "load_large_ff_per_um", "value", "unit"],
    "capacitance": ["corner", "device", "w_um", "l_um", "nf", "quantity", "value", "unit"],
    "off_current": ["corner", "device", "w_um", "l_um", "nf", "quantity", "vds_v", "value", "unit"],
    "hvt_leakage": ["corner", "device", "w_um", "l_um", "nf", "quantity", "vds_v", "gmin_s", "value", "unit"],
    "width_floor": ["corner", "device", "l_um", "quantity", "model_bin", "value", "unit"],
}


class CharacterisationError(RuntimeError):
    pass


@dataclass
class Run:
    table: str
    corner: dict
    device: str
    quantity: str
    deck: str
    names: list
    collect: Callable

    @property
    def folder_name(self):
        return f"{self.table}-{self.quantity}-{self.device.removeprefix('sky130_fd_pr__')}"

    @property
    def label(self):
        return f"{self.corner['name']} {self.table} {self.quantity} {self.device}"


def number(value, digits=4):
    text = f"{value:.{digits}f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def field(value):
    return value if isinstance(value, str) else number(value, 6)


def seconds(value):
    return f"{value * 1e12:g}p"


def geometry(width, length, fingers=1):
    device = {"w": width, "l": length, "nf": fingers}
    return {**device, **sizing.diffusion(device)}


def environment(*folders):
    loader = jinja2.FileSystemLoader([*folders, PACKAGE_DIR / "decks"])
    templates = jinja2.Environment(loader=loader, undefined=jinja2.StrictUndefined, trim_blocks=True,
                                   lstrip_blocks=True, keep_trailing_newline=True)
    templates.filters["um"] = number
    templates.filters["um2"] = lambda value: number(value, 6)
    templates.filters["volts"] = lambda value: number(value, 6)
    return templates


TEMPLATES = environment()


def models_path():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise CharacterisationError("PDK_ROOT is not set")
    path = Path(pdk) / MODELS
    if not path.is_file():
        raise CharacterisationError(f"{path}: no model library")
    return path


def deck(template, corner, templates=TEMPLATES, **context):
    return templates.get_template(template).render(models=models_path(), corner=corner, gmin=GMIN, **context)


def steps(vdd, count, first=1):
    return [vdd * k / count for k in range(first, count + 1)]


def sweep(values):
    step = values[1] - values[0]
    return {"values": values, "step": step, "stop": values[-1] + step / 2}


def row(corner, device, item, quantity, value, unit, **conditions):
    return {"corner": corner["name"], "device": device, "w_um": field(item["w"]), "l_um": field(item["l"]),
            "nf": field(item["nf"]), "quantity": quantity, **{key: field(word) for key, word in conditions.items()},
            "value": f"{value:.6g}", "unit": unit}


def points(widths=WIDTHS, lengths=LENGTHS):
    pairs = [(width, length) for length in lengths for width in widths]
    return [{"index": index, "dut": geometry(width, length)} for index, (width, length) in enumerate(pairs)]


# switching resistance

def partner_width(model, width):
    if model == NFET:
        return width * PARTNER_RATIO
    return max(sizing.W_MIN, round(width / PARTNER_RATIO / sizing.GRID) * sizing.GRID)


def switching_run(corner, model):
    vdd = corner["vdd"]
    plan = points()
    for point in plan:
        point["partner"] = geometry(partner_width(model, point["dut"]["w"]), point["dut"]["l"])
    falling = model == NFET
    text = deck("switching.sp.j2", corner, model=model, vdd=vdd, half=vdd / 2, points=plan,
                loads=[{"name": name, "ff_per_um": value, "drive_ff_per_um": LOADS_FF_PER_UM["small"]}
                       for name, value in LOADS_FF_PER_UM.items()],
                input_middle="110p",
                n_model=NFET, p_model=PFET, n_key="dut" if falling else "partner",
                p_key="partner" if falling else "dut", input_start=vdd if falling else 0,
                input_end=0 if falling else vdd, input_edge="rise" if falling else "fall",
                output_edge="fall" if falling else "rise", stop="12n", max_step="2p")
    names = [f"t50_{name}_{point['index']}" for point in plan for name in LOADS_FF_PER_UM]
    spread = (LOADS_FF_PER_UM["large"] - LOADS_FF_PER_UM["small"]) * 1e-15

    def collect(values):
        rows = []
        for point in plan:
            slope = values[f"t50_large_{point['index']}"] - values[f"t50_small_{point['index']}"]
            conditions = {"partner_w_um": point["partner"]["w"], "load_small_ff_per_um": LOADS_FF_PER_UM["small"],
                          "load_large_ff_per_um": LOADS_FF_PER_UM["large"]}
            rows.append(row(corner, model, point["dut"], "r_switch", slope / (DELAY_FACTOR * spread), "ohm um",
                            **conditions))
        return rows

    return Run("switching_resistance", corner, model, "r_switch", text, names, collect)


# gate and drain capacitance

def charge_run(corner, model, terminal):
    vdd = corner["vdd"]
    plan = points()
    rest, target = (0, vdd) if model == NFET else (vdd, 0)
    text = deck("charge.sp.j2", corner, model=model, terminal=terminal, rest=rest, target=target, points=plan,
                step_start=seconds(STEP_START), step_end=seconds(STEP_END), stop=seconds(CHARGE_STOP),
                max_step="0.2p")
    names = [f"{kind}_{point['index']}" for point in plan for kind in ("charge", "settled")]
    quantity = f"c_{terminal}"

    def collect(values):
        rows = []
        for point in plan:
            charge = step_charge(values[f"charge_{point['index']}"], values[f"settled_{point['index']}"])
            rows.append(row(corner, model, point["dut"], quantity, charge / vdd / point["dut"]["w"] * 1e15, "fF/um"))
        return rows

    return Run("capacitance", corner, model, quantity, text, names, collect)


def step_charge(charge, settled):
    # the settled current is leakage, which flows at about half its final value during the step
    leak = settled * ((STEP_END - STEP_START) / 2 + CHARGE_STOP - STEP_END)
    return abs(charge - leak)


# off-current

def off_run(corner, model, table, plan, count, to_rows):
    vdd = corner["vdd"]
    vds = sweep(steps(vdd, count))
    text = deck("off.sp.j2", corner, model=model, rail=0 if model == NFET else vdd, points=plan, vds=vds)
    names = [f"ioff_{point['index']}_{k}" for point in plan for k in range(count)]

    def collect(values):
        currents = {(point["index"], k): values[f"ioff_{point['index']}_{k}"] for point in plan for k in range(count)}
        return to_rows(vds["values"], currents)

    return Run(table, corner, model, "i_off", text, names, collect)


def off_current_run(corner, model):
    plan = points()

    def to_rows(vds, currents):
        return [row(corner, model, point["dut"], "i_off", currents[point["index"], k], "A", vds_v=value)
                for point in plan for k, value in enumerate(vds)]

    return off_run(corner, model, "off_current", plan, OFF_STEPS, to_rows)


def hvt_run(corner):
    plan = points(HVT_WIDTHS, (HVT_LENGTH,))
    fit = {"w": "", "l": HVT_LENGTH, "nf": 1}
    gmin = f"{GMIN:g}"

    def to_rows(vds, currents):
        rows = []
        for k, value in enumerate(vds):
            for point in plan:
                rows.append(row(corner, HVT, point["dut"], "i_off", currents[point["index"], k], "A", vds_v=value,
                                gmin_s=gmin))
            channel, junction = split_leakage(HVT_WIDTHS, [currents[point["index"], k] for point in plan])
            rows.append(row(corner, HVT, fit, "i_channel", channel, "A/um", vds_v=value, gmin_s=gmin))
            rows.append(row(corner, HVT, fit, "i_junction", junction, "A", vds_v=value, gmin_s=gmin))
        return rows

    return off_run(corner, HVT, "hvt_leakage", plan, HVT_STEPS, to_rows)


def split_leakage(widths, currents):
    """Per-micron channel term and width-independent junction term of the line through two widths."""
    (w1, w2), (i1, i2) = widths, currents
    if math.isclose(w1, w2):
        raise CharacterisationError(f"leakage split needs two different widths, got {w1} and {w2}")
    channel = (i2 - i1) / (w2 - w1)
    return channel, i1 - channel * w1


# width floor from the model bins

def statements(text):
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def library_files(path, section):
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise CharacterisationError(f"{path}: {error.strerror}") from error
    match = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\b", text, re.M | re.S | re.I)
    if not match:
        raise CharacterisationError(f"{path}: no section {section}")
    files = []

    def follow(body, base):
        for statement in statements(body):
            words = statement.split()
            if words[0].lower() not in (".include", ".inc", ".lib") or len(words) < 2:
                continue
            target = Path(os.path.normpath(base / words[1].strip("'\"")))
            if words[0].lower() == ".lib":
                if len(words) == 3:
                    files.extend(item for item in library_files(target, words[2]) if item not in files)
                continue
            if target in files:
                continue
            try:
                included = target.read_text(errors="replace")
            except OSError as error:
                raise CharacterisationError(f"{target}: {error.strerror}, included from {base}") from error
            files.append(target)
            follow(included, target.parent)

    follow(match.group(1), path.parent)
    return files


def model_bins(files, device):
    texts = [(path, path.read_text(errors="replace")) for path in files]
    base = None
    for path, text in texts:
        match = re.search(rf"^\.subckt\s+{re.escape(device)}\s.*?^\.ends", text, re.M | re.S | re.I)
        if not match:
            continue
        for statement in statements(match.group(0)):
            words = statement.split()
            if words[0][0].lower() == "m" and len(words) > 5:
                base = words[5]
                break
    if base is None:
        raise CharacterisationError(f"{device}: no subcircuit with a device line in {len(files)} model files")
    bins = []
    for path, text in texts:
        for statement in statements(text):
            words = statement.split()
            if len(words) < 2 or words[0].lower() != ".model" or not words[1].lower().startswith(base.lower() + "."):
                continue
            limits = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*([^\s{}]+)", statement)}
            try:
                bins.append({"name": words[1], **{key: float(limits[key]) * 1e6
                                                  for key in ("lmin", "lmax", "wmin", "wmax")}})
            except (KeyError, ValueError) as error:
                raise CharacterisationError(f"{path}: model {words[1]} has no readable {error}") from None
    if not bins:
        raise CharacterisationError(f"{device}: no bins of {base} in the model files")
    return bins


def width_floor(bins, length):
    """The bin of least wmin among those that take the length; ngspice gives a bin lmin <= L < lmax."""
    covering = [item for item in bins if item["lmin"] <= length + 1e-9 and length < item["lmax"] - 1e-9]
    if not covering:
        raise CharacterisationError(f"no model bin takes L = {length} um")
    return min(covering, key=lambda item: (item["wmin"], item["name"]))


def floor_rows(corners):
    rows = []
    found = {}
    for corner in corners:
        process = corner["process"]
        if process not in found:
            files = library_files(models_path(), process)
            found[process] = {model: width_floor(model_bins(files, model), sizing.L_MIN) for model in (NFET, PFET)}
        for model, item in found[process].items():
            rows.append({"corner": corner["name"], "device": model, "l_um": number(sizing.L_MIN),
                         "quantity": "w_floor", "model_bin": item["name"], "value": f"{item['wmin']:.6g}",
                         "unit": "um"})
    return rows


# runs

def simulate(run, folder, simulator=("ngspice",)):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck_path = folder / "deck.sp"
    deck_path.write_text(run.deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    started = time.monotonic()
    text = batch(deck_path, simulator, CharacterisationError)
    errors = error_lines(text)
    if errors:
        raise CharacterisationError(f"{deck_path}: {errors[0]}; see {folder / 'run.log'}")
    try:
        rows = run.collect(figures(text, run.names, deck_path))
    except SimulationError as error:
        raise CharacterisationError(str(error)) from None
    except CharacterisationError as error:
        raise CharacterisationError(f"{deck_path}: {error}") from None
    for item in rows:
        if not math.isfinite(float(item["value"])):
            raise CharacterisationError(f"{deck_path}: non-finite {item['quantity']} in {item}")
    return rows, time.monotonic() - started


def progress(done, total, run, elapsed):
    print(f"[{done:>{len(str(total))}}/{total}] {run.label} {elapsed:.1f} s", file=sys.stderr, flush=True)


def execute(runs, workers, folder, simulator=("ngspice",), report=progress):
    if workers < 1:
        raise CharacterisationError(f"worker count must be 1 or more, got {workers}")
    folder = Path(folder)
    places = [(run.corner["name"], run.folder_name) for run in runs]
    if len(set(places)) != len(places):
        raise CharacterisationError("two runs would share a run folder")
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(simulate, run, folder / run.corner["name"] / run.folder_name, simulator): index
                   for index, run in enumerate(runs)}
        try:
            for done, future in enumerate(concurrent.futures.as_completed(futures), start=1):
                index = futures[future]
                results[index], elapsed = future.result()
                report(done, len(runs), runs[index], elapsed)
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return [(runs[index].table, item) for index in range(len(runs)) for item in results[index]]


def select(table, names):
    if not names:
        return list(table.values())
    unknown = [name for name in names if name not in table]
    if unknown:
        raise CharacterisationError(f"corner {', '.join(unknown)} is not in the limits file")
    return [row for name, row in table.items() if name in names]


# tables

def write_tables(rows, corners, out, command, tables=TABLES):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    order = {corner["name"]: index for index, corner in enumerate(corners)}
    written = []
    for table, columns in tables.items():
        selected = sorted((item for name, item in rows if name == table), key=lambda item: order[item["corner"]])
        path = out / f"{table}.csv"
        with path.open("w", newline="") as handle:
            handle.write(f"# written by {command}\n")
            writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
            writer.writeheader()
            writer.writerows(selected)
        written.append(path)
    return written


def keyed(items, table, tables=TABLES):
    """Rows as read_table gives them: the key of every column but the value, to the value."""
    columns = [column for column in tables[table] if column != "value"]
    return {tuple(item[column] for column in columns): float(item["value"]) for item in items}


def read_table(path, table, tables=TABLES, corners=None):
    """Rows of a table, key to value; with corners, only the rows of those corners."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    except OSError as error:
        raise CharacterisationError(f"{path}: {error.strerror}") from error
    reader = csv.reader(lines)
    columns = tables[table]
    if corners is not None and columns[0] != "corner":
        raise CharacterisationError(f"{table}: rows are picked by corner, and its first column is {columns[0]}")
    fieldnames = next(reader, None)
    if fieldnames != columns:
        raise CharacterisationError(f"{path}: columns {fieldnames} are not those of {table}")
    where = columns.index("value")
    rows = {}
    for line, cells in enumerate(reader, start=2):
        if len(cells) != len(columns):
            raise CharacterisationError(f"{path}: row {line} does not have {len(columns)} cells")
        if corners is not None and cells[0] not in corners:
            continue
        try:
            value = float(cells[where])
        except ValueError:
            raise CharacterisationError(f"{path}: row {line} has an unreadable value {cells[where]!r}") from None
        if not math.isfinite(value):
            raise CharacterisationError(f"{path}: row {line} has a non-finite value")
        key = tuple(cells[:where] + cells[where + 1:])
        if key in rows:
            raise CharacterisationError(f"{path}: row {line} repeats {' '.join(key)}")
        rows[key] = value
    return rows


def compare(out, reference, corner_names, tolerance=TOLERANCE, tables=TABLES):
    """Rows at the given corners that one side lacks or that differ by more than the tolerance."""
    problems = []
    for table in tables:
        new = read_table(Path(out) / f"{table}.csv", table, tables)
        old = {key: value for key, value in read_table(Path(reference) / f"{table}.csv", table, tables).items()
               if key[0] in corner_names}
        for key in sorted(old.keys() - new.keys()):
            problems.append(f"{table}: missing from the new table: {' '.join(key)}")
        for key in sorted(new.keys() - old.keys()):
            problems.append(f"{table}: missing from {reference}: {' '.join(key)}")
        for key in sorted(old.keys() & new.keys()):
            if abs(new[key] - old[key]) > tolerance * abs(old[key]) + ZERO:
                problems.append(f"{table}: {' '.join(key)}: {new[key]:.6g} against {old[key]:.6g}")
    return problems


def check(out, reference, corners, tables=TABLES):
    problems = compare(out, reference, {corner["name"] for corner in corners}, tables=tables)
    if problems:
        listed = "\n".join(problems[:20])
        more = f"\n... and {len(problems) - 20} more" if len(problems) > 20 else ""
        raise CharacterisationError(f"{len(problems)} rows are missing or differ from {reference} by more "
                                    f"than {TOLERANCE:.0%}:\n{listed}{more}")


def command_line(argv):
    return shlex.join(["PYTHONPATH=.", "python3", "-m", "asaru_pulse", "characterise", *argv])
