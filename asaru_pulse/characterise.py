import concurrent.futures
import csv
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import jinja2
import numpy as np

from . import PACKAGE_DIR, sizing
from .spice import MODELS, SimulationError, corners as read_corners, figures

LIMITS = "signoff/pulsegen.limits.toml"
OUT = "data/characterisation"
RUNS = "build/runs/characterise"
HAND_SIZING = "data/pulsegen-hand.json"

NFET = sizing.DEVICE_TYPES["n"]
PFET = sizing.DEVICE_TYPES["p"]
HVT = "sky130_fd_pr__pfet_01v8_hvt"

# one width in each of the kit's width bins, two in the 1 um to 3 um bin
LENGTHS = (0.35, 0.5, 1.0)
WIDTHS = (0.42, 0.7, 1.0, 2.0, 4.0, 6.0, 8.0)
LOADS_FF_PER_UM = {"small": 5.0, "large": 20.0}
PARTNER_RATIO = 2.0
OFF_STEPS = 4
VGS_STEPS = 12
VDS_STEPS = 6
VSB = (0.0, 0.1, 0.2, 0.3, 0.4, 0.6)
CAP_SIDES = (1.0, 2.5, 5.0)

# stage tables: input 20 % to 80 % slew over the stage's R C, and load beyond the stage's own drains
STAGE_X = (0.1, 0.3, 1.0, 3.0, 8.0)
DELAY_X = (0.1, 0.2, 0.4, 1.0, 2.5)
STAGE_LOADS = (3.0, 12.0, 48.0)
INVERTER_WIDTHS = (0.42, 1.0, 4.0)
NAND_WIDTHS = (0.84, 2.0, 5.0)
CELL_INVERTERS = (0.42, 1.0, 2.0)
CELL_SHUNTS = (0.42, 1.0, 2.5)
CELL_LOADS = (3.0, 12.0)
LINE_LOADS = (0.3, 3.0, 15.0)
LINE_INPUT_EDGE = 50e-12
# the front stage of a line carries about the wiring of a delay node beyond the measured stage's gates
LINE_FRONT_FF_PER_UM = 3.0
CELL_VCTRL = (0.0, 1.2)
# where a falling input stops, as a share of vdd
STAGE_FLOORS = (0.0, 0.15, 0.3)
SLEW_SHARE = 0.6
STAGE_START = 100e-12
MISMATCH_SAMPLES = 40
MISMATCH_N_W = 1.0
MISMATCH_LOAD_FF_PER_UM = 12.0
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
    "driver_current": ["corner", "device", "w_um", "l_um", "nf", "quantity", "vgs_v", "vds_v", "vsb_v", "value",
                       "unit"],
    "stage_delay": ["corner", "stage", "edge", "vctrl_v", "n_w_um", "shunt_w_um", "cap_side_um", "load_ff_per_um",
                    "x", "floor", "quantity", "value", "unit"],
    "mismatch": ["corner", "stage", "edge", "n_w_um", "l_um", "load_ff_per_um", "samples", "quantity", "value", "unit"],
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


def capacitor_run(corner):
    vdd = corner["vdd"]
    plan = [{"index": index, "dut": geometry(side, side)} for index, side in enumerate(CAP_SIDES)]
    text = deck("charge.sp.j2", corner, model=NFET, terminal="gate", rest=0, target=vdd, points=plan,
                step_start=seconds(STEP_START), step_end=seconds(STEP_END), stop=seconds(CHARGE_STOP),
                max_step="0.2p")
    names = [f"{kind}_{point['index']}" for point in plan for kind in ("charge", "settled")]

    def collect(values):
        rows = []
        for point in plan:
            charge = step_charge(values[f"charge_{point['index']}"], values[f"settled_{point['index']}"])
            area = point["dut"]["w"] * point["dut"]["l"]
            rows.append(row(corner, NFET, point["dut"], "c_cap", charge / vdd / area * 1e15, "fF/um2"))
        return rows

    return Run("capacitance", corner, NFET, "c_cap", text, names, collect)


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


# driver current

