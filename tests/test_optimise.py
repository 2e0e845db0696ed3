import json
import re
import subprocess
import os
from pathlib import Path

import numpy as np
import pytest

from asaru_pulse import SizingError, sizing

from asaru_pulse.pulsegen import optimise

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt_27_1v20", "ss_85_1v08", "ff_m40_1v32")


def limits(tmp_path, name, area_max=None, extra=""):
    """The specification narrowed to three corners, with its area limit replaced where given."""
    text = (ROOT / "signoff/pulsegen.limits.toml").read_text()
    blocks = text.split("[[")
    kept = [blocks[0]] + [block for block in blocks[1:]
                          if not block.startswith("corner]]") or re.search(r'name = "(%s)"' % "|".join(CORNERS), block)]
    text = "[[".join(kept)
    if area_max is not None:
        text = text.replace('figure = "pulsegen.area_um2"\nmax = 6000', f'figure = "pulsegen.area_um2"\nmax = {area_max}')
    path = tmp_path / f"{name}.limits.toml"
    path.write_text(text + extra)
    return path


def run(path):
    return optimise.size(path, ROOT / "data/characterisation", report=lambda line: None, delay_stages=(3,),
                         buffer_stages=(3,))


@pytest.fixture(scope="module")
def smallest(tmp_path_factory):
    return run(limits(tmp_path_factory.mktemp("limits"), "three"))


def test_default_rows_are_held(smallest):
    assert not smallest["failing"]
    assert min(smallest["margins"].values()) >= -1e-3
    sizing.check(smallest["sizing"])


def test_area_just_inside_is_sized(smallest, tmp_path):
    area = smallest["predicted"]["tt_27_1v20"]["pulsegen.area_um2"]
    result = run(limits(tmp_path, "inside", round(area * 1.02 / (1 - optimise.MARGIN), 1)))
    assert not result["failing"]


@pytest.mark.parametrize("share", [0.97, 0.99])
def test_area_row_is_judged_on_the_drawn_estimate_just_past_its_limit(smallest, tmp_path, share):
    # the area is the objective and not a constraint, and the estimate steps where a finger is added, so a
    # tighter limit can meet a smaller sizing; the row must fail exactly where the result lies past it
    area = smallest["predicted"]["tt_27_1v20"]["pulsegen.area_um2"]
    limit = round(area * share / (1 - optimise.MARGIN), 1)
    result = run(limits(tmp_path, "past", limit))
    drawn = result["predicted"]["tt_27_1v20"]["pulsegen.area_um2"]
    assert ("area" in result["failing"]) == (drawn > limit * (1 - optimise.MARGIN) * (1 + 1e-3))


def test_unknown_figure_fails(tmp_path):
    path = limits(tmp_path, "unknown", extra='\n[[spec]]\nname = "jitter"\nfigure = "pulse.jitter_ps"\nmax = 5\n')
    with pytest.raises(SizingError, match="jitter"):
        optimise.read_rows(path)


def test_sign_off_rows_are_named(tmp_path):
    _, skipped = optimise.read_rows(ROOT / "signoff/pulsegen.limits.toml")
    assert {name for name, _ in skipped} == {"fwhm_prediction", "ook", "fwhm_spread", "band_share"}


def test_pmos_follows_equation_one(smallest):
    delay = smallest["sizing"]["delay"]
    assert 1.5 < delay["p"]["w"] / delay["n"]["w"] < 2.5


def test_infeasible_command_names_the_rows_and_exits_non_zero(smallest, tmp_path):
    area = smallest["predicted"]["tt_27_1v20"]["pulsegen.area_um2"]
    path = limits(tmp_path, "tight", round(area * 0.5, 1))
    result = subprocess.run(["python3", "-m", "asaru_pulse", "size", str(path), "--out", str(tmp_path / "s.json")],
                            cwd=ROOT, capture_output=True, text=True, env={**os.environ, "PYTHONPATH": "."})
    assert result.returncode == optimise.REFUSED
    assert "area" in result.stderr
    assert not (tmp_path / "s.json").exists()


def test_output_is_deterministic(smallest, tmp_path):
    first = optimise.write(smallest, tmp_path / "first.json").read_text()
    again = optimise.write(run(limits(tmp_path, "again")), tmp_path / "again.json").read_text()
    assert first == again
    assert json.loads(first)["predicted"]["tt_27_1v20"]["pulsegen.area_um2"] > 0


# margins

