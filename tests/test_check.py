import json
import re
from pathlib import Path

import numpy as np
import pytest

from asaru_pulse import sizing as sizing_module
from asaru_pulse.pulsegen import check, spread, validate

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/pulsegen.limits.toml"
NAMES = list(check.CORNERS) + ["ss_85_1v32"]
ROWS = [{"name": "fwhm", "figure": "pulse.fwhm0_ps", "min": 150, "max": 700, "unit": "ps"},
        {"name": "tuning_ratio", "figure": "pulse.tuning_ratio", "min": 1.5},
        {"name": "peak", "figure": "pulse.peak_mv", "min": 100, "unit": "mV"},
        {"name": "energy", "figure": "energy.energy_pj", "max": 20, "unit": "pJ"}]
SIZING = sizing_module.load(ROOT / "tests/cases/validation/three_one_small_driver.json")
TERM = 0.02


def modelled(fwhm0, ratio=2.0, peak=120.0, energy=8.0):
    """A model that gives these figures at every corner, or per corner from a list."""
    def spread_of(value):
        return np.broadcast_to(np.asarray(value, dtype=float), (len(NAMES),)).copy()
    raw = {"pulse.fwhm0_ps": spread_of(fwhm0), "pulse.tuning_ratio": spread_of(ratio), "pulse.peak_mv": spread_of(peak),
           "energy.energy_pj": spread_of(energy)}
    raw["pulse.fwhm1_ps"] = raw["pulse.fwhm0_ps"] * raw["pulse.tuning_ratio"]
    return raw


def slacks_of(values):
    """Slacks at every corner with the five always simulated far from their bound, so that only the chosen
    corners matter."""
    result = {}
    for (row, bound), by_corner in values.items():
        for corner in NAMES:
            result[(row, bound, corner)] = by_corner.get(corner, 1.0)
    return result


class Script:
    """A size that gives one scripted model a round for each pair, and a simulator of scripted answers."""

    def __init__(self, models, simulations, pairs=((3, 3, 300.0),), draws=None, energies=None, refuse=()):
        self.models, self.simulations, self.pairs = models, simulations, pairs
        self.draws = draws or (lambda name, count: np.full(count, 400.0))
        self.energy = energies or (lambda name: 9.0)
        self.given, self.sized, self.refuse, self.shunts = [], [], set(refuse), []

    def size(self, limits, tables, margin, wiring=None, report=None, delay_stages=None, buffer_stages=None,
             corrections=None, sampled=None, shunt="lvt"):
        pairs = [{"stages": stages, "buffers": buffers, "area_um2": area, "feasible": True, "least_slack": 0.01,
                  **({"shunt": kind[0]} if kind else {})} for stages, buffers, area, *kind in self.pairs]
        pairs.sort(key=lambda pair: pair["area_um2"])
        if delay_stages is None:
            return {"failing": [], "names": NAMES, "pairs": pairs}
        pair = (delay_stages[0], buffer_stages[0])
        self.given.append(corrections)
        self.sized.append((pair, sampled))
        self.shunts.append(shunt)
        raw = self.models[min(len(self.given), len(self.models)) - 1]
        values = {figure: series.copy() for figure, series in raw.items()}
        for figure, by_corner in (corrections or {}).items():
            for corner, share in by_corner.items():
                values[figure][NAMES.index(corner)] *= 1 + share
        margins = slacks_of({("fwhm", "min"): {}, ("energy", "max"): {"ff_85_1v32": 0.5}})
        return {"failing": ["peak"] if pair in self.refuse else [], "sizing": {**SIZING, "pair": list(pair)},
                "names": NAMES, "raw": raw, "values": values, "rows": ROWS, "margins": margins,
                "spread": np.full(len(NAMES), TERM), "margin": 0.03, "binding": [], "evaluations": 1,
                "predicted": {}, "skipped": [], "pairs": pairs}

    def build(self, sizing, folder, label):
        self.pair = tuple(sizing["pair"])
        return Path(folder) / "pulsegen.spice"

    def pulses(self, sizing, extracted, folder, label, corner_names):
        fwhm0, ratio, peak = self.simulations[len(self.given) - 1]
        results = {}
        for name in corner_names:
            low = fwhm0.get(name, fwhm0.get("else")) if isinstance(fwhm0, dict) else fwhm0
            results[(name, 0.0)] = {"fwhm": low * 1e-12, "peak": peak * 1e-3, "swing": {"g": 1.0}}
            results[(name, 1.2)] = {"fwhm": low * ratio * 1e-12, "peak": peak * 1e-3, "swing": {"g": 1.0}}
        return results

    def energies(self, extracted, folder, label, corner_names):
        return {name: self.energy(name) for name in corner_names}

    def draw(self, sizing, extracted, folder, label, corner_names):
        return {name: self.draws(name, check.DRAW_SAMPLES) for name in corner_names}


