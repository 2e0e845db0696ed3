import json
import re
from pathlib import Path

import numpy as np
import pytest

from asaru_pulse import sizing as sizing_module
from asaru_pulse.pulsegen import check, render, validate

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/pulsegen.limits.toml"
NAMES = list(check.CORNERS)
ROWS = [{"name": "fwhm", "figure": "pulse.fwhm0_ps", "min": 150, "max": 700, "unit": "ps"},
        {"name": "tuning_ratio", "figure": "pulse.tuning_ratio", "min": 1.5},
        {"name": "peak", "figure": "pulse.peak_mv", "min": 100, "unit": "mV"}]
SIZING = sizing_module.load(ROOT / "tests/cases/validation/three_one_small_driver.json")


def modelled(fwhm0, ratio=2.0, peak=120.0):
    """A sizing result whose model gives these figures at every checked corner, or per corner from a list."""
    def spread(value):
        return np.broadcast_to(np.asarray(value, dtype=float), (len(NAMES),)).copy()
    raw = {"pulse.fwhm0_ps": spread(fwhm0), "pulse.tuning_ratio": spread(ratio), "pulse.peak_mv": spread(peak)}
    raw["pulse.fwhm1_ps"] = raw["pulse.fwhm0_ps"] * raw["pulse.tuning_ratio"]
    return raw


class Script:
    """A size and a run that give one scripted answer a round, and remember the corrections they were given."""

    def __init__(self, models, simulations):
        self.models, self.simulations, self.given = models, simulations, []

    def size(self, limits, tables, margin, wiring=None, recorded=None, report=None, corrections=None):
        self.given.append(corrections)
        raw = self.models[min(len(self.given), len(self.models)) - 1]
        values = {figure: series.copy() for figure, series in raw.items()}
        for figure, by_corner in (corrections or {}).items():
            for corner, share in by_corner.items():
                values[figure][NAMES.index(corner)] *= 1 + share
        return {"failing": [], "sizing": SIZING, "names": NAMES, "raw": raw, "values": values, "rows": ROWS,
                "spread": np.full(len(NAMES), 0.02), "margin": 0.1, "binding": [], "evaluations": 1,
                "predicted": {}, "skipped": []}

    def run(self, sizing, table, folder, wiring, workers, label, names, tables):
        fwhm0, ratio, peak = self.simulations[len(self.given) - 1]
        results = {}
        for index, name in enumerate(names):
            low = fwhm0[index] if isinstance(fwhm0, list) else fwhm0
            results[(name, 0.0)] = {"fwhm": low * 1e-12, "peak": peak * 1e-3, "swing": {"g": 1.0}}
            results[(name, 1.2)] = {"fwhm": low * ratio * 1e-12, "peak": peak * 1e-3, "swing": {"g": 1.0}}
        return results


def checked(script, tmp_path, rounds=check.ROUNDS):
    return check.checked_size(LIMITS, tmp_path, 1, size=script.size, run=script.run, rounds=rounds,
                              recorded=None, report=lambda line: None)


def test_a_sizing_that_the_simulation_holds_returns_in_one_round(tmp_path):
    script = Script([modelled(300.0)], [(310.0, 2.0, 130.0)])
    result = checked(script, tmp_path)
    assert result["failing"] == [] and len(result["check"]["rounds"]) == 1
    assert script.given == [None]
    assert result["check"]["rounds"][0]["fwhm_error_pct"]["tt_27_1v20 0"] == pytest.approx(10 / 310 * 100, abs=0.01)


@pytest.mark.parametrize("order", [True, False])
def test_unequal_differences_correct_only_where_they_miss(tmp_path, order):
    # 150 ps with a 6 % mismatch term needs 159 ps: 140 ps misses at one corner, 170 ps holds at the other
    widths = [300.0, 140.0, 500.0, 170.0, 300.0] if order else [300.0, 170.0, 500.0, 140.0, 300.0]
    missing = NAMES[1] if order else NAMES[3]
    script = Script([modelled(200.0), modelled(260.0)], [(widths, 2.0, 130.0), (300.0, 2.0, 130.0)])
    result = checked(script, tmp_path)
    assert result["failing"] == []
    assert script.given[1] == {"pulse.fwhm0_ps": {missing: pytest.approx(140.0 / 200.0 - 1)}}
    assert result["check"]["rounds"][0]["missed"] == [["fwhm", "min", missing]]


def test_a_correction_that_overshoots_is_measured_again(tmp_path):
    # the first correction pushes the width past the maximum, and the second round corrects it back
    script = Script([modelled(200.0), modelled(400.0), modelled(380.0)],
                    [(140.0, 2.0, 130.0), (690.0, 2.0, 130.0), (420.0, 2.0, 130.0)])
    result = checked(script, tmp_path)
    assert result["failing"] == []
    assert len(result["check"]["rounds"]) == 3
    assert script.given[2]["pulse.fwhm0_ps"]["tt_27_1v20"] == pytest.approx(690.0 / 400.0 - 1)


def test_the_round_limit_refuses_with_the_row_and_corner(tmp_path):
    script = Script([modelled(300.0)], [(300.0, 2.0, 90.0)] * 5)
    result = checked(script, tmp_path, rounds=2)
    assert result["failing"] == ["peak"]
    assert len(script.given) == 3 and result["check"]["unmet_after"] == 2
    text = check.refusal(result)
    assert "after 2 rounds" in text
    assert re.search(r"peak min 100 mV at \w+: simulated 90 mV, model 120 mV", text)


