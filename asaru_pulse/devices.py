from functools import lru_cache
from pathlib import Path

import numpy as np

from . import sizing
from .characterise import DELAY_FACTOR, MISMATCH_N_W, PARTNER_RATIO, TABLES, CharacterisationError, read_table, stage_axes

NFET = sizing.DEVICE_TYPES["n"]
PFET = sizing.DEVICE_TYPES["p"]
TABLE_DIR = Path("data/characterisation")
DEVICE_TABLES = ("switching_resistance", "capacitance", "off_current", "driver_current", "mismatch", "stage_delay")
# gate areas of the devices whose mismatch the table holds, in um2
MISMATCH_AREA = {"fall": MISMATCH_N_W * sizing.L_MIN, "rise": MISMATCH_N_W * PARTNER_RATIO * sizing.L_MIN}
SHARES = {"vds_v", "vgs_v"}
LOGARITHMIC = {"n_w_um", "shunt_w_um", "cap_side_um", "load_ff_per_um", "x"}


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


def table(rows, columns, names, match, axes, where, offset=None, supplies=None):
    """A Table over the given columns for the corners in order, from rows that match; every corner
    must hold the whole grid. Voltage axes swept in steps of the corner's supply are given with
    supplies (corner to vdd) and held as shares of it, so that every corner has the same grid."""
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
    result = Table(grid, values, [column in LOGARITHMIC for column in axes], where, offset)
    result.names = list(axes)
    return result


class Corners:
    """Device figures of a set of corners from the characterisation tables; each figure is an array
    with one value per corner, in the order of names."""

    def __init__(self, rows, tables):
        self.names = list(rows)
        self.vdd = np.array([float(row["vdd"]) for row in rows.values()])

        supplies = {name: float(row["vdd"]) for name, row in rows.items()}

        def make(name, match, axes, offset=None):
            shared = supplies if SHARES & set(axes) else None
            return table(tables[name], TABLES[name], self.names, match, axes, name, offset, shared)

        kinds = (("n", NFET), ("p", PFET))
        self.resistance = {kind: make("switching_resistance", {"device": model, "quantity": "r_switch"},
                                      ("w_um", "l_um")) for kind, model in kinds}
        self.gate = {kind: make("capacitance", {"device": model, "quantity": "c_gate"}, ("w_um", "l_um"))
                     for kind, model in kinds}
        self.drain = {kind: make("capacitance", {"device": model, "quantity": "c_drain"}, ("w_um", "l_um"))
                      for kind, model in kinds}
        self.plate = make("capacitance", {"device": NFET, "quantity": "c_cap"}, ("w_um",))
        self.leakage = {kind: make("off_current", {"device": model, "quantity": "i_off"}, ("w_um", "l_um", "vds_v"))
                        for kind, model in kinds}
        self.driver = make("driver_current", {"device": NFET, "quantity": "i_d"}, ("vgs_v", "vds_v", "vsb_v"))
        self.spread = {edge: make("mismatch", {"edge": edge, "quantity": "t50_sigma"}, ()) for edge in ("rise", "fall")}

        self.stages = {}
        kinds = [("inverter", edge, "0") for edge in ("rise", "fall")] + [("nand", edge, "0") for edge in ("rise", "fall")]
        kinds += [("delay", "fall", vctrl) for vctrl in ("0", "1.2")]
        kinds += [("line", edge, vctrl) for edge in ("rise", "fall") for vctrl in ("0", "1.2")]
        for stage, edge, vctrl in (kinds if "stage_delay" in tables else ()):
            axes = stage_axes(stage, edge, float(vctrl))
            quantities = ("excess", "slew", *(("dwell",) if stage != "nand" and stage != "inverter"
                                               and edge == "fall" else ()))
            for quantity in quantities:
                # a floored input weakens the pMOS drive, and the delay grows as one over it
                offset = {"excess": DELAY_FACTOR, "slew": 0.0}.get(quantity) if "floor" in axes else None
                self.stages[stage, edge, float(vctrl), quantity] = make(
                    "stage_delay", {"stage": stage, "edge": edge, "vctrl_v": vctrl, "quantity": quantity}, axes,
                    offset)

    def __len__(self):
        return len(self.names)

    def __iter__(self):
        return iter(self.names)

    def __getitem__(self, name):
        return self.subset([name])

    def subset(self, names):
        """The same figures at some of the corners, in the order given."""
        picked = [self.names.index(name) for name in names]
        copy = object.__new__(Corners)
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

    def capacitor(self, device):
        """Gate capacitance of the square MOS capacitor of the delay cell, over a 0 to vdd step."""
        area = device["w"] * device["l"]
        return self.plate(area ** 0.5) * area * 1e-15

    def off_current(self, kind, device, vds):
        # the kit's bins make leakage per micron change from one width bin to the next,
        # so the table is read at the finger width and multiplied by the finger count
        share = np.asarray(vds / self.vdd, dtype=float)
        if share.size and np.all(share == share.flat[0]):
            share = float(share.flat[0])
        return self.leakage[kind](device["w"] / device["nf"], device["l"], share) * device["nf"]

    def driver_current(self, vgs, vds, vsb):
        return self.driver(vgs / self.vdd, vds / self.vdd, vsb)

    def mismatch(self, edge, area):
        """Sigma over mean of the t50 of an edge driven by a device of the given gate area in um2."""
        return self.spread[edge]() * (MISMATCH_AREA[edge] / area) ** 0.5

    def beyond(self, stage, edge, vctrl, *coordinates):
        """How far the load and the input slew of an edge lie past the ends of its stage table, as the
        logarithm of their ratio to the last characterised value; zero or less is inside."""
        table = self.stages[(stage, edge, float(vctrl), "excess")]
        result = np.full(len(self), -np.inf)
        for name, axis, coordinate in zip(table.names, table.axes, coordinates):
            if name in ("load_ff_per_um", "x"):
                result = np.maximum(result, np.log(np.maximum(np.asarray(coordinate, dtype=float), 1e-30)) - axis[-1])
        return result

    def stage(self, stage, edge, vctrl, quantity, *coordinates):
        key = (stage, edge, float(vctrl), quantity)
        if key not in self.stages:
            raise CharacterisationError(f"stage_delay: no table for {stage} {edge} at vctrl = {vctrl} V")
        return self.stages[key](*coordinates)


@lru_cache(maxsize=4)
def _tables(folder):
    folder = Path(folder)
    return {name: read_table(folder / f"{name}.csv", name) for name in DEVICE_TABLES}


def load(corners, folder=TABLE_DIR):
    """Device figures at the given corners of a limits file (name to row), which must all be in the tables."""
    return Corners(corners, _tables(str(folder)))


def load_tables(corners, tables):
    """The same from tables held in memory, as the characterisation has them before they are written."""
    return Corners(corners, tables)