def checked(script, tmp_path, rounds=check.ROUNDS, recorded=None):
    return check.checked_size(LIMITS, tmp_path, 1, size=script.size, simulator=script, rounds=rounds,
                              recorded=recorded, report=lambda line: None)


# acceptance

@pytest.mark.parametrize("value, missed", [(1.5 * 1.01 + 0.001, False), (1.5 * 1.01 - 0.001, True)])
def test_acceptance_just_past_the_one_percent_margin(value, missed):
    result = check.acceptance(ROWS, {"pulse.tuning_ratio": {"tt_m40_1v32": value}}, {})
    assert bool(result) == missed
    if missed:
        assert result == [("tuning_ratio", "min", "tt_m40_1v32", pytest.approx(value))]


@pytest.mark.parametrize("sampled, missed", [(False, False), (True, True)])
def test_extreme_fwhm_clears_three_times_the_larger_sigma(sampled, missed):
    # 700 ps less 1 % and three model terms of 2 % is 651 ps; a draw of sigma over mean 3 % lowers it to 630 ps
    corner = "ss_85_1v08"
    draws = {corner: np.linspace(560.0, 690.0, 30)} if sampled else {}
    sigma = spread.sampled_spread(np.linspace(560.0, 690.0, 30))
    value = 700 * (1 - 0.01 - 3 * TERM) - 1.0
    assert 700 * (1 - 0.01 - 3 * sigma) < value
    result = check.acceptance(ROWS, {"pulse.fwhm0_ps": {corner: value}}, {corner: TERM}, draws)
    assert bool(result) == missed
    just_past = check.acceptance(ROWS, {"pulse.fwhm0_ps": {corner: 700 * (1 - 0.01 - 3 * TERM) + 0.01}},
                                 {corner: TERM})
    assert just_past == [("fwhm", "max", corner, pytest.approx(700 * (1 - 0.01 - 3 * TERM) + 0.01))]


def test_three_sigma_holds_only_at_the_extreme_corners():
    value = 700 * (1 - 0.01) - 1.0
    assert check.acceptance(ROWS, {"pulse.fwhm0_ps": {"tt_27_1v20": value}}, {"tt_27_1v20": TERM}) == []
    assert check.acceptance(ROWS, {"pulse.fwhm0_ps": {"ff_85_1v32": value}}, {"ff_85_1v32": TERM})


@pytest.mark.parametrize("outside, bound", [(149.9, "min"), (700.1, "max")])
def test_a_drawn_copy_just_outside_the_window_fails(outside, bound):
    corner = "ff_m40_1v32"
    widths = np.full(30, 400.0)
    widths[7] = outside
    result = check.acceptance(ROWS, {"pulse.fwhm0_ps": {corner: 400.0}}, {corner: 0.0}, {corner: widths})
    assert ("fwhm", "samples", corner, pytest.approx(outside)) in result
    widths[7] = 150.0 if bound == "min" else 700.0
    assert check.acceptance(ROWS, {"pulse.fwhm0_ps": {corner: 400.0}}, {corner: 0.0}, {corner: widths}) == []


# corners

@pytest.mark.parametrize("order", [True, False])
def test_corner_choice_takes_each_row_within_the_recorded_error_of_its_least(order):
    near, far = ("tt_m40_1v32", "ss_85_1v32") if order else ("ss_85_1v32", "tt_m40_1v32")
    names = NAMES + ["tt_m40_1v32"]
    error = np.full(len(names), 0.10)
    slacks = {("tuning_ratio", "min", corner): 1.0 for corner in names}
    slacks.update({("tuning_ratio", "min", near): 0.05, ("tuning_ratio", "min", far): 0.16,
                   ("energy", "max", "ff_85_1v32"): 0.30, ("energy", "max", "tt_27_1v20"): 0.39,
                   ("energy", "max", "ss_m40_1v08"): 0.41, ("area", "max", "tt_m40_1v32"): -1.0})
    pulse, energy = check.chosen_corners(slacks, ROWS + [{"name": "area", "figure": "pulsegen.area_um2"}], names,
                                         error)
    assert near in pulse and far not in pulse
    assert set(check.CORNERS) <= set(pulse)
    assert energy == ["tt_27_1v20", "ff_85_1v32"] or set(energy) == {"tt_27_1v20", "ff_85_1v32"}