NAMES = ["tt_27_1v20", "ss_85_1v08", "ff_m40_1v32"]
ROWS = [{"name": "fwhm", "figure": "pulse.fwhm0_ps", "min": 150, "max": 700},
        {"name": "peak", "figure": "pulse.peak_mv", "min": 100},
        {"name": "idle_current", "figure": "idle.idle_ua", "max": 2, "corners": ["tt_27_1v20"]}]


def record(tmp_path, values, name="error.json"):
    path = tmp_path / name
    path.write_text(json.dumps({"written_by": "test", "fwhm_error_pct": values}))
    return path


@pytest.mark.parametrize("values", [{"tt_27_1v20": 4.0, "ss_85_1v08": 12.0}, {"ss_85_1v08": 12.0, "tt_27_1v20": 4.0}])
def test_recorded_error_of_an_unnamed_corner_is_the_worst_in_either_order(tmp_path, values):
    error = optimise.recorded_error(record(tmp_path, values), NAMES)
    assert list(error) == pytest.approx([0.04, 0.12, 0.12])


@pytest.mark.parametrize("text, message", [
    ("{", "no recorded model error"),
    ('{"written_by": "test"}', "no recorded model error"),
    ('{"fwhm_error_pct": {"tt_27_1v20": "x"}}', "no recorded model error"),
    ('{"fwhm_error_pct": {"tt_27_1v20": -1}}', "not negative"),
    ('{"fwhm_error_pct": {}}', "not negative"),
])
def test_garbled_recorded_error_fails(tmp_path, text, message):
    path = tmp_path / "error.json"
    path.write_text(text)
    with pytest.raises(SizingError, match=message):
        optimise.recorded_error(path, NAMES)


def test_missing_record_leaves_the_design_margin_and_says_so(tmp_path, capsys):
    assert list(optimise.recorded_error(tmp_path / "absent.json", NAMES)) == [0.0, 0.0, 0.0]
    assert "no model error is recorded" in capsys.readouterr().err


def test_only_the_fwhm_row_takes_the_spread():
    rows = ROWS + [{"name": "tuning_ratio", "figure": "pulse.tuning_ratio", "min": 1.5}]
    table = optimise.margins(rows, NAMES, 0.03, [0.06, 0.09, 0.0])
    assert list(table["fwhm"]) == pytest.approx([0.09, 0.12, 0.03])
    assert list(table["tuning_ratio"]) == pytest.approx([0.03, 0.03, 0.03])
    assert list(table["peak"]) == pytest.approx([0.03, 0.03, 0.03])


@pytest.mark.parametrize("value, sign", [(1.5 * 1.03, 0), (1.5 * 1.03 - 1e-4, -1), (1.5 * 1.03 + 1e-4, 1)])
def test_tuning_ratio_just_past_the_design_margin_alone(value, sign):
    rows = [{"name": "tuning_ratio", "figure": "pulse.tuning_ratio", "min": 1.5}]
    table = optimise.margins(rows, NAMES, 0.03, [0.06, 0.06, 0.06])
    result = optimise.slack(rows, {"pulse.tuning_ratio": np.full(3, value)}, NAMES, table)
    assert np.sign(round(result[("tuning_ratio", "min", "ss_85_1v08")], 9)) == sign


@pytest.mark.parametrize("value, sign", [(103.0, 0), (102.99, -1), (103.01, 1)])
def test_peak_just_past_the_design_margin_alone(value, sign):
    table = optimise.margins(ROWS, NAMES, 0.03, [0.06, 0.06, 0.06])
    predicted = {"pulse.fwhm0_ps": np.full(3, 400.0), "pulse.peak_mv": np.full(3, value), "idle.idle_ua": np.full(3, 0.1)}
    result = optimise.slack(ROWS, predicted, NAMES, table)
    assert np.sign(round(result[("peak", "min", "ff_m40_1v32")], 9)) == sign


@pytest.mark.parametrize("value, sign", [(165.0, 0), (164.9, -1), (165.1, 1)])
def test_slack_just_past_a_lower_bound(value, sign):
    predicted = {"pulse.fwhm0_ps": np.array([value, 400.0, 400.0]), "pulse.peak_mv": np.full(3, 200.0),
                 "idle.idle_ua": np.full(3, 0.1)}
    result = optimise.slack(ROWS, predicted, NAMES, optimise.margins(ROWS, NAMES, 0.10))
    assert np.sign(round(result[("fwhm", "min", "tt_27_1v20")], 9)) == sign
    assert ("idle_current", "max", "ss_85_1v08") not in result


