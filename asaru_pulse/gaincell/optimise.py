import itertools
import json
import math
from pathlib import Path

from .. import SizingError
from ..spice import corners as read_corners, read_limits
from . import area, model, scheme, tables as tables_module
from .characterise import CAP_SIDES

MODELLED = {"retention.retention_us", "gaincell.area_um2"}
SIGNOFF_ONLY = {"pattern.errors": "the 8x8 array's pattern bench",
                "retention.retention_error_pct": "the model's own error against ngspice"}

# the retention row is held with the prediction row's bound as its margin, so that a model within that bound
# of ngspice still meets the row
MARGIN = 0.25
# least distance of each fresh level from its trip, at every corner
READ_MARGIN = 0.05

WRITE_WIDTHS = (0.42, 0.63, 0.84)
WRITE_LENGTHS = (0.35, 0.425, 0.5)
READ_WIDTHS = (0.42, 0.63, 0.84)
READ_LENGTHS = (0.35, 0.425, 0.5)
# a cell without a capacitor is tried first, then capacitors between the least and greatest characterised side
SIDES = (min(side for side in CAP_SIDES if side), max(CAP_SIDES))
SNAP = 0.01
BISECTIONS = 12
TABLE_RANGE = "table_range"


def read_rows(limits_path):
    path = Path(limits_path)
    table = read_limits(path, SizingError)
    binding, skipped, objective = [], [], None
    for row in table.get("spec", []):
        figure = row.get("figure")
        if figure in SIGNOFF_ONLY:
            skipped.append((row["name"], f"judged by sign-off only: {SIGNOFF_ONLY[figure]}"))
        elif figure == "gaincell.area_um2":
            objective = row
        elif figure in MODELLED:
            if "min" not in row or "max" in row:
                raise SizingError(f"{path}: row {row.get('name')} must give a min on {figure}")
            binding.append(row)
        else:
            raise SizingError(f"{path}: row {row.get('name')} has figure {figure!r}, which the tool does not know")
    if not binding:
        raise SizingError(f"{path}: no retention row to size the gain cell for")
    return binding, skipped, objective


def slacks(predicted, rows, margin):
    """Relative slack of each retention row at each of its corners, and in volts at every corner: the distance of
    each fresh level from its trip over READ_MARGIN, and the stored one's distance below the highest level that
    the column and the write device's ratings take; positive is met."""
    result = {}
    for row in rows:
        for name in row.get("corners") or predicted:
            value = predicted[name][row["figure"]]
            result[(row["name"], "min", name)] = value / (row["min"] * (1 + margin)) - 1
    for name, figures in predicted.items():
        one = figures["one_v"]
        result[("read_zero", "min", name)] = figures["zero_trip_v"] - figures["zero_v"] - READ_MARGIN
        result[("read_one", "min", name)] = one - figures["one_trip_v"] - READ_MARGIN
        result[("one_above_vdd", "max", name)] = figures["vdd_v"] + scheme.ONE_ABOVE - one
        result[("gate_to_source", "max", name)] = scheme.GATE_RATING - (one - scheme.WWL_LOW)
    return result


def snap_up(value):
    return math.ceil(value / SNAP - 1e-6) * SNAP


