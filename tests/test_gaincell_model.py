import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from asaru_pulse import SizingError
from asaru_pulse.blocks import block
from asaru_pulse.gaincell import characterise as gc, model, optimise, tables
from asaru_pulse.spice import corners as read_corners

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "gaincell"
LIMITS = ROOT / "signoff" / "edram.limits.toml"
TABLES = ROOT / "data" / "characterisation"
TYPICAL = "tt_27_1v20"


@pytest.fixture(scope="module")
def typical():
    corner = read_corners(LIMITS)[TYPICAL]
    return corner, tables.load([corner], TABLES)[TYPICAL]


# trips from the column sweeps

LEVELS = np.array([0.7, 0.8, 0.9, 1.0])


@pytest.mark.parametrize("values, expected", [
    (np.array([1.2, 1.0, 0.6, 0.5]), 0.85),
    (np.array([1.2, 1.0, 0.79, 0.5]), 0.8 + 0.1 * 0.2 / 0.21),
    (np.array([0.6, 0.55, 0.5, 0.45]), None),
    (np.array([1.2, 1.1, 1.0, 0.9]), math.inf),
])
def test_one_trip_is_the_last_crossing_of_the_band_edge(values, expected):
    found = model.crossing(LEVELS, values, 0.8)
    if expected is None or math.isinf(expected):
        assert found == expected
    else:
        assert found == pytest.approx(expected)


def test_a_zero_just_below_and_just_past_its_trip(typical):
    corner, table = typical
    cell = model.cell(0.42, 0.35, 0.42, 0.35, 1.2)
    trip = model.trips(table, cell)[0]
    for offset, limiting_at_once in ((-0.001, False), (0.001, True)):
        result = model.retention.hold(trip + offset, trip, True, lambda levels: table.leak(cell, 0, levels),
                                      lambda levels: table.capacitance_at(cell, 0, levels), (0.0, 1.3))
        assert (result["seconds"] == 0.0) == limiting_at_once


def test_trips_lie_inside_the_read_levels(typical):
    corner, table = typical
    trips = model.trips(table, model.cell(0.42, 0.35, 0.42, 0.35, 1.2))
    assert gc.scheme.RWL_LOW < trips[0] < trips[1] < corner["vdd"]


@pytest.mark.parametrize("first, second", [("zero", "one"), ("one", "zero")])
def test_retention_is_the_least_of_the_limiting_levels_in_either_order(first, second, typical, monkeypatch):
    corner, table = typical
    times = {first: 2e-6, second: 5e-6}

    def hold(table_, candidate, bit, trip, level):
        return {"limiting": True, "seconds": times[model.BITS[bit]], "settles_v": None}

    monkeypatch.setattr(model, "hold", hold)
    figures = model.corner_figures(table, model.cell(0.42, 0.35, 0.42, 0.35, 1.2))
    assert figures["retention.retention_us"] == pytest.approx(2.0)
    assert figures["limiting"] == first


def test_a_level_that_is_not_limiting_does_not_set_the_retention(typical, monkeypatch):
    corner, table = typical

    def hold(table_, candidate, bit, trip, level):
        if bit == 1:
            return {"limiting": False, "seconds": math.inf, "settles_v": 1.2}
        return {"limiting": True, "seconds": 3e-6, "settles_v": None}

    monkeypatch.setattr(model, "hold", hold)
    figures = model.corner_figures(table, model.cell(0.42, 0.35, 0.42, 0.35, 1.2))
    assert figures["retention.retention_us"] == pytest.approx(3.0)
    assert figures["one_settles_v"] == 1.2


# tables

def copy_tables(tmp_path):
    for name in gc.TABLES:
        shutil.copy(TABLES / f"{name}.csv", tmp_path / f"{name}.csv")
    return tmp_path


def test_missing_table_fails(tmp_path):
    folder = copy_tables(tmp_path)
    (folder / "gaincell_leakage.csv").unlink()
    with pytest.raises(tables.TableError, match="gaincell_leakage.csv"):
        tables.load([read_corners(LIMITS)[TYPICAL]], folder)


@pytest.mark.parametrize("replace, message", [
    (lambda text: text.replace(",i_junction,", ",i_junktion,", 1), "do not fill a grid"),
    (lambda text: re.sub(r"(i_junction,1e-12,[^,]+),A\n", r"\1,V\n", text, count=1), "unit 'V'"),
    (lambda text: "\n".join(line for k, line in enumerate(text.splitlines()) if k != 40) + "\n", "do not fill"),
])
def test_garbled_leakage_table_fails(tmp_path, replace, message):
    folder = copy_tables(tmp_path)
    path = folder / "gaincell_leakage.csv"
    path.write_text(replace(path.read_text()))
    with pytest.raises(tables.TableError, match=message):
        tables.load([read_corners(LIMITS)[TYPICAL]], folder)


def test_unreadable_value_fails(tmp_path):
    folder = copy_tables(tmp_path)
    path = folder / "gaincell_levels.csv"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].rsplit(",", 2)[0] + ",0.4.1,V"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(tables.TableError, match="unreadable value"):
        tables.load([read_corners(LIMITS)[TYPICAL]], folder)


