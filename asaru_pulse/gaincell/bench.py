import json
import math
import os
from pathlib import Path

import numpy as np

from ..pulsegen.prediction import simulated_netlist
from ..spice import SimulationError, corners as read_corners
from . import cell as cell_module, model, scheme, tables as tables_module

LIMITS = "signoff/edram.limits.toml"
SCHEMATIC = "build/gaincell/gaincell.spice"
WINDOW = "build/gaincell/retention_window.spice"

# the bench's write: wwl back at vdd at this time, which starts the hold
HOLD_START = 101.4e-9
CEILING = 3
WAVEFORMS = {"zero": "retention_zero.txt", "one": "retention_one.txt"}
BITS = {"zero": 0, "one": 1}


# the include of the bench

def _sizing(path):
    path = Path(path)
    try:
        document = json.loads(path.read_text())
    except OSError as error:
        raise SimulationError(f"{path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise SimulationError(f"{path}: not valid JSON ({error})") from error
    if not isinstance(document, dict) or document.get("cell") != cell_module.CELL:
        raise SimulationError(f"{path}: not a gain-cell sizing")
    if not isinstance(document.get("predicted"), dict):
        raise SimulationError(f"{path}: no predicted figures")
    return document


def _predicted(sizing, name, where):
    figures = sizing["predicted"].get(name)
    if not isinstance(figures, dict):
        raise SimulationError(f"{where}: no prediction at {name}")
    for key in ("zero_trip_v", "one_trip_v", "zero_limiting", "one_limiting"):
        if key not in figures:
            raise SimulationError(f"{where}: {name} has no {key}")
    return figures


def groups(sizing, corners, where="sizing"):
    """Trips and ceiling at each supply and temperature, over the process corners there: the zero's highest trip
    and the one's lowest, the last to be crossed, and three times the longest retention of a limiting level."""
    found = {}
    for corner in corners.values():
        figures = _predicted(sizing, corner["name"], where)
        key = (float(corner["vdd"]), float(corner["temp"]))
        group = found.setdefault(key, {"zero": -math.inf, "one": math.inf, "longest": 0.0})
        group["zero"] = max(group["zero"], float(figures["zero_trip_v"]))
        group["one"] = min(group["one"], float(figures["one_trip_v"]))
        for word in BITS:
            if figures[f"{word}_limiting"]:
                seconds = float(figures[f"{word}_retention_us"]) * 1e-6
                if not math.isfinite(seconds) or seconds <= 0:
                    raise SimulationError(f"{where}: {word} retention {seconds!r} s at {corner['name']}")
                group["longest"] = max(group["longest"], seconds)
    if not found:
        raise SimulationError(f"{where}: no corners")
    longest = max(group["longest"] for group in found.values())
    if longest <= 0:
        raise SimulationError(f"{where}: no level is limiting at any corner, so the hold has no end")
    for group in found.values():
        group["ceiling"] = CEILING * (group["longest"] or longest)
    return found


def _select(found, quantity, fallback):
    text = f"{fallback:.6g}"
    for (vdd, temp), group in sorted(found.items(), reverse=True):
        text = (f"(abs(v(vdd) - {vdd:g}) < 0.001 && abs(temper - ({temp:g})) < 0.5) ? {group[quantity]:.6g} : "
                f"({text})")
    return text


def window(sizing_path, limits_path, out, command):
    sizing = _sizing(sizing_path)
    found = groups(sizing, read_corners(limits_path), str(sizing_path))
    lines = [
        f"* written by {command}",
        "* the retention bench's stop levels and ceiling at the run's supply and temperature: the trip of each level",
        "* that the last of the process corners there crosses, and three times their longest predicted retention",
        f"btrip_zero zero_trip 0 v = {_select(found, 'zero', max(group['zero'] for group in found.values()))}",
        f"btrip_one one_trip 0 v = {_select(found, 'one', min(group['one'] for group in found.values()))}",
        f"bceiling ceiling 0 v = {_select(found, 'ceiling', max(group['ceiling'] for group in found.values()))}",
    ]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


# the post script

def read_waveform(path):
    """Time and v(sn) columns of a wrdata file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SimulationError(f"{path}: {error.strerror}") from error
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SimulationError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
        if len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise SimulationError(f"{path}:{number}: expected a time and a level, got {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise SimulationError(f"{path}: no waveform")
    times, levels = np.array(rows).T
    if (np.diff(times) < 0).any():
        raise SimulationError(f"{path}: time runs backwards")
    return times, levels


def hold_result(times, levels, trip, bit, start=HOLD_START):
    """Hold time from start to the first crossing of trip in the failing direction, or the level at the end."""
    if times[-1] <= start:
        raise SimulationError(f"the run ends at {times[-1]:g} s, before the hold starts at {start:g} s")
    held = times >= start
    past = levels > trip if bit == 0 else levels < trip
    crossed = np.nonzero(held & past)[0]
    span = float(times[-1] - start)
    if len(crossed) == 0:
        return {"reached": False, "seconds": None, "settles_v": float(levels[-1]), "span": span}
    k = int(crossed[0])
    if k == 0 or times[k - 1] < start:
        seconds = float(times[k] - start)
    else:
        share = (trip - levels[k - 1]) / (levels[k] - levels[k - 1])
        seconds = float(times[k - 1] + share * (times[k] - times[k - 1]) - start)
    return {"reached": True, "seconds": seconds, "settles_v": None, "span": span}


def shortest(results):
    """The level that reaches its trip first, and its time; None when neither does."""
    reached = [(result["seconds"], word) for word, result in results.items() if result["reached"]]
    return min(reached) if reached else None


def error_pct(predicted, simulated):
    if not simulated > 0:
        raise SimulationError(f"simulated retention {simulated!r} s is not a time")
    return abs(predicted - simulated) / simulated * 100


def sn_wiring(cells_path, schematic_path, net="sn"):
    """Wiring capacitance between net and each other net of the extracted cell, none on a run of the schematic."""
    if simulated_netlist(cells_path, schematic_path, cell_module.CELL) == "schematic":
        return {}
    found, inside = {}, False
    for line in Path(cells_path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell_module.CELL
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c"):
            nodes = [word.lower() for word in words[1:3]]
            if net not in nodes:
                continue
            other = nodes[1] if nodes[0] == net else nodes[0]
            try:
                found[other] = found.get(other, 0.0) + float(words[3])
            except (IndexError, ValueError):
                raise SimulationError(f"{cells_path}: unreadable capacitor {line.strip()!r}") from None
    return found


class Wired:
    """A corner's tables with the storage node's wiring added: its capacitance, and the step that its coupling to
    wwl and wbl gives each stored level when wwl rises and wbl turns to the opposite level after the write."""

    def __init__(self, table, cell, wiring):
        self.table = table
        self.farads = sum(wiring.values())
        self.shifts = {}
        for bit in BITS.values():
            level = table.level(cell, bit, "stored")
            total = float(table.capacitance_at(cell, bit, [level])[0]) + self.farads
            turn = table.vdd if bit == 0 else -table.vdd
            charge = wiring.get("wwl", 0.0) * (table.vdd - scheme.WWL_LOW) + wiring.get("wbl", 0.0) * turn
            self.shifts[bit] = charge / total

    def __getattr__(self, name):
        return getattr(self.table, name)

    def level(self, cell, bit, quantity="stored"):
        return self.table.level(cell, bit, quantity) + self.shifts[bit]

    def capacitance_at(self, cell, bit, levels):
        return self.table.capacitance_at(cell, bit, levels) + self.farads


def prediction(sizing, corner, tables, wiring):
    candidate = {role: sizing.get(role) for role in ("write", "read", "cap")}
    table = tables_module.load([corner], tables)[corner["name"]]
    return model.corner_figures(Wired(table, candidate, wiring), candidate)


def judge(results, figures):
    """retention_us of the level that the run carries to its trip first, and the model's error on the level that
    it predicts to be limiting; a level that the model predicts to settle is compared as a settling level."""
    limiting = figures["limiting"]
    lines = []
    notes = []
    first = shortest(results)
    if limiting == "none" and first is None:
        raise SimulationError("neither level is limiting in the model or the run, so there is no retention")
    if first is not None:
        lines.append(f"retention_us = {first[0] * 1e6:.6g}")
    if limiting != "none":
        predicted = figures[f"{limiting}_retention_us"] * 1e-6
        result = results[limiting]
        simulated = result["seconds"] if result["reached"] else result["span"]
        if not result["reached"]:
            notes.append(f"the {limiting} did not reach its trip in {result['span'] * 1e6:.1f} us, so its retention "
                         "is taken as that span, a lower bound")
            if first is None:
                lines.append(f"retention_us = {simulated * 1e6:.6g}")
        lines.append(f"retention_error_pct = {error_pct(predicted, simulated):.4g}")
        lines.append(f"predicted_us = {predicted * 1e6:.6g}")
    else:
        notes.append(f"the model predicts no limiting level, and the {first[1]} reached its trip")
        lines.append("retention_error_pct = 100")
    for word, result in results.items():
        if not result["reached"]:
            lines.append(f"{word}_settles_v = {result['settles_v']:.6g}")
    return lines, notes


def post(sizing_path, limits_path, tables, folder=None, corner=None, cells=None, schematic=SCHEMATIC):
    corner = corner or os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise SimulationError("no corner: give --corner or run under signoff, which sets SIGNOFF_CORNER")
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SimulationError("no run folder: give --folder or run under signoff, which sets SIGNOFF_DIR")
    folder = Path(folder)
    corners = read_corners(limits_path)
    if corner not in corners:
        raise SimulationError(f"corner {corner} is not in {limits_path}")
    sizing = _sizing(sizing_path)
    wiring = sn_wiring(cells or folder / "cells.spice", schematic)
    figures = prediction(sizing, corners[corner], tables, wiring)

    results = {}
    for word, name in WAVEFORMS.items():
        times, levels = read_waveform(folder / name)
        results[word] = hold_result(times, levels, figures[f"{word}_trip_v"], BITS[word])
    lines, notes = judge(results, figures)
    lines.append(f"wiring_ff = {sum(wiring.values()) * 1e15:.4g}")
    return lines, notes