def test_a_runt_counts_as_no_pulse(tmp_path):
    script = Script([modelled(300.0)], [(300.0, 2.0, 130.0)])
    results = script.run(SIZING, None, tmp_path, None, 1, "", NAMES, None)
    results[("ff_85_1v32", 0.0)]["swing"] = {"g": validate.RUNT - 0.001}
    figures = check.figures(results, NAMES)
    assert figures["pulse.fwhm0_ps"][NAMES.index("ff_85_1v32")] == 0
    assert figures["pulse.peak_mv"][NAMES.index("ff_85_1v32")] == 0
    errors = check.prediction_errors(results, {key: 300e-12 for key in results}, NAMES)
    assert errors[("ff_85_1v32", 0.0)] == 100.0


def test_a_missing_run_fails(tmp_path):
    script = Script([modelled(300.0)], [(300.0, 2.0, 130.0)])
    results = script.run(SIZING, None, tmp_path, None, 1, "", NAMES, None)
    del results[("ss_85_1v08", 1.2)]
    with pytest.raises(check.CheckError, match="no run at ss_85_1v08"):
        check.figures(results, NAMES)


def test_a_garbled_run_stops_with_its_deck(tmp_path, monkeypatch):
    def garbled(job, root, simulator=("ngspice",)):
        raise validate.ValidationError(f"{job['folder']}/run.sp: unreadable value in 'out_peak = 1.2.3'")
    monkeypatch.setattr(validate, "simulate", garbled)
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    with pytest.raises(check.CheckError, match=r"run\.sp: unreadable value"):
        check.simulate(SIZING, validate.read_corners(LIMITS), tmp_path, None, 1, "round 1:", ["tt_27_1v20"],
                       ROOT / "data/characterisation")


@pytest.mark.parametrize("error, bound", [(19.9, 20.0), (20.1, 20.0)])
def test_the_prediction_bound_less_the_wiring_difference(tmp_path, error, bound):
    record = tmp_path / "model_error.json"
    record.write_text(json.dumps({"fwhm_error_pct": {"tt_27_1v20": 10.0}, "wiring_fwhm_pct": 5.0}))
    width = 300.0 / (1 + error / 100)
    script = Script([modelled(300.0)], [(width, 2.0, 130.0)])
    result = check.checked_size(LIMITS, tmp_path, 1, size=script.size, run=script.run, recorded=record,
                                report=lambda line: None)
    assert check.prediction_bound(record) == (bound, 5.0)
    assert result["failing"] == ([] if error < bound else ["fwhm_prediction"])
    if result["failing"]:
        assert "fwhm_prediction" in check.refusal(result) and "5 %" in check.refusal(result)


@pytest.mark.parametrize("value", ['"five"', "-1", "true"])
def test_a_garbled_wiring_difference_fails(tmp_path, value):
    record = tmp_path / "model_error.json"
    record.write_text('{"fwhm_error_pct": {}, "wiring_fwhm_pct": %s}' % value)
    with pytest.raises(check.CheckError, match="wiring_fwhm_pct"):
        check.prediction_bound(record)


def test_wired_netlist_adds_the_estimate_inside_the_cell(tmp_path):
    from asaru_pulse.pulsegen import wiring
    coefficients = wiring.load(ROOT / "data/wiring.json")
    path = render.render_wired(SIZING, tmp_path, coefficients)
    lines = path.read_text().splitlines()
    ends = next(index for index, line in enumerate(lines) if line.startswith(".ends"))
    added = [line for line in lines if line.startswith("cwire_")]
    estimate = wiring.estimate(coefficients, SIZING)
    assert all(lines.index(line) < ends for line in added)
    routed = {node for node, ohms in wiring.resistances(coefficients["resistance"], SIZING)["routes"].items()
              if ohms > 0}
    farad = {}
    for line in added:
        node = line.split()[1]
        farad[node.removesuffix("_far")] = farad.get(node.removesuffix("_far"), 0.0) + float(line.split()[-1])
    assert set(farad) == {node for node, value in estimate.items() if value > 0}
    assert farad["g"] == pytest.approx(estimate["g"], rel=1e-5)
    assert len(added) == len(farad) + len(routed & set(farad))


def test_wired_netlist_puts_the_resistance_at_each_terminal(tmp_path):
    from asaru_pulse.pulsegen import wiring
    coefficients = wiring.load(ROOT / "data/wiring.json")
    coefficients["resistance"] = {**coefficients["resistance"], "route_ohm_per_um": 1.0}
    lines = render.render_wired(SIZING, tmp_path, coefficients).read_text().splitlines()
    series = wiring.resistances(coefficients["resistance"], SIZING)
    driver = next(line.split() for line in lines if line.startswith("Xmdrv "))
    assert driver[1:4] == ["vdd_mdrv_d", "g_mdrv_g", "out_mdrv_s"]
    gate = next(line.split() for line in lines if line.startswith("rg_mdrv "))
    assert gate[1:3] == ["g_far", "g_mdrv_g"] and float(gate[3]) == pytest.approx(series["devices"]["mdrv"]["g"],
                                                                                  rel=1e-5)
    route = next(line.split() for line in lines if line.startswith("rroute_g "))
    assert route[1:3] == ["g", "g_far"] and float(route[3]) == pytest.approx(wiring.routes(SIZING)["g"], rel=1e-5)
    source = next(line.split() for line in lines if line.startswith("rs_mdrv "))
    assert source[1:3] == ["out", "out_mdrv_s"]


def test_wired_netlist_leaves_out_a_route_of_no_resistance(tmp_path):
    from asaru_pulse.pulsegen import wiring
    coefficients = wiring.load(ROOT / "data/wiring.json")
    coefficients["resistance"] = {**coefficients["resistance"], "route_ohm_per_um": 0.0}
    text = render.render_wired(SIZING, tmp_path, coefficients).read_text()
    assert "rroute_" not in text and "_far" not in text