def driver_run(corner, hand):
    vdd = corner["vdd"]
    driver = hand["driver"]
    item = geometry(driver["w"], driver["l"], driver["nf"])
    vgs = sweep(steps(vdd, VGS_STEPS, first=0))
    vds = sweep(steps(vdd, VDS_STEPS))
    text = deck("driver.sp.j2", corner, model=NFET, geometry=item, vsb_values=VSB, vgs=vgs, vds=vds)
    count = len(vgs["values"]) * len(vds["values"])
    names = [f"id_{b}_{index}" for b in range(len(VSB)) for index in range(count)]

    def collect(values):
        rows = []
        for b, vsb in enumerate(VSB):
            for j, gate in enumerate(vgs["values"]):
                for i, drain in enumerate(vds["values"]):
                    current = values[f"id_{b}_{j * len(vds['values']) + i}"] / item["w"]
                    rows.append(row(corner, NFET, item, "i_d", current, "A/um", vgs_v=gate, vds_v=drain, vsb_v=vsb))
        return rows

    return Run("driver_current", corner, NFET, "i_d", text, names, collect)


# stage delay tables

def floored(stage, edge, vctrl):
    """Whether the stage's input can stop short of ground: a delay stage's falling output with vctrl high
    dwells above ground while the capacitor drains into it, and the last one drives the NAND."""
    return stage == "nand" and edge == "rise"


def stage_axes(stage, edge, vctrl):
    """Axes of a stage table. A line stage is a delay stage driven by an identical one, so its input edge is
    that stage's own and has no axis; its load is what lies beyond the gates of the next identical stage."""
    axes = ["n_w_um", *(("shunt_w_um", "cap_side_um") if stage in ("delay", "line") else ()), "load_ff_per_um"]
    axes += [] if stage == "line" else ["x"]
    return axes + (["floor"] if floored(stage, edge, vctrl) else [])


def stage_points(stage):
    """Geometries of one stage table, each with its load beyond the stage's own drains (for a line stage,
    beyond the next stage's gates)."""
    if stage in ("delay", "line"):
        loads = LINE_LOADS if stage == "line" else CELL_LOADS
        grid = [(n, shunt, side, load) for n in CELL_INVERTERS for shunt in CELL_SHUNTS for side in CAP_SIDES
                for load in loads]
    else:
        widths = NAND_WIDTHS if stage == "nand" else INVERTER_WIDTHS
        grid = [(n, 0.0, 0.0, load) for n in widths for load in STAGE_LOADS]
    return [{"n_w_um": n, "shunt_w_um": shunt, "cap_side_um": side, "load_ff_per_um": load}
            for n, shunt, side, load in grid]


def stage_devices(stage, point):
    """The devices of a characterised stage: the pMOS at PARTNER_RATIO times the nMOS, as equation (1)
    gives it, and a NAND's pMOS at half of that, since its series nMOS pair is twice an inverter's."""
    n_width = point["n_w_um"]
    share = 0.5 if stage == "nand" else 1.0
    p_width = round(n_width * PARTNER_RATIO * share / sizing.GRID) * sizing.GRID
    devices = {"n": geometry(n_width, sizing.L_MIN), "p": geometry(max(sizing.W_MIN, p_width), sizing.L_MIN)}
    if stage in ("delay", "line"):
        devices["shunt"] = geometry(point["shunt_w_um"], sizing.L_MIN)
        devices["cap"] = geometry(point["cap_side_um"], point["cap_side_um"])
    return devices


