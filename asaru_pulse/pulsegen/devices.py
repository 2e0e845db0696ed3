from functools import lru_cache
from pathlib import Path

import numpy as np

from .. import characterise as pool, devices as shared, sizing
from ..devices import NFET, TABLE_DIR

TABLES = {
    **pool.TABLES,
    "driver_current": ["corner", "device", "w_um", "l_um", "nf", "quantity", "vgs_v", "vds_v", "vsb_v", "value",
                       "unit"],
    "stage_delay": ["corner", "stage", "edge", "vctrl_v", "n_w_um", "shunt_w_um", "cap_side_um", "load_ff_per_um",
                    "x", "floor", "quantity", "value", "unit"],
    "mismatch": ["corner", "stage", "edge", "n_w_um", "l_um", "load_ff_per_um", "samples", "quantity", "value", "unit"],
    "shunt": ["corner", "device", "w_um", "l_um", "nf", "quantity", "vgs_v", "vds_v", "value", "unit"],
}
# the delay and line stages again with the native shunt, in the columns of stage_delay
TABLES["nvt_stage_delay"] = TABLES["stage_delay"]
SHUNT_TABLES = {"lvt": "stage_delay", "nvt": "nvt_stage_delay"}
DEVICE_TABLES = (*shared.DEVICE_TABLES, "driver_current", "mismatch", "shunt", "stage_delay", "nvt_stage_delay")
LOGARITHMIC = {"n_w_um", "shunt_w_um", "cap_side_um", "load_ff_per_um", "x"}

# the inverter whose t50 spread the mismatch table holds, and the gate areas of its devices in um2
MISMATCH_N_W = 1.0
MISMATCH_SAMPLES = 40
MISMATCH_AREA = {"fall": MISMATCH_N_W * sizing.L_MIN, "rise": MISMATCH_N_W * pool.PARTNER_RATIO * sizing.L_MIN}


def floored(stage, edge, vctrl):
    """Whether the stage's input can stop short of ground: a delay stage's falling output with vctrl high
    dwells above ground while the capacitor drains into it, and the last one drives the NAND."""
    return stage == "nand" and edge == "rise"


def table_stage(stage, shunt="lvt"):
    """The key of a stage's tables: a delay or line stage behind a shunt other than lvt has tables of its own."""
    return stage if shunt == "lvt" or stage not in ("delay", "line") else f"{stage}_{shunt}"


def stage_axes(stage, edge, vctrl):
    """Axes of a stage table. A line stage is a delay stage driven by an identical one, so its input edge is
    that stage's own and has no axis; its load is what lies beyond the gates of the next identical stage."""
    axes = ["n_w_um", *(("shunt_w_um", "cap_side_um") if stage in ("delay", "line") else ()), "load_ff_per_um"]
    axes += [] if stage == "line" else ["x"]
    return axes + (["floor"] if floored(stage, edge, vctrl) else [])


