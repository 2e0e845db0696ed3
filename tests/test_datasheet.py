import functools
import hashlib
import json
import shutil
import statistics
import subprocess
from pathlib import Path

import numpy as np
import pytest

from asaru_pulse import sizing
from asaru_pulse.array import render as array_render
from asaru_pulse.gaincell import cell as cell_module
from asaru_pulse.pulsegen import spectrum
from asaru_pulse.spice import SimulationError
from asaru_pulse.views import datasheet

ROOT = Path(__file__).resolve().parent.parent
CORNERS = {"tt_27_1v20": ("tt", 1.2, 27, {}), "ss_85_1v08": ("ss", 1.08, 85, {"res": "high", "cap": "high"}),
           "ff_m40_1v32": ("ff", 1.32, -40, {"res": "low", "cap": "low"})}
SOURCE = {"folder": "build/signoff/test", "commit": "abc1234", "changed": True}


# comparison

COMMITTED = """# Block

| Corner | FWHM (ps) | Status |
|---|---|---|
| tt_27_1v20 | 344.7 | met |
| ss_85_1v08 | 537.7 | met |

## Sizes

| Device | W (um) |
|---|---|
| mdrv | 40.590 |
"""


def tables(text):
    return datasheet.parse_tables(text, "test.md")


def differences(built, committed=COMMITTED):
    return datasheet.differences(tables(committed), tables(built), "test.md")


def test_same_tables_agree():
    assert differences(COMMITTED) == []


@pytest.mark.parametrize("built, holds", [("344.749", True), ("344.651", True), ("344.751", False),
                                          ("344.649", False), ("344.70", True), ("345", False)])
def test_value_within_and_past_half_its_rounding(built, holds):
    found = differences(COMMITTED.replace("| 344.7 |", f"| {built} |"))
    assert (found == []) is holds
    if not holds:
        assert found == [f"test.md: table Corner | FWHM (ps) | Status under 'Block', row 'tt_27_1v20', FWHM (ps): "
                         f"committed '344.7', built '{built}'"]


def test_changed_text_fails():
    assert differences(COMMITTED.replace("| 537.7 | met |", "| 537.7 | missed |"))


def test_number_against_text_fails():
    assert differences(COMMITTED.replace("| 537.7 |", "| n/a |"))


@pytest.mark.parametrize("committed, built, side", [(COMMITTED, COMMITTED.replace("| ss_85_1v08 | 537.7 | met |\n", ""),
                                                     "committed"),
                                                    (COMMITTED.replace("| ss_85_1v08 | 537.7 | met |\n", ""), COMMITTED,
                                                     "built")])
def test_missing_row_on_either_side_fails(committed, built, side):
    assert differences(built, committed) == [f"test.md: table Corner | FWHM (ps) | Status under 'Block', row "
                                             f"'ss_85_1v08' is only in the {side} table"]


def test_missing_table_fails():
    built = COMMITTED.split("## Sizes")[0] + "## Area\n\n| Device | W (um) |\n|---|---|\n| mdrv | 40.590 |\n"
    assert sorted(differences(built)) == [
        "test.md: table Device | W (um) under 'Area' is only in the built datasheet",
        "test.md: table Device | W (um) under 'Sizes' is only in the committed datasheet",
    ]


@pytest.mark.parametrize("text, message", [
    (COMMITTED.replace("| mdrv | 40.590 |", "| mdrv | 40.590 | 9 |"), "3 cells where the header has 2"),
    (COMMITTED.replace("| mdrv | 40.590 |", "| mdrv |"), "1 cells where the header has 2"),
    (COMMITTED.replace("|---|---|\n", ""), "not followed by its separator"),
    (COMMITTED.replace("| tt_27_1v20 | 344.7 | met |", "| tt_27_1v20 | 344.7 | met"), "start and end with |"),
    ("# Block\n\nno tables\n", "no table"),
])
def test_garbled_table_fails(text, message):
    with pytest.raises(SimulationError, match=message):
        tables(text)


