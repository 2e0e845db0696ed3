import bisect
import math
from pathlib import Path

import numpy as np

from .. import characterise as pool
from .characterise import TABLES

TABLE_DIR = Path("data/characterisation")
SIZES = ("write_w_um", "write_l_um", "read_w_um", "read_l_um", "cap_side_um")


class TableError(pool.CharacterisationError):
    pass


def read(folder, name):
    try:
        return pool.read_table(Path(folder) / f"{name}.csv", name, TABLES)
    except pool.CharacterisationError as error:
        raise TableError(str(error)) from None


def records(rows, name):
    columns = [column for column in TABLES[name] if column != "value"]
    return [({column: key[index] for index, column in enumerate(columns)}, value) for key, value in rows.items()]


def number(where, text):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{where}: {text!r} is not finite")
    return value


def grid(items, axes, where):
    """Values on the full rectangular grid of the given columns, with the axes in ascending order."""
    points = {}
    for fields, value in items:
        key = tuple(number(where, fields[axis]) for axis in axes)
        if key in points:
            raise TableError(f"{where}: two rows at {dict(zip(axes, key))}")
        points[key] = value
    if not points:
        raise TableError(f"{where}: no rows")
    values = [sorted({key[k] for key in points}) for k in range(len(axes))]
    shape = tuple(len(axis) for axis in values)
    if len(points) != math.prod(shape):
        raise TableError(f"{where}: {len(points)} rows do not fill a grid of {' x '.join(map(str, shape))}")
    array = np.empty(shape)
    for key, value in points.items():
        array[tuple(axis.index(coordinate) for axis, coordinate in zip(values, key))] = value
    return [np.array(axis) for axis in values], array


def interpolator(axes, array, where):
    """Multilinear interpolation on the grid; an axis of one value holds the table constant along it."""

    def call(*coordinates):
        result = array
        for axis, value in zip(axes, coordinates):
            low, high, share = bracket(axis, value, where)
            result = result[low] * (1 - share) + result[high] * share
        return float(result)

    call.axes = axes
    return call


