import json
from pathlib import Path

import pytest

from asaru_pulse.__main__ import main
from asaru_pulse.spice import SimulationError
from asaru_pulse.views import datasheet, study
from test_datasheet import CORNERS, corner_text, log, report, spec_text, write_values

ROWS = [
    {"name": "fwhm", "figure": "pulse.fwhm0_ps", "min": 150, "max": 700, "unit": "ps", "about": "pulse FWHM"},
    {"name": "tuning_ratio", "figure": "pulse.tuning_ratio", "min": 1.5, "about": "tuning ratio"},
    {"name": "peak", "figure": "pulse.peak_mv", "min": 100, "unit": "mV", "about": "pulse peak"},
    {"name": "energy", "figure": "energy.energy_pj", "max": 20, "unit": "pJ", "about": "energy per pulse"},
    {"name": "idle_current", "figure": "idle.idle_ua", "max": 2, "unit": "uA", "corners": ["tt_27_1v20"],
     "about": "idle current"},
    {"name": "fwhm_spread", "figure": "pulse.fwhm0_ps", "samples": 3, "statistic": "sigma/mean", "max": 0.1,
     "stretch": True, "about": "sigma over mean"},
]

# values at tt_27_1v20, ss_85_1v08 and ff_m40_1v32; the two runs meet their worst at different corners
FIRST = {"fwhm": [344.064, 537.612, 220.262], "fwhm1": [648.051, 1153.7, 371.9],
         "tuning_ratio": [1.88352, 2.14605, 1.68852], "peak": [171.544, 117.192, 240.5],
         "energy": [3.034, 3.17, 2.81], "idle_current": 0.028967, "area": 308.124}
SECOND = {"fwhm": [306.21, 420.0, 480.36], "fwhm1": [689.01, 384.44, 1377.06],
          "tuning_ratio": [1.83812, 2.771, 1.938], "peak": [115.249, 149.6, 235.4],
          "energy": [8.012, 3.42, 2.95], "idle_current": 0.0308711, "area": 346.2686}

# per-corner cells of FIRST and SECOND, and the worst of each as value and corner
CELLS = {
    "FWHM at vctrl = 0 V": (["344.1", "537.6", "220.3"], ["306.2", "420.0", "480.4"]),
    "FWHM at vctrl = 1.2 V": (["648.1", "1153.7", "371.9"], ["689.0", "384.4", "1377.1"]),
    "Tuning ratio": (["1.884", "2.146", "1.689"], ["1.838", "2.771", "1.938"]),
    "Peak": (["171.5", "117.2", "240.5"], ["115.2", "149.6", "235.4"]),
    "Energy per pulse": (["3.03", "3.17", "2.81"], ["8.01", "3.42", "2.95"]),
}
WORST = {
    "FWHM at vctrl = 0 V": {"least": (["220.3", "ff_m40_1v32"], ["306.2", "tt_27_1v20"]),
                            "greatest": (["537.6", "ss_85_1v08"], ["480.4", "ff_m40_1v32"])},
    "FWHM at vctrl = 1.2 V": {"least": (["371.9", "ff_m40_1v32"], ["384.4", "ss_85_1v08"]),
                              "greatest": (["1153.7", "ss_85_1v08"], ["1377.1", "ff_m40_1v32"])},
    "Tuning ratio": {"least": (["1.689", "ff_m40_1v32"], ["1.838", "tt_27_1v20"])},
    "Peak": {"least": (["117.2", "ss_85_1v08"], ["115.2", "tt_27_1v20"])},
    "Energy per pulse": {"greatest": (["3.17", "ss_85_1v08"], ["8.01", "tt_27_1v20"])},
}
UNITS = {"FWHM at vctrl = 0 V": "ps", "FWHM at vctrl = 1.2 V": "ps", "Tuning ratio": "", "Peak": "mV",
         "Energy per pulse": "pJ"}


def write_table(run, config):
    rows = datasheet.configuration(config)["rows"]
    (run / "spec" / "table.md").write_text(
        datasheet.table(datasheet.SPEC_HEADER, datasheet.spec_table(rows, datasheet.read_values(run))) + "\n")


def fake_run(root, name, numbers, verdict="PASS"):
    limits = root / f"{name}.limits.toml"
    limits.write_text(corner_text() + spec_text(ROWS))
    config = root / f"{name}.toml"
    config.write_text(f'include = "{limits}"\n\n[[cell]]\nname = "pulsegen"\nlayout = "build/gds/pulsegen.gds"\n'
                      f'schematic = "build/pulsegen/pulsegen.spice"\n')

    run = root / name
    units = {"fwhm": "ps", "tuning_ratio": "", "peak": "mV", "energy": "pJ"}
    lines = [f"{row},{corner},{number},{unit},layout" for row, unit in units.items()
             for corner, number in zip(CORNERS, numbers[row])]
    lines.append(f"idle_current,tt_27_1v20,{numbers['idle_current']},uA,layout")
    write_values(run, lines)
    write_table(run, config)

    for corner, width0, width1 in zip(CORNERS, numbers["fwhm"], numbers["fwhm1"]):
        log(run / "spec" / "pulse" / corner, f"fwhm0_ps = {width0}\nfwhm1_ps = {width1}\n")
    report(run, {"pulsegen": numbers["area"]}, {}, verdict)
    return run, config