@pytest.mark.parametrize("value, sign", [(630.0, 0), (630.1, -1), (629.9, 1)])
def test_slack_just_past_an_upper_bound(value, sign):
    predicted = {"pulse.fwhm0_ps": np.array([400.0, value, 400.0]), "pulse.peak_mv": np.full(3, 200.0),
                 "idle.idle_ua": np.full(3, 0.1)}
    result = optimise.slack(ROWS, predicted, NAMES, optimise.margins(ROWS, NAMES, 0.10))
    assert np.sign(round(result[("fwhm", "max", "ss_85_1v08")], 9)) == sign


def test_a_margin_below_the_recorded_error_is_sized(tmp_path):
    path = limits(tmp_path, "below")
    result = optimise.size(path, ROOT / "data/characterisation", margin=0.01, report=lambda line: None,
                           delay_stages=(3,), buffer_stages=(1,), iterations=1)
    assert result["margin"] == 0.01


@pytest.mark.parametrize("margin", [-0.01, float("nan")])
def test_a_negative_or_garbled_margin_fails(tmp_path, margin):
    with pytest.raises(SizingError, match="design margin"):
        optimise.size(limits(tmp_path, "bad"), ROOT / "data/characterisation", margin=margin,
                      report=lambda line: None, delay_stages=(3,), buffer_stages=(1,), iterations=1)


@pytest.mark.parametrize("sampled, fwhm_margin", [(None, 0.03 + 3 * 0.02), ({"ss_85_1v08": 0.05}, 0.03 + 3 * 0.05)])
def test_a_sampled_spread_widens_the_fwhm_margin_at_its_corner(sampled, fwhm_margin, monkeypatch, tmp_path):
    seen = {}

    def predict(candidate, corners, wiring=None):
        values = {figure: np.full(len(corners.names), value) for figure, value in (
            ("pulse.fwhm0_ps", 400.0), ("pulse.fwhm1_ps", 800.0), ("pulse.tuning_ratio", 2.0), ("pulse.peak_mv", 200.0),
            ("energy.energy_pj", 5.0), ("idle.idle_ua", 0.1), ("pulsegen.area_um2", 300.0),
            (optimise.TABLE_RANGE, 0.0), (optimise.REACH, 1.0))}
        return values, np.full(len(corners.names), 0.02)

    real = optimise.margins

    def margins(rows, names, margin, spread=None):
        seen["fwhm"] = dict(zip(names, real(rows, names, margin, spread)["fwhm"]))
        return real(rows, names, margin, spread)
    monkeypatch.setattr(optimise, "predict", predict)
    monkeypatch.setattr(optimise, "margins", margins)
    optimise.size(limits(tmp_path, "sampled"), ROOT / "data/characterisation", report=lambda line: None,
                  delay_stages=(3,), buffer_stages=(1,), iterations=1, sampled=sampled)
    assert seen["fwhm"]["ss_85_1v08"] == pytest.approx(fwhm_margin)
    assert seen["fwhm"]["tt_27_1v20"] == pytest.approx(0.03 + 3 * 0.02)


def test_a_sampled_spread_of_an_unknown_corner_fails(tmp_path):
    with pytest.raises(SizingError, match="nokit_corner"):
        optimise.size(limits(tmp_path, "unknown_corner"), ROOT / "data/characterisation", report=lambda line: None,
                      delay_stages=(3,), buffer_stages=(1,), iterations=1, sampled={"nokit_corner": 0.05})


def test_record_without_a_peak_reads_none_where_not_required(tmp_path):
    path = record(tmp_path, {"tt_27_1v20": 4.0})
    assert list(optimise.recorded_error(path, NAMES, "peak_high_pct", required=False)) == [0.0, 0.0, 0.0]
    with pytest.raises(SizingError, match="no recorded model error"):
        optimise.recorded_error(path, NAMES, "peak_high_pct")


