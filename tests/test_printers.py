from pathlib import Path

import pytest

from asaru_pulse.__main__ import main
from asaru_pulse.array import sense
from asaru_pulse.pulsegen import ook

ROOT = Path(__file__).resolve().parent.parent


def step_result(source=True, difference=-0.2152, fine_pulses=1):
    rows = [
        {"setting": "vctrl0", "bit": 0, "sent": 0, "coarse_pulses": 0, "fine_pulses": 0, "coarse_peak_mv": 0.012,
         "fine_peak_mv": 0.0104, "difference_pct": None},
        {"setting": "vctrl0", "bit": 1, "sent": 1, "coarse_pulses": 1, "fine_pulses": fine_pulses,
         "coarse_peak_mv": 171.571, "fine_peak_mv": 171.942, "difference_pct": difference},
        {"setting": "vctrl1", "bit": 2, "sent": 1, "coarse_pulses": 1, "fine_pulses": 1, "coarse_peak_mv": 181.4,
         "fine_peak_mv": 181.25, "difference_pct": 0.0828},
    ]
    return {"rows": rows, "worst": rows[1], "errors": {"coarse": 0, "fine": int(fine_pulses != 1)},
            "points": {("coarse", "vctrl0"): 2411, ("fine", "vctrl0"): 190233, ("coarse", "vctrl1"): 2476,
                       ("fine", "vctrl1"): 190877},
            "coarse_step": "100p", "fine_step": "5p", "method": "gear", "source": source,
            "holds": ook.holds(rows, rows[1])}


STEP_LINES = [
    "setting  bit sent  pulses  fine   peak mV   fine mV  diff %",
    "vctrl0     0    0       0     0      0.01      0.01        ",
    "vctrl0     1    1       1     1    171.57    171.94   -0.22",
    "vctrl1     2    1       1     1    181.40    181.25    0.08",
]


def test_step_table_with_the_pwl_source():
    assert ook.step_table(step_result()).splitlines() == STEP_LINES + [
        "bit errors: 0 with a 100p maximum step, 0 with 5p and gear integration, in driven by a pwl source of the "
        "modulator's edges",
        "largest peak difference: -0.22 % at vctrl0 bit 1",
        "time points: vctrl0 2411 and 190233, vctrl1 2476 and 190877",
    ]


def test_step_table_with_the_modulator():
    lines = ook.step_table(step_result(source=False)).splitlines()
    assert lines[4] == "bit errors: 0 with a 100p maximum step, 0 with 5p and gear integration"


@pytest.fixture
def project(monkeypatch):
    monkeypatch.chdir(ROOT)


def test_ook_step_prints_the_table_and_holds(project, monkeypatch, capsys):
    monkeypatch.setattr(ook, "step_check", lambda *arguments: step_result())
    assert main(["ook-step", "build/extracted/pulsegen.spice"]) == 0
    printed = capsys.readouterr()
    assert printed.out.splitlines()[:4] == STEP_LINES
    assert printed.err == ""


@pytest.mark.parametrize("difference, fine_pulses", [(-5.01, 1), (-0.2152, 2)])
def test_ook_step_fails_past_the_limit_or_on_a_count(project, monkeypatch, capsys, difference, fine_pulses):
    monkeypatch.setattr(ook, "step_check", lambda *arguments: step_result(difference=difference,
                                                                            fine_pulses=fine_pulses))
    assert main(["ook-step", "build/extracted/pulsegen.spice"]) == 1
    assert capsys.readouterr().err == ("asaru_pulse: the coarse step changes a bit's count or a peak by more than "
                                       "5 %\n")


TRIPS = {"tt_27_1v20": (0.74897, 1.2), "ss_m40_1v32": (0.73150, 1.32), "ff_85_1v08": (0.76006, 1.08)}

TRIP_LINES = [
    "corner           vdd V   trip V   share  margin",
    "tt_27_1v20        1.20   0.7490  0.6241  0.0741",
    "ss_m40_1v32       1.32   0.7315  0.5542  0.0042",
    "ff_85_1v08        1.08   0.7601  0.7038 -0.0038  outside",
]


def test_trip_table_in_the_order_given():
    rows, least = sense.band(TRIPS)
    assert sense.trip_table(rows).splitlines() == TRIP_LINES
    assert least["corner"] == "ff_85_1v08"
    assert least["margin"] == pytest.approx(0.70 - 0.76006 / 1.08)


def test_sense_trip_prints_the_table_and_the_least_margin(project, monkeypatch, capsys):
    monkeypatch.setattr(sense, "trips", lambda *arguments: TRIPS)
    assert main(["sense-trip"]) == 1
    printed = capsys.readouterr()
    assert printed.out.splitlines() == TRIP_LINES + ["least margin -0.0038 of vdd at ff_85_1v08"]
    assert printed.err == "asaru_pulse: the sense trip lies outside the band at ff_85_1v08\n"


def test_sense_trip_inside_the_band_passes(project, monkeypatch, capsys):
    inside = {name: trip for name, trip in TRIPS.items() if name != "ff_85_1v08"}
    monkeypatch.setattr(sense, "trips", lambda *arguments: inside)
    assert main(["sense-trip"]) == 0
    printed = capsys.readouterr()
    assert printed.out.splitlines() == TRIP_LINES[:3] + ["least margin 0.0042 of vdd at ss_m40_1v32"]
    assert printed.err == ""