def test_corner_absent_from_the_tables_fails(tmp_path):
    corner = {**read_corners(LIMITS)[TYPICAL], "name": "tt_27_1v21"}
    with pytest.raises(tables.TableError, match="no rows at tt_27_1v21"):
        tables.load([corner], TABLES)


def test_size_outside_the_tables_fails(typical):
    corner, table = typical
    with pytest.raises(tables.TableError, match="outside"):
        table.level(model.cell(0.42, 0.35, 2.0, 0.35, 1.2), 0)


def test_capacitor_below_the_least_side_is_not_interpolated_from_none(typical):
    corner, table = typical
    with pytest.raises(tables.TableError, match="below the least characterised side"):
        table.level(model.cell(0.42, 0.35, 0.42, 0.35, 0.3), 0)


# the size command's block and rows

def test_block_is_chosen_from_the_figures():
    assert block(LIMITS) == "gaincell"
    assert block(ROOT / "signoff" / "pulsegen.limits.toml") == "pulsegen"


@pytest.mark.parametrize("case, message", [
    ("mixed.limits.toml", "more than one block"),
    ("unknown.limits.toml", "belongs to no block"),
    ("nofigure.limits.toml", "no figure"),
])
def test_limits_file_of_no_single_block_fails(case, message):
    with pytest.raises(SizingError, match=message):
        block(CASES / case)


def test_rows_judged_by_sign_off_only_are_listed():
    rows, skipped, objective = optimise.read_rows(LIMITS)
    assert [row["name"] for row in rows] == ["retention"]
    assert dict(skipped).keys() == {"pattern", "retention_prediction"}
    assert objective["name"] == "cell_area"


def test_unknown_figure_fails():
    with pytest.raises(SizingError, match="does not know"):
        optimise.read_rows(CASES / "unknown_gaincell.limits.toml")


# the sizing's rows and bounds

def figures_at(vdd=1.2, zero=0.4, zero_trip=0.6, one=1.22, one_trip=1.0, retention=100.0):
    return {"vdd_v": vdd, "zero_v": zero, "zero_trip_v": zero_trip, "one_v": one, "one_trip_v": one_trip,
            "retention.retention_us": retention}


RETENTION = {"name": "retention", "figure": "retention.retention_us", "min": 10, "corners": ["hot"]}


@pytest.mark.parametrize("change, key, met", [
    ({"retention": 12.51}, ("retention", "min", "hot"), True),
    ({"retention": 12.49}, ("retention", "min", "hot"), False),
    ({"zero_trip": 0.4501}, ("read_zero", "min", "hot"), True),
    ({"zero_trip": 0.4499}, ("read_zero", "min", "hot"), False),
    ({"one_trip": 1.1699}, ("read_one", "min", "hot"), True),
    ({"one_trip": 1.1701}, ("read_one", "min", "hot"), False),
    ({"one": 1.2499}, ("one_above_vdd", "max", "hot"), True),
    ({"one": 1.2501}, ("one_above_vdd", "max", "hot"), False),
    ({"vdd": 1.0, "one": 1.0 + 0.05, "one_trip": 0.8}, ("gate_to_source", "max", "hot"), True),
])
def test_each_bound_of_the_sizing_just_inside_and_just_past(change, key, met):
    predicted = {"hot": figures_at(**change)}
    found = optimise.slacks(predicted, [RETENTION], 0.25)
    assert (found[key] >= 0) == met, found[key]


def test_gate_to_source_just_past_the_rating(monkeypatch):
    monkeypatch.setattr(optimise.scheme, "ONE_ABOVE", 1.0)
    for one, met in ((1.4499, True), (1.4501, False)):
        found = optimise.slacks({"hot": figures_at(one=one)}, [RETENTION], 0.25)
        assert (found[("gate_to_source", "max", "hot")] >= 0) == met


@pytest.mark.parametrize("order", [("cold", "hot"), ("hot", "cold")])
def test_terminal_table_shows_the_least_retention_in_either_order(order):
    values = {"cold": 40.0, "hot": 20.0}
    predicted = {name: {**figures_at(retention=values[name]), "zero_read_v": 0.39, "one_read_v": 1.2,
                        "zero_c_ff": 8.0, "limiting": "zero", "one_settles_v": 1.2, "gaincell.area_um2": 17.0}
                 for name in order}
    row = {**RETENTION, "corners": list(order)}
    result = {"rows": [row], "predicted": predicted, "objective": None, "skipped": [],
              "gate_to_well": {"volts": 1.82, "corner": "hot"}}
    line = optimise.table(result).splitlines()[1]
    assert line.split()[-2:] == ["20", "hot"]


@pytest.mark.parametrize("lengths", [(0.35, 0.5), (0.5, 0.35)])
def test_sizing_keeps_the_least_area_in_either_order(lengths, monkeypatch):
    monkeypatch.setattr(optimise, "WRITE_WIDTHS", (0.42,))
    monkeypatch.setattr(optimise, "WRITE_LENGTHS", (0.35,))
    monkeypatch.setattr(optimise, "READ_WIDTHS", (0.84,))
    monkeypatch.setattr(optimise, "READ_LENGTHS", lengths)
    result = optimise.size(LIMITS, TABLES, report=lambda *arguments: None)
    assert result["sizing"]["read"]["l"] == 0.35
    assert not result["failing"]
