import itertools
import math

from .. import characterise as pool
from ..spice import SimulationError, corners as read_corners
from . import DECKS, scheme

LIMITS = "signoff/edram.limits.toml"
OUT = "data/characterisation"
RUNS = "build/runs/gaincell"

# the grid of the optimiser's sizes; every stored level is characterised at each of its points
WRITE_WIDTHS = (0.42, 0.84)
WRITE_LENGTHS = (0.35, 0.5)
READ_WIDTHS = (0.42, 0.84)
READ_LENGTHS = (0.35, 0.5)
# a side of 0 is a cell without a storage capacitor
CAP_SIDES = (0.0, 0.6, 1.2, 2.0, 3.0)

LEVEL_STEP = "10p"
LEVEL_MAX_STEP = "0.5n"
WWL_FALL = 1e-9
EDGE = 0.2e-9
HOLD_AFTER = 50e-9
READ_AFTER = 50e-9

# sweeps of sn in steps of vdd over 48 (leakage, read current) and over 24 (capacitance), past vdd for a one
# that the rising word line pushed above it
FINE = 48
COARSE = 24
ABOVE_VDD = 0.15

# column sweeps of the selected cell's level, in volts above the read word line's low level
ZERO_SWEEP = (0.1, 0.7, 0.025)
ONE_SWEEP = (0.4, 0.025)
RWL_FALL = 1e-9
COLUMN_MAX_STEP = "10n"

TABLES = {
    "gaincell_levels": ["corner", "write_w_um", "write_l_um", "read_w_um", "read_l_um", "cap_side_um", "bit",
                        "quantity", "value", "unit"],
    "gaincell_leakage": ["corner", "device", "w_um", "l_um", "bit", "sn_v", "quantity", "gmin_s", "value", "unit"],
    "gaincell_capacitance": ["corner", "part", "w_um", "l_um", "bit", "sn_v", "quantity", "value", "unit"],
    "gaincell_current": ["corner", "device", "w_um", "l_um", "rwl_v", "sn_v", "quantity", "value", "unit"],
    "gaincell_column": ["corner", "read_w_um", "read_l_um", "pattern", "sn_v", "quantity", "value", "unit"],
}

TEMPLATES = pool.environment(DECKS)


def deck(template, corner, **context):
    return pool.deck(template, corner, TEMPLATES, **context)


def seconds(value):
    return f"{value * 1e9:g}n"


def volts_axis(vdd, count, above=ABOVE_VDD):
    step = vdd / count
    last = vdd + above
    return [round(step * k, 6) for k in range(int(math.floor(last / step + 1e-9)) + 1)]


def level_row(corner, conditions, quantity, value):
    return {"corner": corner["name"], **{key: pool.field(word) for key, word in conditions.items()},
            "quantity": quantity, "value": f"{value:.6g}", "unit": "V"}


# stored levels

def level_points():
    names = ("write_w_um", "write_l_um", "read_w_um", "read_l_um", "cap_side_um")
    grid = itertools.product(WRITE_WIDTHS, WRITE_LENGTHS, READ_WIDTHS, READ_LENGTHS, CAP_SIDES)
    return [dict(zip(names, point)) for point in grid]


def levels_run(corner):
    vdd = corner["vdd"]
    low_at = WWL_FALL + EDGE
    rise = low_at + scheme.WRITE_TIME
    high_at = rise + EDGE
    turn = high_at + 20e-9
    hold_at = high_at + HOLD_AFTER
    rwl_fall = hold_at + 10e-9
    read_at = rwl_fall + EDGE + READ_AFTER
    copies = []
    for point in level_points():
        for bit in (0, 1):
            index = len(copies)
            side = point["cap_side_um"]
            copies.append({"name": f"k{index}", "index": index, "bit": bit, "point": point,
                           "write": pool.geometry(point["write_w_um"], point["write_l_um"]),
                           "read": pool.geometry(point["read_w_um"], point["read_l_um"]),
                           "cap": pool.geometry(side, side) if side else None})
    text = deck("levels.sp.j2", corner, vdd=vdd, copies=copies, write_model=scheme.WRITE, read_model=scheme.READ,
                wwl_fall=seconds(WWL_FALL), wwl_low_at=seconds(low_at), wwl_low=scheme.WWL_LOW,
                wwl_rise=seconds(rise), wwl_high_at=seconds(high_at), turn=seconds(turn),
                turned=seconds(turn + EDGE), rwl_fall=seconds(rwl_fall), rwl_low_at=seconds(rwl_fall + EDGE),
                rwl_low=scheme.RWL_LOW, hold_at=seconds(hold_at), read_at=seconds(read_at), step=LEVEL_STEP,
                stop=seconds(read_at + 5e-9), max_step=LEVEL_MAX_STEP)
    names = [f"{kind}_{copy['index']}" for copy in copies for kind in ("stored", "read")]

    def collect(values):
        rows = []
        for copy in copies:
            conditions = {**copy["point"], "bit": copy["bit"]}
            for kind in ("stored", "read"):
                rows.append(level_row(corner, conditions, kind, values[f"{kind}_{copy['index']}"]))
        return rows

    return pool.Run("gaincell_levels", corner, scheme.WRITE, "levels", text, names, collect)


