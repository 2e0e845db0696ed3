import json
import math
import shutil
from pathlib import Path

import pytest

from asaru_pulse.gaincell import bench
from asaru_pulse.spice import SimulationError, corners as read_corners

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "retention"
SIZING = CASES / "sizing.json"
LIMITS = ROOT / "signoff" / "edram.limits.toml"
TABLES = ROOT / "data" / "characterisation"
SCHEMATIC = CASES / "gaincell.spice"
EXTRACTED = CASES / "extracted_cells.spice"


def result(word, waveform, trip):
    times, levels = bench.read_waveform(CASES / waveform)
    return bench.hold_result(times, levels, trip, bench.BITS[word])


def figures(limiting="zero", zero_us=2000.0, one_us=math.inf):
    return {"limiting": limiting, "zero_retention_us": zero_us, "one_retention_us": one_us}


# waveforms

def test_zero_crossing_is_interpolated_from_the_hold_start():
    held = result("zero", "zero_rises.txt", 0.655)
    assert held["reached"]
    assert held["seconds"] == pytest.approx(2.55e-3)


def test_zero_above_its_trip_before_the_hold_is_not_a_crossing():
    # the written cell starts at 1.2 V, above the trip, until the write ends
    held = result("zero", "zero_rises.txt", 0.5)
    assert held["seconds"] == pytest.approx(1e-3)


def test_one_that_settles_above_its_trip_reports_its_level():
    held = result("one", "one_settles.txt", 0.99)
    assert not held["reached"]
    assert held["settles_v"] == pytest.approx(1.21, abs=1e-6)
    assert held["span"] == pytest.approx(3e-3)


@pytest.mark.parametrize("name, message", [("missing.txt", "No such file"), ("empty.txt", "no waveform"),
                                           ("garbled_nan.txt", "expected a time and a level"),
                                           ("garbled_words.txt", "not a row of numbers")])
def test_bad_waveform_fails(name, message):
    with pytest.raises(SimulationError, match=message):
        bench.read_waveform(CASES / name)


def test_run_that_ends_before_the_hold_fails():
    with pytest.raises(SimulationError, match="before the hold starts"):
        bench.hold_result([0.0, 50e-9], [1.2, 0.3], 0.6, 0)


# the worse level and the error

@pytest.mark.parametrize("order", [("zero", "one"), ("one", "zero")])
def test_shorter_of_two_reached_levels_is_the_retention(order):
    results = {"zero": result("zero", "zero_rises.txt", 0.655), "one": result("one", "one_falls.txt", 1.0)}
    results = {word: results[word] for word in order}
    assert bench.shortest(results) == (pytest.approx(2.55e-3), "zero")
    results["one"] = result("one", "one_falls.txt", 1.2)
    assert bench.shortest({word: results[word] for word in order}) == (pytest.approx(0.8e-3), "one")


def test_error_just_inside_and_past_25_pct():
    assert bench.error_pct(2.5e-3 * 1.2499, 2.5e-3) < 25
    assert bench.error_pct(2.5e-3 * 1.2501, 2.5e-3) > 25
    assert bench.error_pct(2.5e-3 * 0.7499, 2.5e-3) > 25


def test_error_of_a_zero_time_fails():
    with pytest.raises(SimulationError, match="not a time"):
        bench.error_pct(1e-3, 0.0)


def test_not_limiting_level_prints_its_settling_level_and_the_error_is_on_the_limiting_one():
    results = {"zero": result("zero", "zero_rises.txt", 0.655), "one": result("one", "one_settles.txt", 0.99)}
    lines, notes = bench.judge(results, figures(zero_us=3187.5))
    assert "retention_us = 2550" in lines
    assert "retention_error_pct = 25" in lines
    assert "one_settles_v = 1.21" in lines
    assert not notes


def test_limiting_level_that_stops_short_of_its_trip_fails_the_row_as_a_lower_bound():
    results = {"zero": result("zero", "zero_rises.txt", 0.9), "one": result("one", "one_settles.txt", 0.99)}
    lines, notes = bench.judge(results, figures(zero_us=1000.0))
    assert "retention_us = 3000" in lines
    assert "retention_error_pct = 66.67" in lines
    assert notes and "lower bound" in notes[0]


def test_no_limiting_level_anywhere_fails():
    results = {"zero": result("zero", "zero_rises.txt", 0.9), "one": result("one", "one_settles.txt", 0.99)}
    with pytest.raises(SimulationError, match="no retention"):
        bench.judge(results, figures(limiting="none", zero_us=math.inf))


# wiring on the storage node

def test_wiring_is_none_on_the_schematic():
    assert bench.sn_wiring(SCHEMATIC, SCHEMATIC) == {}


def test_wiring_takes_every_capacitor_on_sn_in_the_extracted_cell():
    wiring = bench.sn_wiring(EXTRACTED, SCHEMATIC)
    assert wiring == pytest.approx({"wwl": 1e-16, "wbl": 1e-16, "vss": 6e-16})


def test_wiring_of_a_netlist_that_is_neither_fails(tmp_path):
    other = tmp_path / "cells.spice"
    other.write_text(".subckt gaincell wwl wbl rwl rbl vdd vss\nX0 a b c d sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n.ends\n")
    with pytest.raises(SimulationError, match="neither"):
        bench.sn_wiring(other, SCHEMATIC)


