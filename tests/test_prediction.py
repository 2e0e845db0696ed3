import os
import subprocess
from pathlib import Path

import pytest

from asaru_pulse.prediction import error_pct, fwhm_error
from asaru_pulse.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/prediction"
ARGUMENTS = (ROOT / "data/pulsegen-hand.json", ROOT / "signoff/pulsegen.limits.toml", ROOT / "data/characterisation")


def test_error_is_the_worse_setting_in_either_order():
    simulated = {"fwhm0_ps": 200.0, "fwhm1_ps": 400.0}
    assert error_pct({"fwhm0_ps": 250.0, "fwhm1_ps": 420.0}, simulated) == pytest.approx(25.0)
    assert error_pct({"fwhm0_ps": 210.0, "fwhm1_ps": 300.0}, simulated) == pytest.approx(25.0)


def test_error_just_past_the_row():
    simulated = {"fwhm0_ps": 200.0, "fwhm1_ps": 400.0}
    assert error_pct({"fwhm0_ps": 250.2, "fwhm1_ps": 400.0}, simulated) > 25.0


def test_zero_simulated_width_fails():
    with pytest.raises(SimulationError, match="not a width"):
        error_pct({"fwhm0_ps": 250.0, "fwhm1_ps": 420.0}, {"fwhm0_ps": 0.0, "fwhm1_ps": 400.0})


def test_prediction_at_a_corner_by_hand():
    text = fwhm_error(*ARGUMENTS, CASES / "tt.log", "tt_27_1v20")
    values = dict(line.split(" = ") for line in text.splitlines())
    expected = max(abs(float(values["predicted_fwhm0_ps"]) - 254.45) / 254.45,
                   abs(float(values["predicted_fwhm1_ps"]) - 746.03) / 746.03) * 100
    assert float(values["fwhm_error_pct"]) == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("log, corner, message", [
    ("missing.log", "tt_27_1v20", "no value for fwhm1_ps"),
    ("absent.log", "tt_27_1v20", "No such file"),
    ("tt.log", "nokit_corner", "not in"),
])
def test_bad_input_fails(log, corner, message):
    with pytest.raises(SimulationError, match=message):
        fwhm_error(*ARGUMENTS, CASES / log, corner)


def test_post_script_without_a_run_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run(["python3", "-m", "asaru_pulse", "pulse-post"], cwd=ROOT, capture_output=True, text=True,
                            env={**environment, "PYTHONPATH": "."})
    assert result.returncode == 1
    assert "no corner" in result.stderr
