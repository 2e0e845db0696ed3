import shutil
import subprocess
from pathlib import Path

import pytest

from asaru_pulse.pulsegen import ook
from asaru_pulse.pulsegen.spectrum import read_waveform
from asaru_pulse.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/ook"
LIMITS = ROOT / "signoff/pulsegen.limits.toml"
MODULATOR = ROOT / "rtl/ook_modulator.v"
FRAME = [0, 1, 1, 0, 0, 1, 0, 1]


def counted(name, limits=LIMITS):
    times, volts = read_waveform(CASES / name)
    return ook.count(times, volts, FRAME, ook.threshold(limits))


def post(tmp_path, low, high):
    shutil.copy(CASES / low, tmp_path / "ook_out0.txt")
    shutil.copy(CASES / high, tmp_path / "ook_out1.txt")
    lines = ook.post(tmp_path, LIMITS, MODULATOR).splitlines()
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}


def test_frame_of_the_modulator():
    assert ook.frame(MODULATOR) == FRAME


def test_threshold_is_half_the_peak_row():
    assert ook.threshold(LIMITS) == pytest.approx(0.050)
    assert ook.threshold(CASES / "peak_101.limits.toml") == pytest.approx(0.0505)


def test_whole_frame_holds():
    counts, peaks, outside = counted("frame.txt")
    assert counts == FRAME
    assert ook.errors(counts, FRAME) == 0
    assert outside == 0
    assert [round(peak, 3) for peak, bit in zip(peaks, FRAME) if bit] == [0.130, 0.125, 0.135, 0.120]


@pytest.mark.parametrize("name, expected", [
    ("under_threshold.txt", 1),
    ("over_threshold.txt", 0),
    ("zero_bump_under.txt", 0),
    ("zero_bump_over.txt", 1),
])
def test_pulse_just_under_and_over_the_threshold(name, expected):
    counts, _, _ = counted(name)
    assert ook.errors(counts, FRAME) == expected


def test_threshold_follows_the_limits_file():
    counts, _, _ = counted("over_threshold.txt", CASES / "peak_101.limits.toml")
    assert counts[1] == 0


def test_two_pulses_in_one_bit():
    counts, _, _ = counted("two_pulses.txt")
    assert counts[2] == 2
    assert ook.errors(counts, FRAME) == 1


def test_pulse_across_a_bit_boundary_counts_in_both_bits():
    counts, _, outside = counted("across_boundary.txt")
    assert counts[5:7] == [1, 1]
    assert ook.errors(counts, FRAME) == 1
    assert outside == 0


def test_pulse_before_the_frame_is_outside():
    counts, _, outside = counted("before_frame.txt")
    assert ook.errors(counts, FRAME) == 0
    assert outside == 1


def test_record_short_of_the_frame_fails():
    times, volts = read_waveform(CASES / "short.txt")
    with pytest.raises(SimulationError, match="does not cover the frame"):
        ook.count(times, volts, FRAME, 0.05)


@pytest.mark.parametrize("name, message", [
    ("absent.txt", "No such file"),
    ("garbled.txt", "unreadable line"),
    ("truncated.txt", "expected 2 columns"),
])
def test_missing_or_garbled_waveform_fails(tmp_path, name, message):
    source = CASES / name
    if source.exists():
        shutil.copy(source, tmp_path / "ook_out0.txt")
    shutil.copy(CASES / "frame.txt", tmp_path / "ook_out1.txt")
    with pytest.raises(SimulationError, match=message):
        ook.post(tmp_path, LIMITS, MODULATOR)


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SimulationError, match="no run folder"):
        ook.post(None, LIMITS, MODULATOR)


@pytest.mark.parametrize("name, message", [
    ("no_frame.v", "expected one localparam"),
    ("seven_bits.v", "holds 7"),
    ("lacks_one_one.v", "lacks the transitions 1 to 1, 0 to 0"),
    ("absent.v", "No such file"),
])
def test_unreadable_frame_fails(name, message):
    with pytest.raises(SimulationError, match=message):
        ook.frame(CASES / name)


@pytest.mark.parametrize("name, message", [
    ("no_peak.limits.toml", "expected one peak row"),
    ("peak_in_volts.limits.toml", "positive min in mV"),
    ("absent.limits.toml", "No such file"),
])
def test_unreadable_threshold_fails(name, message):
    with pytest.raises(SimulationError, match=message):
        ook.threshold(CASES / name)


@pytest.mark.parametrize("low, high", [("frame.txt", "lower_peaks.txt"), ("lower_peaks.txt", "frame.txt")])
def test_lowest_one_peak_of_either_setting(tmp_path, low, high):
    figures = post(tmp_path, low, high)
    assert figures["one_peak_mv"] == pytest.approx(90)
    assert figures["bit_errors"] == 0


@pytest.mark.parametrize("low, high", [("zero_bump_over.txt", "zero_bump_under.txt"),
                                       ("zero_bump_under.txt", "zero_bump_over.txt")])
def test_highest_zero_peak_and_errors_summed(tmp_path, low, high):
    figures = post(tmp_path, low, high)
    assert figures["zero_peak_mv"] == pytest.approx(50.1)
    assert figures["bit_errors"] == 1
    assert figures["bit_errors_vctrl0"] + figures["bit_errors_vctrl1"] == 1


