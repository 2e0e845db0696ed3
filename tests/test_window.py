import json
import re
import subprocess
from pathlib import Path

import pytest

from asaru_pulse import sizing

from asaru_pulse.pulsegen import devices, model, render, window
from asaru_pulse.spice import SimulationError, corners, run_deck
from asaru_pulse.pulsegen.wiring import for_model as estimate, load as load_wiring

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
LIMITS = ROOT / "signoff/pulsegen.limits.toml"
TABLES = ROOT / "data/characterisation"
WIRING = ROOT / "data/wiring.json"
DECK = ROOT / "benches/pulse.sp"
SLOW = "ss_m40_1v08"


def stop_of(path):
    match = re.search(r"^\.csparam pulse_stop = (\S+)$", Path(path).read_text(), re.MULTILINE)
    assert match, f"{path}: no pulse_stop"
    return float(match.group(1))


def built(case, root):
    """The case rendered and given its window under root, as make netlist leaves them."""
    folder = root / "build/pulsegen"
    netlist = render.render(case, folder)
    written = window.write(case, LIMITS, TABLES, WIRING, root / "data/model_error.json",
                           folder / "pulse_window.spice", "test")
    return netlist, stop_of(written)


def recorded(tmp_path, document):
    path = tmp_path / "model_error.json"
    path.write_text(document if isinstance(document, str) else json.dumps(document))
    return path


def test_no_record_takes_the_row_bound(tmp_path):
    assert window.model_error(tmp_path / "model_error.json") is None
    assert window.corner_errors(None, ["tt_27_1v20", SLOW]) == {"tt_27_1v20": 25.0, SLOW: 25.0}


def test_corner_without_a_record_takes_the_worst_recorded(tmp_path):
    errors = window.model_error(recorded(tmp_path, {"written_by": "test", "fwhm_error_pct": {SLOW: 31.0,
                                                                                             "tt_27_1v20": 12.0}}))
    bounds = window.corner_errors(errors, ["tt_27_1v20", SLOW, "ff_85_1v32"])
    assert bounds == {"tt_27_1v20": 12.0, SLOW: 31.0, "ff_85_1v32": 31.0}


@pytest.mark.parametrize("document, message", [
    ("{\"written_by\": ", "unreadable model error"),
    ({"fwhm_error_pct": {SLOW: 20.0}}, "no written_by"),
    ({"written_by": "test"}, "no fwhm_error_pct"),
    ({"written_by": "test", "fwhm_error_pct": {}}, "no fwhm_error_pct"),
    ({"written_by": "test", "fwhm_error_pct": {SLOW: "high"}}, "not a percentage"),
    ({"written_by": "test", "fwhm_error_pct": {SLOW: -0.1}}, "not a percentage"),
])
def test_bad_record_fails(document, message, tmp_path):
    with pytest.raises(SimulationError, match=message):
        window.model_error(recorded(tmp_path, document))


def test_record_of_an_unknown_corner_fails():
    with pytest.raises(SimulationError, match="nokit_27 are not in the limits file"):
        window.corner_errors({"nokit_27": 10.0}, ["tt_27_1v20"])


@pytest.mark.parametrize("order", [("early", "late"), ("late", "early")])
def test_widest_is_the_latest_widened_fall_in_either_order(order):
    predicted = {"early": (2e-9, 0.02), "late": (1.8e-9, 0.02)}
    predicted = {name: predicted[name] for name in order}

    # the later fall wins at equal error; a larger error can make the earlier fall the widest
    pulse = window.widest(predicted, {"early": 25.0, "late": 25.0})
    assert pulse["corner"] == "early"
    assert pulse["widened"] == pytest.approx(2e-9 * 1.25 * (1 + model.MISMATCH_SIGMAS * 0.02))
    pulse = window.widest(predicted, {"early": 0.0, "late": 40.0})
    assert pulse["corner"] == "late"


def test_mismatch_widens_a_corner_past_another():
    predicted = {"early": (2e-9, 0.0), "late": (1.95e-9, 0.02)}
    assert window.widest(predicted, {"early": 10.0, "late": 10.0})["corner"] == "late"


def test_collapsed_fall_fails():
    with pytest.raises(SimulationError, match="a fall at nan"):
        window.widest({"tt_27_1v20": (float("nan"), 0.02)}, {"tt_27_1v20": 25.0})