class Corner:
    """The gain cell's tables at one corner, as functions of the cell's sizes and of the storage node's level."""

    def __init__(self, corner, tables):
        self.corner = corner
        self.name = corner["name"]
        self.vdd = float(corner["vdd"])
        mine = {name: [(fields, value) for fields, value in items if fields["corner"] == self.name]
                for name, items in tables.items()}
        for name, items in mine.items():
            if not items:
                raise TableError(f"{name}: no rows at {self.name}")

        def pick(name, unit, **match):
            where = f"{name} at {self.name}, " + ", ".join(f"{key} {value}" for key, value in match.items())
            picked = [item for item in mine[name] if all(item[0][key] == value for key, value in match.items())]
            for fields, _ in picked:
                if fields["unit"] != unit:
                    raise TableError(f"{where}: unit {fields['unit']!r}, expected {unit!r}")
            return picked, where

        self.levels = {}
        for bit in (0, 1):
            for quantity in ("stored", "read"):
                picked, where = pick("gaincell_levels", "V", bit=str(bit), quantity=quantity)
                self.levels[bit, quantity] = interpolator(*grid(picked, SIZES, where), where)

        self.leakage = {}
        for bit in (0, 1):
            for quantity, unit in (("i_junction", "A"), ("i_channel", "A/um")):
                picked, where = pick("gaincell_leakage", unit, bit=str(bit), quantity=quantity)
                self.leakage[bit, quantity] = grid(picked, ("l_um", "sn_v"), where)

        self.capacitance = {}
        for part, axes in (("read", ("w_um", "l_um", "sn_v")), ("capacitor", ("w_um", "sn_v"))):
            picked, where = pick("gaincell_capacitance", "fF", part=part)
            self.capacitance[part] = grid(picked, axes, where)
        for bit in (0, 1):
            picked, where = pick("gaincell_capacitance", "fF", part="write", bit=str(bit))
            self.capacitance["write", bit] = grid(picked, ("w_um", "l_um", "sn_v"), where)

        picked, where = pick("gaincell_current", "A", quantity="i_read")
        self.current = grid(picked, ("w_um", "l_um", "sn_v"), where)

        self.column = {}
        for quantity in ("rbl_early", "rbl_late"):
            picked, where = pick("gaincell_column", "V", quantity=quantity)
            self.column[quantity] = grid(picked, ("read_w_um", "read_l_um", "sn_v"), where)
        for quantity, unit in (("fresh_cross", "s"), ("fresh_clamp", "V")):
            picked, where = pick("gaincell_column", unit, quantity=quantity)
            self.column[quantity] = interpolator(*grid(picked, ("read_w_um", "read_l_um"), where), where)

    # sizes

    def level(self, cell, bit, quantity="stored"):
        function = self.levels[bit, quantity]
        side = cell["cap"]["w"] if cell["cap"] else 0.0
        sides = function.axes[SIZES.index("cap_side_um")]
        # a cell without a capacitor is a point of its own, never the end of a line to the smallest capacitor
        if 0 < side < sides[sides > 0].min() - 1e-9:
            raise TableError(f"gaincell_levels at {self.name}: a capacitor of {side:g} um lies below the least "
                             "characterised side")
        return function(cell["write"]["w"], cell["write"]["l"], cell["read"]["w"], cell["read"]["l"], side)

    def leak(self, cell, bit, levels):
        """Current into the storage node at each level, with the write bit line at the level opposite to bit."""
        levels = np.asarray(levels, dtype=float)
        width, length = cell["write"]["w"], cell["write"]["l"]
        total = np.zeros_like(levels)
        for quantity, scale in (("i_junction", 1.0), ("i_channel", width)):
            (lengths, axis), array = self.leakage[bit, quantity]
            total += scale * along(lengths, array, length, axis, levels, f"gaincell_leakage at {self.name}")
        return total

    def capacitance_at(self, cell, bit, levels):
        """Storage node capacitance in F at each level: read device gate, capacitor and write device."""
        levels = np.asarray(levels, dtype=float)
        where = f"gaincell_capacitance at {self.name}"
        (widths, lengths, axis), array = self.capacitance["read"]
        read = plane(widths, lengths, array, cell["read"]["w"], cell["read"]["l"], where)
        total = np.interp(levels, axis, read, left=np.nan, right=np.nan)
        if cell["cap"]:
            (sides, axis), array = self.capacitance["capacitor"]
            side = cell["cap"]["w"]
            per_area = array / (sides ** 2)[:, None]
            total += along(sides, per_area, side, axis, levels, where) * side * cell["cap"]["l"]
        (widths, lengths, axis), array = self.capacitance["write", bit]
        write = plane(widths, lengths, array, cell["write"]["w"], cell["write"]["l"], where)
        total += np.interp(levels, axis, write, left=np.nan, right=np.nan)
        if np.isnan(total).any():
            raise TableError(f"{where}: a level outside {axis[0]:g} V to {axis[-1]:g} V")
        return total * 1e-15

    def read_current(self, cell, levels):
        (widths, lengths, axis), array = self.current
        curve = plane(widths, lengths, array, cell["read"]["w"], cell["read"]["l"], f"gaincell_current at {self.name}")
        return np.interp(np.asarray(levels, dtype=float), axis, curve)

    def sweep(self, cell, quantity):
        (widths, lengths, axis), array = self.column[quantity]
        return axis, plane(widths, lengths, array, cell["read"]["w"], cell["read"]["l"],
                           f"gaincell_column at {self.name}")

    def fresh(self, cell, quantity):
        return self.column[quantity](cell["read"]["w"], cell["read"]["l"])


def bracket(axis, value, where):
    """The grid points on either side of value and its share of the way from the first to the second."""
    first, last = float(axis[0]), float(axis[-1])
    if not first - 1e-9 <= value <= last + 1e-9:
        raise TableError(f"{where}: {value:g} lies outside the table's {first:g} to {last:g}")
    count = len(axis)
    if count == 1:
        return 0, 0, 0.0
    k = min(max(bisect.bisect_right(axis, value) - 1, 0), count - 2)
    return k, k + 1, (value - float(axis[k])) / (float(axis[k + 1]) - float(axis[k]))


def along(sizes, array, size, axis, levels, where):
    low, high, share = bracket(sizes, size, where)
    curve = array[low] * (1 - share) + array[high] * share
    if levels.size and (levels.min() < axis[0] - 1e-9 or levels.max() > axis[-1] + 1e-9):
        raise TableError(f"{where}: a level outside {axis[0]:g} V to {axis[-1]:g} V")
    return np.interp(levels, axis, curve)


def plane(widths, lengths, array, width, length, where):
    w0, w1, a = bracket(widths, width, where)
    l0, l1, b = bracket(lengths, length, where)
    return ((array[w0, l0] * (1 - b) + array[w0, l1] * b) * (1 - a)
            + (array[w1, l0] * (1 - b) + array[w1, l1] * b) * a)


def load(corners, folder=TABLE_DIR):
    """The tables of every corner, in the order of corners."""
    tables = {name: records(read(folder, name), name) for name in TABLES}
    return {corner["name"]: Corner(corner, tables) for corner in corners}