@pytest.mark.parametrize("text, message", [
    (COMMITTED.replace("ss_85_1v08", "tt_27_1v20"), "row 'tt_27_1v20' given twice"),
    (COMMITTED + "\n| Device | W (um) |\n|---|---|\n| mbn1 | 6.420 |\n", "two tables with the header Device"),
])
def test_rows_or_tables_given_twice_fail(text, message):
    with pytest.raises(SimulationError, match=message):
        datasheet.differences(tables(text), tables(text), "test.md")


def test_escaped_bar_stays_in_its_cell():
    (table,) = tables("| Row | Limit |\n|---|---|\n| a \\| b | at most 1 |\n")
    assert table["rows"] == [(3, ["a | b", "at most 1"])]


# specification table

ROWS = [
    {"name": "fwhm", "figure": "pulse.fwhm0_ps", "min": 150, "max": 700, "unit": "ps", "about": "pulse FWHM"},
    {"name": "energy", "figure": "energy.energy_pj", "max": 20, "unit": "pJ", "about": "energy per pulse"},
    {"name": "band_share", "figure": "pulse.band_share", "stretch": True, "about": "band share"},
]


def value(row, where, number, netlist="layout"):
    return {"row": row, "where": where, "value": number, "unit": "", "netlist": netlist}


def test_specification_rows_as_signoff_writes_them():
    values = [value("fwhm", "tt_27_1v20", 344.688), value("fwhm", "ss_85_1v08", 537.712),
              value("fwhm", "ff_m40_1v32", 220.9), value("energy", "tt_27_1v20", 3.1083),
              value("energy", "ff_m40_1v32", 7.65), value("band_share", "tt_27_1v20", 0.829685),
              value("band_share", "ss_85_1v08", 0.375)]
    assert datasheet.spec_table(ROWS, values) == [
        ["pulse FWHM", "at least 150, at most 700", "220.9", "ps", "ff_m40_1v32", "220.9", "537.71", "met"],
        ["energy per pulse", "at most 20", "7.65", "pJ", "ff_m40_1v32", "3.1083", "7.65", "met"],
        ["band share", "no limit", "0.82969", "", "tt_27_1v20", "0.375", "0.82969", "measured (stretch)"],
    ]


def test_missed_row_and_row_not_measured():
    rows = datasheet.spec_table(ROWS, [value("fwhm", "tt_27_1v20", 701.0, "schematic")])
    assert rows[0][-1] == "missed on the schematic"
    assert rows[1] == ["energy per pulse", "at most 20", "", "pJ", "", "", "", "not measured"]


def test_values_of_an_unknown_row_fail():
    with pytest.raises(SimulationError, match="lacks: peak"):
        datasheet.spec_table(ROWS, [value("peak", "tt_27_1v20", 117.0)])


def write_values(folder, lines):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\r\n" + "".join(
        line + "\r\n" for line in lines))


@pytest.mark.parametrize("line, message", [
    ("fwhm,tt_27_1v20,344.688,ps", "4 fields, expected 5"),
    ("fwhm,tt_27_1v20,344.688,ps,layout,extra", "6 fields, expected 5"),
    ("fwhm,tt_27_1v20,3A4.688,ps,layout", "unreadable value"),
    ("fwhm,tt_27_1v20,nan,ps,layout", "finite value"),
    ("fwhm,,344.688,ps,layout", "a place"),
])
def test_garbled_values_fail(tmp_path, line, message):
    write_values(tmp_path, ["fwhm,ss_85_1v08,537.712,ps,layout", line])
    with pytest.raises(SimulationError, match=message):
        datasheet.read_values(tmp_path)