def test_stop_rounds_up_to_the_grid():
    base = window.INPUT_CROSSING + window.TAIL
    assert window.stop_time(4e-9 - base) == pytest.approx(4.0e-9)
    assert window.stop_time(4e-9 - base + 1e-13) == pytest.approx(4.01e-9)


def test_deck_crossing_is_the_one_assumed():
    line = next(line for line in DECK.read_text().splitlines() if line.startswith("vin "))
    delay, rise = re.search(r"pulse\(0 \{vdd\} (\d+)p (\d+)p", line).groups()
    assert (float(delay) + float(rise) / 2) * 1e-12 == pytest.approx(window.INPUT_CROSSING)


def test_window_of_the_hand_sizing_by_hand(tmp_path):
    _, stop = built(ROOT / "data/pulsegen-hand.json", tmp_path)
    hand = sizing.load(ROOT / "data/pulsegen-hand.json")
    wiring = estimate(load_wiring(WIRING), hand)
    predicted = window.falls(hand, devices.load(corners(LIMITS), TABLES), wiring)
    widest = max(fall * 1.25 * (1 + model.MISMATCH_SIGMAS * spread) for fall, spread in predicted.values())
    assert stop == pytest.approx(225e-12 + widest + 0.5e-9, abs=10e-12)


def test_recorded_error_widens_the_window(tmp_path):
    _, plain = built(ROOT / "data/pulsegen-hand.json", tmp_path)
    (tmp_path / "data").mkdir()
    recorded(tmp_path / "data", {"written_by": "test", "fwhm_error_pct": {SLOW: 50.0}})
    _, wider = built(ROOT / "data/pulsegen-hand.json", tmp_path)
    assert wider > plain


def test_window_needs_the_wiring(tmp_path):
    with pytest.raises(SimulationError, match="No such file"):
        window.write(ROOT / "data/pulsegen-hand.json", LIMITS, TABLES, tmp_path / "wiring.json",
                     tmp_path / "model_error.json", tmp_path / "pulse_window.spice", "test")
    assert not (tmp_path / "pulse_window.spice").exists()


def test_missing_window_stops_the_deck(tmp_path):
    netlist = render.render(CASES / "valid.json", tmp_path / "build/pulsegen")
    with pytest.raises(SimulationError, match="pulse_window.spice, which does not exist"):
        run_deck(DECK, netlist, corners(LIMITS)["tt_27_1v20"], tmp_path / "run", ["fwhm0_ps"], root=tmp_path)


def test_window_without_a_stop_voids_the_run(tmp_path):
    netlist = render.render(CASES / "valid.json", tmp_path / "build/pulsegen")
    (tmp_path / "build/pulsegen/pulse_window.spice").write_text("* no stop\n")
    with pytest.raises(SimulationError):
        run_deck(DECK, netlist, corners(LIMITS)["tt_27_1v20"], tmp_path / "run", ["fwhm0_ps"], root=tmp_path)


def long_pulse(case, tmp_path):
    netlist, stop = built(case, tmp_path)
    values = run_deck(DECK, netlist, corners(LIMITS)[SLOW], tmp_path / "run",
                      ["fwhm1_ps", "peak_mv", "rise_hi", "fall_hi", "rest1_mv"], root=tmp_path)
    return stop, values


def test_slow_line_pulse_lies_inside_its_window(tmp_path):
    stop, values = long_pulse(CASES / "slow_line.json", tmp_path)
    assert stop > 4e-9
    assert values["fall_hi"] > 4e-9 and values["fall_hi"] < stop
    assert values["fwhm1_ps"] == pytest.approx((values["fall_hi"] - values["rise_hi"]) * 1e12, rel=1e-4)
    assert values["rest1_mv"] < 0.01 * values["peak_mv"]


def test_wide_cell_pulse_lies_inside_its_window(tmp_path):
    stop, values = long_pulse(CASES / "wide_cell.json", tmp_path)
    print(f"window {stop * 1e9:.2f} ns, fall at vctrl = 1.2 V {values['fall_hi'] * 1e9:.2f} ns")
    assert stop > 4e-9
    assert values["fall_hi"] < stop and values["rest1_mv"] < 0.01 * values["peak_mv"]


def test_netlist_target_remakes_the_window():
    result = subprocess.run(["make", "-n", "-B", "netlist"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "asaru_pulse window build/pulsegen/sizing.json" in result.stdout