def stage_run(corner, stage, edge, vctrl, corners, floor=0.0):
    """t50 and output slew of a stage driven by straight ramps, normalised by the stage's own R C so that
    the table holds for other sizes; a falling input ramps down to floor times vdd. A delay stage's falling
    output also gives the level where it dwells. corners holds this corner's device tables from the first
    phase."""
    from .pulsegen import model

    vdd = corner["vdd"]
    falling = edge == "fall"
    line = stage == "line"
    dwell = stage in ("delay", "line") and falling
    copies = []
    plan = []
    for point in stage_points(stage):
        parts = stage_devices(stage, point)
        extra = point["load_ff_per_um"] * point["n_w_um"] * 1e-15
        load = extra + (float(model.inverter_gate(corners, parts)[0]) if line else 0.0)
        resistance, plain, total = (float(value[0]) for value in
                                    model.stage_rc(corners, "delay" if line else stage, edge, vctrl, parts, load))
        # a line stage's front is driven by the edge that the bench gives in
        for x in ((0.0,) if line else DELAY_X if stage == "delay" else STAGE_X):
            index = len(copies)
            ramp = LINE_INPUT_EDGE if line else x * resistance * plain / SLEW_SHARE
            front = LINE_FRONT_FF_PER_UM * point["n_w_um"]
            copies.append({"name": f"k{index}", "index": index, "begin": seconds(STAGE_START),
                           "end": seconds(STAGE_START + ramp), "load_ff": load * 1e15, "extra_ff": front, **parts})
            plan.append({**point, "x": x, "rc": resistance * total, "ramp": ramp, "index": index})
    stop = STAGE_START + max(item["ramp"] for item in plan) + (24 if line else 12) * max(item["rc"] for item in plan)
    driven = "by an identical stage" if line else "by ramps"
    rising_input = falling != line
    text = deck("stage.sp.j2", corner, title=f"{stage} stage, {edge} output, vctrl {vctrl} V, driven {driven}",
                kind=stage, vdd=vdd, vctrl=vctrl, copies=copies, ramp_on="bottom" if edge == "rise" else "top",
                start=0 if rising_input else vdd, target=vdd if rising_input else floor * vdd,
                n_model=NFET, p_model=PFET,
                half=vdd / 2, edge=edge, dwell=dwell, step="1p", stop=seconds(stop), max_step="20p")
    names = [f"{kind}_{item['index']}" for item in plan for kind in ("t50", "slew", *(("dwell",) if dwell else ()))]

    def collect(values):
        rows = []
        for item in plan:
            conditions = {"stage": stage, "edge": edge, "vctrl_v": vctrl, **{key: item[key] for key in
                          ("n_w_um", "shunt_w_um", "cap_side_um", "load_ff_per_um", "x")}, "floor": floor}
            excess = values[f"t50_{item['index']}"] / item["rc"] - DELAY_FACTOR
            slew = values[f"slew_{item['index']}"] / item["rc"]
            rows.append(stage_row(corner, "excess", excess, conditions))
            rows.append(stage_row(corner, "slew", slew, conditions))
            if dwell:
                rows.append(stage_row(corner, "dwell", values[f"dwell_{item['index']}"] / vdd, conditions))
        return rows

    return Run("stage_delay", corner, stage, f"{edge}-{number(vctrl)}-{number(floor)}", text, names, collect)


def stage_row(corner, quantity, value, conditions):
    return {"corner": corner["name"], **{key: field(word) for key, word in conditions.items()}, "quantity": quantity,
            "value": f"{value:.6g}", "unit": ""}


def mismatch_run(corner):
    """Spread of the t50 of one inverter over samples of the kit's mismatch, each copy in the deck being a
    sample; the sizing model scales it to other devices by the square root of the gate area."""
    vdd = corner["vdd"]
    n = geometry(MISMATCH_N_W, sizing.L_MIN)
    p = geometry(MISMATCH_N_W * PARTNER_RATIO, sizing.L_MIN)
    text = deck("mismatch.sp.j2", corner, mismatch=True, samples=MISMATCH_SAMPLES, vdd=vdd, half=vdd / 2, n=n, p=p,
                n_model=NFET, p_model=PFET, load_ff=MISMATCH_LOAD_FF_PER_UM, begin="100p", end="150p",
                back="1100p", back_end="1150p", stop="2n", max_step="2p")
    names = [f"{edge}_{index}" for index in range(MISMATCH_SAMPLES) for edge in ("fall", "rise")]

    def collect(values):
        rows = []
        for edge in ("fall", "rise"):
            samples = np.array([values[f"{edge}_{index}"] for index in range(MISMATCH_SAMPLES)])
            conditions = {"stage": "inverter", "edge": edge, "n_w_um": n["w"], "l_um": n["l"],
                          "load_ff_per_um": MISMATCH_LOAD_FF_PER_UM, "samples": MISMATCH_SAMPLES}
            rows.append({"corner": corner["name"], **{key: field(word) for key, word in conditions.items()},
                         "quantity": "t50_mean", "value": f"{samples.mean():.6g}", "unit": "s"})
            rows.append({"corner": corner["name"], **{key: field(word) for key, word in conditions.items()},
                         "quantity": "t50_sigma", "value": f"{samples.std(ddof=1) / samples.mean():.6g}",
                         "unit": "1"})
        return rows

    return Run("mismatch", corner, "inverter", "t50_sigma", text, names, collect)