@pytest.fixture
def runs(tmp_path, monkeypatch):
    def provenance(run):
        return {"folder": f"build/signoff/{Path(run).name}", "commit": "abc1234", "changed": False}

    monkeypatch.setattr(study, "provenance", provenance)
    first, first_config = fake_run(tmp_path, "first", FIRST)
    second, second_config = fake_run(tmp_path, "second", SECOND)
    return {"lvt_run": first, "lvt_config": first_config, "nvt_run": second, "nvt_config": second_config}


def tables_of(path):
    found = {}
    for table in datasheet.parse_tables(Path(path).read_text(), path):
        found[(table["heading"], table["header"][0])] = (table["header"], [row for _, row in table["rows"]])
    return found


def swapped(pair, order):
    return pair if order == "first" else pair[::-1]


@pytest.mark.parametrize("order", ["first", "second"])
def test_tables_of_two_runs_with_the_worst_of_each(runs, tmp_path, order):
    if order == "second":
        runs = {"lvt_run": runs["nvt_run"], "lvt_config": runs["nvt_config"], "nvt_run": runs["lvt_run"],
                "nvt_config": runs["lvt_config"]}
    out = study.write(tmp_path / "out" / "corners.md", **runs)
    found = tables_of(out)

    for caption, unit in UNITS.items():
        columns = [f"{shunt} ({unit})" if unit else shunt for shunt in ("lvt", "nvt")]
        lvt, nvt = swapped(CELLS[caption], order)
        assert found[(caption, "Corner")] == (["Corner"] + columns,
                                              [[corner, *pair] for corner, pair in zip(CORNERS, zip(lvt, nvt))])
        worst_rows = []
        for end, pair in WORST[caption].items():
            lvt_end, nvt_end = swapped(pair, order)
            worst_rows.append([end, *lvt_end, *nvt_end])
        assert found[(caption, "Worst")] == (["Worst", columns[0], "lvt corner", columns[1], "nvt corner"],
                                             worst_rows)

    cells = swapped((["308.1", "0.0290"], ["346.3", "0.0309"]), order)
    assert found[("Area and idle current", "Shunt")] == (
        ["Shunt", "Layout area (um2)", "Idle current at tt_27_1v20 (uA)"],
        [[shunt, *row] for shunt, row in zip(("lvt", "nvt"), cells)])

    text = out.read_text()
    first, second = ("first", "second") if order == "first" else ("second", "first")
    assert text.splitlines()[2] == (
        f"Generated by `PYTHONPATH=. python3 -m asaru_pulse shunt-study` from two sign-off runs: "
        f"`build/signoff/{first}` of `{runs['lvt_config']}`, the nfet_01v8_lvt shunt, at commit abc1234 with the "
        f"verdict PASS, and `build/signoff/{second}` of `{runs['nvt_config']}`, the native nfet_03v3_nvt shunt, at "
        f"commit abc1234 with the verdict PASS.")


@pytest.mark.parametrize("verdict", ["FAIL", "OPEN"])
def test_run_that_did_not_pass_fails(runs, tmp_path, verdict):
    fake_run(tmp_path, "second", SECOND, verdict)
    with pytest.raises(SimulationError, match=f"'{verdict}', not PASS"):
        study.write(tmp_path / "out" / "corners.md", **runs)
    assert not (tmp_path / "out").exists()


def test_missing_run_fails(runs, tmp_path):
    with pytest.raises(SimulationError, match="absent/report.json"):
        study.write(tmp_path / "out" / "corners.md", **{**runs, "nvt_run": tmp_path / "absent"})


def drop_line(path, text):
    lines = path.read_text().splitlines(keepends=True)
    assert sum(text in line for line in lines) == 1
    path.write_text("".join(line for line in lines if text not in line))


@pytest.mark.parametrize("file, line, message", [
    ("spec/values.csv", "peak,ss_85_1v08", "second: values.csv has no peak value at ss_85_1v08"),
    ("spec/values.csv", "idle_current", "second: values.csv has no idle_current value at tt_27_1v20"),
    ("spec/pulse/ff_m40_1v32/run.log", "fwhm1_ps", "ff_m40_1v32/run.log: no value for fwhm1_ps"),
])
def test_figure_missing_at_one_corner_fails(runs, tmp_path, file, line, message):
    drop_line(runs["nvt_run"] / file, line)
    with pytest.raises(SimulationError, match=message):
        study.write(tmp_path / "out" / "corners.md", **runs)
    assert not (tmp_path / "out").exists()


def test_missing_area_fails(runs, tmp_path):
    path = runs["nvt_run"] / "report.json"
    path.write_text(json.dumps({**json.loads(path.read_text()), "figures": {"pulsegen.area_um2": "346.3"}}))
    with pytest.raises(SimulationError, match="second: the run's report.json gives no area of pulsegen"):
        study.write(tmp_path / "out" / "corners.md", **runs)


