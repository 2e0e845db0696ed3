import json
import math
import sys
import tomllib
from pathlib import Path

import pytest

from asaru_pulse import sizing

from asaru_pulse.pulsegen import devices, model, validate, wiring
from asaru_pulse.spice import corners

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/validate"
SET = ROOT / "tests/cases/validation"
LIMITS = ROOT / "signoff/pulsegen.limits.toml"


def one_buffer():
    return sizing.load(SET / "three_one_small_driver.json")


def read(name):
    return (CASES / name).read_text()


# log parser

def test_good_log_gives_times_from_in():
    names = validate.names_of(one_buffer())
    values = validate.read_log(read("good.log"), names, CASES / "good.log")
    result = validate.measured(values, one_buffer(), "good.log")
    assert [(edge["node"], edge["edge"]) for edge in result["edges"]] == [
        ("d1", "fall"), ("d2", "rise"), ("d3", "fall"), ("nd", "fall"), ("nd", "rise"), ("g", "rise"), ("g", "fall")]
    assert result["edges"][0]["t50"] == pytest.approx(65e-12)
    assert result["edges"][1]["slew"] == pytest.approx(82e-12)
    assert result["out"] == pytest.approx({"rise": 270e-12, "fall": 480e-12})
    assert result["fwhm"] == pytest.approx(210e-12)
    assert result["peak"] == pytest.approx(0.03112)


@pytest.mark.parametrize("name, message", [("garbled.log", "unreadable value"),
                                           ("missing.log", "no value for out_fall, g_fall_t50")])
def test_bad_log_fails_with_its_path(name, message):
    with pytest.raises(validate.ValidationError, match=message) as caught:
        validate.read_log(read(name), validate.names_of(one_buffer()), CASES / name)
    assert name in str(caught.value)


def test_empty_log_fails():
    with pytest.raises(validate.ValidationError, match="empty log"):
        validate.read_log("", validate.names_of(one_buffer()), "run.sp")


def test_reversed_half_peak_crossings_are_no_pulse():
    values = validate.read_log(read("good.log"), validate.names_of(one_buffer()), "good.log")
    values["out_fall"], values["out_rise"] = values["out_rise"], values["out_fall"]
    with pytest.raises(validate.ValidationError, match="no pulse at out"):
        validate.measured(values, one_buffer(), "good.log")


def test_window_end_tells_a_pulse_that_ran_past():
    assert validate.ran_past(read("short_window.log"), one_buffer(), 1.2)
    assert not validate.ran_past(read("good.log"), one_buffer(), 1.2)
    assert not validate.ran_past(read("missing.log").replace("d1_end", "d1_gone"), one_buffer(), 1.2)


@pytest.mark.parametrize("simulator, message", [(("false",), "exited 1"), (("true",), "empty log"),
                                                (("no-such-simulator",), "not found")])
def test_failed_run_stops_with_the_deck(tmp_path, simulator, message):
    job = {"folder": tmp_path / "run", "sizing": one_buffer(), "names": validate.names_of(one_buffer()),
           "window": 1e-9, "vdd": 1.2, "deck": lambda stop: "title\n.end\n"}
    with pytest.raises(validate.ValidationError, match=message) as caught:
        validate.simulate(job, ROOT, simulator)
    assert str(tmp_path / "run" / "run.sp") in str(caught.value)


# deck and window