def size(limits_path, tables=tables_module.TABLE_DIR, margin=None, report=print):
    rows, skipped, objective = read_rows(limits_path)
    corners = list(read_corners(limits_path).values())
    stress = scheme.gate_to_well(corners)
    loaded = tables_module.load(corners, tables)
    margin = MARGIN if margin is None else margin
    evaluations = 0

    def judge(candidate):
        nonlocal evaluations
        evaluations += 1
        try:
            predicted = model.predict(loaded, candidate)
        except tables_module.TableError as error:
            # a level outside the tables, such as a one pushed far above vdd in a cell without a capacitor
            return {"error": str(error)}, {(TABLE_RANGE, "max", "all"): -math.inf}
        return predicted, slacks(predicted, rows, margin)

    best = None
    for write_w, write_l, read_w, read_l in itertools.product(WRITE_WIDTHS, WRITE_LENGTHS, READ_WIDTHS,
                                                              READ_LENGTHS):
        def at(side):
            return model.cell(write_w, write_l, read_w, read_l, side)

        if min(judge(at(0.0))[1].values()) >= 0:
            high = 0.0
        else:
            low, high = SIDES
            if min(judge(at(high))[1].values()) < 0:
                continue
            if min(judge(at(low))[1].values()) >= 0:
                high = low
            else:
                for _ in range(BISECTIONS):
                    middle = (low + high) / 2
                    if min(judge(at(middle))[1].values()) >= 0:
                        high = middle
                    else:
                        low = middle
        side = min(snap_up(high), SIDES[1]) if high else 0.0
        candidate = model.check(at(side))
        predicted, found = judge(candidate)
        if min(found.values()) < 0:
            continue
        box = area.bounding_box(candidate)["area_um2"]
        if best is None or box < best[0] - 1e-9:
            best = (box, candidate, predicted, found)

    if best is None:
        # the cell with the greatest capacitor, to name the rows that bind
        candidate = model.cell(WRITE_WIDTHS[0], WRITE_LENGTHS[0], READ_WIDTHS[0], READ_LENGTHS[0], SIDES[1])
        predicted, found = judge(candidate)
        best = (area.bounding_box(candidate)["area_um2"], candidate, predicted, found)
    box, candidate, predicted, found = best
    failing = sorted({key[0] for key, value in found.items() if value < 0})
    report(f"gain cell: area {box:.2f} um2 after {evaluations} model evaluations")
    return {"sizing": candidate, "predicted": predicted, "margins": found, "rows": rows, "skipped": skipped,
            "objective": objective, "failing": failing, "margin": margin, "evaluations": evaluations,
            "gate_to_well": stress}


def table(result):
    lines = [f"{'row':<22} {'limit':<12} {'worst':>10}  corner"]
    for row in result["rows"]:
        names = row.get("corners") or list(result["predicted"])
        value, corner = min((result["predicted"][name][row["figure"]], name) for name in names)
        lines.append(f"{row['name']:<22} {'min ' + str(row['min']):<12} {value:>10.4g}  {corner}")
    if result["objective"] is not None:
        any_corner = next(iter(result["predicted"].values()))
        lines.append(f"{result['objective']['name']:<22} {'least':<12} {any_corner['gaincell.area_um2']:>10.4g}")
    stress = result["gate_to_well"]
    lines.append(f"{'gate_to_well':<22} {'max ' + str(scheme.GATE_RATING):<12} {stress['volts']:>10.4g}  "
                 f"{stress['corner']}")
    for name, why in result["skipped"]:
        lines.append(f"{name:<22} not modelled, {why}")
    lines.append("")
    lines.append(f"{'corner':<13}{'zero V':>8}{'trip V':>8}{'one V':>8}{'trip V':>8}{'C fF':>7}"
                 f"{'retention us':>14}  limiting, one settles")
    for name, figures in result["predicted"].items():
        retention = figures["retention.retention_us"]
        shown = f"{retention:>14.1f}" if math.isfinite(retention) else f"{'none':>14}"
        settles = figures["one_settles_v"]
        lines.append(f"{name:<13}{figures['zero_v']:>8.3f}{figures['zero_trip_v']:>8.3f}{figures['one_v']:>8.3f}"
                     f"{figures['one_trip_v']:>8.3f}{figures['zero_c_ff']:>7.1f}{shown}  {figures['limiting']}"
                     + (f", {settles:.3f} V" if settles is not None else ""))
    return "\n".join(lines)


def plain(value):
    if isinstance(value, float):
        return round(value, 6) if math.isfinite(value) else None
    return value


def write(result, out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    document = {
        "cell": "gaincell",
        "origin": "python3 -m asaru_pulse size",
        **result["sizing"],
        "levels": {"wwl_low_v": scheme.WWL_LOW, "rwl_low_v": scheme.RWL_LOW, "write_time_ns": scheme.WRITE_TIME * 1e9,
                   "read_earliest_ns": scheme.EARLY * 1e9, "read_latest_ns": scheme.LATE * 1e9,
                   "sense_low_share": scheme.SENSE_LOW, "sense_high_share": scheme.SENSE_HIGH},
        "margin": result["margin"],
        "gate_to_well_v": round(result["gate_to_well"]["volts"], 6),
        "box": {key: round(value, 6) for key, value in area.bounding_box(result["sizing"]).items()},
        "predicted": {corner: {figure: plain(value) for figure, value in sorted(figures.items())}
                      for corner, figures in result["predicted"].items()},
    }
    out.write_text(json.dumps(document, indent=2) + "\n")
    return out
