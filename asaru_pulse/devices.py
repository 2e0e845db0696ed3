from pathlib import Path

import numpy as np

from . import sizing
from .characterise import TABLES, CharacterisationError

NFET = sizing.DEVICE_TYPES["n"]
PFET = sizing.DEVICE_TYPES["p"]
TABLE_DIR = Path("data/characterisation")
DEVICE_TABLES = ("switching_resistance", "capacitance", "off_current")
SHARES = {"vds_v", "vgs_v"}


class Table:
    """Values of every corner on one grid of axes, interpolated multilinearly and held flat beyond the ends.
    With an offset, the reciprocal of value plus offset is interpolated instead, for a quantity that grows
    as one over a drive current."""

    def __init__(self, axes, values, logarithmic, where, offset=None):
        self.axes = [np.log(axis) if log else np.asarray(axis, dtype=float) for axis, log in zip(axes, logarithmic)]
        self.logarithmic = logarithmic
        self.offset = offset
        if offset is not None:
            if np.any(values + offset <= 0):
                raise CharacterisationError(f"{where}: a value at or below {-offset} has no reciprocal")
            values = 1.0 / (values + offset)
        self.values = values
        self.rows = np.arange(values.shape[0])
        self.where = where

    def subset(self, picked):
        copy = object.__new__(Table)
        copy.__dict__.update(self.__dict__)
        copy.values = self.values[picked]
        copy.rows = np.arange(len(picked))
        copy.memo = {}
        return copy

    def __call__(self, *coordinates):
        # sizes repeat from stage to stage and from one setting to the other, so lookups at one point are kept
        if all(isinstance(coordinate, (int, float)) for coordinate in coordinates):
            memo = self.__dict__.setdefault("memo", {})
            if coordinates not in memo:
                memo[coordinates] = self.lookup(*coordinates)
            return memo[coordinates]
        return self.lookup(*coordinates)

    def lookup(self, *coordinates):
        count = self.values.shape[0]
        flat = self.values.reshape(count, -1)
        stride = flat.shape[1]
        base = np.zeros(count, dtype=int)
        offsets = np.zeros(1, dtype=int)
        weights = np.ones((count, 1))
        for axis, log, coordinate, size in zip(self.axes, self.logarithmic, coordinates, self.values.shape[1:]):
            stride //= size
            if size == 1:
                continue
            value = np.asarray(coordinate, dtype=float)
            if log:
                value = np.log(np.maximum(value, 1e-30))
            index = np.minimum(np.maximum(np.searchsorted(axis, value, side="right") - 1, 0), size - 2)
            fraction = np.minimum(np.maximum((value - axis[index]) / (axis[index + 1] - axis[index]), 0.0), 1.0)
            fraction = fraction.reshape(-1, 1)
            base = base + index * stride

            # each axis doubles the points of the cell: the lower ones, then the upper ones a stride on
            weights = np.concatenate([weights * (1.0 - fraction), weights * fraction], axis=1)
            offsets = np.concatenate([offsets, offsets + stride])
        positions = base.reshape(-1, 1) + offsets
        if positions.shape[0] == 1:
            positions = np.repeat(positions, count, axis=0)
        total = np.sum(weights * flat[self.rows[:, None], positions], axis=1)
        return total if self.offset is None else 1.0 / total - self.offset


_GROUPS = {}


def _grouped(rows, keys, fields):
    """Rows as (item, value) grouped by their words in the given columns, made once for each table."""
    place = (id(rows), fields)
    if place not in _GROUPS or _GROUPS[place][0] is not rows:
        groups = {}
        for key, value in rows.items():
            item = dict(zip(keys, key))
            groups.setdefault(tuple(item[field] for field in fields), []).append((item, value))
        _GROUPS[place] = (rows, groups)
    return _GROUPS[place][1]