@pytest.mark.parametrize("order", [True, False])
def test_draws_run_where_the_fwhm_lies_nearest_each_bound(order):
    widths = [300.0, 160.0, 650.0, 170.0, 600.0] if order else [300.0, 170.0, 600.0, 160.0, 650.0]
    names = list(check.CORNERS)
    corners = check.draw_corners(ROWS, {"pulse.fwhm0_ps": widths}, names)
    assert corners == ([names[1], names[2]] if order else [names[3], names[4]])


# corrections

def test_an_energy_correction_is_measured_like_the_pulse_rows():
    missed = [("energy", "max", "ff_85_1v32", 21.0)]
    predicted = modelled(300.0, energy=[8.0, 8.0, 8.0, 8.0, 15.0, 8.0])
    found = check.corrections(missed, ROWS, predicted, {"energy.energy_pj": {"ff_85_1v32": 21.0}}, NAMES)
    assert found == {"energy.energy_pj": {"ff_85_1v32": pytest.approx(21.0 / 15.0 - 1)}}


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan")])
def test_a_model_figure_of_zero_cannot_be_corrected(value):
    predicted = modelled(300.0, peak=[value, 120.0, 120.0, 120.0, 120.0, 120.0])
    with pytest.raises(check.CheckError, match="no simulation can correct"):
        check.corrections([("peak", "min", "tt_27_1v20", 90.0)], ROWS, predicted,
                          {"pulse.peak_mv": {"tt_27_1v20": 90.0}}, NAMES)


# the whole check, scripted

def test_a_sizing_that_the_simulation_holds_returns_in_one_round(tmp_path):
    script = Script([modelled(300.0)], [(310.0, 2.0, 130.0)])
    result = checked(script, tmp_path)
    assert result["failing"] == [] and len(result["check"]["rounds"]) == 1
    assert script.given == [None]
    entry = result["check"]["rounds"][0]
    assert entry["fwhm_error_pct"]["tt_27_1v20 0"] == pytest.approx(10 / 310 * 100, abs=0.01)
    assert set(entry["draws"]) == {"tt_27_1v20"} or len(entry["draws"]) >= 1
    assert entry["energy_corners"] and entry["simulated"]["ff_85_1v32"]["energy.energy_pj"] == 9.0
    assert "draw at" in check.table(result) and "sigma over mean" in check.table(result)


@pytest.mark.parametrize("order", [True, False])
def test_unequal_differences_correct_only_where_they_miss(tmp_path, order):
    # 150 ps with 1 % and three terms of 2 % needs 160.5 ps at an extreme corner: 140 ps misses, 170 ps holds
    first, second = ("ss_m40_1v08", "ff_m40_1v32") if order else ("ff_m40_1v32", "ss_m40_1v08")
    widths = {first: 140.0, second: 170.0, "else": 300.0}
    script = Script([modelled(200.0), modelled(260.0)], [(widths, 2.0, 130.0), (300.0, 2.0, 130.0)])
    result = checked(script, tmp_path)
    assert result["failing"] == []
    assert script.given[1] == {"pulse.fwhm0_ps": {first: pytest.approx(140.0 / 200.0 - 1)}}
    assert result["check"]["rounds"][0]["missed"] == [["fwhm", "min", first, 140.0]]


def test_a_wide_draw_sizes_again_with_the_sampled_sigma(tmp_path):
    # a draw of sigma over mean 6.6 % holds 620 ps at ss_85_1v08 to 553 ps, so the next round is sized with it
    calls = []

    def draws(name, count):
        calls.append(name)
        wide = name == "ss_85_1v08" and calls.count(name) == 1
        return np.linspace(560.0, 690.0, count) if wide else np.full(count, 400.0)
    first = [300.0, 300.0, 620.0, 300.0, 300.0, 300.0]
    second = [300.0, 300.0, 540.0, 300.0, 300.0, 300.0]
    script = Script([modelled(first), modelled(second)], [({"ss_85_1v08": 620.0, "else": 300.0}, 2.0, 130.0),
                                                          ({"ss_85_1v08": 540.0, "else": 300.0}, 2.0, 130.0)],
                    draws=draws)
    result = checked(script, tmp_path)
    assert result["failing"] == []
    assert script.sized[0][1] is None
    assert script.sized[1][1]["ss_85_1v08"] == pytest.approx(spread.sampled_spread(np.linspace(560.0, 690.0, 30)))
    entry = result["check"]["rounds"][0]
    assert entry["draws"]["ss_85_1v08"]["greatest_ps"] == pytest.approx(690.0)
    assert entry["missed"] == [["fwhm", "max", "ss_85_1v08", 620.0]]