def test_errors_of_both_settings_add(tmp_path):
    assert post(tmp_path, "two_pulses.txt", "under_threshold.txt")["bit_errors"] == 2


def test_fine_step_replaces_every_maximum_step():
    text = (ROOT / "benches/ook.sp").read_text()
    fine = ook.with_step(text, "2p")
    assert ook.maximum_step(text) == "2n"
    assert ook.maximum_step(fine) == "2p"
    assert fine.count("tran 1n 9u 0 2p") == 2


@pytest.mark.parametrize("text, message", [
    ("title\n.control\nop\n.endc\n", "no transient"),
    ("title\n.control\ntran 1n 9u\n.endc\n", "expected tran tstep tstop tstart tmax"),
])
def test_deck_without_a_stated_step_fails(text, message):
    with pytest.raises(SimulationError, match=message):
        ook.with_step(text, "2p")


def test_split_gives_one_setting_each():
    low, high = ook.split((ROOT / "benches/ook.sp").read_text())
    assert low.count("tran ") == 1 and "alter" not in low and "ook_out0.txt" in low and "ook_out1.txt" not in low
    assert high.count("tran ") == 1 and "alter vcontrol dc = 1.2" in high and "ook_out0.txt" not in high
    assert high.index("alter") < high.index("tran ")


def test_split_of_a_deck_with_one_setting_fails():
    with pytest.raises(SimulationError, match="two transients with one alter"):
        ook.split("title\n.control\ntran 1n 9u 0 2n\n.endc\n")


def measured(peak_low, peak_high, counts=FRAME):
    """(counts, peaks) of a run at each setting, with every one bit at the setting's peak."""
    return {"vctrl0": (list(counts), [peak_low * bit for bit in FRAME]),
            "vctrl1": (list(FRAME), [peak_high * bit for bit in FRAME])}


@pytest.mark.parametrize("coarse, fine, setting, difference", [
    ((0.097, 0.1015), (0.1, 0.1), "vctrl0", -3.0),
    ((0.1015, 0.097), (0.1, 0.1), "vctrl1", -3.0),
])
def test_largest_peak_difference_of_either_setting(coarse, fine, setting, difference):
    rows, worst = ook.compare(measured(*coarse), measured(*fine), FRAME)
    assert worst["setting"] == setting
    assert worst["difference_pct"] == pytest.approx(difference)
    assert len(rows) == 2 * len(FRAME)


@pytest.mark.parametrize("peak, holds", [(0.1049, True), (0.1051, False), (0.0951, True), (0.0949, False)])
def test_step_check_limit(peak, holds):
    rows, worst = ook.compare(measured(peak, 0.1), measured(0.1, 0.1), FRAME)
    assert ook.holds(rows, worst) is holds


def test_step_check_fails_on_a_changed_count():
    rows, worst = ook.compare(measured(0.1, 0.1, [0, 1, 1, 0, 0, 1, 1, 1]), measured(0.1, 0.1), FRAME)
    assert not ook.holds(rows, worst)


def test_library_build_fails_on_a_broken_source(tmp_path):
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    (tmp_path / "rtl/ook_modulator.v").write_text("module ook_modulator(input clk;\nendmodule\n")
    result = subprocess.run(["make", "ook"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    assert "syntax error" in result.stdout + result.stderr
    assert not (tmp_path / "build/ook/ook_modulator.so").exists()


def test_fine_step_sets_the_method_once_before_the_first_transient():
    fine = ook.with_step((ROOT / "benches/ook.sp").read_text(), "5p", "gear")
    assert fine.count("option method=gear") == 1
    assert fine.index("option method=gear") < fine.index("tran 1n 9u 0 5p")
    low, high = ook.split(fine)
    assert "option method=gear" in low and "option method=gear" in high


def test_unknown_method_fails():
    with pytest.raises(SimulationError, match="expected trap or gear"):
        ook.with_step((ROOT / "benches/ook.sp").read_text(), "5p", "euler")


def test_source_gives_one_rising_edge_in_each_one_bit():
    points = ook.drive_edges([0, 1, 1, 0])
    rises = [time for (time, level), (_, before) in zip(points[1:], points) if level == 1 and before == 0]
    assert rises == pytest.approx([2e-6 + 2.5e-9 + 50e-12, 3e-6 + 2.5e-9 + 50e-12])
    assert points[-1][1] == 0
    assert all(later >= earlier for (earlier, _), (later, _) in zip(points, points[1:]))


def test_source_replaces_the_modulator_chain():
    text = ook.with_source((ROOT / "benches/ook.sp").read_text(), ook.frame())
    assert "d_cosim" not in text and "dac_bridge" not in text and "amodulator" not in text
    assert text.count("vdrive in 0 pwl(") == 1
    assert text.index("vdrive") < text.index(".control")


def test_source_on_a_deck_without_the_modulator_fails():
    text = (ROOT / "benches/ook.sp").read_text().replace("amodulator", "* amodulator")
    with pytest.raises(SimulationError, match="lacks the modulator parts amodulator"):
        ook.with_source(text, ook.frame())