class Corners(shared.Corners):
    """The shared device figures with the pulse generator's own: the delay cell's capacitor, the driver,
    the inverter's mismatch and the stage tables."""

    columns = TABLES
    logarithmic = LOGARITHMIC

    def read(self, make, tables):
        super().read(make, tables)
        self.plate = make("capacitance", {"device": NFET, "quantity": "c_cap"}, ("w_um",))
        self.driver = make("driver_current", {"device": NFET, "quantity": "i_d"}, ("vgs_v", "vds_v", "vsb_v"))
        self.spread = {edge: make("mismatch", {"edge": edge, "quantity": "t50_sigma"}, ()) for edge in ("rise", "fall")}
        self.slew_spread = {edge: make("mismatch", {"edge": edge, "quantity": "slew_sigma"}, ())
                            for edge in ("rise", "fall")}

        self.junction = {}
        if "shunt" in tables:
            self.junction = {kind: make("shunt", {"device": model, "quantity": "c_junction"}, ("w_um",))
                             for kind, model in sizing.SHUNT_DEVICES.items()}

        self.stages = {}
        kinds = [("inverter", edge, "0") for edge in ("rise", "fall")] + [("nand", edge, "0") for edge in ("rise", "fall")]
        kinds += [("delay", "fall", vctrl) for vctrl in ("0", "1.2")]
        kinds += [("line", edge, vctrl) for edge in ("rise", "fall") for vctrl in ("0", "1.2")]
        for shunt, name in SHUNT_TABLES.items():
            for stage, edge, vctrl in (kinds if name in tables else ()):
                if shunt != "lvt" and stage not in ("delay", "line"):
                    continue
                axes = stage_axes(stage, edge, float(vctrl))
                quantities = ("excess", "slew", *(("dwell",) if stage != "nand" and stage != "inverter"
                                                   and edge == "fall" else ()))
                for quantity in quantities:
                    # a floored input weakens the pMOS drive, and the delay grows as one over it
                    offset = {"excess": pool.DELAY_FACTOR, "slew": 0.0}.get(quantity) if "floor" in axes else None
                    self.stages[table_stage(stage, shunt), edge, float(vctrl), quantity] = make(
                        name, {"stage": stage, "edge": edge, "vctrl_v": vctrl, "quantity": quantity}, axes, offset)

    def shunt_drain(self, device):
        """Capacitance that the shunt adds to the stage output with vctrl low: the lvt shunt's drain, or the
        native shunt's junction, per terminal, from the shunt table."""
        kind = device.get("device", "lvt")
        if kind == "lvt":
            return self.drain_capacitance("n", device)
        if kind not in self.junction:
            raise pool.CharacterisationError(f"shunt: no junction capacitance of the {kind} shunt")
        return self.junction[kind](device["w"] / device["nf"]) * device["nf"] * 1e-15

    def capacitor(self, device):
        """Gate capacitance of the square MOS capacitor of the delay cell, over a 0 to vdd step."""
        area = device["w"] * device["l"]
        return self.plate(area ** 0.5) * area * 1e-15

    def driver_current(self, vgs, vds, vsb):
        return self.driver(vgs / self.vdd, vds / self.vdd, vsb)

    def mismatch(self, edge, area):
        """Sigma over mean of the t50 of an edge driven by a device of the given gate area in um2."""
        return self.spread[edge]() * (MISMATCH_AREA[edge] / area) ** 0.5

    def slew_mismatch(self, edge, area):
        """Sigma of the t50 of an edge, per second of its input's 20 % to 80 % slew, that the spread of the
        stage's switching threshold adds when its input is driven by a device of the given gate area in um2."""
        return self.slew_spread[edge]() * (MISMATCH_AREA[edge] / area) ** 0.5

    def beyond(self, stage, edge, vctrl, *coordinates):
        """How far the load and the input slew of an edge lie past the ends of its stage table, as the
        logarithm of their ratio to the last characterised value; zero or less is inside."""
        table = self.stage_table(stage, edge, vctrl, "excess")
        result = np.full(len(self), -np.inf)
        for name, axis, coordinate in zip(table.names, table.axes, coordinates):
            if name in ("load_ff_per_um", "x"):
                result = np.maximum(result, np.log(np.maximum(np.asarray(coordinate, dtype=float), 1e-30)) - axis[-1])
        return result

    def stage_table(self, stage, edge, vctrl, quantity):
        key = (stage, edge, float(vctrl), quantity)
        if key not in self.stages:
            raise pool.CharacterisationError(f"stage_delay: no table for {stage} {edge} at vctrl = {vctrl} V")
        return self.stages[key]

    def stage(self, stage, edge, vctrl, quantity, *coordinates):
        return self.stage_table(stage, edge, vctrl, quantity)(*coordinates)


@lru_cache(maxsize=4)
def _tables(folder, names=DEVICE_TABLES, corners=None):
    folder = Path(folder)
    return {name: pool.read_table(folder / f"{name}.csv", name, TABLES, corners) for name in names}


def load(corners, folder=TABLE_DIR, shunts=None):
    """Device figures at the given corners of a limits file (name to row), which must all be in the tables.
    shunts names the shunt devices whose delay-cell tables are read, every one by default; the lvt tables are
    always read, since they hold the inverter and the NAND."""
    kept = set(SHUNT_TABLES) if shunts is None else {"lvt", *shunts}
    names = tuple(name for name in DEVICE_TABLES
                  if name not in SHUNT_TABLES.values() or any(SHUNT_TABLES[kind] == name for kind in kept))
    # a post script reads one corner, and the other corners' rows would take most of its time
    return Corners(corners, _tables(str(folder), names, frozenset(corners)))


def load_tables(corners, tables):
    """The same from tables held in memory, as the characterisation has them before they are written."""
    return Corners(corners, tables)
