import csv
import hashlib
import math
import os
import re
import statistics
import subprocess
from pathlib import Path

import numpy as np

from .. import SizingError, read_json, sizing as sizing_module
from ..array import pattern, render as array_render
from ..gaincell import cell as cell_module, scheme
from ..pulsegen import spectrum
from ..spice import SimulationError, figures, read_limits, read_waveform
from . import timing
from .timing import areas

COMMAND = "PYTHONPATH=. python3 -m asaru_pulse datasheet"
TYPICAL = "tt_27_1v20"
PULSEGEN_RUN = "build/signoff/pulsegen"
EDRAM_RUN = "build/signoff/edram"
PULSEGEN_CONFIG = "signoff/pulsegen.toml"
EDRAM_CONFIG = "signoff/edram.toml"
PULSEGEN_SIZING = "build/pulsegen/sizing.json"
GAINCELL_SIZING = "build/gaincell/sizing.json"
PERIPHERY = "build/edram8x8/periphery.json"
GDS = "build/gds"
FILES = {"pulsegen": "pulsegen.md", "edram": "edram.md"}

WIDTH_IN = 6.0
HEIGHT_IN = 3.5
DPI = 100
STYLE = {"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "legend.fontsize": 7}

PULSEGEN_PORTS = [
    ("in", "input", "data edges from the OOK modulator, 1.2 V logic; each rising edge gives one pulse; every figure "
                    "holds for a 50 ps rise from 0 V to vdd, and a slower rise widens the pulse"),
    ("vctrl", "input", "pulse-width control, 0 V (narrow) to 1.2 V (wide)"),
    ("out", "output", "source of the driver, to the 50 ohm load to ground"),
    ("vdd", "supply", "1.2 V from the LDO"),
    ("vss", "supply", "ground"),
]
ARRAY_PORTS = [
    ("wwl0 to wwl7", "input", "write word line of each row: vdd in hold, vwl during a write"),
    ("rwl0 to rwl7", "input", "read word line of each row: vdd in hold, vrl during a read"),
    ("wbl0 to wbl7", "input", "write bit line of each column, 0 V or vdd"),
    ("pre", "input", "precharge of every read bit line, active low"),
    ("q0 to q7", "output", "sensed read data of each column, high for a stored one"),
    ("rbl0 to rbl7", "output", "read bit line of each column, for observation"),
    ("vdd", "supply", "1.2 V, the n-wells of the cells and of the periphery"),
    ("vss", "supply", "ground"),
]

PULSEGEN_TEXT = (
    "The pulse generator gives one short pulse on `out`, across the 50 ohm load of the off-chip filter and "
    "antenna, for each rising edge at `in`. A NAND takes `in` directly and through a delay line of inverters "
    "whose MOS capacitors `vctrl` switches in, so the pulse is narrow with `vctrl` at 0 V and wide at 1.2 V. "
    "A tapered inverter chain drives the gate of an nMOS source follower, whose source is `out`.")
EDRAM_TEXT = (
    "The array `edram8x8` stores 64 bits in 8 rows by 8 columns of the 2T gain cell `gaincell`. A cell holds "
    "its bit on the gate of its read device and is written through a pfet from the write bit line while the "
    "write word line is below ground. Each column's read bit line is precharged to vdd and sensed by an "
    "inverter, whose output `q` is high for a stored one. The array holds no row driver, so its word lines are "
    "driven from outside between vdd and their low levels.")

SPEC_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
SIZE_HEADER = ["Device", "Model", "Drain", "Gate", "Source", "W (um)", "L (um)", "Fingers"]

# values.csv rows of the pulse table, with their column and printed rounding
PULSE_COLUMNS = [
    ("fwhm", "FWHM at 0 V (ps)", ".1f"),
    ("tuning_ratio", "Tuning ratio", ".3f"),
    ("peak", "Peak (mV)", ".1f"),
    ("energy", "Energy (pJ)", ".2f"),
    ("band_share", "Band share", ".3f"),
    ("fwhm_prediction", "Model error (%)", ".1f"),
]
MISMATCH_ROW = "fwhm_mismatch"
SPREAD_ROW = "fwhm_spread"

# post.log figures of the array's table: bench, figure, column and rounding
ARRAY_COLUMNS = [
    ("retention", "retention_us", "Retention (us)", ".1f"),
    ("pattern", "errors", "Errors", ".0f"),
    ("pattern", "worst_margin_mv", "Worst margin (mV)", ".1f"),
    ("pattern", "one_mv", "One (mV)", ".1f"),
    ("pattern", "zero_mv", "Zero (mV)", ".1f"),
    ("pattern", "write_ns", "Write (ns)", ".1f"),
]
RETENTION_ROW = "retention"
PATTERN_ROW = "pattern"

# the levels of the gain cell's sizing, with their quantity, unit and rounding
LEVELS = [
    ("wwl_low_v", "wwl low level, vwl", "V", ".2f"),
    ("rwl_low_v", "rwl low level, vrl", "V", ".2f"),
    ("write_time_ns", "write time, wwl at vwl", "ns", ".0f"),
    ("read_earliest_ns", "earliest time after rwl falls at which q is valid", "ns", ".0f"),
    ("read_latest_ns", "latest time after rwl falls at which q is valid", "ns", ".0f"),
    ("sense_low_share", "sense inverter trip, low edge of the band", "vdd", ".2f"),
    ("sense_high_share", "sense inverter trip, high edge of the band", "vdd", ".2f"),
]

# the array's periphery: entry of periphery.json, device name, model and terminals of each column
PERIPHERY_DEVICES = [
    ("precharge", "mpre", array_render.PFET, "rbl", "pre", "vdd"),
    ("pull_up", "msp", array_render.PFET, "q", "rbl", "vdd"),
    ("pull_down", "msn", array_render.NFET, "q", "rbl", "vss"),
]
COLUMN_NETS = ("rbl", "q")

NUMBER = re.compile(r"^[+-]?(?:\d+(?:\.(\d*))?|\.(\d+))(?:[eE]([+-]?\d+))?$")
SEPARATOR = re.compile(r"^\|(\s*:?-{3,}:?\s*\|)+$")
SAMPLE = re.compile(r"^(\S+) sample (\d+)$")


def read_text(path):
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise SimulationError(f"{path}: {error.strerror}") from error


def read_bytes(path):
    path = Path(path)
    try:
        return path.read_bytes()
    except OSError as error:
        raise SimulationError(f"{path}: {error.strerror}") from error


# the run and its provenance

def verdict(run):
    return timing.verdict(run, "a datasheet")


def provenance(run):
    """The run folder within its tree, and the commit of that tree with whether tracked files differ from it."""
    folder = Path(run).resolve()

    def git(*words):
        try:
            done = subprocess.run(["git", "-C", str(folder), *words], capture_output=True, text=True, check=True)
        except (OSError, subprocess.CalledProcessError) as error:
            said = getattr(error, "stderr", "") or str(error)
            raise SimulationError(f"{folder}: git {' '.join(words)} failed: {said.strip()}") from error
        return done.stdout

    root = Path(git("rev-parse", "--show-toplevel").strip())
    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = bool(git("status", "--porcelain", "--untracked-files=no").strip())
    return {"folder": folder.relative_to(root.resolve()).as_posix(), "commit": commit, "changed": changed}


def commit_text(source):
    return f"commit {source['commit']}" + " and uncommitted changes" * source["changed"]


def configuration(config):
    """Corners, cells and specification rows of a sign-off configuration and of the limits file it includes."""
    document = read_limits(config)
    parts = []
    include = document.get("include")
    if include is not None:
        if not isinstance(include, str):
            raise SimulationError(f"{config}: include must name one limits file")
        parts.append(read_limits(include))
    parts.append(document)
    corners = [corner for part in parts for corner in part.get("corner", [])]
    rows = [row for part in parts for row in part.get("spec", [])]
    cells = {cell["name"]: cell for cell in document.get("cell", [])}
    if not corners or not rows or not cells:
        raise SimulationError(f"{config}: a configuration needs corners, [[spec]] rows and cells")
    return {"corners": {corner["name"]: corner for corner in corners}, "rows": rows, "cells": cells,
            "limits": include or config}


def signed_off(report, name, content, source):
    """Raises unless content is the input file name of the run, by the hash that its report records."""
    recorded = (report.get("inputs") or {}).get(name)
    if recorded is None:
        raise SimulationError(f"the run's report.json records no input {name}")
    if hashlib.sha256(content).hexdigest() != recorded:
        raise SimulationError(f"{source} does not give the {name} that the run signed off; give the sizing and "
                              f"layout of that run")


def netlist_devices(path, report, name):
    """The device lines of a rendered netlist that the run signed off as its input name, by device name."""
    content = read_bytes(path)
    signed_off(report, name, content, path)
    found = {}
    for number, line in enumerate(content.decode().splitlines(), 1):
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        nets = [word for word in words[1:] if "=" not in word]
        if not {"w", "l", "nf"} <= settings.keys():
            continue
        try:
            found[words[0][1:]] = {"model": nets[4], "d": nets[0], "g": nets[1], "s": nets[2],
                                   "w": float(settings["w"]), "l": float(settings["l"]), "nf": int(settings["nf"])}
        except (IndexError, ValueError):
            raise SimulationError(f"{path}:{number}: unreadable device line {line.strip()[:80]!r}") from None
    return found


def signed_off_netlist(report, setup, cell, beside):
    """The devices of the cell's rendered netlist in the folder of beside, held to the one that the run
    simulated, and its path."""
    schematic = cell_entry(setup, cell)["schematic"]
    path = Path(beside).parent / Path(schematic).name
    return netlist_devices(path, report, schematic), path


def held_to_netlist(devices, netlist, path, source):
    """Raises unless every device of the sizing is in the netlist with the same model, terminals and size."""
    for device in devices:
        found = netlist.get(device["name"])
        if found is None:
            raise SimulationError(f"{path} has no device {device['name']} of {source}")
        same = all(found[key] == device[key] for key in ("model", "d", "g", "s", "nf")) \
            and all(math.isclose(found[key], device[key], rel_tol=1e-9) for key in ("w", "l"))
        if not same:
            raise SimulationError(f"{path}: {device['name']} differs from {source}; give the sizing of the run")


def read_values(run):
    path = Path(run) / "spec" / "values.csv"
    lines = list(csv.reader(read_text(path).splitlines()))
    header = ["row", "where", "value", "unit", "netlist"]
    if not lines or lines[0] != header:
        raise SimulationError(f"{path}: the first line must be {','.join(header)}")
    values = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise SimulationError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        row, where, word, unit, netlist = fields
        try:
            value = float(word)
        except ValueError:
            raise SimulationError(f"{path}:{number}: unreadable value {word!r}") from None
        if not math.isfinite(value) or not row or not where:
            raise SimulationError(f"{path}:{number}: a row needs a name, a place and a finite value")
        values.append({"row": row, "where": where, "value": value, "unit": unit, "netlist": netlist})
    if not values:
        raise SimulationError(f"{path}: no values")
    return values


def logged(run, bench, corner, names, log="post.log"):
    path = Path(run) / "spec" / bench / corner / log
    return figures(read_text(path), names, path)


# specification table, as signoff writes it

def limit_text(row):
    return ", ".join(f"at {word} {row[key]:.7g}" for word, key in (("least", "min"), ("most", "max"))
                     if row.get(key) is not None) or "no limit"


def margin(row, value):
    return min([sign * (value - row[key]) for sign, key in ((1, "min"), (-1, "max")) if row.get(key) is not None],
               default=0)


def spec_table(rows, values):
    unknown = sorted({value["row"] for value in values} - {row["name"] for row in rows})
    if unknown:
        raise SimulationError(f"values.csv holds rows that the specification lacks: {', '.join(unknown)}")
    table = []
    for row in rows:
        about = (row.get("about") or row["name"]).replace("|", r"\|")
        unit = row.get("unit", "")
        stretch = " (stretch)" * bool(row.get("stretch"))
        mine = [value for value in values if value["row"] == row["name"]]
        if not mine:
            table.append([about, limit_text(row), "", unit, "", "", "", "not measured" + stretch])
            continue
        worst = min(mine, key=lambda value: margin(row, value["value"]))
        numbers = [value["value"] for value in mine]
        word = ("measured" if limit_text(row) == "no limit" else "met" if margin(row, worst["value"]) >= 0
                else "missed")
        word += " on the schematic" * any(value["netlist"] == "schematic" for value in mine)
        table.append([about, limit_text(row), f"{worst['value']:.5g}", unit, worst["where"], f"{min(numbers):.5g}",
                      f"{max(numbers):.5g}", word + stretch])
    return table


def held_to_run(rows, run):
    """Raises unless the table rebuilt from values.csv and the limits is the run's own spec/table.md."""
    path = Path(run) / "spec" / "table.md"
    tables = parse_tables(read_text(path), path)
    if len(tables) != 1:
        raise SimulationError(f"{path}: {len(tables)} tables, expected one")
    found = [tables[0]["header"]] + [cells for _, cells in tables[0]["rows"]]
    rebuilt = [SPEC_HEADER] + [[cell.replace(r"\|", "|") for cell in row] for row in rows]
    for index in range(max(len(found), len(rebuilt))):
        first = found[index] if index < len(found) else None
        second = rebuilt[index] if index < len(rebuilt) else None
        if first != second:
            raise SimulationError(f"{path}: line {index + 1 + (index > 0)} reads {first}, the table rebuilt from "
                                  f"values.csv and the limits reads {second}")


def by_corner(values, name, corners):
    found = {}
    for value in values:
        if value["row"] == name:
            if value["where"] in found:
                raise SimulationError(f"values.csv gives {name} at {value['where']} twice")
            found[value["where"]] = value["value"]
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise SimulationError(f"values.csv has no {name} value at {', '.join(missing)}")
    return {corner: found[corner] for corner in corners}


def spec_row(rows, name):
    found = [row for row in rows if row["name"] == name]
    if len(found) != 1:
        raise SimulationError(f"the specification has {len(found)} rows named {name}, expected one")
    return found[0]


# mismatch

def mismatch(values, row):
    """The samples of the mismatch row at each of its corners, in sample order."""
    corners = list(row.get("corners") or [])
    count = row.get("samples")
    if not corners or not isinstance(count, int) or count < 2:
        raise SimulationError(f"the {row['name']} row needs its corners and samples")
    found = {corner: {} for corner in corners}
    for value in values:
        if value["row"] != row["name"]:
            continue
        match = SAMPLE.match(value["where"])
        if not match or match.group(1) not in found:
            raise SimulationError(f"values.csv: {row['name']} at {value['where']!r} is no sample of its corners")
        corner, number = match.group(1), int(match.group(2))
        if number in found[corner]:
            raise SimulationError(f"values.csv: {row['name']} at {corner} gives sample {number} twice")
        found[corner][number] = value["value"]
    for corner, numbers in found.items():
        if sorted(numbers) != list(range(1, count + 1)):
            raise SimulationError(f"values.csv: {row['name']} at {corner} holds {len(numbers)} of samples 1 to {count}")
    return {corner: [numbers[number] for number in sorted(numbers)] for corner, numbers in found.items()}


def spread(run, values, row):
    """The corner and samples of the spread row, from the sample runs' logs, held to the row's value."""
    entries = [value for value in values if value["row"] == row["name"]]
    count = row.get("samples")
    if len(entries) != 1 or not isinstance(count, int) or count < 2:
        raise SimulationError(f"values.csv: the {row['name']} row needs one value and the row its samples")
    corner = entries[0]["where"].split(",")[0].strip()
    bench, _, figure = row["figure"].partition(".")
    numbers = [logged(run, bench, f"{corner}_sample_{number}", [figure], "run.log")[figure]
               for number in range(1, count + 1)]
    ratio = statistics.stdev(numbers) / abs(statistics.fmean(numbers))
    if not math.isclose(ratio, entries[0]["value"], rel_tol=1e-6):
        raise SimulationError(f"the {count} samples at {corner} give a sigma over mean of {ratio:.6g}, values.csv "
                              f"{entries[0]['value']:.6g}")
    return corner, numbers


def mismatch_rows(samples, spread_corner, spread_samples):
    groups = [(corner, MISMATCH_ROW, numbers) for corner, numbers in samples.items()]
    rows = []
    for corner, name, numbers in groups + [(spread_corner, SPREAD_ROW, spread_samples)]:
        mean = statistics.fmean(numbers)
        rows.append([corner, name, str(len(numbers)), f"{min(numbers):.1f}", f"{max(numbers):.1f}", f"{mean:.1f}",
                     f"{statistics.stdev(numbers) / abs(mean):.4f}"])
    return rows


# markdown

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def listed(names):
    names = list(names)
    return ", ".join(names[:-1]) + " and " * (len(names) > 1) + names[-1]


def picture(file, alt, caption):
    return f"![{alt}]({file})\n\n*{caption}*"


def heading_text(source, config):
    return (f"Generated by `{COMMAND}` from `{source['folder']}`, the run of `signoff run {config}` at "
            f"{commit_text(source)}, whose verdict is PASS. Regenerate it with `make datasheet` rather than edit "
            f"it.")


def corner_rows(corners):
    return [[name, corner["process"], f"{float(corner['vdd']):.2f}", f"{float(corner['temp']):g}",
             corner.get("res", "typ"), corner.get("cap", "typ")] for name, corner in corners.items()]


def condition_rows(corners):
    if TYPICAL not in corners:
        raise SimulationError(f"the limits have no corner {TYPICAL}")
    rows = []
    for key, name, unit, rounding in (("vdd", "supply, vdd", "V", ".2f"), ("temp", "temperature", "C", ".0f")):
        numbers = [float(corner[key]) for corner in corners.values()]
        rows.append([name, f"{min(numbers):{rounding}}", f"{float(corners[TYPICAL][key]):{rounding}}",
                     f"{max(numbers):{rounding}}", unit])
    return rows


def size_rows(devices):
    return [[device["name"], device["model"], device["d"], device["g"], device["s"], f"{device['w']:.3f}",
             f"{device['l']:.3f}", str(device["nf"])] for device in devices]


def bounding_box(path):
    import klayout.db

    layout = klayout.db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SimulationError(f"{path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SimulationError(f"{path}: {len(tops)} top cells, expected one")
    box = tops[0].dbbox()
    return box.width(), box.height()


def area_rows(report, cells, gds):
    found = areas(report, cells)
    rows = []
    for cell in cells:
        width, height = bounding_box(Path(gds) / f"{cell}.gds")
        rows.append([cell, f"{width:.3f}", f"{height:.3f}", f"{found[cell]:.3f}"])
    return rows


def cell_entry(setup, name):
    entry = setup["cells"].get(name)
    if not entry or not entry.get("layout") or not entry.get("schematic"):
        raise SimulationError(f"the configuration has no [[cell]] {name} with its layout and schematic")
    return entry


def layouts_signed_off(report, setup, gds, cells):
    for cell in cells:
        path = Path(gds) / f"{cell}.gds"
        signed_off(report, cell_entry(setup, cell)["layout"], read_bytes(path), path)


# plots

def plot(path, columns, paint):
    import matplotlib
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    with matplotlib.rc_context(STYLE):
        drawing = Figure(figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
        FigureCanvasAgg(drawing)
        paint(*np.atleast_1d(drawing.subplots(1, columns)))
        drawing.tight_layout()
        drawing.savefig(path, dpi=DPI, metadata={"Software": None})


def over_corners(axes, corners, series, limits, label, log=False):
    places = np.arange(len(corners))
    for name, (numbers, marker) in series.items():
        axes.plot(places, [numbers[corner] for corner in corners], marker, label=name, markersize=4)
    for value, name in limits:
        axes.axhline(value, color="red", linestyle="--", linewidth=1)
        axes.annotate(name, (0, value), xytext=(2, 2), textcoords="offset points", color="red", fontsize=7)
    if log:
        axes.set_yscale("log")
    axes.set_xticks(places, corners, rotation=90, fontsize=6)
    axes.set_ylabel(label)


def bounds(row, unit):
    return [(row[key], f"{word} {row[key]:g} {unit}".strip()) for key, word in (("min", "least"), ("max", "most"))
            if row.get(key) is not None]


def pulse_plot(path, folder):
    waveforms = {f"vctrl = {setting}": read_waveform(Path(folder) / name)
                 for setting, name in (("0 V", "pulse_out.txt"), ("1.2 V", "pulse_out1.txt"))}
    starts, stops = [], []
    for times, volts in waveforms.values():
        above = np.flatnonzero(volts - volts[0] > 0.02 * (volts.max() - volts[0]))
        if not len(above):
            raise SimulationError(f"{folder}: a waveform holds no pulse")
        starts.append(times[above[0]])
        stops.append(times[above[-1]])

    def paint(axes):
        for name, (times, volts) in waveforms.items():
            axes.plot(times * 1e9, volts * 1e3, label=name)
        axes.set_xlim((min(starts) - 0.3e-9) * 1e9, (max(stops) + 0.5e-9) * 1e9)
        axes.set_xlabel("time (ns)")
        axes.set_ylabel("v(out) (mV)")
        axes.legend()
    plot(path, 1, paint)


def corners_plot(path, corners, fwhm, peak, rows):
    width_limits = bounds(spec_row(rows, "fwhm"), "ps")
    peak_limits = bounds(spec_row(rows, "peak"), "mV")

    def paint(left, right):
        over_corners(left, corners, {"FWHM at vctrl = 0 V": (fwhm, "o")}, width_limits, "FWHM (ps)")
        left.set_ylim(0, max([*fwhm.values(), *(value for value, _ in width_limits)]) * 1.1)
        over_corners(right, corners, {"peak": (peak, "s")}, peak_limits, "peak (mV)")
        right.set_ylim(0, max([*peak.values(), *(value for value, _ in peak_limits)]) * 1.1)
    plot(path, 2, paint)


def spectrum_plot(path, run, corner):
    folder = Path(run) / "spec" / "pulse" / corner
    times, volts = read_waveform(folder / "pulse_out.txt")
    printed = logged(run, "pulse", corner, ["band_share"])["band_share"]
    share = spectrum.band_share(times, volts)
    if not math.isclose(share, printed, rel_tol=1e-5):
        raise SimulationError(f"{folder}: the filter model gives a band share of {share:.6g} on pulse_out.txt, the "
                              f"post script printed {printed:.6g}")
    times, volts = spectrum._check(times, volts, spectrum.LOW_EDGE_HZ, spectrum.HIGH_EDGE_HZ)
    frequencies, transform = spectrum._spectrum(times, volts)
    keep = frequencies <= 20e9
    frequencies, transform = frequencies[keep], transform[keep]
    transfer = spectrum.filter_network(frequencies).s[:, 1, 0]
    pulse = np.abs(transform) ** 2
    filtered = np.abs(transform * transfer) ** 2
    reference = pulse.max()

    def decibels(density):
        return 10 * np.log10(np.maximum(density / reference, 1e-6))

    def paint(axes):
        axes.axvspan(spectrum.LOW_EDGE_HZ / 1e9, spectrum.HIGH_EDGE_HZ / 1e9, color="green", alpha=0.12,
                     label="3 GHz to 10 GHz")
        axes.plot(frequencies / 1e9, decibels(pulse), label="pulse at the load")
        axes.plot(frequencies / 1e9, decibels(filtered), label=f"filtered, band share {printed:.3f}")
        axes.set_xlim(0, 20)
        axes.set_ylim(-60, 3)
        axes.set_xlabel("frequency (GHz)")
        axes.set_ylabel("energy density (dB)")
        axes.legend()
    plot(path, 1, paint)


def mismatch_plot(path, samples, row):
    def paint(axes):
        numbers = [number for values in samples.values() for number in values]
        edges = np.arange(math.floor(min(numbers) / 5) * 5, math.ceil(max(numbers) / 5) * 5 + 5, 5)
        for corner, values in samples.items():
            axes.hist(values, bins=edges, label=corner, alpha=0.8)
        for value, name in bounds(row, "ps"):
            axes.axvline(value, color="red", linestyle="--", linewidth=1)
            axes.annotate(name, (value, 0), xytext=(2, 2), textcoords="offset points", color="red", fontsize=7)
        low = min([min(numbers), *(value for value, _ in bounds(row, ""))])
        high = max([max(numbers), *(value for value, _ in bounds(row, ""))])
        axes.set_xlim(low - 20, high + 20)
        axes.set_xlabel("FWHM at vctrl = 0 V (ps)")
        axes.set_ylabel("samples")
        axes.legend()
    plot(path, 1, paint)


def levels_plot(path, corners, table, logs, retention_row):
    ones = {corner: logs[corner]["one_mv"] for corner in corners}
    zeros = {corner: logs[corner]["zero_mv"] for corner in corners}
    lows = {corner: table[corner]["vdd"] * 1e3 * scheme.SENSE_LOW for corner in corners}
    highs = {corner: table[corner]["vdd"] * 1e3 * scheme.SENSE_HIGH for corner in corners}
    retention = {corner: logs[corner]["retention_us"] for corner in corners}

    def paint(left, right):
        over_corners(left, corners, {"stored one": (ones, "o"), "stored zero": (zeros, "s"),
                                     "0.55 vdd": (lows, "_"), "0.70 vdd": (highs, "_")}, [], "level (mV)")
        left.legend(loc="center left")
        over_corners(right, corners, {"retention": (retention, "o")}, bounds(retention_row, "us"),
                     "retention (us)", log=True)
    plot(path, 2, paint)


def margins_plot(path, folder, hold, printed, corners, worst):
    samples, _ = pattern.compare(pattern.read_record(Path(folder) / pattern.RECORD), hold)
    least = pattern.worst(samples)
    if not math.isclose(least["margin"] * 1e3, printed, rel_tol=1e-5, abs_tol=1e-6):
        raise SimulationError(f"{folder}: the record gives a worst margin of {least['margin'] * 1e3:.6g} mV, the "
                              f"post script printed {printed:.6g} mV")

    def paint(left, right):
        for after, written, marker, name in ((scheme.EARLY, 1, "o", "one at 50 ns"),
                                             (scheme.LATE, 1, "^", "one at 8 us"),
                                             (scheme.EARLY, 0, "s", "zero at 50 ns"),
                                             (scheme.LATE, 0, "v", "zero at 8 us")):
            chosen = [sample for sample in samples if sample["after"] == after and sample["written"] == written]
            left.plot([sample["row"] * pattern.COLUMNS + sample["column"] for sample in chosen],
                      [sample["margin"] * 1e3 for sample in chosen], marker, markersize=3, label=name)
        left.axhline(0, color="red", linestyle="--", linewidth=1)
        left.set_xlabel(f"cell, 8 x row + column, at {TYPICAL}")
        left.set_ylabel("read margin (mV)")
        left.legend(fontsize=6)
        over_corners(right, corners, {"worst margin": (worst, "o")}, [(0, "0 mV")], "worst read margin (mV)")
        right.set_ylim(bottom=min(0, *worst.values()) - 10)
    plot(path, 2, paint)


def layer_properties():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        return None
    found = sorted((Path(pdk) / "sky130A/libs.tech/klayout/tech").glob("*.lyp"))
    return str(found[0]) if found else None


def layout_plot(path, gds):
    import klayout.lay

    if not Path(gds).is_file():
        raise SimulationError(f"{gds}: no layout")
    view = klayout.lay.LayoutView()
    properties = layer_properties()
    if properties:
        view.load_layout(str(gds), properties, True)
    else:
        view.load_layout(str(gds), True)
    # the grid's dots would cover a small cell; its ruler stays as the scale
    for style in ("grid-style0", "grid-style1", "grid-style2"):
        view.set_config(style, "invisible")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(path), int(WIDTH_IN * DPI), int(HEIGHT_IN * DPI))
    if not Path(path).is_file() or not Path(path).stat().st_size:
        raise SimulationError(f"{path}: KLayout wrote no image of {gds}")


# the two datasheets

def corners_and_rows(setup, spec, where, over):
    """The corners and the specification table, as both datasheets give them."""
    return [
        "### Corners", "",
        f"Every row is held at the {len(setup['corners'])} corners of the limits file unless it names its own.", "",
        table(["Corner", "Process", "vdd (V)", "Temperature (C)", "Resistance", "Capacitance"],
              corner_rows(setup["corners"])), "",
        "## Specification", "",
        "Each row is measured on the extracted layout. Worst is the value of least margin to the limit and Where "
        f"its {where}, and Least and Greatest span the row's {over}.", "",
        table(SPEC_HEADER, spec), "",
    ]


def pulsegen_sheet(run=PULSEGEN_RUN, sizing=PULSEGEN_SIZING, gds=GDS, config=PULSEGEN_CONFIG):
    report = verdict(run)
    source = provenance(run)
    setup = configuration(config)
    corners = list(setup["corners"])
    rows = setup["rows"]
    values = read_values(run)
    spec = spec_table(rows, values)
    held_to_run(spec, run)

    devices = sizing_module.devices(sizing_module.load(sizing))
    held_to_netlist(devices, *signed_off_netlist(report, setup, "pulsegen", sizing), sizing)
    layouts_signed_off(report, setup, gds, ["pulsegen"])

    columns = {name: by_corner(values, name, corners) for name, _, _ in PULSE_COLUMNS}
    pulse_rows = [[corner] + [f"{columns[name][corner]:{rounding}}" for name, _, rounding in PULSE_COLUMNS]
                  for corner in corners]
    mismatch_row = spec_row(rows, MISMATCH_ROW)
    samples = mismatch(values, mismatch_row)
    spread_corner, spread_samples = spread(run, values, spec_row(rows, SPREAD_ROW))
    typical = Path(run) / "spec" / "pulse" / TYPICAL
    made = f"the run of `signoff run {config}` at {commit_text(source)}"

    text = [
        "# Pulse generator pulsegen", "", heading_text(source, config), "", PULSEGEN_TEXT, "",
        "## Ports", "", table(["Port", "Direction", "Description"], [list(port) for port in PULSEGEN_PORTS]), "",
        "## Operating conditions", "",
        "The block runs from the rail of the tag's LDO. The benches drive `in` with a rising edge of 50 ps from "
        "0 V to vdd, hold `vctrl` at 0 V and at 1.2 V at every corner and load `out` with 50 ohm to ground. "
        "Every figure holds for that edge at `in`; a slower edge widens the pulse.", "",
        table(["Condition", "Least", "Typical", "Greatest", "Unit"], condition_rows(setup["corners"])), "",
        *corners_and_rows(setup, spec, "corner or sample", "corners or samples"),
        "### Pulse at each corner", "",
        table(["Corner"] + [column for _, column, _ in PULSE_COLUMNS], pulse_rows), "",
        picture("pulsegen_pulse.png", "pulse at both vctrl settings",
                f"v(out) at {TYPICAL} with vctrl at 0 V and at 1.2 V, from `spec/pulse/{TYPICAL}/pulse_out.txt` "
                f"and `pulse_out1.txt` of {made}."), "",
        picture("pulsegen_corners.png", "FWHM and peak over the corners",
                f"FWHM at vctrl = 0 V and peak at each corner against their limits, from `spec/values.csv` of "
                f"{made}."), "",
        picture("pulsegen_spectrum.png", "filtered spectrum",
                f"Energy density of the pulse at {TYPICAL} with vctrl at 0 V, at the load and after the 3 GHz to "
                f"10 GHz filter model, from `spec/pulse/{TYPICAL}/pulse_out.txt` of {made}. The band share is "
                f"that of the pulse bench's post script."), "",
        "## Mismatch", "",
        f"Each sample is a run of the extracted layout with its own device mismatch. The {MISMATCH_ROW} row "
        f"holds each sample to the FWHM limits at {listed(samples)}, the corners that set the FWHM window. The "
        f"{SPREAD_ROW} row takes the sigma over mean of {len(spread_samples)} samples at {spread_corner}.", "",
        table(["Corner", "Row", "Samples", "Least (ps)", "Greatest (ps)", "Mean (ps)", "Sigma over mean"],
              mismatch_rows(samples, spread_corner, spread_samples)), "",
        picture("pulsegen_mismatch.png", "FWHM of the mismatch samples",
                f"FWHM at vctrl = 0 V of the mismatch samples at {listed(samples)} against the row's limits, "
                f"from `spec/values.csv` of {made}."), "",
        "## Area and sizes", "",
        "Width and height are those of the layout's bounding box, and the area is the one that the run measured.",
        "",
        table(["Cell", "Width (um)", "Height (um)", "Area (um2)"], area_rows(report, ["pulsegen"], gds)), "",
        "W is the total width over a device's fingers.", "",
        table(SIZE_HEADER, size_rows(devices)), "",
        "## Layout", "",
        picture("pulsegen_layout.png", "layout of pulsegen",
                f"The layout `build/gds/pulsegen.gds` that {made} signed off."), "",
    ]
    plots = [
        ("pulsegen_pulse.png", lambda path: pulse_plot(path, typical)),
        ("pulsegen_corners.png", lambda path: corners_plot(path, corners, columns["fwhm"], columns["peak"], rows)),
        ("pulsegen_spectrum.png", lambda path: spectrum_plot(path, run, TYPICAL)),
        ("pulsegen_mismatch.png", lambda path: mismatch_plot(path, samples, mismatch_row)),
        ("pulsegen_layout.png", lambda path: layout_plot(path, Path(gds) / "pulsegen.gds")),
    ]
    return "\n".join(text), plots


def periphery_sizes(path):
    document = read_json(path, SimulationError)
    sizes = {}
    for key, *_ in PERIPHERY_DEVICES:
        entry = document.get(key) if isinstance(document, dict) else None
        try:
            sizes[key] = sizing_module.check_device(f"{path}: {key}", entry)
        except SizingError as error:
            raise SimulationError(str(error)) from None
    return sizes


def periphery_devices(path):
    """Every periphery device of the array, with the terminals of its own column."""
    sizes = periphery_sizes(path)

    def net(name, column):
        return f"{name}{column}" if name in COLUMN_NETS else name
    return [{"name": f"{prefix}{column}", "model": model, "d": net(drain, column), "g": net(gate, column),
             "s": net(source, column), **sizes[key]}
            for column in range(array_render.COLUMNS) for key, prefix, model, drain, gate, source in PERIPHERY_DEVICES]


def periphery_rows(path):
    sizes = periphery_sizes(path)
    last = array_render.COLUMNS - 1
    return [[f"{prefix}0 to {prefix}{last}", model, drain, gate, source, f"{sizes[key]['w']:.3f}",
             f"{sizes[key]['l']:.3f}", str(sizes[key]["nf"])]
            for key, prefix, model, drain, gate, source in PERIPHERY_DEVICES]


def level_rows(cell):
    levels = cell.get("levels") or {}
    rows = []
    for key, name, unit, rounding in LEVELS:
        value = levels.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SimulationError(f"the gain-cell sizing has no level {key}")
        rows.append([name, f"{value:{rounding}}", unit])
    return rows


def edram_sheet(run=EDRAM_RUN, sizing=GAINCELL_SIZING, periphery=PERIPHERY, gds=GDS, config=EDRAM_CONFIG):
    report = verdict(run)
    source = provenance(run)
    setup = configuration(config)
    corners = list(setup["corners"])
    rows = setup["rows"]
    values = read_values(run)
    spec = spec_table(rows, values)
    held_to_run(spec, run)

    cell = cell_module.load(sizing)
    devices = cell_module.devices(cell)
    held_to_netlist(devices, *signed_off_netlist(report, setup, "gaincell", sizing), sizing)
    held_to_netlist(devices + periphery_devices(periphery), *signed_off_netlist(report, setup, "edram8x8", periphery),
                    f"{sizing} and {periphery}")
    layouts_signed_off(report, setup, gds, ["gaincell", "edram8x8"])

    logs = {}
    for corner in corners:
        logs[corner] = {}
        for bench in dict.fromkeys(bench for bench, *_ in ARRAY_COLUMNS):
            names = [name for owner, name, *_ in ARRAY_COLUMNS if owner == bench]
            logs[corner].update(logged(run, bench, corner, names))
    retention_row = spec_row(rows, RETENTION_ROW)
    for name, figure in ((RETENTION_ROW, "retention_us"), (PATTERN_ROW, "errors")):
        for value in values:
            if value["row"] != name:
                continue
            if value["where"] not in logs:
                raise SimulationError(f"values.csv: {name} at {value['where']}, which is no corner of the limits")
            if not math.isclose(value["value"], logs[value["where"]][figure], rel_tol=1e-9, abs_tol=1e-12):
                raise SimulationError(f"values.csv: {name} at {value['where']} is {value['value']:g}, the post log "
                                      f"{logs[value['where']][figure]:g}")
    corner_table = [[corner] + [f"{logs[corner][name]:{rounding}}" for _, name, _, rounding in ARRAY_COLUMNS]
                    for corner in corners]
    hold = pattern.hold_time(setup["limits"])
    typical = Path(run) / "spec" / "pattern" / TYPICAL
    worst = {corner: logs[corner]["worst_margin_mv"] for corner in corners}
    made = f"the run of `signoff run {config}` at {commit_text(source)}"
    judged = retention_row.get("corners") or corners

    text = [
        "# Gain-cell eDRAM edram8x8", "", heading_text(source, config), "", EDRAM_TEXT, "",
        "## Ports", "", table(["Port", "Direction", "Description"], [list(port) for port in ARRAY_PORTS]), "",
        "## Levels and timing", "",
        "The read scheme of the gain cell sets the low levels of the word lines and the timing of a write and a "
        "read, as the gain-cell sizing records them. The document \"Gain cell\", section \"Levels and timing\", "
        "gives their reasons.", "",
        table(["Quantity", "Value", "Unit"], level_rows(cell)), "",
        "A write at vwl brings a written zero below the read device's threshold, and the raised vrl keeps that "
        "zero off while its row is read. `q` is valid only inside the read window, and the sense inverter must "
        "trip inside the band at every corner.", "",
        "## Operating conditions", "",
        "The array runs from the rail of the tag's LDO, with its word lines driven between vdd and the levels "
        "above.", "",
        table(["Condition", "Least", "Typical", "Greatest", "Unit"], condition_rows(setup["corners"])), "",
        *corners_and_rows(setup, spec, "corner", "corners"),
        "## Retention and stored levels", "",
        f"The retention bench runs at every corner, while the {RETENTION_ROW} row judges the {len(judged)} corners "
        f"that it names. The pattern bench writes the whole array twice, holds it for at least "
        f"{hold * 1e6:g} us and reads every row, sampling `q` 50 ns and 8 us after `rwl` falls.", "",
        table(["Corner"] + [column for *_, column, _ in ARRAY_COLUMNS], corner_table), "",
        picture("edram_levels.png", "stored levels and retention over the corners",
                f"The stored one and zero of the pattern bench against the sense band, and the retention against "
                f"the {RETENTION_ROW} row's minimum, at each corner, from `spec/pattern/CORNER/post.log` and "
                f"`spec/retention/CORNER/post.log` of {made}."), "",
        "### Read margins", "",
        "A sample's margin is how far `rbl` lies beyond the sense band on the side of the written bit, below "
        "0.55 vdd for a one and above 0.70 vdd for a zero.", "",
        picture("edram_margins.png", "read margins",
                f"The margin of every sample of the pattern at {TYPICAL}, from `spec/pattern/{TYPICAL}/pattern.txt`, "
                f"and the worst margin at each corner, from `spec/pattern/CORNER/post.log`, of {made}."), "",
        "## Area and sizes", "",
        "Width and height are those of the layout's bounding box, and the area is the one that the run measured.",
        "",
        table(["Cell", "Width (um)", "Height (um)", "Area (um2)"], area_rows(report, ["gaincell", "edram8x8"], gds)),
        "",
        "### Gain cell", "",
        table(SIZE_HEADER, size_rows(devices)), "",
        "### Periphery", "",
        "Each column has one of each device, on its own `rbl` and `q`.", "",
        table(SIZE_HEADER, periphery_rows(periphery)), "",
        "## Layout", "",
        picture("gaincell_layout.png", "layout of gaincell",
                f"The layout `build/gds/gaincell.gds` that {made} signed off."), "",
        picture("edram8x8_layout.png", "layout of edram8x8",
                f"The layout `build/gds/edram8x8.gds` that {made} signed off."), "",
    ]
    plots = [
        ("edram_levels.png", lambda path: levels_plot(path, corners, setup["corners"], logs, retention_row)),
        ("edram_margins.png", lambda path: margins_plot(path, typical, hold, worst[TYPICAL], corners, worst)),
        ("gaincell_layout.png", lambda path: layout_plot(path, Path(gds) / "gaincell.gds")),
        ("edram8x8_layout.png", lambda path: layout_plot(path, Path(gds) / "edram8x8.gds")),
    ]
    return "\n".join(text), plots


def write(out, draw=True, pulsegen_run=PULSEGEN_RUN, edram_run=EDRAM_RUN, pulsegen_sizing=PULSEGEN_SIZING,
          gaincell_sizing=GAINCELL_SIZING, periphery=PERIPHERY, gds=GDS, pulsegen_config=PULSEGEN_CONFIG,
          edram_config=EDRAM_CONFIG):
    """Writes both datasheets into out and draws their plots. Returns the files written and a line for each plot
    that could not be drawn; a datasheet is written only when both are built."""
    sheets = {"pulsegen": pulsegen_sheet(pulsegen_run, pulsegen_sizing, gds, pulsegen_config),
              "edram": edram_sheet(edram_run, gaincell_sizing, periphery, gds, edram_config)}
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written, failed = [], []
    for name, (text, plots) in sheets.items():
        (out / FILES[name]).write_text(text)
        written.append(out / FILES[name])
        if not draw:
            continue
        for file, paint in plots:
            # a plot that cannot be drawn must not leave the last run's picture beside the new tables
            (out / file).unlink(missing_ok=True)
            try:
                paint(out / file)
            except (RuntimeError, ValueError, OSError) as error:
                failed.append(f"{out / file} not drawn: {error}")
            else:
                written.append(out / file)
    return written, failed


# the check of committed datasheets against rebuilt ones

def cells_of(line, where):
    text = line.strip()
    if len(text) < 2 or not text.startswith("|") or not text.endswith("|"):
        raise SimulationError(f"{where}: a table line must start and end with |")
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", text[1:-1])]


def parse_tables(text, where):
    """Every table of a markdown text as its heading, header and numbered rows; a row must hold one cell per
    column of its header."""
    tables, heading, lines, index = [], "", text.splitlines(), 0
    while index < len(lines):
        line = lines[index]
        if line.startswith("#"):
            heading = line.lstrip("#").strip()
        if not line.lstrip().startswith("|"):
            index += 1
            continue
        header = cells_of(line, f"{where}:{index + 1}")
        if index + 1 >= len(lines) or not SEPARATOR.match(lines[index + 1].strip()) \
                or len(cells_of(lines[index + 1], f"{where}:{index + 2}")) != len(header):
            raise SimulationError(f"{where}:{index + 2}: the table's header is not followed by its separator line")
        rows = []
        index += 2
        while index < len(lines) and lines[index].lstrip().startswith("|"):
            row = cells_of(lines[index], f"{where}:{index + 1}")
            if len(row) != len(header):
                raise SimulationError(f"{where}:{index + 1}: {len(row)} cells where the header has {len(header)}")
            rows.append((index + 1, row))
            index += 1
        if not rows:
            raise SimulationError(f"{where}:{index}: a table without rows")
        tables.append({"heading": heading, "header": header, "rows": rows})
    if not tables:
        raise SimulationError(f"{where}: no table")
    return tables


def keyed(tables, where):
    found = {}
    for table_ in tables:
        key = (table_["heading"], tuple(table_["header"]))
        if key in found:
            raise SimulationError(f"{where}: two tables with the header {' | '.join(key[1])} under {key[0]!r}")
        rows = {}
        for number, row in table_["rows"]:
            if row[0] in rows:
                raise SimulationError(f"{where}:{number}: row {row[0]!r} given twice")
            rows[row[0]] = row
        found[key] = rows
    return found


def rounding(text):
    """A unit of the last printed digit of a number, or None for text."""
    match = NUMBER.match(text)
    if not match:
        return None
    decimals = len(match.group(1) or match.group(2) or "")
    return 10.0 ** (int(match.group(3) or 0) - decimals)


def agree(committed, built):
    if committed == built:
        return True
    unit = rounding(committed)
    if unit is None or rounding(built) is None:
        return False
    return abs(float(committed) - float(built)) <= unit / 2 + unit * 1e-6


def differences(committed, built, where):
    """A line for each table or row on one side only, and for each cell of the built tables that differs from
    the committed one by more than half a unit of the committed cell's last digit, or in its text."""
    old, new = keyed(committed, where), keyed(built, f"{where} (built)")
    found = []
    for key in list(old) + [key for key in new if key not in old]:
        name = f"table {' | '.join(key[1])} under {key[0]!r}"
        if key not in new or key not in old:
            found.append(f"{where}: {name} is only in the {'committed' if key in old else 'built'} datasheet")
            continue
        for row in list(old[key]) + [row for row in new[key] if row not in old[key]]:
            if row not in new[key] or row not in old[key]:
                found.append(f"{where}: {name}, row {row!r} is only in the "
                             f"{'committed' if row in old[key] else 'built'} table")
                continue
            for column, first, second in zip(key[1], old[key][row], new[key][row]):
                if not agree(first, second):
                    found.append(f"{where}: {name}, row {row!r}, {column}: committed {first!r}, built {second!r}")
    return found


def check(committed, out, draw=True, **paths):
    """Writes the datasheets from the runs into out and holds every table of the committed ones to them."""
    _, found = write(out, draw, **paths)
    for name in FILES.values():
        path = Path(committed) / name
        found += differences(parse_tables(read_text(path), path),
                             parse_tables(read_text(Path(out) / name), Path(out) / name), path)
    return found
