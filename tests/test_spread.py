from pathlib import Path

import numpy as np
import pytest

from asaru_pulse.pulsegen import optimise, spread
from asaru_pulse.spice import corners

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/spread"
SET = ROOT / "tests/cases/validation"
LIMITS = ROOT / "signoff/pulsegen.limits.toml"


def good():
    return (CASES / "good.log").read_text()


# deck

def test_deck_holds_every_copy_and_the_mismatch_section(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    text = spread.deck("mismatch spread", "x/pulsegen.spice", corners(LIMITS)["ss_85_1v08"], 5, 5e-9)
    lines = text.splitlines()
    assert lines[0] == "mismatch spread, 5.0 ns window"
    assert ".lib /pdk/sky130A/libs.tech/combined/sky130.lib.spice ss_mm" in lines
    assert ".option seed=1" in lines and ".temp 85" in lines and ".param vdd=1.08" in lines
    assert [line for line in lines if line.startswith("xdut")] == [
        f"xdut{index} in vctrl out{index} vdd vss pulsegen" for index in range(5)]
    assert [line for line in lines if line.startswith("rload")] == [
        f"rload{index} out{index} 0 50" for index in range(5)]
    assert "vcontrol vctrl 0 0.0" in lines
    assert "vin in 0 pwl(0 0 200p 0 250p {vdd})" in lines
    assert "tran 1p 5000p 0 1p" in lines
    assert "meas tran m_fall4 when v(out4)=half4 fall=1" in lines
    assert 'echo "out4_fall = $&m_fall4"' in lines


def test_deck_of_one_sample_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    with pytest.raises(spread.SpreadError, match="2 samples"):
        spread.deck("mismatch spread", "x/pulsegen.spice", corners(LIMITS)["ss_85_1v08"], 1, 5e-9)


# log

def test_good_log_gives_every_copys_width():
    widths = spread.widths(good(), 3, "run.sp")
    assert widths == pytest.approx([403.68e-12, 429.23e-12, 416.62e-12])


@pytest.mark.parametrize("edit, message", [
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("out1_")),
     "no value for out1_peak, out1_rise, out1_fall"),
    (lambda text: text.replace("out1_fall = 1.55976E-09", "out1_fall = 1.55976E-0x"), "unreadable value"),
    (lambda text: text.replace("out1_peak = 0.124922", "out1_peak = nan"), "non-finite value"),
    (lambda text: text.replace("out2_rise = 1.13846E-09", "out2_rise = 1.6E-09"), "no pulse at out2"),
    (lambda text: text.replace("out0_peak = 0.123857", "out0_peak = 0"), "no pulse at out0"),
    (lambda text: "", "empty log"),
])
def test_bad_log_fails_with_the_deck(edit, message):
    with pytest.raises(spread.SpreadError, match=message) as caught:
        spread.widths(edit(good()), 3, "build/spread/case/ss_85_1v08/run.sp")
    assert "build/spread/case/ss_85_1v08/run.sp" in str(caught.value)


@pytest.mark.parametrize("simulator, message", [(("false",), "exited 1"), (("true",), "empty log"),
                                                (("no-such-simulator",), "not found")])
def test_failed_run_stops_with_the_deck(tmp_path, simulator, message):
    job = {"folder": tmp_path / "run", "deck": "title\n.end\n", "samples": 3}
    with pytest.raises(spread.SpreadError, match=message) as caught:
        spread.simulate(job, ROOT, simulator)
    assert str(tmp_path / "run" / "run.sp") in str(caught.value)


def test_error_line_in_the_log_stops_the_run(tmp_path):
    script = tmp_path / "simulator"
    script.write_text("#!/bin/sh\necho 'Error: measure m_fall2 (WHEN) : out of interval'\n")
    script.chmod(0o755)
    job = {"folder": tmp_path / "run", "deck": "title\n.end\n", "samples": 3}
    with pytest.raises(spread.SpreadError, match="out of interval"):
        spread.simulate(job, ROOT, (str(script),))


# sigma

@pytest.mark.parametrize("values", [[400e-12, 420e-12, 390e-12, 450e-12], [450e-12, 390e-12, 420e-12, 400e-12]])
def test_sigma_over_mean_takes_the_sample_sigma(values):
    # mean 415 ps, squared deviations 225 + 25 + 625 + 1225 = 2100 ps2 over 3
    assert spread.sampled_spread(values) == pytest.approx(np.sqrt(700) / 415)


