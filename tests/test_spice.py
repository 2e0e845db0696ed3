from pathlib import Path

import pytest

from asaru_pulse.spice import SimulationError, corners, figures

LOGS = Path(__file__).parent / "cases" / "logs"
NAMES = ["fwhm0_ps", "tuning_ratio", "peak_mv"]


def read(name):
    return (LOGS / name).read_text()


def test_good_log():
    assert figures(read("good.log"), NAMES, "good.log") == {"fwhm0_ps": 320.0, "tuning_ratio": 2.1, "peak_mv": 185.9}


def test_largest_finite_value_is_read():
    assert figures(read("largest.log"), NAMES, "largest.log")["fwhm0_ps"] == 1.7e308


@pytest.mark.parametrize("name, message", [
    ("missing.log", "no value for peak_mv"),
    ("nonfinite.log", "non-finite"),
    ("overflow.log", "non-finite"),
    ("garbled.log", "unreadable value"),
    ("empty.log", "empty log"),
    ("twice.log", "printed twice"),
])
def test_bad_log_fails_with_its_path(name, message):
    with pytest.raises(SimulationError, match=message) as caught:
        figures(read(name), NAMES, LOGS / name)
    assert name in str(caught.value)


def test_limits_without_corners_fails(tmp_path):
    limits = tmp_path / "empty.limits.toml"
    limits.write_text('kind = "analog"\nkit = "sky130"\n')
    with pytest.raises(SimulationError, match="no corners"):
        corners(limits)


def test_limits_corners_are_read():
    table = corners("signoff/pulsegen.limits.toml")
    assert len(table) == 19
    assert table["ss_85_1v08"]["vdd"] == 1.08
