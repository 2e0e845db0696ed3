import os
import subprocess
from pathlib import Path

import pytest

from asaru_pulse import sizing

from asaru_pulse.pulsegen import render
from asaru_pulse.pulsegen.prediction import error_pct, fwhm_error
from asaru_pulse.spice import simulated_netlist
from asaru_pulse.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/prediction"
HAND = ROOT / "data/pulsegen-hand.json"
ARGUMENTS = (HAND, ROOT / "signoff/pulsegen.limits.toml", ROOT / "data/characterisation")
WIRING = ROOT / "data/wiring.json"


@pytest.fixture
def schematic(tmp_path):
    path = tmp_path / "pulsegen.spice"
    path.write_text(render.netlist(sizing.load(HAND)))
    return path


@pytest.fixture
def schematic_cells(schematic, tmp_path):
    # signoff's cells.spice holds the rendered subcircuit without its comments
    body = [line for line in schematic.read_text().splitlines() if line.strip() and not line.startswith("*")]
    path = tmp_path / "cells.spice"
    path.write_text("* The cells of bench pulse\n* pulsegen\n" + "\n".join(body) + "\n")
    return path


def values_of(text):
    return dict(line.split(" = ") for line in text.splitlines())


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


def test_prediction_at_a_corner_by_hand(schematic, schematic_cells):
    values = values_of(fwhm_error(*ARGUMENTS, CASES / "tt.log", "tt_27_1v20", WIRING, schematic_cells, schematic))
    expected = max(abs(float(values["predicted_fwhm0_ps"]) - 254.45) / 254.45,
                   abs(float(values["predicted_fwhm1_ps"]) - 746.03) / 746.03) * 100
    assert float(values["fwhm_error_pct"]) == pytest.approx(expected, rel=1e-4)
    assert float(values["wiring_ff"]) == 0


def test_extracted_run_adds_the_wiring(schematic, schematic_cells):
    plain = values_of(fwhm_error(*ARGUMENTS, CASES / "tt.log", "tt_27_1v20", WIRING, schematic_cells, schematic))
    wired = values_of(fwhm_error(*ARGUMENTS, CASES / "tt.log", "tt_27_1v20", WIRING, CASES / "cells_extracted.spice",
                                 schematic))
    assert float(wired["wiring_ff"]) > 10
    assert float(wired["predicted_fwhm0_ps"]) > float(plain["predicted_fwhm0_ps"])


def test_extracted_run_without_wiring_fails(schematic):
    with pytest.raises(SimulationError, match="no wiring coefficients"):
        fwhm_error(*ARGUMENTS, CASES / "tt.log", "tt_27_1v20", "none", CASES / "cells_extracted.spice", schematic)


def test_which_netlist_was_simulated(schematic, schematic_cells):
    assert simulated_netlist(schematic_cells, schematic, "pulsegen") == "schematic"
    assert simulated_netlist(CASES / "cells_extracted.spice", schematic, "pulsegen") == "extracted"


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if not line.startswith("Xmdrv")], "neither the schematic"),
    (lambda lines: [line for line in lines if not line.lower().startswith(".ends")], "no complete subcircuit"),
    (lambda lines: [line.replace("pulsegen", "other") for line in lines], "no complete subcircuit"),
])
def test_run_that_cannot_be_told_apart_fails(change, message, schematic, schematic_cells):
    schematic_cells.write_text("\n".join(change(schematic_cells.read_text().splitlines())) + "\n")
    with pytest.raises(SimulationError, match=message):
        simulated_netlist(schematic_cells, schematic, "pulsegen")


@pytest.mark.parametrize("log, corner, cells, message", [
    ("missing.log", "tt_27_1v20", None, "no value for fwhm1_ps"),
    ("absent.log", "tt_27_1v20", None, "No such file"),
    ("tt.log", "nokit_corner", None, "not in"),
    ("tt.log", "tt_27_1v20", "absent.spice", "No such file"),
])
def test_bad_input_fails(log, corner, cells, message, schematic, schematic_cells):
    with pytest.raises(SimulationError, match=message):
        fwhm_error(*ARGUMENTS, CASES / log, corner, WIRING, CASES / cells if cells else schematic_cells, schematic)


def test_post_script_without_a_run_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run(["python3", "-m", "asaru_pulse", "pulse-post"], cwd=ROOT, capture_output=True, text=True,
                            env={**environment, "PYTHONPATH": "."})
    assert result.returncode == 1
    assert "no corner" in result.stderr
