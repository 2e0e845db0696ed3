import bisect
import itertools
from functools import lru_cache
from pathlib import Path

import numpy as np

from . import sizing
from .characterise import DELAY_FACTOR, TABLES, CharacterisationError, read_table

NFET = sizing.DEVICE_TYPES["n"]
PFET = sizing.DEVICE_TYPES["p"]
TABLE_DIR = Path("data/characterisation")
# the delay cell's front stage is driven by a 50 ps edge, the ramp of a stage whose step delay is half of that
INPUT_EDGE = 25e-12


class Grid:
    """Values on a full grid of axes, interpolated linearly along each."""

    def __init__(self, axes, values, where):
        self.axes = [sorted(axis) for axis in axes]
        self.values = values
        self.where = where
        for point in np.ndindex(*[len(axis) for axis in self.axes]):
            key = tuple(axis[index] for axis, index in zip(self.axes, point))
            if key not in values:
                raise CharacterisationError(f"{where}: no row at {key}")

    def __call__(self, *x):
        # multilinear between the two neighbours on each axis, held flat beyond the ends
        brackets = []
        for axis, coordinate in zip(self.axes, x):
            if coordinate <= axis[0] or len(axis) == 1:
                brackets.append(((axis[0], 1.0),))
            elif coordinate >= axis[-1]:
                brackets.append(((axis[-1], 1.0),))
            else:
                index = bisect.bisect_right(axis, coordinate) - 1
                fraction = (coordinate - axis[index]) / (axis[index + 1] - axis[index])
                brackets.append(((axis[index], 1.0 - fraction), (axis[index + 1], fraction)))
        total = 0.0
        for corner in itertools.product(*brackets):
            weight = 1.0
            for _, part in corner:
                weight *= part
            total += weight * self.values[tuple(point for point, _ in corner)]
        return total


def _grid(rows, keys, where):
    values = {}
    axes = [set() for _ in keys]
    for key, value in rows.items():
        point = tuple(float(key[index]) for index in keys)
        values[point] = value
        for axis, coordinate in zip(axes, point):
            axis.add(coordinate)
    if not values:
        raise CharacterisationError(f"{where}: no rows")
    return Grid(axes, values, where)


