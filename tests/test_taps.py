import json
import tomllib
from pathlib import Path

import numpy as np
import pytest

from asaru_pulse import sizing as sizing_module
from asaru_pulse.pulsegen import check, optimise, prediction, taps
from asaru_pulse.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/pulsegen.limits.toml"
NAMES = ["tt_27_1v20", "ff_m40_1v32", "ss_85_1v08"]
SIZING = ROOT / "tests/cases/validation/three_one_small_driver.json"


# the band

def test_the_band_by_hand():
    # ff_m40_1v32 runs at 0.6 of the typical width and ss_85_1v08 at 1.5, with 3 % of design margin and a
    # mismatch term of 2 %, so 150 ps * 1.09 / 0.6 and 700 ps * 0.91 / 1.5
    found = taps.band_of([400.0, 240.0, 600.0], [0.02, 0.02, 0.02], NAMES, 150, 700, 0.03)
    assert found["low"] == pytest.approx(150 * 1.09 / 0.6)
    assert found["high"] == pytest.approx(700 * 0.91 / 1.5)
    assert (found["low_corner"], found["high_corner"]) == ("ff_m40_1v32", "ss_85_1v08")
    assert (found["least_ratio"], found["greatest_ratio"]) == (pytest.approx(0.6), pytest.approx(1.5))


@pytest.mark.parametrize("order", [0, 1])
def test_the_band_takes_the_binding_corner_in_either_order(order):
    names = ["tt_27_1v20", "ff_m40_1v32", "ff_85_1v32"]
    values = [400.0, 240.0, 260.0]
    spread = [0.02, 0.02, 0.04]
    if order:
        names[1:], values[1:], spread[1:] = names[:0:-1], values[:0:-1], spread[:0:-1]
    found = taps.band_of(values, spread, names, 150, 700, 0.03)
    # 150 * 1.09 / 0.6 = 272.5 at ff_m40_1v32 against 150 * 1.15 / 0.65 = 265.4 at ff_85_1v32
    assert found["low_corner"] == "ff_m40_1v32"
    assert found["low"] == pytest.approx(272.5)


def test_a_width_just_outside_the_band_is_refused_with_the_nearest_inside():
    found = {"low": 272.5, "high": 424.7}
    assert taps.nearest(272.5, found) is None
    assert taps.nearest(424.7, found) is None
    assert taps.nearest(272.4, found) == 273
    assert taps.nearest(424.8, found) == 424
    with pytest.raises(taps.TapError, match="empty"):
        taps.nearest(300.0, {"low": 430.0, "high": 420.0})


@pytest.mark.parametrize("values, names, says", [
    ([400.0, 240.0, 600.0], ["tt_85_1v20", "ff_m40_1v32", "ss_85_1v08"], "no corner tt_27_1v20"),
    ([400.0, 0.0, 600.0], NAMES, "no FWHM"),
    ([400.0, float("nan"), 600.0], NAMES, "no FWHM"),
])
def test_the_band_needs_a_typical_corner_and_a_width_at_every_corner(values, names, says):
    with pytest.raises(taps.TapError, match=says):
        taps.band_of(values, [0.02] * 3, names, 150, 700, 0.03)


def test_the_window_row_must_have_both_bounds(tmp_path):
    assert taps.window_row(LIMITS)["min"] == 150
    text = LIMITS.read_text().replace("max = 700\n", "", 1)
    assert "max = 700" not in text.split("[[spec]]")[1]
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(taps.TapError, match="both bounds"):
        taps.window_row(path)


# the typical width row

def test_the_variant_limits_add_a_nominal_row_that_the_optimiser_reads(tmp_path):
    path = taps.variant_limits(LIMITS, 300.0, tmp_path / "limits.toml")
    rows = tomllib.loads(path.read_text())["spec"]
    assert rows[:-1] == tomllib.loads(LIMITS.read_text())["spec"]
    row = rows[-1]
    assert (row["name"], row["min"], row["max"], row["corners"], row["nominal"]) == \
        ("typical_width", 285.0, 315.0, ["tt_27_1v20"], True)
    binding, _ = optimise.read_rows(path)
    assert binding[-1]["name"] == "typical_width"


def test_only_the_window_row_carries_the_mismatch_term():
    rows = [{"name": "fwhm", "figure": "pulse.fwhm0_ps", "min": 150, "max": 700},
            taps.typical_row(300.0)]
    table = optimise.margins(rows, NAMES, 0.03, np.array([0.06, 0.06, 0.06]))
    assert table["fwhm"] == pytest.approx([0.09] * 3)
    assert table["typical_width"] == pytest.approx([0.03] * 3)


