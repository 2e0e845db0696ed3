import itertools
import json
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

from .. import SizingError, sizing as sizing_module
from . import area, devices, model
from ..spice import corners as read_corners, read_limits
from .wiring import for_model as wiring_estimate

MODELLED = {"pulse.fwhm0_ps", "pulse.tuning_ratio", "pulse.peak_mv", "energy.energy_pj", "idle.idle_ua",
            "pulsegen.area_um2"}
SIGNOFF_ONLY = {"pulse.fwhm_error_pct": "the model's own error against ngspice",
                "ook.bit_errors": "the OOK modulator bench",
                "pulse.band_share": "the filtered spectrum"}
DELAY_STAGES = (3, 5)
BUFFER_STAGES = (1, 3)
MAX_FINGER = 5.0
# a NAND or buffer device wider than this is drawn in two fingers at least, because Magic's resistance
# extraction feeds a wide single finger from one point of its diffusion (R27)
SPLIT_WIDTH = 2.0
SNAP = 0.01
ITERATIONS = 400
MARGIN = 0.03
# the shunt choice of the size command that searches every shunt device
ANY = "any"
# exit code of the size command when no sizing holds the specification
REFUSED = 3
# the search keeps this much slack, so that sizes rounded up to the grid still hold every row
SNAP_GUARD = 0.01

# delay nMOS, shunt, capacitor side, NAND nMOS, first buffer nMOS, driver; um. Every L is the floor, at which the
# stage tables are characterised.
BOUNDS = ((0.42, 2.0), (0.42, 2.5), (1.0, 5.0), (0.84, 6.0), (0.42, 6.0), (4.0, 200.0))
START = (0.6, 0.84, 2.5, 1.26, 1.26, 40.0)
# the pseudo-row that keeps every stage's load and input slew inside its characterised table
TABLE_RANGE = "table_range"
# the pseudo-row that keeps the delay cell's capacitor area per micron of shunt at least that of the smallest
# validated cell (1 um x 1 um behind 0.42 um): the NAND's table holds a falling input at its dwell level for
# the whole edge, which a small capacitor behind a wide shunt drains before the NAND has risen
CELL_RATIO = "cell_ratio"
CELL_RATIO_MIN = 1.0 / 0.42
# the pseudo-row that keeps every node of the NAND and the buffer within 3 % of the supply at its peak: the
# model reads a runt pulse's peak high (a one-stage buffer behind a 75 um driver gave 58 mV where it read
# 130 mV), and every sizing that validation holds within its bounds reaches 97 %
REACH = "reach"
REACH_MIN = 0.975
# the fwhm row carries the spread that mismatch adds; the specification holds the tuning ratio at nominal, and
# a row marked nominal, such as a width variant's typical width, is held at nominal too
WIDTH_FIGURES = ("pulse.fwhm0_ps",)
# what each internal constraint stands for, as a refusal names it
CONSTRAINTS = {TABLE_RANGE: "the load and input slew of every stage within its characterised table",
               REACH: f"the swing of every NAND and buffer node, at least {REACH_MIN:.1%} of the supply",
               CELL_RATIO: "the delay cell's capacitor area per micron of shunt, at least that of the smallest "
                           "validated cell"}


def windowed(row):
    """A FWHM row that holds every mismatch sample, and so carries the spread."""
    return row["figure"] in WIDTH_FIGURES and not row.get("nominal")


def read_rows(limits_path):
    path = Path(limits_path)
    table = read_limits(path, SizingError)
    binding, skipped = [], []
    for row in table.get("spec", []):
        figure = row.get("figure")
        if figure in SIGNOFF_ONLY:
            skipped.append((row["name"], f"judged by sign-off only: {SIGNOFF_ONLY[figure]}"))
        elif row.get("stretch") or row.get("samples"):
            skipped.append((row["name"], "judged by sign-off only: " + ("mismatch" if row.get("samples") else "stretch")))
        elif figure in MODELLED:
            binding.append(row)
        else:
            raise SizingError(f"{path}: row {row.get('name')} has figure {figure!r}, which the tool does not know")
    return binding, skipped


def fingers(width, split=False):
    count = max(1, math.ceil(width / MAX_FINGER - 1e-9))
    return max(2, count) if split and width > SPLIT_WIDTH + 1e-9 else count


