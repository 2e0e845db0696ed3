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
        self.where = where

    def subset(self, picked):
        copy = object.__new__(Table)
        copy.__dict__.update(self.__dict__)
        copy.values = self.values[picked]
        return copy

    def __call__(self, *coordinates):
        count = self.values.shape[0]
        indices, weights = [], []
        for axis, log, coordinate in zip(self.axes, self.logarithmic, coordinates):
            value = np.broadcast_to(np.asarray(coordinate, dtype=float), (count,))
            if log:
                value = np.log(np.maximum(value, 1e-30))
            if len(axis) == 1:
                indices.append(np.zeros(count, dtype=int))
                weights.append(np.zeros(count))
                continue
            index = np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2)
            fraction = np.clip((value - axis[index]) / (axis[index + 1] - axis[index]), 0.0, 1.0)
            indices.append(index)
            weights.append(fraction)
        rows = np.arange(count)
        total = np.zeros(count)
        for corner in range(1 << len(indices)):
            weight = np.ones(count)
            position = [rows]
            for bit, (index, fraction) in enumerate(zip(indices, weights)):
                if corner >> bit & 1:
                    weight = weight * fraction
                    position.append(np.minimum(index + 1, self.values.shape[bit + 1] - 1))
                else:
                    weight = weight * (1.0 - fraction)
                    position.append(index)
            total = total + weight * self.values[tuple(position)]
        return total if self.offset is None else 1.0 / total - self.offset


def table(rows, columns, names, match, axes, where, offset=None):
    """A Table over the given columns for the corners in order, from rows that match; every corner
    must hold the whole grid."""
    keys = [column for column in columns if column != "value"]
    chosen = {}
    for key, value in rows.items():
        item = dict(zip(keys, key))
        if item["corner"] in names and all(item[column] == word for column, word in match.items()):
            chosen[(item["corner"], *(float(item[column]) for column in axes))] = value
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
    return Table(grid, values, [column in LOGARITHMIC for column in axes], where, offset)


class Corners:
    """Device figures of a set of corners from the characterisation tables; each figure is an array
    with one value per corner, in the order of names."""

    def __init__(self, rows, tables):
        self.names = list(rows)
        self.vdd = np.array([float(row["vdd"]) for row in rows.values()])

        def make(name, match, axes, offset=None):
            return table(tables[name], TABLES[name], self.names, match, axes, name, offset)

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
            elif attribute == "names":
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
        return self.leakage[kind](device["w"] / device["nf"], device["l"], vds) * device["nf"]

    def driver_current(self, vgs, vds, vsb):
        return self.driver(vgs, vds, vsb)

    def mismatch(self, edge, area):
        """Sigma over mean of the t50 of an edge driven by a device of the given gate area in um2."""
        return self.spread[edge]() * (MISMATCH_AREA[edge] / area) ** 0.5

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