def table(rows, columns, names, match, axes, where, offset=None, supplies=None, logarithmic=()):
    """A Table over the given columns for the corners in order, from rows that match; every corner
    must hold the whole grid. Voltage axes swept in steps of the corner's supply are given with
    supplies (corner to vdd) and held as shares of it, so that every corner has the same grid.
    Columns in logarithmic are interpolated in the logarithm of their values."""
    keys = [column for column in columns if column != "value"]
    fields = tuple(sorted(match))
    chosen = {}
    for item, value in _grouped(rows, keys, fields).get(tuple(match[field] for field in fields), ()):
        if item["corner"] in names:
            point = [float(item[column]) for column in axes]
            if supplies is not None:
                point = [round(number / supplies[item["corner"]], 6) if column in SHARES else number
                         for column, number in zip(axes, point)]
            chosen[(item["corner"], *point)] = value
    if not chosen:
        raise CharacterisationError(f"{where}: no rows for {match}")
    grid = [sorted({key[index + 1] for key in chosen}) for index in range(len(axes))]
    values = np.empty((len(names), *(len(axis) for axis in grid)))
    for position, name in enumerate(names):
        for point in np.ndindex(*values.shape[1:]):
            key = (name, *(axis[index] for axis, index in zip(grid, point)))
            if key not in chosen:
                raise CharacterisationError(f"{where}: no row at {key} for {match}")
            values[(position, *point)] = chosen[key]
    result = Table(grid, values, [column in logarithmic for column in axes], where, offset)
    result.names = list(axes)
    return result


class Corners:
    """Device figures of a set of corners from the characterisation tables; each figure is an array
    with one value per corner, in the order of names."""

    columns = TABLES
    logarithmic = frozenset()

    def __init__(self, rows, tables):
        self.names = list(rows)
        self.vdd = np.array([float(row["vdd"]) for row in rows.values()])

        supplies = {name: float(row["vdd"]) for name, row in rows.items()}

        def make(name, match, axes, offset=None):
            shared = supplies if SHARES & set(axes) else None
            return table(tables[name], self.columns[name], self.names, match, axes, name, offset, shared,
                         self.logarithmic)

        self.read(make, tables)

    def read(self, make, tables):
        kinds = (("n", NFET), ("p", PFET))
        self.resistance = {kind: make("switching_resistance", {"device": model, "quantity": "r_switch"},
                                      ("w_um", "l_um")) for kind, model in kinds}
        self.gate = {kind: make("capacitance", {"device": model, "quantity": "c_gate"}, ("w_um", "l_um"))
                     for kind, model in kinds}
        self.drain = {kind: make("capacitance", {"device": model, "quantity": "c_drain"}, ("w_um", "l_um"))
                      for kind, model in kinds}
        self.leakage = {kind: make("off_current", {"device": model, "quantity": "i_off"}, ("w_um", "l_um", "vds_v"))
                        for kind, model in kinds}

    def __len__(self):
        return len(self.names)

    def __iter__(self):
        return iter(self.names)

    def __getitem__(self, name):
        return self.subset([name])

    def subset(self, names):
        """The same figures at some of the corners, in the order given."""
        picked = [self.names.index(name) for name in names]
        copy = object.__new__(type(self))
        copy.names = list(names)
        for attribute, value in self.__dict__.items():
            if isinstance(value, Table):
                value = value.subset(picked)
            elif isinstance(value, dict):
                value = {key: item.subset(picked) for key, item in value.items()}
            elif attribute == "vdd":
                value = value[picked]
            elif attribute in ("names", "solutions"):
                continue
            setattr(copy, attribute, value)
        return copy

    def switching_resistance(self, kind, device):
        """Ohm, of a device of total width w in nf fingers."""
        finger = device["w"] / device["nf"]
        return self.resistance[kind](finger, device["l"]) / device["w"]

    def gate_capacitance(self, kind, device):
        return self.gate[kind](device["w"] / device["nf"], device["l"]) * device["w"] * 1e-15

    def drain_capacitance(self, kind, device):
        return self.drain[kind](device["w"] / device["nf"], device["l"]) * device["w"] * 1e-15

    def off_current(self, kind, device, vds):
        # the kit's bins make leakage per micron change from one width bin to the next,
        # so the table is read at the finger width and multiplied by the finger count
        share = np.asarray(vds / self.vdd, dtype=float)
        if share.size and np.all(share == share.flat[0]):
            share = float(share.flat[0])
        return self.leakage[kind](device["w"] / device["nf"], device["l"], share) * device["nf"]
