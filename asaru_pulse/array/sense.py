import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import sizing
from ..gaincell import scheme
from ..spice import SimulationError, corners, run_deck
from . import render

DECK = """sense inverter trip, rbl swept from 0 V to vdd
xsense q rbl vdd 0 sense
vsupply vdd 0 {vdd}
vbitline rbl 0 0
.option gmin=1e-12
.control
dc vbitline 0 {stop} 0.5m
meas dc trip when v(q)=v(rbl)
.endc
.end
"""


def netlist():
    devices = []
    for name, model, drain, source, geometry in (("msp", render.PFET, "q", "vdd", render.SENSE_PULL_UP),
                                                 ("msn", render.NFET, "q", "vss", render.SENSE_PULL_DOWN)):
        area = sizing.diffusion(geometry)
        devices.append(f"X{name} {drain} rbl {source} {source} {model} w={geometry['w']} l={geometry['l']} "
                       f"nf={geometry['nf']} ad={area['ad']:.6g} as={area['as']:.6g} pd={area['pd']:.6g} "
                       f"ps={area['ps']:.6g}")
    return ".subckt sense q rbl vdd vss\n" + "\n".join(devices) + "\n.ends sense\n"


def band(trips, low=scheme.SENSE_LOW, high=scheme.SENSE_HIGH):
    """Each corner's trip as a share of its vdd against the band; rows ordered as given, and the row of least
    margin to either edge."""
    if not trips:
        raise SimulationError("no trip points")
    rows = []
    for name, (trip, vdd) in trips.items():
        for label, number in (("trip", trip), ("vdd", vdd)):
            if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
                raise SimulationError(f"{name}: {label} {number!r} is not a number")
        if vdd <= 0:
            raise SimulationError(f"{name}: vdd {vdd!r} is not positive")
        share = trip / vdd
        margin = min(share - low, high - share)
        rows.append({"corner": name, "trip": trip, "vdd": vdd, "share": share, "margin": margin,
                     "inside": low <= share <= high})
    least = min(rows, key=lambda row: row["margin"])
    return rows, least


def trips(limits_path, out, workers=3):
    table = corners(limits_path)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "sense.spice").write_text(netlist())

    def one(name):
        deck = out / f"{name}.sp"
        deck.write_text(DECK.replace("{stop}", f"{float(table[name]['vdd']):g}"))
        figures = run_deck(deck, out / "sense.spice", table[name], out / name, ["trip"])
        return name, (figures["trip"], float(table[name]["vdd"]))

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(one, table))


def trip_table(rows):
    lines = [f"{'corner':<14}{'vdd V':>8}{'trip V':>9}{'share':>8}{'margin':>8}"]
    for row in rows:
        lines.append(f"{row['corner']:<14}{row['vdd']:>8.2f}{row['trip']:>9.4f}{row['share']:>8.4f}"
                     f"{row['margin']:>8.4f}{'' if row['inside'] else '  outside'}")
    return "\n".join(lines)
