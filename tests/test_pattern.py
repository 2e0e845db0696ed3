import subprocess
from pathlib import Path

import numpy as np
import pytest

from asaru_pulse.array import pattern, render
from asaru_pulse.spice import SimulationError, corners, run_deck

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/pattern"
LIMITS = ROOT / "signoff/edram.limits.toml"
HOLD = 10e-6
SIZING = ROOT / "tests/cases/retention/sizing.json"


def record(name="two_rows.txt"):
    return pattern.read_record(CASES / name)


def compared(data, hold=HOLD):
    return pattern.compare(data, hold, rows=2, columns=2)


def shifted(data, name, start_us, stop_us, value):
    inside = (data["time"] >= start_us * 1e-6) & (data["time"] <= stop_us * 1e-6)
    data[name] = np.where(inside, value, data[name])
    return data


def test_two_rows_read_as_written():
    samples, data = compared(record())
    assert data == {0: (1, 0), 1: (1, 0)}
    assert len(samples) == 2 * 2 * 2
    assert not [sample for sample in samples if sample["read"] != sample["written"]]


def test_written_bits_are_those_of_the_last_write():
    writes = pattern.writes(record(), rows=2, columns=2)
    assert [(row, round(end * 1e9, 1), bits) for row, end, bits in writes] == [(0, 300.5, (1, 0)), (1, 600.5, (1, 0))]


@pytest.mark.parametrize("level, errors", [(0.59, 1), (0.61, 0)])
def test_q_just_either_side_of_half_vdd(level, errors):
    data = shifted(record(), "q0", 11.02, 11.1, level)
    samples, _ = compared(data)
    assert len([sample for sample in samples if sample["read"] != sample["written"]]) == errors


def test_zero_read_as_one_late_is_an_error():
    data = shifted(record(), "q1", 27.0, 28.05, 1.2)
    samples, _ = compared(data)
    wrong = [sample for sample in samples if sample["read"] != sample["written"]]
    assert [(sample["row"], sample["column"], sample["after"]) for sample in wrong] == [(1, 1, 8e-6)]


def test_margins_against_the_band():
    samples, _ = compared(record())
    margins = {(sample["row"], sample["column"], sample["after"]): sample["margin"] for sample in samples}
    assert margins[0, 0, 50e-9] == pytest.approx(0.55 * 1.2 - 0.5)
    assert margins[1, 0, 50e-9] == pytest.approx(0.55 * 1.2 - 0.55)
    assert margins[1, 1, 8e-6] == pytest.approx(1.2 - 0.2 * 8.0 / 8.1 - 0.70 * 1.2, abs=1e-3)


@pytest.mark.parametrize("first, second, row", [(0.50, 0.55, 1), (0.55, 0.50, 0)])
def test_worst_margin_in_either_order(first, second, row):
    data = record()
    data = shifted(data, "rbl0", 11.02, 19.09, first)
    data = shifted(data, "rbl0", 20.02, 28.09, second)
    least = pattern.worst(compared(data)[0])
    assert (least["row"], least["column"], least["after"]) == (row, 0, 50e-9)
    assert least["margin"] == pytest.approx(0.66 - 0.55)


def test_worst_of_no_samples_fails():
    with pytest.raises(SimulationError):
        pattern.worst([])


@pytest.mark.parametrize("hold_us, holds", [(10.69, True), (10.71, False)])
def test_hold_just_either_side_of_the_bound(hold_us, holds):
    if holds:
        compared(record(), hold_us * 1e-6)
    else:
        with pytest.raises(SimulationError, match="under the hold"):
            compared(record(), hold_us * 1e-6)


def test_read_window_shorter_than_the_latest_sample_fails():
    data = shifted(record(), "rwl1", 27.99, 28.2, 1.2)
    with pytest.raises(SimulationError, match="before the latest sample"):
        compared(data)


def test_row_never_read_fails():
    data = record()
    data["rwl1"] = np.full_like(data["rwl1"], 1.2)
    with pytest.raises(SimulationError, match="row 1 is never read"):
        compared(data)