def test_wiring_lengthens_the_prediction_by_its_share_of_the_capacitance():
    corner = read_corners(LIMITS)["tt_85_1v20"]
    sizing = json.loads(SIZING.read_text())
    bare = bench.prediction(sizing, corner, TABLES, {})
    wired = bench.prediction(sizing, corner, TABLES, {"vss": 1e-15})
    assert bare["zero_retention_us"] == pytest.approx(sizing["predicted"]["tt_85_1v20"]["zero_retention_us"])
    # 1 fF on about 8.4 fF
    assert 1.08 < wired["zero_retention_us"] / bare["zero_retention_us"] < 1.16
    assert wired["zero_v"] == bare["zero_v"]


def test_coupling_to_the_word_and_bit_lines_raises_the_zero_by_hand():
    # 0.1 fF to wwl, which rises by vdd less vwl (1.7 V), and 0.1 fF to wbl, which turns from 0 V to vdd
    corner = read_corners(LIMITS)["tt_85_1v20"]
    sizing = json.loads(SIZING.read_text())
    bare = bench.prediction(sizing, corner, TABLES, {"vss": 0.2e-15})
    coupled = bench.prediction(sizing, corner, TABLES, {"wwl": 0.1e-15, "wbl": 0.1e-15})
    total = (bare["zero_c_ff"] - 0.2) + 0.2
    assert coupled["zero_v"] - bare["zero_v"] == pytest.approx(0.1 * (1.7 + 1.2) / total, rel=1e-6)
    assert coupled["zero_trip_v"] == bare["zero_trip_v"]
    assert coupled["zero_retention_us"] < bare["zero_retention_us"]
    assert coupled["one_v"] - bare["one_v"] == pytest.approx(0.1 * (1.7 - 1.2) / (bare["one_c_ff"]), rel=1e-2)


# the post script end to end

def test_post_on_a_run_folder(tmp_path):
    shutil.copy(CASES / "zero_rises.txt", tmp_path / "retention_zero.txt")
    shutil.copy(CASES / "one_settles.txt", tmp_path / "retention_one.txt")
    shutil.copy(EXTRACTED, tmp_path / "cells.spice")
    lines, _ = bench.post(SIZING, LIMITS, TABLES, tmp_path, "tt_27_1v20", schematic=SCHEMATIC)
    values = dict(line.split(" = ") for line in lines)
    assert set(values) == {"retention_us", "retention_error_pct", "predicted_us", "one_settles_v", "wiring_ff"}
    assert float(values["wiring_ff"]) == pytest.approx(0.8)
    # the case's zero crosses the tt_27_1v20 trip (0.634 V) 2.34 ms into the hold
    assert float(values["retention_us"]) == pytest.approx(2343.3, abs=1)


def test_post_without_a_waveform_fails(tmp_path):
    shutil.copy(CASES / "zero_rises.txt", tmp_path / "retention_zero.txt")
    shutil.copy(SCHEMATIC, tmp_path / "cells.spice")
    with pytest.raises(SimulationError, match="retention_one.txt"):
        bench.post(SIZING, LIMITS, TABLES, tmp_path, "tt_27_1v20", schematic=SCHEMATIC)


def test_post_at_an_unknown_corner_fails(tmp_path):
    with pytest.raises(SimulationError, match="nokit_85"):
        bench.post(SIZING, LIMITS, TABLES, tmp_path, "nokit_85", schematic=SCHEMATIC)


# the bench's include

def test_window_takes_the_last_trip_and_the_longest_retention_of_each_supply_and_temperature():
    sizing = json.loads(SIZING.read_text())
    found = bench.groups(sizing, read_corners(LIMITS))
    assert len(found) == 7
    hot = found[(1.2, 85.0)]
    names = ("tt_85_1v20", "ss_85_1v20", "ff_85_1v20")
    predicted = [sizing["predicted"][name] for name in names]
    assert hot["zero"] == max(figure["zero_trip_v"] for figure in predicted)
    assert hot["one"] == min(figure["one_trip_v"] for figure in predicted)
    assert hot["ceiling"] == pytest.approx(3e-6 * max(figure["zero_retention_us"] for figure in predicted))


@pytest.mark.parametrize("order", [(0.5, 0.6), (0.6, 0.5)])
def test_window_picks_the_higher_zero_trip_in_either_order(order):
    corners = {name: {"name": name, "vdd": 1.2, "temp": 85} for name in ("a", "b")}
    predicted = {name: {"zero_trip_v": trip, "one_trip_v": 1.0 - trip, "zero_limiting": True,
                        "zero_retention_us": 1000.0 * trip, "one_limiting": False}
                 for name, trip in zip(("a", "b"), order)}
    found = bench.groups({"predicted": predicted}, corners)[(1.2, 85.0)]
    assert found["zero"] == 0.6 and found["one"] == 0.4
    assert found["ceiling"] == pytest.approx(3 * 600e-6)


def test_window_without_a_limiting_level_fails():
    corners = {"a": {"name": "a", "vdd": 1.2, "temp": 85}}
    predicted = {"a": {"zero_trip_v": 0.6, "one_trip_v": 1.0, "zero_limiting": False, "one_limiting": False}}
    with pytest.raises(SimulationError, match="no level is limiting"):
        bench.groups({"predicted": predicted}, corners)


def test_window_of_a_sizing_missing_a_corner_fails(tmp_path):
    sizing = json.loads(SIZING.read_text())
    del sizing["predicted"]["ff_85_1v32"]
    broken = tmp_path / "sizing.json"
    broken.write_text(json.dumps(sizing))
    with pytest.raises(SimulationError, match="no prediction at ff_85_1v32"):
        bench.window(broken, LIMITS, tmp_path / "window.spice", "test")
