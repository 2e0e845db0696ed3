import math

import numpy as np

from .. import SizingError

POINTS = 400


class RetentionError(SizingError):
    pass


def settling(levels, currents, direction):
    """The first level along the path where the current stops pushing the node in direction, or the path's end."""
    pushing = currents * direction > 0
    if pushing.all():
        return float(levels[-1])
    k = int(np.argmin(pushing))
    if k == 0:
        return float(levels[0])
    # the current falls to zero between the last point that pushes and the first that does not
    low, high = currents[k - 1], currents[k]
    share = low / (low - high) if low != high else 0.0
    return float(levels[k - 1] + share * (levels[k] - levels[k - 1]))


def hold(level, trip, fails_above, current, capacitance, span, points=POINTS):
    """Hold time from level to trip under dV/dt = I(V) / C(V), or the level where the node settles.

    fails_above says on which side of trip the read fails. current and capacitance take an array of levels;
    span gives the lowest and highest level that the tables hold, for the search of a settling level."""
    for name, value in (("level", level), ("trip", trip)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RetentionError(f"{name} {value!r} is not a finite number")
    if (level >= trip) if fails_above else (level <= trip):
        return {"limiting": True, "seconds": 0.0, "settles_v": None}
    direction = 1.0 if fails_above else -1.0
    path = np.linspace(level, trip, points)
    currents = np.asarray(current(path), dtype=float)
    if currents.shape != path.shape or not np.isfinite(currents).all():
        raise RetentionError("the leakage is not a finite value at every level of the path")
    if (currents * direction > 0).all():
        capacitances = np.asarray(capacitance(path), dtype=float)
        if capacitances.shape != path.shape or not np.isfinite(capacitances).all() or (capacitances <= 0).any():
            raise RetentionError("the capacitance is not a positive value at every level of the path")
        rate = capacitances / np.abs(currents)
        seconds = float(np.sum((rate[1:] + rate[:-1]) / 2 * np.diff(path)) * direction)
        return {"limiting": True, "seconds": seconds, "settles_v": None}

    # the node stops short of the trip, where the current changes sign, or moves away from it
    if currents[0] * direction > 0:
        return {"limiting": False, "seconds": math.inf, "settles_v": settling(path, currents, direction)}
    away = np.linspace(level, span[0] if fails_above else span[1], points)
    backward = np.asarray(current(away), dtype=float)
    if backward.shape != away.shape or not np.isfinite(backward).all():
        raise RetentionError("the leakage is not a finite value at every level away from the trip")
    return {"limiting": False, "seconds": math.inf, "settles_v": settling(away, backward, -direction)}