def test_values_without_their_header_fail(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("fwhm,tt_27_1v20,344.688,ps,layout\r\n")
    with pytest.raises(SimulationError, match="first line"):
        datasheet.read_values(tmp_path)


# run folders of a few corners

PULSE_VALUES = {
    "fwhm": ("ps", [344.688, 537.712, 220.9]),
    "tuning_ratio": ("", [1.93929, 2.22334, 1.72912]),
    "peak": ("mV", [171.575, 117.179, 240.648]),
    "energy": ("pJ", [3.1083, 3.2199, 2.8812]),
    "fwhm_prediction": ("%", [10.3468, 9.0, 12.1]),
    "band_share": ("", [0.829685, 0.375003, 0.663]),
}
SPREAD_SAMPLES = [340.0, 345.0, 350.0]
MISMATCH_SAMPLES = {"ss_85_1v08": [530.0, 540.5, 596.99], "ff_m40_1v32": [215.0, 208.817, 225.0]}

PULSE_TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| pulse FWHM at Vctrl = 0 V | at least 150, at most 700 | 220.9 | ps | ff_m40_1v32 | 220.9 | 537.71 | met |
| tuning ratio | at least 1.5 | 1.7291 |  | ff_m40_1v32 | 1.7291 | 2.2233 | met |
| pulse peak | at least 100 | 117.18 | mV | ss_85_1v08 | 117.18 | 240.65 | met |
| energy per pulse | at most 20 | 3.2199 | pJ | ss_85_1v08 | 2.8812 | 3.2199 | met |
| model error | at most 25 | 12.1 | % | ff_m40_1v32 | 9 | 12.1 | met |
| sigma over mean | at most 0.1 | 0.014493 |  | tt_27_1v20, sigma/mean of 3 samples | 0.014493 | 0.014493 | met (stretch) |
| band share | no limit | 0.82969 |  | tt_27_1v20 | 0.375 | 0.82969 | measured (stretch) |
| FWHM of every sample | at least 150, at most 700 | 208.82 | ps | ff_m40_1v32 sample 2 | 208.82 | 596.99 | met |
"""

EDRAM_TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bit errors of the pattern | at most 0 | 0 |  | tt_27_1v20 | 0 | 0 | met |
| retention at 85 C | at least 10 | 2906.5 | us | ss_85_1v08 | 2906.5 | 2906.5 | met (stretch) |
"""


def corner_text():
    text = ""
    for name, (process, vdd, temp, extra) in CORNERS.items():
        text += f'[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'
        text += "".join(f'{key} = "{word}"\n' for key, word in extra.items()) + "\n"
    return text


def spec_text(entries):
    text = ""
    for entry in entries:
        text += "[[spec]]\n" + "".join(f"{key} = {json.dumps(word)}\n" for key, word in entry.items()) + "\n"
    return text


def cell_text(names):
    return "".join(f'[[cell]]\nname = "{name}"\nlayout = "build/gds/{name}.gds"\n'
                   f'schematic = "build/{name}/{name}.spice"\n\n' for name in names)


def gds(folder, name, width, height):
    import klayout.db

    layout = klayout.db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    top.shapes(layout.layer(68, 20)).insert(klayout.db.DBox(0, 0, width, height))
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def netlist(path, name, devices):
    lines = [f"* {name}: written by the test", f".subckt {name} a b"]
    lines += [f"X{device['name']} {device['d']} {device['g']} {device['s']} {device['b']} {device['model']} "
              f"w={device['w']:g} l={device['l']:g} nf={device['nf']}" for device in devices]
    path.write_text("\n".join(lines + [f".ends {name}", ""]))
    return path


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def report(folder, areas, inputs, verdict="PASS"):
    (folder / "report.json").write_text(json.dumps({
        "verdict": verdict, "figures": {f"{cell}.area_um2": area for cell, area in areas.items()},
        "inputs": {name: digest(path) for name, path in inputs.items()}}))


def log(folder, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ("run.log" if "fwhm0_ps" in lines else "post.log")).write_text(lines)


TIMES = np.arange(0, 4e-9, 5e-12)


def pulse(peak, width):
    return peak * np.exp(-0.5 * ((TIMES - 1.3e-9) / width) ** 2)


@functools.cache
def band_share():
    return spectrum.band_share(TIMES, pulse(0.17, 0.15e-9))


def pulsegen_run(root):
    run = root / "pulsegen"
    limits = root / "pulsegen.limits.toml"
    limits.write_text(corner_text() + spec_text([
        {"name": "fwhm", "figure": "pulse.fwhm0_ps", "min": 150, "max": 700, "unit": "ps",
         "about": "pulse FWHM at Vctrl = 0 V"},
        {"name": "tuning_ratio", "figure": "pulse.tuning_ratio", "min": 1.5, "about": "tuning ratio"},
        {"name": "peak", "figure": "pulse.peak_mv", "min": 100, "unit": "mV", "about": "pulse peak"},
        {"name": "energy", "figure": "energy.energy_pj", "max": 20, "unit": "pJ", "about": "energy per pulse"},
        {"name": "fwhm_prediction", "figure": "pulse.fwhm_error_pct", "max": 25, "unit": "%",
         "about": "model error"},
        {"name": "fwhm_spread", "figure": "pulse.fwhm0_ps", "samples": 3, "statistic": "sigma/mean", "max": 0.1,
         "stretch": True, "about": "sigma over mean"},
        {"name": "band_share", "figure": "pulse.band_share", "stretch": True, "about": "band share"},
    ]))
    config = root / "pulsegen.toml"
    config.write_text(f'include = "{limits}"\n\n' + cell_text(["pulsegen"]) + spec_text([
        {"name": "fwhm_mismatch", "figure": "pulse.fwhm0_ps", "min": 150, "max": 700, "unit": "ps", "samples": 3,
         "corners": list(MISMATCH_SAMPLES), "about": "FWHM of every sample"}]))

    lines = [f"{name},{corner},{number},{unit},layout" for name, (unit, numbers) in PULSE_VALUES.items()
             for corner, number in zip(CORNERS, numbers)]
    spread = statistics.stdev(SPREAD_SAMPLES) / statistics.fmean(SPREAD_SAMPLES)
    lines.append(f'fwhm_spread,"tt_27_1v20, sigma/mean of 3 samples",{spread!r},,layout')
    lines += [f"fwhm_mismatch,{corner} sample {number},{width},ps,layout" for corner, widths in MISMATCH_SAMPLES.items()
              for number, width in enumerate(widths, 1)]
    write_values(run, lines)
    (run / "spec" / "table.md").write_text(PULSE_TABLE)

    folder = run / "spec" / "pulse" / "tt_27_1v20"
    folder.mkdir(parents=True)
    for name, peak, width in (("pulse_out.txt", 0.17, 0.15e-9), ("pulse_out1.txt", 0.18, 0.28e-9)):
        (folder / name).write_text("".join(f" {time:.10e}  {volt:.10e} \n"
                                           for time, volt in zip(TIMES, pulse(peak, width))))
    log(folder, f"band_share = {band_share():.6g}\n")
    for number, width in enumerate(SPREAD_SAMPLES, 1):
        log(run / "spec" / "pulse" / f"tt_27_1v20_sample_{number}", f"fwhm0_ps = {width}\n")

    build = root / "build"
    (build / "pulsegen").mkdir(parents=True)
    shutil.copy(ROOT / "data" / "pulsegen-hand.json", build / "pulsegen" / "sizing.json")
    devices = sizing.devices(sizing.load(build / "pulsegen" / "sizing.json"))
    spice = netlist(build / "pulsegen" / "pulsegen.spice", "pulsegen", devices)
    layout = gds(build / "gds", "pulsegen", 25.36, 12.15)
    report(run, {"pulsegen": 308.124}, {"build/pulsegen/pulsegen.spice": spice, "build/gds/pulsegen.gds": layout})
    return {"pulsegen_run": run, "pulsegen_sizing": build / "pulsegen" / "sizing.json", "gds": build / "gds",
            "pulsegen_config": config}


def bits(row, column):
    return (row + column) % 2


@functools.cache
def pattern_record(vdd=1.2):
    """An 8 x 8 record written from 1 us and read from 12 us, each row for 8.1 us, with 1 ns edges."""
    rows = columns = 8
    writes = [(1e-6 + 0.2e-6 * row, 1.1e-6 + 0.2e-6 * row) for row in range(rows)]
    reads = [(12e-6 + 9e-6 * row, 20.1e-6 + 9e-6 * row) for row in range(rows)]
    events = sorted({0.0, 90e-6} | {time for window in writes + reads for time in window}
                    | {time - 50e-9 for time, _ in writes} | {time + 50e-9 for _, time in writes})
    times = sorted(set(events) | {time + 1e-9 for time in events})

    def level(time, windows, inside, outside):
        for index, (start, stop) in enumerate(windows):
            if start < time <= stop:
                return inside(index)
        return outside

    def bit_line(column, time):
        slots = [(start - 50e-9, stop + 50e-9) for start, stop in writes]
        return level(time, slots, lambda row: vdd * bits(row, column), 0.0)

    def reading(column, time, one, zero, outside):
        return level(time, reads, lambda row: one if bits(row, column) else zero, outside)

    names = ["time", "vdd"] + [f"wwl{row}" for row in range(rows)] + [f"rwl{row}" for row in range(rows)] \
        + [f"wbl{column}" for column in range(columns)] + [f"q{column}" for column in range(columns)] \
        + [f"rbl{column}" for column in range(columns)]
    lines = [" ".join(names)]
    for time in times:
        values = [time, vdd]
        values += [level(time, [writes[row]], lambda _: -0.5, vdd) for row in range(rows)]
        values += [level(time, [reads[row]], lambda _: 0.3, vdd) for row in range(rows)]
        values += [bit_line(column, time) for column in range(columns)]
        values += [reading(column, time, vdd, 0.0, 0.0) for column in range(columns)]
        values += [reading(column, time, 0.2, vdd, vdd) for column in range(columns)]
        lines.append(" ".join(f"{number:.9e}" for number in values))
    return "\n".join(lines) + "\n"


def edram_run(root):
    run = root / "edram"
    limits = root / "edram.limits.toml"
    limits.write_text(corner_text() + spec_text([
        {"name": "pattern", "figure": "pattern.errors", "max": 0, "about": "bit errors of the pattern"},
        {"name": "retention", "figure": "retention.retention_us", "min": 10, "unit": "us", "stretch": True,
         "corners": ["ss_85_1v08"], "about": "retention at 85 C"},
    ]))
    config = root / "edram.toml"
    config.write_text(f'include = "{limits}"\n\n' + cell_text(["gaincell", "edram8x8"]))

    retention = {"tt_27_1v20": 3555.11, "ss_85_1v08": 2906.5, "ff_m40_1v32": 2911.6}
    write_values(run, [f"pattern,{corner},0.0,,layout" for corner in CORNERS]
                 + ["retention,ss_85_1v08,2906.5,us,layout"])
    (run / "spec" / "table.md").write_text(EDRAM_TABLE)
    for corner, (_, vdd, _, _) in CORNERS.items():
        log(run / "spec" / "retention" / corner, f"retention_us = {retention[corner]}\nretention_error_pct = 0.6\n")
        log(run / "spec" / "pattern" / corner, f"row 0 read 01010101\nerrors = 0\nworst_margin_mv = 360\n"
                                               f"one_mv = {vdd * 1e3 + 33.75:.6g}\nzero_mv = 444.544\nwrite_ns = 100\n")
    (run / "spec" / "pattern" / "tt_27_1v20" / "pattern.txt").write_text(pattern_record())

    build = root / "build"
    for name in ("gaincell", "edram8x8"):
        (build / name).mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "tests" / "cases" / "retention" / "sizing.json", build / "gaincell" / "sizing.json")
    cell = cell_module.devices(cell_module.load(build / "gaincell" / "sizing.json"))
    periphery = {"precharge": array_render.PRECHARGE, "pull_up": array_render.SENSE_PULL_UP,
                 "pull_down": array_render.SENSE_PULL_DOWN}
    (build / "edram8x8" / "periphery.json").write_text(json.dumps(periphery))
    inputs = {"build/gaincell/gaincell.spice": netlist(build / "gaincell" / "gaincell.spice", "gaincell", cell),
              "build/edram8x8/edram8x8.spice": netlist(build / "edram8x8" / "edram8x8.spice", "edram8x8",
                                                       cell + array_render.periphery()),
              "build/gds/gaincell.gds": gds(build / "gds", "gaincell", 3.43, 4.365),
              "build/gds/edram8x8.gds": gds(build / "gds", "edram8x8", 30.64, 42.33)}
    report(run, {"gaincell": 14.97195, "edram8x8": 1296.9912}, inputs)
    return {"edram_run": run, "gaincell_sizing": build / "gaincell" / "sizing.json",
            "periphery": build / "edram8x8" / "periphery.json", "edram_config": config}