def test_deck_probes_every_node_of_the_trace(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    corner = corners(LIMITS)["ss_85_1v08"]
    text = validate.deck("validation run", "x/pulsegen.spice", sizing.load(SET / "five_three_large_driver.json"),
                         corner, 1.2, 3.2e-9)
    lines = text.splitlines()
    assert lines[0] == "validation run, 3.2 ns window"
    assert ".lib /pdk/sky130A/libs.tech/combined/sky130.lib.spice ss" in lines
    assert ".temp 85" in lines and ".param vdd=1.08" in lines and "vcontrol vctrl 0 1.2" in lines
    assert "tran 1p 3200p 0 1p" in lines
    for node in ("d1", "d5", "nd", "b1", "b2", "g"):
        assert f"v(xdut.{node})" in text
    assert "meas tran s_d2_rise trig v(xdut.d2) val=0.216 rise=1 targ v(xdut.d2) val=0.54 rise=1" in lines
    assert "let d_d2_rise = 2 * s_d2_rise" in lines
    assert "meas tran m_in when v(in)=0.54 rise=1" in lines


def test_probes_follow_the_model_trace():
    table = corners(LIMITS)
    corner = validate.device_corner(table, "tt_27_1v20", ROOT / "data/characterisation")
    case = sizing.load(SET / "five_three_large_driver.json")
    result = validate.predict(case, corner, 1.2, wiring.load(ROOT / "data/wiring.json"))
    assert [(edge["node"], edge["edge"]) for edge in result["edges"]] == validate.probes(case)
    assert validate.probes(case)[5:] == [("nd", "fall"), ("nd", "rise"), ("b1", "rise"), ("b1", "fall"),
                                         ("b2", "fall"), ("b2", "rise"), ("g", "rise"), ("g", "fall")]


@pytest.mark.parametrize("falls", [(1e-9, 3e-9), (3e-9, 1e-9)])
def test_window_holds_the_latest_predicted_fall(falls):
    # 225 ps + 2 x 3 ns + 2 ns = 8.225 ns, up to the next 0.1 ns
    assert validate.window([{"out": {"fall": value}} for value in falls]) == pytest.approx(8.3e-9)


def test_window_without_a_fall_fails():
    with pytest.raises(validate.ValidationError, match="no window"):
        validate.window([{"out": {"fall": 0.0}}])


def test_extraction_config_keeps_the_signoff_cell(tmp_path):
    path = validate.extraction_config(tmp_path, "build/validate/x/pulsegen.gds", "build/validate/x/pulsegen.spice",
                                      ROOT / "signoff/pulsegen.toml")
    config = tomllib.loads(path.read_text())
    cell = config["cell"][0]
    assert config["include"] == "signoff/pulsegen.limits.toml"
    assert cell["parasitics"] == "rc" and cell["name"] == "pulsegen"
    assert cell["layout"] == "build/validate/x/pulsegen.gds"
    assert cell["schematic"] == "build/validate/x/pulsegen.spice"


# errors and worst picks

def test_error_just_past_the_limit_fails():
    # 299.9 ps against 400 ps is 25.025 % low
    error = validate.error_pct(299.9e-12, 400e-12)
    assert error == pytest.approx(-25.025)
    assert validate.judge({"case": error}, {}) == (["case"], [], [])
    assert validate.judge({"case": validate.error_pct(300e-12, 400e-12)}, {}) == ([], [], [])
    assert validate.judge({"case": validate.error_pct(500.1e-12, 400e-12)}, {}) == (["case"], [], [])


def test_error_of_no_simulated_value_fails():
    with pytest.raises(validate.ValidationError):
        validate.error_pct(1e-10, 0.0)


@pytest.mark.parametrize("errors", [{"a": -30.0, "b": 20.0}, {"b": 20.0, "a": -30.0}])
def test_worst_error_in_either_order(errors):
    assert validate.worst(errors) == (-30.0, "a")


def test_worst_of_nothing_fails():
    with pytest.raises(validate.ValidationError):
        validate.worst({})


def figure_rows(order):
    rows = [{"sizing": "case", "corner": corner, "vctrl_v": vctrl, "fwhm_error_pct": fwhm, "peak_error_pct": peak}
            for corner, vctrl, fwhm, peak in [("tt_27_1v20", 0.0, -12.0, -4.0), ("ss_85_1v08", 0.0, -18.0, -9.0),
                                              ("tt_27_1v20", 1.2, 22.0, -3.0), ("ss_85_1v08", 1.2, -27.0, 2.0)]]
    return rows if order else rows[::-1]


@pytest.mark.parametrize("order", [True, False])
def test_summary_picks_each_worst_in_either_order(order):
    entry = validate.summary(figure_rows(order))["case"]
    assert entry[0.0] == (-18.0, "ss_85_1v08")
    assert entry[1.2] == (-27.0, "ss_85_1v08")
    assert entry["fwhm"] == (-27.0, ("ss_85_1v08", 1.2))
    assert entry["peak"] == (-9.0, ("ss_85_1v08", 0.0))
    assert validate.corner_errors(figure_rows(order)) == {"tt_27_1v20": 22.0, "ss_85_1v08": 27.0}


def test_record_names_its_command(tmp_path):
    path = validate.write_record(tmp_path / "model_error.json", {"tt_27_1v20": 31.234}, ["default"], "make validate")
    document = json.loads(path.read_text())
    assert document["written_by"] == "make validate"
    assert document["fwhm_error_pct"] == {"tt_27_1v20": 31.23}


# listed misses

def test_listed_misses():
    listed = validate.read_misses(CASES / "misses.toml")
    assert listed == {"hand": {"fwhm_error_pct": 41.3, "reason": "the model's ramps narrow this pulse too far",
                               "outside": False}}
    assert validate.judge({"hand": -41.0, "default": -26.0, "other": 10.0}, listed) == (["default"], ["hand"], [])
    assert validate.judge({"hand": 24.0, "default": -26.0}, listed) == (["default"], [], ["hand"])


@pytest.mark.parametrize("name, message", [("misses_no_reason.toml", "expected name, fwhm_error_pct, reason"),
                                           ("misses_twice.toml", "listed twice"),
                                           ("misses_text_figure.toml", "not the measured figure"),
                                           ("misses_garbled.toml", "misses_garbled.toml"),
                                           ("misses_outside_word.toml", "outside must be true or false"),
                                           ("absent.toml", "absent.toml")])
def test_bad_miss_list_fails(name, message):
    with pytest.raises(validate.ValidationError, match=message):
        validate.read_misses(CASES / name)


def test_a_miss_outside_the_space_stays_out_of_the_record():
    rows = [{"sizing": "long", "corner": "tt_27_1v20", "vctrl_v": 1.2, "fwhm_error_pct": -40.0},
            {"sizing": "default", "corner": "tt_27_1v20", "vctrl_v": 0.0, "fwhm_error_pct": 12.0}]
    listed = {"long": {"fwhm_error_pct": 40.0, "reason": "L = 0.6 um", "outside": True}}
    inside, kept = validate.recorded_rows(rows, ["default", "long"], listed)
    assert inside == ["default"]
    assert validate.corner_errors(kept) == {"tt_27_1v20": 12.0}
    listed["long"]["outside"] = False
    assert validate.corner_errors(validate.recorded_rows(rows, ["default", "long"], listed)[1]) == {"tt_27_1v20": 40.0}


def test_committed_miss_list_reads_and_names_sizings_of_the_set():
    listed = validate.read_misses(SET / "misses.toml")
    assert set(listed) <= set(validate.validation_set(SET))


# the set

def members():
    return {name: sizing.load(ROOT / path) for name, path in validate.validation_set(SET).items() if name != "default"}


def test_set_holds_the_built_sizings_and_at_least_six_cases():
    found = validate.validation_set(SET)
    assert found["default"] == Path("build/pulsegen/sizing.json")
    assert found["hand"] == Path("data/pulsegen-hand.json")
    assert len(found) - len(validate.BUILT) >= 6


def test_set_clash_with_a_built_name_fails(tmp_path):
    (tmp_path / "hand.json").write_text("{}")
    with pytest.raises(validate.ValidationError, match="hand"):
        validate.validation_set(tmp_path)


def test_unknown_sizing_fails():
    with pytest.raises(validate.ValidationError, match="nokit_case"):
        validate.choose(validate.validation_set(SET), ["nokit_case"], "sizing")


def test_set_spans_the_optimiser_space():
    cases = members()
    assert {case["delay"]["stages"] for case in cases.values()} == {3, 5}
    assert {len(case["buffer"]) for case in cases.values()} == {1, 3}
    drivers = [case["driver"] for case in cases.values()]
    assert min(driver["w"] for driver in drivers) == pytest.approx(4.0, rel=0.05)
    assert max(driver["w"] for driver in drivers) == pytest.approx(200.0, rel=0.05)
    assert all(driver["w"] / driver["nf"] <= 5.0 + 1e-9 for driver in drivers)
    cells = {(case["delay"]["shunt"]["w"], case["delay"]["cap"]["w"], case["delay"]["cap"]["l"])
             for case in cases.values()}
    assert (0.42, 1.0, 1.0) in cells and (2.5, 5.0, 5.0) in cells
    lengths = [case["delay"]["n"]["l"] for case in cases.values()]
    assert lengths.count(0.6) == 1


def test_set_follows_equations_one_and_two():
    typical = devices.load({"tt_27_1v20": corners(LIMITS)["tt_27_1v20"]},
                           ROOT / "data/characterisation")["tt_27_1v20"]
    for name, case in members().items():
        if name == "hand":
            continue
        delay, nand = case["delay"], case["nand"]
        assert delay["p"]["w"] / delay["n"]["w"] == pytest.approx(model.mobility_ratio(typical, delay["n"]["l"]),
                                                                  rel=0.03), name
        assert nand["p"]["w"] / (nand["n"]["w"] / 2) == pytest.approx(1.92, rel=0.03), name
        for stage in case["buffer"]:
            assert stage["p"]["w"] / stage["n"]["w"] == pytest.approx(1.92, rel=0.03), name
        if len(case["buffer"]) == 3:
            factor = model.taper(typical.gate_capacitance("n", case["driver"]),
                                 model.inverter_gate(typical, case["buffer"][0]), 3)
            for index, stage in enumerate(case["buffer"]):
                assert stage["n"]["w"] == pytest.approx(case["buffer"][0]["n"]["w"] * factor ** index, rel=0.02), name
        for device in [delay["n"], delay["p"], nand["n"], nand["p"], case["driver"],
                       *[stage[role] for stage in case["buffer"] for role in ("n", "p")]]:
            assert device["l"] in (0.35, 0.6), name


def test_every_case_passes_the_sizing_check():
    for path in sorted(SET.glob("*.json")):
        assert sizing.check(json.loads(path.read_text())), path.name


def test_command_with_an_unknown_sizing_fails(capsys, monkeypatch):
    from asaru_pulse.__main__ import main
    monkeypatch.chdir(ROOT)
    assert main(["validate", "--sizings", "nokit_case", "--out", "build/validate-test"]) == 1
    assert "nokit_case is not in the validation set" in capsys.readouterr().err


def test_command_with_a_corner_outside_the_five_fails(capsys, monkeypatch):
    from asaru_pulse.__main__ import main
    monkeypatch.chdir(ROOT)
    assert main(["validate", "--corners", "tt_85_1v20", "--out", "build/validate-test"]) == 1
    assert "tt_85_1v20 is not a validation corner" in capsys.readouterr().err


def test_set_holds_the_corners_of_the_box():
    cases = members()
    low = {name: case for name, case in cases.items() if case["driver"]["w"] >= 199}
    assert any(case["nand"]["n"]["w"] == pytest.approx(0.84) and case["buffer"][0]["n"]["w"] == pytest.approx(0.42)
               for case in low.values())
    assert any(case["nand"]["n"]["w"] == pytest.approx(6.0) and case["buffer"][0]["n"]["w"] == pytest.approx(6.0)
               for case in low.values())
    lines = {(case["delay"]["stages"], case["delay"]["n"]["w"]) for case in cases.values()}
    assert (3, 2.0) in lines and (5, 0.42) in lines


# runts

def test_runt_log_reads_without_the_crossings_it_never_made():
    values, reached = validate.read_run(read("runt.log"), one_buffer(), 1.2, "runt.log")
    assert reached == pytest.approx({"nd": 0.99975, "g": 0.2 / 1.2})
    result = validate.measured(values, one_buffer(), "runt.log", reached)
    assert [edge["t50"] for edge in result["edges"] if edge["node"] == "g"] == [None, None]
    assert result["out"] is None and result["fwhm"] is None
    assert result["edges"][3]["t50"] == pytest.approx(45e-12)


def test_runt_errors_are_explained_and_others_are_not():
    reached = {"nd": 1.0, "g": 0.2 / 1.2}
    allowed = validate.vectors(validate.loose_names(one_buffer(), reached))
    assert validate.unexplained(read("runt.log"), allowed) == []
    assert validate.unexplained(read("runt_unexplained.log"), allowed) == [
        "Error: measure  m_d2_rise  when(WHEN) : out of interval"]
    assert len(validate.unexplained(read("runt.log"))) == 3


def test_full_swing_log_without_a_crossing_fails():
    text = read("runt.log").replace("g_extreme = 0.2", "g_extreme = 1.19")
    with pytest.raises(validate.ValidationError, match="no value for"):
        validate.read_run(text, one_buffer(), 1.2, "runt.log")


def test_garbled_swing_fails():
    with pytest.raises(validate.ValidationError, match="unreadable value"):
        validate.read_run(read("runt.log").replace("g_extreme = 0.2", "g_extreme = 0.2.1"), one_buffer(), 1.2, "x")


@pytest.mark.parametrize("model_swing, sim_swing, beyond, expected", [
    (0.9749, 0.899, -1.0, "runt"), (0.975, 0.899, -1.0, "runt read as a pulse"), (0.9749, 0.9, -1.0, "outside"),
    (0.975, 0.9, -1.0, "judged"), (0.99, 0.95, 0.01, "outside"), (0.99, 0.95, 0.0, "judged")])
def test_verdict_just_either_side_of_each_bound(model_swing, sim_swing, beyond, expected):
    assert validate.verdict(model_swing, sim_swing, beyond) == expected


def test_runt_read_as_a_pulse_fails_unless_listed():
    assert validate.judge({"case": 3.0}, {}, misread=["case"]) == (["case"], [], [])
    assert validate.judge({}, {}, misread=["case"]) == (["case"], [], [])
    listed = {"case": {"fwhm_error_pct": 3.0, "reason": "r", "outside": False}}
    assert validate.judge({"case": 3.0}, listed, misread=["case"]) == ([], ["case"], [])


@pytest.mark.parametrize("order", [True, False])
def test_summary_leaves_out_runs_not_judged(order):
    rows = figure_rows(order) + [{"sizing": "case", "corner": "ff_m40_1v32", "vctrl_v": 0.0, "fwhm_error_pct": 60.0,
                                  "peak_error_pct": 40.0, "verdict": "outside"}]
    entry = validate.summary(rows if order else rows[::-1])["case"]
    assert entry["fwhm"] == (-27.0, ("ss_85_1v08", 1.2))
    assert entry["verdicts"] == {"judged": 4, "outside": 1, "runt": 0, "runt read as a pulse": 0}
    assert "ff_m40_1v32" not in validate.corner_errors(rows)


# the project's own specifications

def test_spec_cases_take_their_names_from_the_files():
    found = validate.spec_cases(ROOT / "tests/cases/specs")
    assert len(found) >= 6
    assert all(name.startswith("spec_") for name in found)


def test_spec_cases_are_limits_files_of_the_locked_form():
    locked = tomllib.loads(LIMITS.read_text())
    rows = {row["name"]: row for row in locked["spec"]}
    moved = {}
    for path in sorted((ROOT / "tests/cases/specs").glob("*.toml")):
        case = tomllib.loads(path.read_text())
        assert case["corner"] == locked["corner"], path.name
        assert [row["name"] for row in case["spec"]] == list(rows), path.name
        for row in case["spec"]:
            for bound in ("min", "max"):
                if row.get(bound) != rows[row["name"]].get(bound):
                    sense = "up" if row[bound] > rows[row["name"]][bound] else "down"
                    moved.setdefault((row["name"], bound, sense), []).append(path.stem)
    # narrower and wider windows, lower and higher peaks, a larger tuning ratio and a lower energy
    for key in [("fwhm", "min", "up"), ("fwhm", "max", "down"), ("fwhm", "min", "down"), ("fwhm", "max", "up"),
                ("peak", "min", "down"), ("peak", "min", "up"), ("tuning_ratio", "min", "up"),
                ("energy", "max", "down")]:
        assert key in moved, key


@pytest.mark.parametrize("code, expected", [(0, "sizing"), (3, "refused")])
def test_size_case_gives_the_answer(tmp_path, code, expected):
    script = ("import sys, pathlib; out = pathlib.Path(sys.argv[sys.argv.index('--out') + 1]); "
              "out.write_text('{}') if %d == 0 else None; "
              "print('asaru_pulse: no sizing holds peak', file=sys.stderr); sys.exit(%d)" % (code, code))
    answer, _ = validate.size_case(LIMITS, tmp_path / "case", (sys.executable, "-c", script))
    assert expected in answer
    if expected == "refused":
        assert answer["refused"] == "asaru_pulse: no sizing holds peak"


@pytest.mark.parametrize("code", [1, 2])
def test_size_case_that_fails_otherwise_stops(tmp_path, code):
    with pytest.raises(validate.ValidationError, match=f"exited {code}"):
        validate.size_case(LIMITS, tmp_path / "case", (sys.executable, "-c", f"import sys; sys.exit({code})"))


def test_refusal_that_writes_a_sizing_stops(tmp_path):
    script = ("import sys, pathlib; pathlib.Path(sys.argv[sys.argv.index('--out') + 1]).write_text('{}'); "
              "sys.exit(3)")
    with pytest.raises(validate.ValidationError, match="exited 3"):
        validate.size_case(LIMITS, tmp_path / "case", (sys.executable, "-c", script))


@pytest.mark.parametrize("order", [True, False])
def test_wiring_difference_takes_the_worst_and_leaves_runts_out(order):
    def run(fwhm, swing=1.0):
        return {"fwhm": fwhm, "swing": {"g": swing}}
    results = {("a", "tt_27_1v20", 0.0): run(400e-12), ("a", "tt_27_1v20", 0.0, "wired"): run(420e-12),
               ("a", "ff_85_1v32", 0.0): run(200e-12), ("a", "ff_85_1v32", 0.0, "wired"): run(188e-12),
               ("a", "ss_85_1v08", 0.0): run(500e-12, 0.5), ("a", "ss_85_1v08", 0.0, "wired"): run(100e-12)}
    keys = [key for key in results if len(key) == 4]
    rows = validate.wiring_differences(results, keys if order else keys[::-1])
    assert sorted(row["difference_pct"] for row in rows) == pytest.approx([-6.0, 5.0])
    assert validate.worst_wiring(rows) == pytest.approx(6.0)
    assert validate.worst_wiring([]) is None


@pytest.mark.parametrize("order", [True, False])
def test_wiring_line_names_the_greatest_difference(order):
    rows = [{"sizing": "a", "corner": "tt_27_1v20", "vctrl_v": 0.0, "difference_pct": 4.0},
            {"sizing": "b", "corner": "ff_m40_1v32", "vctrl_v": 1.2, "difference_pct": -4.5}]
    line = validate.wiring_line(rows if order else rows[::-1])
    assert "-4.5 %" in line and "b at ff_m40_1v32" in line
    assert "No run" in validate.wiring_line([])


def test_node_rows_gain_the_wired_run():
    rows = [{"node": "g", "edge": "rise", "sim_t50_ps": 500.0}, {"node": "g", "edge": "fall", "sim_t50_ps": ""},
            {"node": "out", "edge": "rise", "sim_t50_ps": 520.0}]
    wired = {"edges": [{"node": "g", "edge": "rise", "t50": 480e-12}, {"node": "g", "edge": "fall", "t50": 900e-12}],
             "out": {"rise": 530e-12, "fall": 1000e-12}}
    beside = validate.beside(rows, wired)
    assert beside[0]["wired_t50_ps"] == pytest.approx(480.0) and beside[0]["wired_diff_ps"] == pytest.approx(-20.0)
    assert beside[1]["wired_t50_ps"] == pytest.approx(900.0) and beside[1]["wired_diff_ps"] == ""
    assert beside[2]["wired_diff_ps"] == pytest.approx(10.0)
    assert all(row["wired_t50_ps"] == "" for row in validate.beside(rows, None))


def test_the_runt_is_read_at_the_drivers_gate():
    # b2 short of the rail while g swings fully is a pulse; g short of it is a runt whatever b2 does
    assert validate.gate_swing({"swing": {"nd": 0.99, "b2": 0.85, "g": 0.97}}) == 0.97
    assert validate.gate_swing({"swing": {"nd": 0.99, "b2": 0.99, "g": 0.12}}) == 0.12


@pytest.mark.parametrize("run", [{}, {"swing": {}}, {"swing": {"nd": 0.99, "b1": 0.98}}])
def test_a_run_without_the_gates_swing_fails(run):
    with pytest.raises(validate.ValidationError, match="swing of g"):
        validate.gate_swing(run)