@pytest.mark.parametrize("values", [[400e-12], [], [400e-12, float("nan")], [-1e-12, 0.0]])
def test_sigma_of_too_few_or_bad_samples_fails(values):
    with pytest.raises(spread.SpreadError):
        spread.sampled_spread(values)


# judging

def rows(ratios):
    return [{"sizing": name, "corner": "ss_m40_1v08", "ratio": ratio} for name, ratio in ratios]


def test_ratio_just_below_one_fails_unless_listed():
    found = rows([("default", 0.999), ("hand", 0.999), ("other", 1.001)])
    assert spread.judge(found, {}) == ([("default", "ss_m40_1v08"), ("hand", "ss_m40_1v08")], [], [])
    listed = spread.read_misses(CASES / "misses.toml")
    assert spread.judge(found, listed) == ([("default", "ss_m40_1v08")], [("hand", "ss_m40_1v08")], [])
    assert spread.judge(rows([("hand", 1.0)]), listed) == ([], [], [("hand", "ss_m40_1v08")])


def test_listed_misses():
    assert spread.read_misses(CASES / "misses.toml") == {
        ("hand", "ss_m40_1v08"): {"ratio": 0.92, "reason": "listed for the test"}}


@pytest.mark.parametrize("name, message", [("misses_garbled.toml", "misses_garbled.toml"),
                                           ("misses_no_corner.toml", "expected name, corner, ratio and reason"),
                                           ("misses_twice.toml", "listed twice"),
                                           ("misses_text_ratio.toml", "not the measured figure"),
                                           ("absent.toml", "absent.toml")])
def test_bad_miss_list_fails(name, message):
    with pytest.raises(spread.SpreadError, match=message):
        spread.read_misses(CASES / name)


def test_committed_miss_list_reads():
    spread.read_misses(SET / "spread_misses.toml")


# runts

@pytest.mark.parametrize("reach, skipped", [(0.974, True), (0.975, False)])
def test_runt_at_the_swing_bound_is_skipped_with_its_reason(monkeypatch, reach, skipped):
    monkeypatch.setattr(optimise, "predict", lambda sizing, corner: (
        {optimise.REACH: np.array([reach]), "pulse.fwhm0_ps": np.array([400.0])}, np.array([0.03])))
    reason = spread.runt({}, None)
    assert (reason is not None) == skipped
    if skipped:
        assert "0.974 is below the optimiser's bound of 0.975" in reason


def test_skipped_pairs_are_written_in_the_report():
    text = spread.markdown([], [("case", "ff_85_1v32", "the model gives no pulse at vctrl = 0 V")], "make x")
    assert "- case at ff_85_1v32, since the model gives no pulse at vctrl = 0 V." in text


# sizings

def test_set_and_given_files(tmp_path):
    case = tmp_path / "extra.json"
    case.write_text("{}")
    found = spread.sizings([case], True, SET)
    assert found["default"] == Path("build/pulsegen/sizing.json") and found["extra"] == case
    assert list(spread.sizings([case])) == ["extra"]


def test_given_file_named_as_a_set_member_fails(tmp_path):
    (tmp_path / "hand.json").write_text("{}")
    with pytest.raises(spread.SpreadError, match="hand is also the name"):
        spread.sizings([tmp_path / "hand.json"], True, SET)


def test_two_files_of_one_name_fail(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    with pytest.raises(spread.SpreadError, match="a second sizing named case"):
        spread.sizings([tmp_path / "a/case.json", tmp_path / "b/case.json"])


def test_command_without_a_sizing_fails(capsys, monkeypatch):
    from asaru_pulse.__main__ import main
    monkeypatch.chdir(ROOT)
    assert main(["spread", "--out", "build/spread-test"]) == 1
    assert "no sizing" in capsys.readouterr().err


def test_command_with_an_unknown_corner_fails(capsys, monkeypatch):
    from asaru_pulse.__main__ import main
    monkeypatch.chdir(ROOT)
    assert main(["spread", "--set", "--corners", "nokit_85_1v08", "--out", "build/spread-test"]) == 1
    assert "nokit_85_1v08 is not in" in capsys.readouterr().err