def test_the_round_limit_refuses_with_the_simulated_figures(tmp_path):
    script = Script([modelled(300.0)], [(300.0, 2.0, 90.0)] * 5)
    result = checked(script, tmp_path, rounds=2)
    assert result["failing"] == ["peak"]
    assert len(script.given) == 3
    text = check.refusal(result)
    assert "after 2 rounds" in text
    assert re.search(r"peak min 100 mV at \w+: simulated 90 mV", text)


@pytest.mark.parametrize("order", [True, False])
def test_a_pair_refused_by_the_guard_hands_over_to_the_next_by_area(tmp_path, order):
    # the smaller pair's model reads 40 % off and is refused by the guard; the larger one is returned
    pairs = ((3, 3, 300.0), (5, 1, 350.0)) if order else ((5, 1, 350.0), (3, 3, 300.0))
    script = Script([modelled(420.0), modelled(310.0)], [(300.0, 2.0, 130.0), (300.0, 2.0, 130.0)], pairs=pairs)
    result = checked(script, tmp_path)
    assert [pair for pair, _ in script.sized] == [(3, 3), (5, 1)]
    assert result["failing"] == [] and result["check"]["pair"] == "5 stages, 1 buffers"
    assert "fwhm_prediction" in result["check"]["refused"][0]["why"]


@pytest.mark.parametrize("order", [True, False])
def test_the_smaller_shunt_is_checked_first_and_hands_over_to_the_other(tmp_path, order):
    # with every shunt searched, the native one's smaller sizing reads 40 % off and is refused by the guard
    pairs = ((3, 3, 300.0, "nvt"), (3, 3, 320.0, "lvt")) if order else ((3, 3, 320.0, "lvt"), (3, 3, 300.0, "nvt"))
    script = Script([modelled(420.0), modelled(310.0)], [(300.0, 2.0, 130.0), (300.0, 2.0, 130.0)], pairs=pairs)
    result = checked(script, tmp_path)
    assert script.shunts == ["nvt", "lvt"]
    assert result["failing"] == [] and result["check"]["pair"] == "3 stages, 3 buffers"
    assert result["check"]["refused"][0]["pair"] == "3 stages, 3 buffers, nvt shunt"


def test_a_pair_that_the_model_refuses_hands_over(tmp_path):
    script = Script([modelled(300.0)], [(300.0, 2.0, 130.0)] * 2, pairs=((3, 3, 300.0), (5, 1, 350.0)),
                    refuse={(3, 3)})
    result = checked(script, tmp_path)
    assert result["failing"] == [] and result["check"]["pair"] == "5 stages, 1 buffers"


@pytest.mark.parametrize("error, refused", [(23.9, False), (24.1, True)])
def test_the_guard_is_the_prediction_bound_less_one_percent(tmp_path, error, refused):
    width = 300.0 / (1 + error / 100)
    script = Script([modelled(300.0)], [(width, 2.0, 130.0)] * 5)
    result = checked(script, tmp_path)
    assert check.prediction_bound(LIMITS) == 24.0
    assert result["failing"] == (["fwhm_prediction"] if refused else [])
    if refused:
        assert "past fwhm_prediction's bound less 1 %, 24 %" in check.refusal(result)


def test_a_limits_file_without_the_prediction_row_has_no_guard(tmp_path):
    text = LIMITS.read_text()
    start = text.index('name = "fwhm_prediction"')
    block_start = text.rindex("[[spec]]", 0, start)
    block_end = text.index("[[spec]]", start)
    limits = tmp_path / "limits.toml"
    limits.write_text(text[:block_start] + text[block_end:])
    assert check.prediction_bound(limits) is None


def test_a_runt_counts_as_no_pulse(tmp_path):
    script = Script([modelled(300.0)], [(300.0, 2.0, 130.0)])
    script.given.append(None)
    results = script.pulses(SIZING, None, tmp_path, "", NAMES)
    results[("ff_85_1v32", 0.0)]["swing"] = {"g": validate.RUNT - 0.001}
    figures = check.figures(results, NAMES)
    assert figures["pulse.fwhm0_ps"][NAMES.index("ff_85_1v32")] == 0
    assert figures["pulse.peak_mv"][NAMES.index("ff_85_1v32")] == 0
    errors = check.prediction_errors(results, {key: 300e-12 for key in results}, NAMES)
    assert errors[("ff_85_1v32", 0.0)] == 100.0