def test_refusal_names_each_bound_and_the_constraints_by_what_they_stand_for():
    result = {"failing": ["fwhm", optimise.REACH], "margin": 0.1, "binding": [
        {"row": "fwhm", "what": "fwhm", "bound": "max", "limit": 650, "unit": "ps", "corner": "ss_m40_1v08",
         "value": 476.5, "slack": -0.05, "design_margin": 0.03, "mismatch": 0.084, "margin": 0.114},
        {"row": optimise.REACH, "what": optimise.CONSTRAINTS[optimise.REACH], "bound": "min",
         "corner": "ff_85_1v32", "value": 0.912, "slack": -0.06}]}
    text = optimise.refusal(result)
    first = text.splitlines()[0]
    assert "no sizing holds fwhm, within the swing of every NAND and buffer node" in first
    assert optimise.REACH not in first.replace("reaches", "")
    assert ("fwhm max 650 ps at ss_m40_1v08: 476.5 ps reached, with a margin of 11.4%: the design margin 3.0%, "
            "plus 8.4% for mismatch") in text
    assert f"at least {optimise.REACH_MIN:.1%} of the supply: 0.912 at ff_85_1v32" in text


def test_refusal_leaves_an_earlier_sizing_in_place(smallest, tmp_path):
    area = smallest["predicted"]["tt_27_1v20"]["pulsegen.area_um2"]
    path = limits(tmp_path, "tight", round(area * 0.5, 1))
    out = tmp_path / "s.json"
    out.write_text("earlier sizing\n")
    result = subprocess.run(["python3", "-m", "asaru_pulse", "size", str(path), "--out", str(out), "--no-check"],
                            cwd=ROOT, capture_output=True, text=True, env={**os.environ, "PYTHONPATH": "."})
    assert result.returncode == optimise.REFUSED
    assert out.read_text() == "earlier sizing\n"


def test_front_devices_split_just_past_two_microns():
    assert optimise.fingers(2.0, split=True) == 1
    assert optimise.fingers(2.01, split=True) == 2
    assert optimise.fingers(2.01) == 1
    assert optimise.fingers(12.0, split=True) == 3
    assert optimise.device(2.6, 0.35, snap=True, split=True) == {"w": 2.6, "l": 0.35, "nf": 2}


def test_sized_nand_and_buffers_keep_fingers_of_two_microns_or_less(smallest):
    result = smallest["sizing"]
    parts = [result["nand"]["n"], result["nand"]["p"]] + [stage[role] for stage in result["buffer"] for role in "np"]
    for part in parts:
        assert part["nf"] == 1 and part["w"] <= optimise.SPLIT_WIDTH or part["nf"] >= 2, part


def test_the_native_shunt_is_sized_at_its_least_length_with_a_wider_tuning(smallest, tmp_path):
    path = limits(tmp_path, "native")
    native = optimise.size(path, ROOT / "data/characterisation", report=lambda line: None, delay_stages=(3,),
                           buffer_stages=(3,), shunt="nvt")
    assert not native["failing"]
    shunt = native["sizing"]["delay"]["shunt"]
    assert shunt["device"] == "nvt" and shunt["l"] == sizing.SHUNT_L_MIN["nvt"]
    assert "device" not in smallest["sizing"]["delay"]["shunt"]
    ratio = {name: min(values["pulse.tuning_ratio"] for values in result["predicted"].values())
             for name, result in (("lvt", smallest), ("nvt", native))}
    assert ratio["nvt"] > ratio["lvt"]


def test_an_unknown_shunt_fails(tmp_path):
    with pytest.raises(SizingError, match="no shunt device 'nokit'"):
        optimise.size(limits(tmp_path, "unknown_shunt"), ROOT / "data/characterisation", report=lambda line: None,
                      shunt="nokit")


@pytest.mark.parametrize("tuning, chosen", [(1.5, "lvt"), (2.5, "nvt")])
def test_any_shunt_takes_the_smaller_sizing(tuning, chosen, tmp_path):
    # every corner, since the lvt shunt's tuning ratio is least at the high supply
    text = (ROOT / "signoff/pulsegen.limits.toml").read_text()
    old = 'figure = "pulse.tuning_ratio"\nmin = 1.5'
    assert old in text
    path = tmp_path / "any.limits.toml"
    path.write_text(text.replace(old, f'figure = "pulse.tuning_ratio"\nmin = {tuning}'))
    result = optimise.size(path, ROOT / "data/characterisation", report=lambda line: None, delay_stages=(3,),
                           buffer_stages=(3,), shunt="any")
    assert not result["failing"]
    assert sizing.shunt_device(result["sizing"]["delay"]) == chosen
    assert {pair["shunt"] for pair in result["pairs"]} == {"lvt", "nvt"}
    areas = {pair["shunt"]: pair["area_um2"] for pair in result["pairs"] if pair["feasible"]}
    assert min(areas, key=areas.get) == chosen
    assert result["pairs"][0]["shunt"] == chosen