# hold leakage

def leakage_run(corner):
    vdd = corner["vdd"]
    axis = volts_axis(vdd, FINE)
    sweep = pool.sweep(axis)
    copies = []
    for length in WRITE_LENGTHS:
        for bit in (0, 1):
            for width in WRITE_WIDTHS:
                copies.append({"index": len(copies), "bit": bit, "write": pool.geometry(width, length)})
    text = deck("leakage.sp.j2", corner, vdd=vdd, model=scheme.WRITE, copies=copies, sweep=sweep)
    names = [f"isn_{copy['index']}_{k}" for copy in copies for k in range(len(axis))]
    gmin = f"{pool.GMIN:g}"

    def collect(values):
        rows = []
        for length in WRITE_LENGTHS:
            for bit in (0, 1):
                pair = [copy for copy in copies if copy["bit"] == bit and copy["write"]["l"] == length]
                for k, level in enumerate(axis):
                    currents = [values[f"isn_{copy['index']}_{k}"] for copy in pair]
                    for copy, current in zip(pair, currents):
                        rows.append(leakage_row(corner, copy["write"]["w"], length, bit, level, "i_sn", current, "A",
                                                gmin))
                    channel, junction = pool.split_leakage([copy["write"]["w"] for copy in pair], currents)
                    rows.append(leakage_row(corner, "", length, bit, level, "i_channel", channel, "A/um", gmin))
                    rows.append(leakage_row(corner, "", length, bit, level, "i_junction", junction, "A", gmin))
        return rows

    return pool.Run("gaincell_leakage", corner, scheme.WRITE, "hold", text, names, collect)


def leakage_row(corner, width, length, bit, level, quantity, value, unit, gmin):
    return {"corner": corner["name"], "device": scheme.WRITE, "w_um": pool.field(width),
            "l_um": pool.field(length), "bit": str(bit), "sn_v": pool.field(level), "quantity": quantity,
            "gmin_s": gmin, "value": f"{value:.6g}", "unit": unit}


# storage node capacitance

def capacitance_run(corner):
    vdd = corner["vdd"]
    biases = volts_axis(vdd, COARSE)
    copies = []
    for width, length in itertools.product(READ_WIDTHS, READ_LENGTHS):
        copies.append({"part": "read", "bit": "", "device": pool.geometry(width, length)})
    for side in CAP_SIDES:
        if side:
            copies.append({"part": "capacitor", "bit": "", "device": pool.geometry(side, side)})
    for width, length, bit in itertools.product(WRITE_WIDTHS, WRITE_LENGTHS, (0, 1)):
        copies.append({"part": "write", "bit": bit, "device": pool.geometry(width, length)})
    for index, copy in enumerate(copies):
        copy["index"] = index
    text = deck("capacitance.sp.j2", corner, vdd=vdd, copies=copies, biases=biases, read_model=scheme.READ,
                write_model=scheme.WRITE)
    def name(copy, k):
        return f"c_{copy['index']}_{k}"

    names = [name(copy, k) for copy in copies for k in range(len(biases))]

    def collect(values):
        rows = []
        for copy in copies:
            for k, level in enumerate(biases):
                rows.append({"corner": corner["name"], "part": copy["part"],
                             "w_um": pool.field(copy["device"]["w"]), "l_um": pool.field(copy["device"]["l"]),
                             "bit": str(copy["bit"]), "sn_v": pool.field(level), "quantity": "c_sn",
                             "value": f"{values[name(copy, k)] * 1e15:.6g}", "unit": "fF"})
        return rows

    return pool.Run("gaincell_capacitance", corner, scheme.READ, "c_sn", text, names, collect)


# read current

def current_run(corner):
    vdd = corner["vdd"]
    axis = volts_axis(vdd, FINE)
    sweep = pool.sweep(axis)
    copies = [{"index": index, "read": pool.geometry(width, length)}
              for index, (width, length) in enumerate(itertools.product(READ_WIDTHS, READ_LENGTHS))]
    text = deck("current.sp.j2", corner, vdd=vdd, model=scheme.READ, copies=copies, sweep=sweep,
                rwl_low=scheme.RWL_LOW)
    def name(copy, k):
        return f"iread_{copy['index']}_{k}"

    names = [name(copy, k) for copy in copies for k in range(len(axis))]

    def collect(values):
        rows = []
        for copy in copies:
            for k, level in enumerate(axis):
                rows.append({"corner": corner["name"], "device": scheme.READ,
                             "w_um": pool.field(copy["read"]["w"]), "l_um": pool.field(copy["read"]["l"]),
                             "rwl_v": pool.field(scheme.RWL_LOW), "sn_v": pool.field(level), "quantity": "i_read",
                             "value": f"{values[name(copy, k)]:.6g}", "unit": "A"})
        return rows

    return pool.Run("gaincell_current", corner, scheme.READ, "i_read", text, names, collect)