def test_the_check_holds_the_typical_row_at_its_corner_only_and_not_on_the_draws():
    rows = [{"name": "fwhm", "figure": "pulse.fwhm0_ps", "min": 150, "max": 700}, taps.typical_row(300.0)]
    draws = {"ss_85_1v08": np.full(30, 500.0)}
    simulated = {"pulse.fwhm0_ps": {"tt_27_1v20": 300.0, "ss_85_1v08": 500.0}}
    assert check.acceptance(rows, simulated, {"ss_85_1v08": 0.02}, draws) == []
    # 315 ps less 1 % is 311.85 ps
    simulated["pulse.fwhm0_ps"]["tt_27_1v20"] = 311.8
    assert check.acceptance(rows, simulated, {}, draws) == []
    simulated["pulse.fwhm0_ps"]["tt_27_1v20"] = 311.9
    assert check.acceptance(rows, simulated, {}, draws) == [("typical_width", "max", "tt_27_1v20",
                                                               pytest.approx(311.9))]
    assert check.draw_corners(rows[::-1], {"pulse.fwhm0_ps": [300.0, 200.0, 500.0]}, NAMES) == \
        ["ff_m40_1v32", "ss_85_1v08"]


def test_the_width_error_by_hand():
    assert prediction.width_error_pct(300.0, 330.0) == pytest.approx(10.0)
    assert prediction.width_error_pct(300.0, 270.0) == pytest.approx(10.0)
    for target in (0, -300.0, "300", True):
        with pytest.raises(SimulationError, match="not a width"):
            prediction.width_error_pct(target, 300.0)


# neighbouring taps

def test_the_least_step_takes_the_nearer_neighbour_in_either_order():
    assert taps.least_step({1: 150.0, 3: 320.0, 5: 600.0}, 3) == pytest.approx(170 / 320)
    assert taps.least_step({1: 40.0, 3: 320.0, 5: 450.0}, 3) == pytest.approx(130 / 320)


def test_the_model_puts_a_tap_two_stages_off_far_outside_the_tolerance():
    sizing = sizing_module.load(SIZING)
    widths = taps.tap_widths(sizing, LIMITS)
    stages = sizing["delay"]["stages"]
    assert sorted(widths) == [stages - 2, stages, stages + 2]
    assert widths[stages - 2] < widths[stages] < widths[stages + 2]
    assert taps.least_step(widths, stages) > 2 * taps.TOLERANCE


# the variant's files

def test_the_variant_pulse_bench_reads_its_own_window(tmp_path):
    text = taps.variant_deck("build/variants/w300")
    assert ".include $ROOT/build/variants/w300/pulse_window.spice" in text
    assert "build/pulsegen" not in text
    bad = tmp_path / "pulse.sp"
    bad.write_text("title\nxdut in vctrl out vdd vss pulsegen\n")
    with pytest.raises(taps.TapError, match="expected one include"):
        taps.variant_deck("build/variants/w300", bad)


def test_a_sizing_without_a_target_is_no_variant(tmp_path):
    with pytest.raises(taps.TapError, match="not a variant"):
        taps.build(SIZING, tmp_path, LIMITS, "data/characterisation", "data/wiring.json", "data/model_error.json", "")


def test_a_named_sizing_with_the_lvt_shunt_and_no_target_is_no_variant(tmp_path):
    path = tmp_path / "named.json"
    path.write_text(json.dumps({**json.loads(SIZING.read_text()), "variant": "named"}))
    with pytest.raises(taps.TapError, match="not a variant"):
        taps.build(path, tmp_path / "named", LIMITS, "data/characterisation", "data/wiring.json",
                   "data/model_error.json", "")


def test_a_variant_builds_its_netlist_window_and_bench_in_its_folder(tmp_path):
    sizing = {**json.loads(SIZING.read_text()), "variant": "w300", "target_fwhm_ps": 300.0}
    path = tmp_path / "w300.json"
    path.write_text(json.dumps(sizing))
    folder = tmp_path / "w300"
    written = taps.build(path, folder, LIMITS, "data/characterisation", "data/wiring.json", "data/model_error.json",
                         "a test")
    assert {item.name for item in written} == {"sizing.json", "pulsegen.spice", "pulse_window.spice", "pulse.sp"}
    assert f"$ROOT/{folder.as_posix()}/pulse_window.spice" in (folder / "pulse.sp").read_text()
    assert ".subckt pulsegen in vctrl out vdd vss" in (folder / "pulsegen.spice").read_text()


def test_the_sign_off_row_holds_the_tolerance_that_sized_every_variant():
    config = tomllib.loads((ROOT / "signoff/variants.toml").read_text())
    row = next(row for row in config["spec"] if row["name"] == "typical_width")
    assert row["max"] == pytest.approx(taps.TOLERANCE * 100)
    for path in sorted((ROOT / "data/variants").glob("*.json")):
        assert json.loads(path.read_text())["tolerance_pct"] == pytest.approx(row["max"]), path.name