def test_row_read_before_its_write_fails():
    data = record()
    data["wwl1"] = np.full_like(data["wwl1"], 1.2)
    with pytest.raises(SimulationError, match="before it is written"):
        compared(data)


def test_coverage_needs_each_kind_of_column():
    pattern.coverage({0: (1, 0, 1, 0), 1: (1, 0, 0, 1)})
    with pytest.raises(SimulationError, match="all-ones"):
        pattern.coverage({0: (0, 0, 1, 0), 1: (1, 0, 0, 1)})
    with pytest.raises(SimulationError, match="all-zeros"):
        pattern.coverage({0: (1, 1, 1, 0), 1: (1, 0, 0, 1)})
    with pytest.raises(SimulationError, match="checkerboard"):
        pattern.coverage({0: (1, 0, 1, 1), 1: (1, 0, 0, 1)})


@pytest.mark.parametrize("one, zero", [((1.21, 1.19), (0.41, 0.43)), ((1.19, 1.21), (0.43, 0.41))])
def test_stored_levels_take_the_lowest_one_and_highest_zero(one, zero):
    data = record()
    at = (data["time"] > 0.7e-6) & (data["time"] < 1e-6)
    data["sn_r0c0"] = np.where(at, one[0], 1.2)
    data["sn_r1c0"] = np.where(at, one[1], 1.2)
    data["sn_r0c1"] = np.where(at, zero[0], 0.4)
    data["sn_r1c1"] = np.where(at, zero[1], 0.4)
    assert pattern.stored_levels(data, rows=2, columns=2) == pytest.approx((1.19, 0.43), abs=1e-5)


def test_stored_levels_need_a_one_and_a_zero():
    data = record()
    del data["sn_r1c1"]
    with pytest.raises(SimulationError, match="probed one and a probed zero"):
        pattern.stored_levels(data, rows=2, columns=2)


def test_probe_outside_the_array_fails():
    data = record()
    data["sn_r2c0"] = data["sn_r1c0"]
    with pytest.raises(SimulationError, match="no such cell"):
        pattern.stored_levels(data, rows=2, columns=2)


def test_write_time():
    assert pattern.write_time(record(), rows=2) == pytest.approx(100e-9)


@pytest.mark.parametrize("name, message", [
    ("garbled.txt", "unreadable"),
    ("short_line.txt", "expected 14 finite values"),
    ("missing.txt", "No such file"),
])
def test_garbled_or_missing_record_fails(name, message):
    with pytest.raises(SimulationError, match=message):
        record(name)


def test_record_without_a_column_fails():
    data = record()
    del data["rbl1"]
    with pytest.raises(SimulationError, match="lacks rbl1"):
        compared(data)


def test_hold_is_the_retention_row():
    assert pattern.hold_time(LIMITS) == pytest.approx(10e-6)
    for name in ("no_retention.limits.toml", "retention_ms.limits.toml"):
        with pytest.raises(SimulationError):
            pattern.hold_time(CASES / name)


def test_post_needs_a_record(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SimulationError, match="no record"):
        pattern.post()


def test_bench_and_post_script_at_tt(tmp_path):
    built = subprocess.run(["make", "-s", "build/array/row_controller.so"], cwd=ROOT, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    netlist = render.render(SIZING, tmp_path / "netlist")
    corner = corners(LIMITS)["tt_27_1v20"]
    run_deck(ROOT / "benches/pattern.sp", netlist, corner, tmp_path / "run", [], root=ROOT)
    lines = pattern.post(tmp_path / "run" / pattern.RECORD, LIMITS).splitlines()
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}
    assert values["errors"] == 0
    assert 50 < values["worst_margin_mv"] < 400
    assert 1150 < values["one_mv"] < 1300
    assert 200 < values["zero_mv"] < 600
    assert values["write_ns"] == pytest.approx(100, abs=1)