@pytest.fixture
def runs(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "provenance", lambda run: SOURCE)
    return {**pulsegen_run(tmp_path), **edram_run(tmp_path)}


def table_of(text, heading, first_column):
    found = [table for table in tables(text) if table["heading"] == heading and table["header"][0] == first_column]
    assert len(found) == 1
    return {row[0]: row for _, row in found[0]["rows"]}


def test_both_datasheets_from_a_small_run(runs, tmp_path):
    written, failed = datasheet.write(tmp_path / "out", **runs)
    assert failed == []
    assert sorted(path.name for path in written) == sorted(
        ["pulsegen.md", "edram.md", "pulsegen_pulse.png", "pulsegen_corners.png", "pulsegen_spectrum.png",
         "pulsegen_mismatch.png", "pulsegen_layout.png", "edram_levels.png", "edram_margins.png",
         "gaincell_layout.png", "edram8x8_layout.png"])
    assert all(path.stat().st_size > 1000 for path in written if path.suffix == ".png")

    pulsegen = (tmp_path / "out" / "pulsegen.md").read_text()
    assert pulsegen.splitlines()[2] == (
        "Generated by `PYTHONPATH=. python3 -m asaru_pulse datasheet` from `build/signoff/test`, the run of "
        f"`signoff run {runs['pulsegen_config']}` at commit abc1234 and uncommitted changes, whose verdict is PASS. "
        "Regenerate it with `make datasheet` rather than edit it.")
    spec = table_of(pulsegen, "Specification", "Row")
    assert spec["FWHM of every sample"] == ["FWHM of every sample", "at least 150, at most 700", "208.82", "ps",
                                            "ff_m40_1v32 sample 2", "208.82", "596.99", "met"]
    assert table_of(pulsegen, "Mismatch", "Corner") == {
        "ss_85_1v08": ["ss_85_1v08", "fwhm_mismatch", "3", "530.0", "597.0", "555.8", "0.0648"],
        "ff_m40_1v32": ["ff_m40_1v32", "fwhm_mismatch", "3", "208.8", "225.0", "216.3", "0.0378"],
        "tt_27_1v20": ["tt_27_1v20", "fwhm_spread", "3", "340.0", "350.0", "345.0", "0.0145"],
    }
    assert table_of(pulsegen, "Corners", "Corner")["ss_85_1v08"] == ["ss_85_1v08", "ss", "1.08", "85", "high", "high"]
    assert table_of(pulsegen, "Area and sizes", "Cell")["pulsegen"] == ["pulsegen", "25.360", "12.150", "308.124"]
    assert table_of(pulsegen, "Area and sizes", "Device")["mdrv"][5:] == ["40.000", "0.350", "8"]

    edram = (tmp_path / "out" / "edram.md").read_text()
    assert table_of(edram, "Retention and stored levels", "Corner")["ss_85_1v08"] == [
        "ss_85_1v08", "2906.5", "0", "360.0", "1113.8", "444.5", "100.0"]
    assert table_of(edram, "Levels and timing", "Quantity")["wwl low level, vwl"] == ["wwl low level, vwl", "-0.50",
                                                                                     "V"]
    assert table_of(edram, "Periphery", "Device")["msp0 to msp7"][2:] == ["q", "rbl", "vdd", "4.000", "0.350", "1"]

    assert datasheet.check(tmp_path / "out", tmp_path / "again", **runs) == []