def test_a_missing_run_fails(tmp_path):
    script = Script([modelled(300.0)], [(300.0, 2.0, 130.0)])
    script.given.append(None)
    results = script.pulses(SIZING, None, tmp_path, "", NAMES)
    del results[("ss_85_1v08", 1.2)]
    with pytest.raises(check.CheckError, match="no run at ss_85_1v08"):
        check.figures(results, NAMES)


# failures of the real steps stop with the path

def test_a_failed_extraction_stops_with_its_path(tmp_path, monkeypatch):
    def lay_out(name, source, folder):
        Path(folder).mkdir(parents=True, exist_ok=True)
        return Path(folder) / "pulsegen.spice", Path(folder) / "pulsegen.gds"

    def extract(folder, gds, netlist):
        raise validate.ValidationError(f"{folder}: signoff exited 1; see {folder}/extract.log")
    monkeypatch.setattr(validate, "lay_out", lay_out)
    monkeypatch.setattr(validate, "extract", extract)
    with pytest.raises(check.CheckError, match=r"round1/layout: signoff exited 1; see .*extract\.log"):
        check.build(SIZING, tmp_path / "round1" / "layout", "round 1:", report=lambda *arguments: None)


def test_a_draw_without_its_value_stops_with_its_deck(tmp_path, monkeypatch):
    def batch(deck, simulator=("ngspice",), error=None):
        return "in_t50 = 2.25e-10\nout0_peak = 0.2\nout0_rise = 3e-10\n"
    monkeypatch.setattr(spread, "batch", batch)
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    table = validate.read_corners(LIMITS)
    with pytest.raises(check.CheckError, match=r"seed1/run\.sp: no value for out0_fall"):
        check.draw(SIZING, table, tmp_path / "pulsegen.spice", tmp_path, 1, "round 1:", ["ff_m40_1v32"], samples=1,
                   tables=ROOT / "data/characterisation", report=lambda *arguments: None)


def test_a_garbled_energy_run_stops_with_its_deck(tmp_path, monkeypatch):
    def batch(deck, simulator=("ngspice",), error=None):
        return "energy_lo_pj = 3.1\nenergy_pj = 3.1.2\n"
    monkeypatch.setattr(spread, "batch", batch)
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    table = validate.read_corners(LIMITS)
    with pytest.raises(check.CheckError, match=r"ff_85_1v32/run\.sp: unreadable value"):
        check.energies(table, tmp_path / "pulsegen.spice", tmp_path, 1, "round 1:", ["ff_85_1v32"],
                       report=lambda *arguments: None)


def test_the_energy_deck_is_the_bench_with_its_corner():
    table = validate.read_corners(LIMITS)
    text = check.energy_deck("energy check", Path("/x/pulsegen.spice"), table["ff_85_1v32"])
    lines = text.splitlines()
    assert lines[0] == "energy check"
    assert any(line.startswith(".lib") and line.endswith(" ff") for line in lines)
    assert ".temp 85" in lines and ".include /x/pulsegen.spice" in lines
    bench = (ROOT / "benches/energy.sp").read_text().splitlines()[1:]
    assert lines[-len(bench):] == bench


# the sizing of R27 on the check's own build and runs, against a signoff sim of the same layout

def test_the_checks_extracted_fwhm_of_r27_matches_sign_off(tmp_path):
    import tomllib
    case = tomllib.loads((ROOT / "tests/cases/check/large_front_large_driver.toml").read_text())
    sizing = sizing_module.load(ROOT / case["sizing"])
    table = validate.read_corners(LIMITS)
    extracted = check.build(sizing, tmp_path / "layout", "r27:", report=lambda *arguments: None)
    results = check.pulses(sizing, table, extracted, tmp_path, 2, "r27:", [case["corner"]],
                           ROOT / "data/characterisation", report=lambda *arguments: None)
    fwhm = results[(case["corner"], 0.0)]["fwhm"] * 1e12
    assert fwhm == pytest.approx(case["signoff_fwhm_ps"], rel=case["tolerance_pct"] / 100)
    assert isinstance(case["returned"], bool) and case["reason"]