def device(width, length, snap=False, split=False):
    count = fingers(width, split)
    finger = width / count
    if snap:
        # the nearest 10 nm, or with snap "up" the next 10 nm of width, never below the floors, which lie on the grid
        widen = math.ceil if snap == "up" else round
        finger = max(widen(finger / SNAP - 1e-6) * SNAP, sizing_module.W_MIN)
        length = max(round(length / SNAP) * SNAP, sizing_module.L_MIN)
    return {"w": round(finger * count, 4), "l": round(length, 4), "nf": count}


def build(x, stages, buffers, typical, snap=False, shunt="lvt"):
    """A sizing from the free sizes, with equation (1) for every pMOS and equation (2) for the buffer, and the
    given shunt device at its least L."""
    delay_n, shunt_w, side, nand_n, first_n, driver_w = x
    delay_l = sizing_module.L_MIN
    ratio = model.mobility_ratio(typical, delay_l)
    short_ratio = model.mobility_ratio(typical, sizing_module.L_MIN)

    driver = {**device(driver_w, sizing_module.L_MIN, snap), "connection": "follower"}
    first = {"n": device(first_n, sizing_module.L_MIN), "p": device(model.pmos_width(first_n, short_ratio, 1.0),
                                                                     sizing_module.L_MIN)}
    factor = float(model.taper(typical.gate_capacitance("n", driver), model.inverter_gate(typical, first),
                               buffers)[0])
    buffer = []
    for index in range(buffers):
        width = first_n * factor ** index
        buffer.append({"n": device(width, sizing_module.L_MIN, snap, split=True),
                       "p": device(model.pmos_width(width, short_ratio, 1.0), sizing_module.L_MIN, snap, split=True)})
    return {
        "cell": "pulsegen",
        "origin": "python3 -m asaru_pulse size",
        "delay": {"stages": stages, "n": device(delay_n, delay_l, snap),
                  "p": device(model.pmos_width(delay_n, ratio, 1.0), delay_l, snap),
                  "shunt": shunt_part(shunt_w, shunt, snap),
                  "cap": device(side, side, snap)},
        # the series pair of the NAND is twice as wide as the inverter it stands for; its pMOS are in parallel
        "nand": {"n": device(nand_n, sizing_module.L_MIN, snap, split=True),
                 "p": device(model.pmos_width(nand_n / 2, short_ratio, 1.0), sizing_module.L_MIN, snap, split=True)},
        "buffer": buffer,
        "driver": driver,
    }


def shunt_part(width, kind, snap=False):
    part = device(width, sizing_module.SHUNT_L_MIN[kind], snap)
    return part if kind == "lvt" else {**part, "device": kind}


def box_area(sizing):
    # candidates between grid points are estimated unchecked; the snapped result is checked
    return area.width(sizing) * area.height(sizing)


def predict(sizing, corners, wiring=None):
    """Every modelled figure as an array over the corners, and the FWHM's sigma over mean from mismatch."""
    nodes = None if wiring is None else wiring_estimate(wiring, sizing)
    shapes = [model.pulse(sizing, corners, vctrl, nodes) for vctrl in model.VCTRL]
    values = model.figures(sizing, corners, nodes, shapes)
    values = {name: np.broadcast_to(np.asarray(value, dtype=float), (len(corners),)) for name, value in values.items()}
    values["pulsegen.area_um2"] = np.full(len(corners), box_area(sizing))
    values[TABLE_RANGE] = np.maximum(shapes[0]["beyond"], shapes[1]["beyond"])
    values[REACH] = np.minimum(shapes[0]["reach"], shapes[1]["reach"])
    spread = model.fwhm_spread(sizing, corners, nodes, shape=shapes[0])
    return values, np.broadcast_to(np.asarray(spread, dtype=float), (len(corners),))


def margins(rows, names, margin, spread=None):
    """Margin of each bound of each row at each corner: the design margin, and on the FWHM row also the spread
    that mismatch adds there."""
    spread = np.zeros(len(names)) if spread is None else np.asarray(spread, dtype=float)
    table = {}
    for row in rows:
        if windowed(row):
            table[row["name"]] = margin + spread
        else:
            table[row["name"]] = np.full(len(names), margin)
    return table