def test_plots_do_not_change_from_run_to_run(runs, tmp_path):
    datasheet.write(tmp_path / "first", **runs)
    datasheet.write(tmp_path / "second", **runs)
    for path in (tmp_path / "first").glob("*.png"):
        assert path.read_bytes() == (tmp_path / "second" / path.name).read_bytes()


def test_check_finds_a_moved_value(runs, tmp_path):
    datasheet.write(tmp_path / "out", draw=False, **runs)
    values = runs["pulsegen_run"] / "spec" / "values.csv"
    values.write_text(values.read_text().replace("energy,tt_27_1v20,3.1083", "energy,tt_27_1v20,3.1183"))
    found = datasheet.check(tmp_path / "out", tmp_path / "again", draw=False, **runs)
    assert found == [f"{tmp_path / 'out' / 'pulsegen.md'}: table Corner | FWHM at 0 V (ps) | Tuning ratio | Peak (mV) "
                     f"| Energy (pJ) | Band share | Model error (%) under 'Pulse at each corner', row 'tt_27_1v20', "
                     f"Energy (pJ): committed '3.11', built '3.12'"]


def test_check_without_a_committed_datasheet_fails(runs, tmp_path):
    datasheet.write(tmp_path / "out", draw=False, **runs)
    (tmp_path / "out" / "edram.md").unlink()
    with pytest.raises(SimulationError, match="edram.md"):
        datasheet.check(tmp_path / "out", tmp_path / "again", draw=False, **runs)