# read column

def column_levels(vdd):
    low = scheme.RWL_LOW
    start, stop, step = ZERO_SWEEP
    zeros = [round(low + start + step * k, 6) for k in range(int(round((stop - start) / step)) + 1)]
    start, step = ONE_SWEEP
    ones = [round(low + start + step * k, 6) for k in range(int(math.floor((vdd + step - low - start) / step)) + 1)]
    return zeros, ones


def column_run(corner, width, length, zero):
    """rbl of a column at the read window's edges against the selected cell's level: at the earliest time with the
    other cells holding ones, at the latest with them holding zeros. The other ones stand at the highest level
    that a sized cell may hold, and the other zeros at zero, the highest stored zero of the levels table at this
    corner."""
    vdd = corner["vdd"]
    zeros, ones = column_levels(vdd)
    early_at = RWL_FALL + scheme.EARLY
    late_at = RWL_FALL + scheme.LATE
    columns = []

    def add(kind, pattern, selected, **extra):
        columns.append({"index": len(columns), "name": f"{kind} {pattern} {selected:g}", "kind": kind,
                        "pattern": pattern, "selected": selected, **extra})

    one = vdd + scheme.ONE_ABOVE
    for level in ones:
        add("sweep", "one", level, at=seconds(early_at))
    for level in zeros:
        add("sweep", "zero", level, at=seconds(late_at))
    add("cross", "one", one, level=scheme.SENSE_LOW * vdd, at=seconds(late_at))
    text = deck("column.sp.j2", corner, vdd=vdd, rows=scheme.ROWS, columns=columns, model=scheme.READ,
                read=pool.geometry(width, length), one=one, zero=zero, bitline_ff=scheme.BITLINE_FF,
                rwl_fall=seconds(RWL_FALL), rwl_low_at=seconds(RWL_FALL + EDGE), rwl_low=scheme.RWL_LOW, step="10p",
                stop=seconds(late_at + 1e-9), max_step=COLUMN_MAX_STEP)
    names = []
    for column in columns:
        names += {"sweep": [f"rbl_{column['index']}"], "cross": [f"cross_{column['index']}",
                                                                  f"clamp_{column['index']}"]}[column["kind"]]

    def collect(values):
        rows = []

        def add_row(pattern, level, quantity, value, unit):
            rows.append({"corner": corner["name"], "read_w_um": pool.field(width),
                         "read_l_um": pool.field(length), "pattern": pattern, "sn_v": pool.field(level),
                         "quantity": quantity, "value": f"{value:.6g}", "unit": unit})

        for column in columns:
            index = column["index"]
            if column["kind"] == "sweep":
                quantity = "rbl_early" if column["pattern"] == "one" else "rbl_late"
                add_row(column["pattern"], column["selected"], quantity, values[f"rbl_{index}"], "V")
            else:
                add_row("one", column["selected"], "fresh_cross", values[f"cross_{index}"], "s")
                add_row("one", column["selected"], "fresh_clamp", values[f"clamp_{index}"], "V")
        return rows

    quantity = f"column-{pool.field(width)}-{pool.field(length)}"
    return pool.Run("gaincell_column", corner, scheme.READ, quantity, text, names, collect)


def highest_zero(rows, corner_name):
    levels = [float(item["value"]) for name, item in rows if name == "gaincell_levels"
              and item["corner"] == corner_name and item["quantity"] == "stored" and item["bit"] == "0"]
    if not levels:
        raise pool.CharacterisationError(f"{corner_name}: no stored zeros to set the column's other cells")
    return max(levels)


def plan(corners):
    kinds = [levels_run, capacitance_run, leakage_run, current_run]
    return [kind(corner) for kind in kinds for corner in corners]


def column_plan(corners, rows):
    runs = []
    for corner in corners:
        zero = highest_zero(rows, corner["name"])
        runs += [column_run(corner, width, length, zero) for width, length in itertools.product(READ_WIDTHS,
                                                                                                  READ_LENGTHS)]
    return runs


def characterise(limits=LIMITS, corner_names=None, workers=2, out=OUT, reference=None, runs=RUNS,
                 simulator=("ngspice",), command="python3 -m asaru_pulse characterise", report=pool.progress):
    try:
        table = read_corners(limits)
    except SimulationError as error:
        raise pool.CharacterisationError(str(error)) from None
    chosen = pool.select(table, corner_names)
    try:
        scheme.gate_to_well(chosen)
    except scheme.RatingError as error:
        raise pool.CharacterisationError(str(error)) from None
    rows = pool.execute(plan(chosen), workers, runs, simulator, report)
    rows += pool.execute(column_plan(chosen, rows), workers, runs, simulator, report)
    written = pool.write_tables(rows, chosen, out, command, TABLES)
    if reference is not None:
        pool.check(out, reference, chosen, TABLES)
    return written