def slack(rows, predicted, names, margin_table):
    """Relative slack of each row at each corner where it applies, keyed by row, bound and corner:
    positive is met with the margin."""
    result = {}
    for row in rows:
        where = [index for index, name in enumerate(names) if not row.get("corners") or name in row["corners"]]
        value = predicted[row["figure"]][where]
        margin = margin_table[row["name"]][where]
        for bound in ("min", "max"):
            if bound not in row:
                continue
            if bound == "min":
                values = value / (row["min"] * (1 + margin)) - 1
            else:
                values = 1 - value / (row["max"] * (1 - margin))
            for index, number in zip(where, values):
                result[(row["name"], bound, names[index])] = float(number)
    return result


def _widths(u):
    """Free sizes from the optimiser's unit cube, logarithmic within each bound."""
    return [low * (high / low) ** min(max(value, 0.0), 1.0) for value, (low, high) in zip(u, BOUNDS)]


def _unit(x):
    return np.array([math.log(value / low) / math.log(high / low) for value, (low, high) in zip(x, BOUNDS)])


def recorded_error(path, names, key="fwhm_error_pct", required=True):
    """The model's FWHM error recorded by validation at each corner, as a fraction (with key
    "peak_high_pct", the share by which it reads the peak high); a corner that the record does not name
    takes the worst that it holds."""
    if path is None:
        return np.zeros(len(names))
    path = Path(path)
    if not path.exists():
        print(f"asaru_pulse: {path} does not exist, so no model error is recorded and the FWHM rows take the design "
              "margin and the mismatch term alone; make validate records it", file=sys.stderr)
        return np.zeros(len(names))
    try:
        document = json.loads(path.read_text())
        if not required and isinstance(document, dict) and key not in document:
            return np.zeros(len(names))
        values = {name: float(value) for name, value in document[key].items()}
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise SizingError(f"{path}: no recorded model error ({error})") from error
    if not values or not all(math.isfinite(value) and value >= 0 for value in values.values()):
        raise SizingError(f"{path}: recorded model error must be finite and not negative")
    worst = max(values.values())
    return np.array([values.get(name, worst) for name in names]) / 100


def corrected(predicted, names, corrections):
    """The model's figures with the relative corrections that a check by simulation measured at some corners."""
    result = dict(predicted)
    for figure, by_corner in (corrections or {}).items():
        if figure not in result:
            raise SizingError(f"a correction names {figure}, which the model does not predict")
        values = np.array(result[figure], dtype=float)
        for corner, share in by_corner.items():
            if corner not in names:
                raise SizingError(f"a correction names {corner}, which is not a corner of the limits file")
            if not math.isfinite(share) or share <= -1:
                raise SizingError(f"a correction of {share!r} to {figure} at {corner} is not a simulated difference")
            values[names.index(corner)] *= 1 + share
        result[figure] = values
    return result