class Corner:
    """Device figures of one corner from the characterisation tables."""

    def __init__(self, name, vdd, tables):
        self.name = name
        self.vdd = vdd
        columns = {table: TABLES[table] for table in tables}

        def pick(table, **match):
            names = [column for column in columns[table] if column != "value"]
            chosen = {}
            for key, value in tables[table].items():
                item = dict(zip(names, key))
                if item["corner"] == name and all(item[column] == word for column, word in match.items()):
                    chosen[key] = value
            if not chosen:
                raise CharacterisationError(f"{table}: no rows for {name} {match}")
            return names, chosen

        def device_grid(table, device, quantity, extra=()):
            names, rows = pick(table, device=device, quantity=quantity)
            keys = [names.index(column) for column in ("w_um", "l_um", *extra)]
            return _grid(rows, keys, f"{table} {name} {device} {quantity}")

        self.resistance = {kind: device_grid("switching_resistance", model, "r_switch")
                           for kind, model in (("n", NFET), ("p", PFET))}
        self.gain = {kind: device_grid("switching_resistance", model, "slope_gain")
                     for kind, model in (("n", NFET), ("p", PFET))}
        self.gate = {kind: device_grid("capacitance", model, "c_gate") for kind, model in (("n", NFET), ("p", PFET))}
        self.drain = {kind: device_grid("capacitance", model, "c_drain") for kind, model in (("n", NFET), ("p", PFET))}
        self.leakage = {kind: device_grid("off_current", model, "i_off", ("vds_v",))
                        for kind, model in (("n", NFET), ("p", PFET))}

        names, rows = pick("driver_current", device=NFET, quantity="i_d")
        keys = [names.index(column) for column in ("vgs_v", "vds_v", "vsb_v")]
        self.driver = _grid(rows, keys, f"driver_current {name}")

        names, rows = pick("delay_load", quantity="t_stage")
        first = dict(zip(names, next(iter(rows))))
        length = float(first["inverter_l_um"])
        self.delay_cell = {"shunt": {"w": float(first["shunt_w_um"]), "l": float(first["shunt_l_um"]), "nf": 1},
                           "cap": {"w": float(first["w_um"]), "l": float(first["l_um"]), "nf": int(first["nf"])},
                           "n": {"w": float(first["inverter_n_w_um"]), "l": length, "nf": 1},
                           "p": {"w": float(first["inverter_p_w_um"]), "l": length, "nf": 1}}
        self.stage_delay, self.front_delay = {}, {}
        for edge in ("rise", "fall"):
            for quantity, target in (("t_stage", self.stage_delay), ("t_front", self.front_delay)):
                _, edge_rows = pick("delay_load", quantity=quantity, edge=edge)
                for key in edge_rows:
                    item = dict(zip(names, key))
                    if float(item["shunt_w_um"]) != self.delay_cell["shunt"]["w"] or float(
                            item["w_um"]) != self.delay_cell["cap"]["w"]:
                        raise CharacterisationError(f"delay_load {name}: more than one delay-cell geometry")
                target[edge] = _grid(edge_rows, [names.index("vctrl_v")], f"delay_load {name} {quantity} {edge}")

    def switching_resistance(self, kind, device):
        """Ohm, of a device of total width w in nf fingers."""
        finger = device["w"] / device["nf"]
        return self.resistance[kind](finger, device["l"]) / device["w"]

    def slope_gain(self, kind, device):
        """Share of the driving edge's delay that the stage adds to its own."""
        return self.gain[kind](device["w"] / device["nf"], device["l"])

    def gate_capacitance(self, kind, device):
        return self.gate[kind](device["w"] / device["nf"], device["l"]) * device["w"] * 1e-15

    def drain_capacitance(self, kind, device):
        return self.drain[kind](device["w"] / device["nf"], device["l"]) * device["w"] * 1e-15

    def off_current(self, kind, device, vds):
        # the kit's bins make leakage per micron change from one width bin to the next,
        # so the table is read at the finger width and multiplied by the finger count
        return self.leakage[kind](device["w"] / device["nf"], device["l"], vds) * device["nf"]

    def driver_current(self, vgs, vds, vsb):
        return self.driver(vgs, vds, vsb)

    def cell_load(self, edge, vctrl):
        """Farad: the load that the delay cell adds to its node for the stage equation of the model.

        It is taken from the characterised stage delay in a line of cells, so that it holds the capacitor's
        charge trailing behind the node as well; the equation is the one the characterisation uses."""
        kind = "n" if edge == "fall" else "p"
        inverter = self.delay_cell[kind]
        # the front stage's own step delay: its t50 less the share of the 50 ps input edge that it carries
        front_kind = "p" if kind == "n" else "n"
        front = self.front_delay[edge](vctrl) - self.slope_gain(front_kind, self.delay_cell[front_kind]) * INPUT_EDGE
        drive = self.stage_delay[edge](vctrl) - self.slope_gain(kind, inverter) * front
        plain = sum(self.drain_capacitance(role, self.delay_cell[role]) + self.gate_capacitance(role, self.delay_cell[role])
                    for role in ("n", "p"))
        return drive / (DELAY_FACTOR * self.switching_resistance(kind, inverter)) - plain


@lru_cache(maxsize=4)
def _tables(folder):
    folder = Path(folder)
    return {table: read_table(folder / f"{table}.csv", table)
            for table in ("switching_resistance", "capacitance", "off_current", "driver_current", "delay_load")}


def load(corners, folder=TABLE_DIR):
    """Corner objects for each corner of the limits file, which must all be in the tables."""
    tables = _tables(str(folder))
    return {name: Corner(name, corner["vdd"], tables) for name, corner in corners.items()}
