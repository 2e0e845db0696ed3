import math

import numpy as np

from .. import sizing
from . import area, retention, scheme

BITS = {0: "zero", 1: "one"}


def device(width, length):
    return {"w": round(width, 4), "l": round(length, 4), "nf": 1}


def cell(write_w, write_l, read_w, read_l, cap_side=0.0):
    """A gain cell of the given sizes in um; a cap_side of 0 leaves out the storage capacitor."""
    return {"write": device(write_w, write_l), "read": device(read_w, read_l),
            "cap": device(cap_side, cap_side) if cap_side else None}


def check(candidate):
    if not isinstance(candidate, dict):
        raise sizing.SizingError("gain cell: expected a JSON object")
    for role in ("write", "read", "cap"):
        if role == "cap" and candidate.get(role) is None and role in candidate:
            continue
        sizing.check_device(f"gaincell.{role}", candidate.get(role))
        if candidate[role]["nf"] != 1:
            raise sizing.SizingError(f"gaincell.{role}: the cell draws one finger, got nf = {candidate[role]['nf']}")
    if candidate["cap"] is not None and not math.isclose(candidate["cap"]["w"], candidate["cap"]["l"]):
        raise sizing.SizingError("gaincell.cap: the storage capacitor is square")
    return candidate


def crossing(levels, values, threshold):
    """Level of the last crossing of threshold by a curve that falls as the level rises: the levels past it
    read below threshold. None when every level reads below, inf when none does."""
    above = values > threshold
    if not above.any():
        return None
    k = int(np.nonzero(above)[0][-1])
    if k == len(levels) - 1:
        return math.inf
    share = (values[k] - threshold) / (values[k] - values[k + 1])
    return float(levels[k] + share * (levels[k + 1] - levels[k]))


def trips(table, candidate, levels=None):
    """Storage node levels where the read fails, in hold terms: a one below its trip pulls the bit line under
    the sense band's low edge too late for the earliest sampling time; a zero above its trip pulls it under the
    band's high edge before the latest. The column holds the level during the read, which the falling rwl
    couples below the hold level by the difference of the two stored levels."""
    vdd = table.vdd
    swept, early = table.sweep(candidate, "rbl_early")
    one = crossing(swept, early, scheme.SENSE_LOW * vdd)
    one = float(swept[0]) if one is None else one
    swept, late = table.sweep(candidate, "rbl_late")
    # a zero read holds the bit line up only below the first level that fails
    failing = np.nonzero(late < scheme.SENSE_HIGH * vdd)[0]
    if len(failing) == 0:
        zero = float(swept[-1])
    elif failing[0] == 0:
        zero = -math.inf
    else:
        k = int(failing[0]) - 1
        share = (late[k] - scheme.SENSE_HIGH * vdd) / (late[k] - late[k + 1])
        zero = float(swept[k] + share * (swept[k + 1] - swept[k]))
    levels = levels or {(bit, quantity): table.level(candidate, bit, quantity) for bit in (0, 1)
                        for quantity in ("stored", "read")}
    shift = {bit: levels[bit, "stored"] - levels[bit, "read"] for bit in (0, 1)}
    return {0: zero + shift[0], 1: one + shift[1]}


def hold(table, candidate, bit, trip, level):
    if not math.isfinite(trip):
        return {"limiting": True, "seconds": 0.0, "settles_v": None}
    (_, axis), _ = table.leakage[bit, "i_junction"]
    return retention.hold(level, trip, bit == 0, lambda levels: table.leak(candidate, bit, levels),
                          lambda levels: table.capacitance_at(candidate, bit, levels),
                          (float(axis[0]), float(axis[-1])))


def corner_figures(table, candidate):
    levels = {(bit, quantity): table.level(candidate, bit, quantity) for bit in (0, 1)
              for quantity in ("stored", "read")}
    limits = trips(table, candidate, levels)
    figures = {"vdd_v": table.vdd, "sense_low_v": scheme.SENSE_LOW * table.vdd,
               "sense_high_v": scheme.SENSE_HIGH * table.vdd}
    limiting = []
    for bit, word in BITS.items():
        level = levels[bit, "stored"]
        result = hold(table, candidate, bit, limits[bit], level)
        figures[f"{word}_v"] = level
        figures[f"{word}_read_v"] = levels[bit, "read"]
        figures[f"{word}_trip_v"] = limits[bit]
        figures[f"{word}_limiting"] = result["limiting"]
        figures[f"{word}_retention_us"] = result["seconds"] * 1e6
        figures[f"{word}_settles_v"] = result["settles_v"]
        figures[f"{word}_c_ff"] = float(table.capacitance_at(candidate, bit, [level])[0] * 1e15)
        if result["limiting"]:
            limiting.append((result["seconds"] * 1e6, word))
    worst = min(limiting) if limiting else (math.inf, "none")
    figures["retention.retention_us"] = worst[0]
    figures["limiting"] = worst[1]
    figures["fresh_cross_ns"] = table.fresh(candidate, "fresh_cross") * 1e9
    figures["fresh_clamp_v"] = table.fresh(candidate, "fresh_clamp")
    figures["gaincell.area_um2"] = area.bounding_box(candidate)["area_um2"]
    return figures


def predict(tables, candidate, names=None):
    return {name: corner_figures(tables[name], candidate) for name in (names or tables)}