def size(limits_path, tables=devices.TABLE_DIR, margin=None, iterations=ITERATIONS, report=print,
         delay_stages=DELAY_STAGES, buffer_stages=BUFFER_STAGES, wiring=None, corrections=None, sampled=None,
         shunt="lvt"):
    """The smallest sizing by the model with the given shunt device, or with "any" the smaller of every shunt's.
    sampled gives, at some corners, a sigma over mean of the FWHM that a draw measured; the FWHM row's mismatch
    margin there takes the larger of it and the model's term."""
    if shunt != ANY and shunt not in sizing_module.SHUNT_DEVICES:
        raise SizingError(f"no shunt device {shunt!r}; the shunts are {', '.join(sizing_module.SHUNT_DEVICES)}, "
                          f"or {ANY}")
    shunts = tuple(sizing_module.SHUNT_DEVICES) if shunt == ANY else (shunt,)
    rows, skipped = read_rows(limits_path)
    corners = devices.load(read_corners(limits_path), tables)
    names = corners.names
    typical = corners["tt_27_1v20"] if "tt_27_1v20" in names else corners[names[0]]
    if margin is None:
        margin = MARGIN
    if not math.isfinite(margin) or margin < 0:
        raise SizingError(f"a design margin of {margin!r} is not a fraction of zero or more")
    floor = np.zeros(len(names))
    for corner, value in (sampled or {}).items():
        if corner not in names:
            raise SizingError(f"a sampled spread names {corner}, which is not a corner of the limits file")
        floor[names.index(corner)] = value
    area_rows = {row["name"] for row in rows if row["figure"] == "pulsegen.area_um2"}
    evaluations = 0
    best = None
    pairs = []

    def judge(candidate, everything=False):
        raw, spread = predict(candidate, corners, wiring)
        spread = np.maximum(spread, floor)
        predicted = corrected(raw, names, corrections)
        slacks = slack(rows, predicted, names, margins(rows, names, margin, model.MISMATCH_SIGMAS * spread))
        # the model holds only inside its tables, so a stage's load or input slew past the last
        # characterised value counts as a row that fails
        beyond = predicted.pop(TABLE_RANGE)
        reach = predicted.pop(REACH)
        for index, name in enumerate(names):
            slacks[(TABLE_RANGE, "max", name)] = -float(beyond[index])
            slacks[(REACH, "min", name)] = float(reach[index]) / REACH_MIN - 1
        cell = candidate["delay"]
        ratio = cell["cap"]["w"] * cell["cap"]["l"] / cell["shunt"]["w"]
        slacks[(CELL_RATIO, "min", "all")] = ratio / CELL_RATIO_MIN - 1
        if everything:
            raw.pop(TABLE_RANGE)
            inside = {TABLE_RANGE: beyond, REACH: reach, CELL_RATIO: ratio}
            return predicted, slacks, {"raw": raw, "spread": spread, "constraints": inside}
        return predicted, slacks

    for kind, stages, buffers in itertools.product(shunts, delay_stages, buffer_stages):
        cache = {}

        def evaluate(u):
            nonlocal evaluations
            key = tuple(np.round(u, 9))
            if key not in cache:
                evaluations += 1
                candidate = build(_widths(u), stages, buffers, typical, shunt=kind)
                cache[key] = (box_area(candidate), judge(candidate)[1])
            return cache[key]

        start = _unit(START)
        # the area row is the objective itself, so it is judged on the result and not steered
        keys = [key for key in evaluate(start)[1] if key[0] not in area_rows]
        constraints = [{"type": "ineq", "fun": lambda u: np.array([evaluate(u)[1][key] for key in keys]) - SNAP_GUARD},
                       {"type": "ineq", "fun": lambda u: np.concatenate([u, 1.0 - u])}]
        point = minimize(lambda u: evaluate(u)[0] / 100.0, start, method="COBYLA", constraints=constraints,
                         options={"maxiter": iterations, "rhobeg": 0.1, "tol": 1e-5}).x
        x = _widths(point)

        # snapping to the grid can undo a little of the kept slack; widths rounded up are tried next
        for snap in (True, "up"):
            candidate = sizing_module.check(build(x, stages, buffers, typical, snap=snap, shunt=kind))
            predicted, slacks, more = judge(candidate, everything=True)
            worst = min(slacks.values())
            if worst >= -1e-3:
                break
        box = area.bounding_box(candidate)["area_um2"]
        named = "" if len(shunts) == 1 else f", {kind} shunt"
        report(f"stages {stages}, buffers {buffers}{named}: area {box:.1f} um2, least slack {worst:+.3f}")
        feasible = worst >= -1e-3
        pairs.append({"stages": stages, "buffers": buffers, "shunt": kind, "area_um2": box, "feasible": feasible,
                      "least_slack": worst})
        rank = (not feasible, box if feasible else -worst)
        if best is None or rank < best[0]:
            best = (rank, candidate, predicted, slacks, more)

    _, candidate, predicted, slacks, more = best
    failing = sorted({key[0] for key, value in slacks.items() if value < -1e-3})
    by_corner = {name: {figure: float(values[index]) for figure, values in predicted.items()}
                 for index, name in enumerate(names)}
    parts = {"design": margin, "mismatch": model.MISMATCH_SIGMAS * np.maximum(more["spread"], floor)}
    binding = [bound_detail(key, value, rows, predicted, names, parts, more["constraints"])
               for key, value in sorted(slacks.items(), key=lambda item: item[1]) if value < -1e-3]
    return {"sizing": candidate, "predicted": by_corner, "margins": slacks, "rows": rows, "skipped": skipped,
            "evaluations": evaluations, "failing": failing, "margin": margin, "names": names,
            "values": predicted, "raw": more["raw"], "spread": more["spread"], "binding": binding,
            "corrections": corrections or {}, "pairs": ranked(pairs)}