def test_missing_waveform_fails_its_plot_plainly(runs, tmp_path):
    (runs["pulsegen_run"] / "spec" / "pulse" / "tt_27_1v20" / "pulse_out1.txt").unlink()
    (tmp_path / "out").mkdir()
    (tmp_path / "out" / "pulsegen_pulse.png").write_bytes(b"last run")
    written, failed = datasheet.write(tmp_path / "out", **runs)
    assert len(failed) == 1 and "pulsegen_pulse.png not drawn" in failed[0] and "pulse_out1.txt" in failed[0]
    assert not (tmp_path / "out" / "pulsegen_pulse.png").exists()
    assert tmp_path / "out" / "pulsegen.md" in written
    assert datasheet.check(tmp_path / "out", tmp_path / "again", **runs) == [failed[0].replace("/out/", "/again/")]


def test_run_that_did_not_pass_is_refused(runs, tmp_path):
    path = runs["edram_run"] / "report.json"
    path.write_text(path.read_text().replace('"PASS"', '"OPEN"'))
    with pytest.raises(SimulationError, match="'OPEN', not PASS"):
        datasheet.write(tmp_path / "out", **runs)
    assert not (tmp_path / "out").exists()


def test_table_of_the_run_must_match_the_rebuilt_one(runs, tmp_path):
    path = runs["pulsegen_run"] / "spec" / "table.md"
    path.write_text(path.read_text().replace("| 117.18 | mV |", "| 117.19 | mV |"))
    with pytest.raises(SimulationError, match="table.md: line 5"):
        datasheet.write(tmp_path / "out", **runs)