@pytest.mark.parametrize("file, old, new, message", [
    ("spec/values.csv", "energy,tt_27_1v20,8.012", "energy,tt_27_1v20,8.0l2", "unreadable value '8.0l2'"),
    ("spec/values.csv", "peak,ff_m40_1v32,235.4", "peak,ff_m40_1v32,nan", "finite value"),
    ("spec/pulse/ss_85_1v08/run.log", "fwhm1_ps = 384.44", "fwhm1_ps = 384.4.4", "unreadable value"),
    ("spec/pulse/ss_85_1v08/run.log", "fwhm1_ps = 384.44", "fwhm1_ps = inf", "non-finite value"),
])
def test_garbled_value_fails(runs, tmp_path, file, old, new, message):
    path = runs["nvt_run"] / file
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(SimulationError, match=message):
        study.write(tmp_path / "out" / "corners.md", **runs)


def test_configuration_that_is_not_the_runs_fails(runs, tmp_path):
    path = runs["nvt_run"] / "spec" / "table.md"
    path.write_text(path.read_text().replace("at least 100", "at least 110"))
    with pytest.raises(SimulationError, match="second/spec/table.md: line 5"):
        study.write(tmp_path / "out" / "corners.md", **runs)


def committed(runs, tmp_path, old=None, new=None):
    path = study.write(tmp_path / "committed" / "corners.md", **runs)
    if old is not None:
        text = path.read_text()
        assert text.count(old) == 1
        path.write_text(text.replace(old, new))
    return path


def test_check_of_an_identical_file_passes(runs, tmp_path):
    path = committed(runs, tmp_path)
    assert study.check(path, tmp_path / "again" / "corners.md", **runs) == []


@pytest.mark.parametrize("number, holds", [(537.649, True), (537.576, True), (537.651, False), (537.549, False)])
def test_check_of_a_run_value_moved_within_and_past_its_rounding(runs, tmp_path, number, holds):
    path = committed(runs, tmp_path)
    values = runs["lvt_run"] / "spec" / "values.csv"
    values.write_text(values.read_text().replace("fwhm,ss_85_1v08,537.612", f"fwhm,ss_85_1v08,{number}"))
    write_table(runs["lvt_run"], runs["lvt_config"])
    found = study.check(path, tmp_path / "again" / "corners.md", **runs)
    assert (found == []) is holds
    if not holds:
        assert found == [f"{path}: table Corner | lvt (ps) | nvt (ps) under 'FWHM at vctrl = 0 V', row 'ss_85_1v08', "
                         f"lvt (ps): committed '537.6', built '{number:.1f}'",
                         f"{path}: table Worst | lvt (ps) | lvt corner | nvt (ps) | nvt corner under 'FWHM at vctrl "
                         f"= 0 V', row 'greatest', lvt (ps): committed '537.6', built '{number:.1f}'"]


def test_check_finds_a_committed_value_changed_past_its_rounding(runs, tmp_path):
    path = committed(runs, tmp_path, "| ss_85_1v08 | 537.6 | 420.0 |", "| ss_85_1v08 | 537.7 | 420.0 |")
    assert study.check(path, tmp_path / "again" / "corners.md", **runs) == [
        f"{path}: table Corner | lvt (ps) | nvt (ps) under 'FWHM at vctrl = 0 V', row 'ss_85_1v08', lvt (ps): "
        f"committed '537.7', built '537.6'"]


def test_check_finds_a_missing_row(runs, tmp_path):
    path = committed(runs, tmp_path, "| ff_m40_1v32 | 1.689 | 1.938 |\n", "")
    assert study.check(path, tmp_path / "again" / "corners.md", **runs) == [
        f"{path}: table Corner | lvt | nvt under 'Tuning ratio', row 'ff_m40_1v32' is only in the built table"]


def test_check_refuses_to_write_over_the_committed_file(runs, tmp_path):
    path = committed(runs, tmp_path)
    with pytest.raises(SimulationError, match="other than the committed one"):
        study.check(path, path, **runs)


def arguments(runs, *words):
    return ["shunt-study", "--lvt", str(runs["lvt_run"]), "--nvt", str(runs["nvt_run"]),
            "--lvt-config", str(runs["lvt_config"]), "--nvt-config", str(runs["nvt_config"]), *words]


def test_command_writes_and_checks(runs, tmp_path, capsys):
    out = tmp_path / "doc" / "corners.md"
    assert main(arguments(runs, "--out", str(out))) == 0
    assert capsys.readouterr().out == f"{out}\n"
    assert main(arguments(runs, "--out", str(tmp_path / "again.md"), "--check", str(out))) == 0

    out.write_text(out.read_text().replace("| nvt | 346.3 | 0.0309 |", "| nvt | 346.3 | 0.0311 |"))
    assert main(arguments(runs, "--out", str(tmp_path / "again.md"), "--check", str(out))) == 1
    assert "row 'nvt', Idle current at tt_27_1v20 (uA): committed '0.0311', built '0.0309'" in capsys.readouterr().err