def ranked(pairs):
    """Pairs of stage counts that the model holds, smallest area first, then those it does not, nearest first."""
    return sorted(pairs, key=lambda pair: (not pair["feasible"], pair["area_um2"] if pair["feasible"]
                                           else -pair["least_slack"], pair["stages"], pair["buffers"],
                                           pair.get("shunt", "lvt")))


def bound_detail(key, value, rows, predicted, names, parts, constraints):
    """What a refusal says of one bound that the best sizing missed: the bound, the corner, the figure reached
    and the margin that it carried, split into its parts."""
    name, bound, corner = key
    if name in CONSTRAINTS:
        figure = constraints[name] if name == CELL_RATIO else constraints[name][names.index(corner)]
        return {"row": name, "what": CONSTRAINTS[name], "bound": bound, "corner": corner, "value": float(figure),
                "slack": value}
    row = next(item for item in rows if item["name"] == name)
    index = names.index(corner)
    design = parts["design"]
    mismatch = float(parts["mismatch"][index]) if windowed(row) else 0.0
    return {"row": name, "what": row.get("about", name), "bound": bound, "limit": row[bound], "corner": corner,
            "value": float(predicted[row["figure"]][index]), "unit": row.get("unit", ""), "slack": value,
            "design_margin": design, "mismatch": mismatch, "margin": design + mismatch}


def refusal(result):
    """The lines of a refusal: each bound that binds, once per row at its worst corner."""
    rows = [name for name in result["failing"] if name not in CONSTRAINTS]
    held = [CONSTRAINTS[name] for name in result["failing"] if name in CONSTRAINTS]
    what = ", ".join(rows) if rows else "the model's own bounds"
    within = f", within {'; '.join(held)}," if held else ""
    lines = [f"asaru_pulse: no sizing holds {what}{within} with a design margin of "
             f"{result['margin']:g}; the smallest that came nearest misses:"]
    seen = set()
    for item in result.get("binding", []):
        if item["row"] in seen:
            continue
        seen.add(item["row"])
        if "limit" not in item:
            where = "every corner" if item["corner"] == "all" else item["corner"]
            lines.append(f"  {item['what']}: {item['value']:.3g} at {where}")
            continue
        unit = f" {item['unit']}" if item["unit"] else ""
        mismatch = f", plus {item['mismatch']:.1%} for mismatch" if item["mismatch"] else ""
        lines.append(f"  {item['row']} {item['bound']} {item['limit']:g}{unit} at {item['corner']}: "
                     f"{item['value']:.4g}{unit} reached, with a margin of {item['margin']:.1%}: the design margin "
                     f"{item['design_margin']:.1%}{mismatch}")
    return "\n".join(lines)


def table(result):
    lines = [f"{'row':<14} {'limit':<22} {'worst':>10}  corner"]
    for row in result["rows"]:
        values = {corner: figures[row["figure"]] for corner, figures in result["predicted"].items()
                  if not row.get("corners") or corner in row["corners"]}
        limit = " ".join(f"{bound} {row[bound]}" for bound in ("min", "max") if bound in row)
        if "min" in row:
            value, corner = model.least(values)
            lines.append(f"{row['name']:<14} {limit:<22} {value:>10.4g}  {corner}")
        if "max" in row:
            value, corner = model.greatest(values)
            lines.append(f"{row['name']:<14} {limit:<22} {value:>10.4g}  {corner}")
    for name, why in result["skipped"]:
        lines.append(f"{name:<14} not modelled, {why}")
    return "\n".join(lines)


def write(result, out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    document = {**result["sizing"], "margin": result["margin"], "check": result.get("check", "not run"),
                "predicted": {corner: {figure: round(value, 6) for figure, value in sorted(figures.items())}
                              for corner, figures in sorted(result["predicted"].items())}}
    out.write_text(json.dumps(document, indent=2) + "\n")
    return out