def test_sizing_that_the_run_did_not_simulate_fails(runs, tmp_path):
    path = runs["pulsegen_sizing"]
    moved = json.loads(path.read_text())
    moved["driver"]["w"] = 41.2
    path.write_text(json.dumps(moved))
    with pytest.raises(SimulationError, match="mdrv differs"):
        datasheet.write(tmp_path / "out", **runs)


def test_layout_that_the_run_did_not_sign_off_fails(runs, tmp_path):
    gds(runs["gds"], "gaincell", 3.43, 4.4)
    with pytest.raises(SimulationError, match="gaincell.gds does not give"):
        datasheet.write(tmp_path / "out", **runs)


def test_retention_of_values_and_post_log_must_agree(runs, tmp_path):
    log(runs["edram_run"] / "spec" / "retention" / "ss_85_1v08", "retention_us = 2906.4\nretention_error_pct = 0.6\n")
    with pytest.raises(SimulationError, match="retention at ss_85_1v08"):
        datasheet.write(tmp_path / "out", **runs)


def test_mismatch_row_short_of_its_samples_fails(runs, tmp_path):
    values = runs["pulsegen_run"] / "spec" / "values.csv"
    values.write_text("".join(line + "\n" for line in values.read_text().splitlines()
                              if "ss_85_1v08 sample 2" not in line))
    with pytest.raises(SimulationError, match="2 of samples 1 to 3"):
        datasheet.write(tmp_path / "out", draw=False, **runs)


def test_provenance_of_the_project_tree():
    found = datasheet.provenance(ROOT / "signoff")
    head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                          check=True).stdout.strip()
    status = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                            capture_output=True, text=True, check=True).stdout
    assert found == {"folder": "signoff", "commit": head, "changed": bool(status.strip())}


def test_provenance_outside_a_tree_fails(tmp_path):
    with pytest.raises(SimulationError, match="git rev-parse"):
        datasheet.provenance(tmp_path)