def stage_plan(corners_rows, device_corners):
    runs = []
    for corner in corners_rows:
        one = device_corners[corner["name"]]
        for stage, vctrl, edge in [(stage, vctrl, edge) for vctrl in CELL_VCTRL for stage, edge in
                                   (("delay", "fall"), ("line", "rise"), ("line", "fall"))] + [
                (stage, 0.0, edge) for stage in ("inverter", "nand") for edge in ("rise", "fall")]:
            floors = STAGE_FLOORS if floored(stage, edge, vctrl) else (0.0,)
            runs += [stage_run(corner, stage, edge, vctrl, one, floor) for floor in floors]
    return runs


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
    try:
        result = subprocess.run([*simulator, "-b", deck_path.name], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise CharacterisationError(f"{deck_path}: {simulator[0]} not found") from error
    log = folder / "run.log"
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise CharacterisationError(f"{deck_path}: {simulator[0]} exited {result.returncode}; see {log}")
    errors = [line.strip() for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise CharacterisationError(f"{deck_path}: {errors[0]}; see {log}")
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


def plan(corners, hand):
    # the long decks go first, so that the pool ends on short ones
    kinds = [
        lambda corner: [switching_run(corner, model) for model in (NFET, PFET)],
        lambda corner: [charge_run(corner, model, terminal) for model in (NFET, PFET) for terminal in ("gate", "drain")],
        lambda corner: [off_current_run(corner, model) for model in (NFET, PFET)],
        lambda corner: [driver_run(corner, hand), hvt_run(corner), capacitor_run(corner), mismatch_run(corner)],
    ]
    return [run for kind in kinds for corner in corners for run in kind(corner)]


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


def keyed(items, table):
    """Rows as read_table gives them: the key of every column but the value, to the value."""
    columns = [column for column in TABLES[table] if column != "value"]
    return {tuple(item[column] for column in columns): float(item["value"]) for item in items}


def read_table(path, table, tables=TABLES):
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    except OSError as error:
        raise CharacterisationError(f"{path}: {error.strerror}") from error
    reader = csv.reader(lines)
    columns = tables[table]
    fieldnames = next(reader, None)
    if fieldnames != columns:
        raise CharacterisationError(f"{path}: columns {fieldnames} are not those of {table}")
    where = columns.index("value")
    rows = {}
    for line, cells in enumerate(reader, start=2):
        if len(cells) != len(columns):
            raise CharacterisationError(f"{path}: row {line} does not have {len(columns)} cells")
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


def characterise(limits=LIMITS, corner_names=None, workers=2, out=OUT, reference=None, runs=RUNS,
                 simulator=("ngspice",), command="python3 -m asaru_pulse characterise", report=progress):
    try:
        table = read_corners(limits)
    except SimulationError as error:
        raise CharacterisationError(str(error)) from None
    chosen = select(table, corner_names)
    hand = sizing.load(HAND_SIZING)
    rows = execute(plan(chosen, hand), workers, runs, simulator, report)

    # the stage tables are normalised by each stage's R C, taken from the device tables just made
    from . import devices
    held = {table: keyed((item for name, item in rows if name == table), table) for table in devices.DEVICE_TABLES
            if table != "stage_delay"}
    device_corners = {corner["name"]: devices.load_tables({corner["name"]: corner}, held) for corner in chosen}
    rows += execute(stage_plan(chosen, device_corners), workers, runs, simulator, report)
    rows += [("width_floor", item) for item in floor_rows(chosen)]
    written = write_tables(rows, chosen, out, command)
    if reference is not None:
        problems = compare(out, reference, {corner["name"] for corner in chosen})
        if problems:
            listed = "\n".join(problems[:20])
            more = f"\n... and {len(problems) - 20} more" if len(problems) > 20 else ""
            raise CharacterisationError(f"{len(problems)} rows are missing or differ from {reference} by more "
                                        f"than {TOLERANCE:.0%}:\n{listed}{more}")
    return written


def command_line(argv):
    return shlex.join(["PYTHONPATH=.", "python3", "-m", "asaru_pulse", "characterise", *argv])
