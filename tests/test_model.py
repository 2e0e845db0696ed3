import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from asaru_pulse import sizing

from asaru_pulse.pulsegen import devices, model, render, wiring
from asaru_pulse.spice import corners, run_deck

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/pulsegen.limits.toml"


@pytest.fixture(scope="module")
def typical():
    return devices.load({"tt_27_1v20": corners(LIMITS)["tt_27_1v20"]}, ROOT / "data/characterisation")


@pytest.fixture(scope="module")
def hand():
    return sizing.load(ROOT / "data/pulsegen-hand.json")


def table_value(quantity, device, width, length):
    for line in (ROOT / "data/characterisation/switching_resistance.csv").read_text().splitlines():
        cells = line.split(",")
        if cells[0] == "tt_27_1v20" and cells[1] == device and cells[5] == quantity \
                and float(cells[2]) == width and float(cells[3]) == length:
            return float(cells[9])
    raise AssertionError(f"no {quantity} row for {device}")


def test_mobility_ratio_from_the_table(typical):
    n = table_value("r_switch", sizing.DEVICE_TYPES["n"], 1.0, 0.35)
    p = table_value("r_switch", sizing.DEVICE_TYPES["p"], 1.0, 0.35)
    assert model.mobility_ratio(typical, 0.35) == pytest.approx(p / n)
    assert 1.5 < p / n < 2.5


def test_equation_one_by_hand():
    # mu_n / mu_p = 2 gives a pMOS twice as wide
    assert model.pmos_width(0.6, 2.0, 1.0) == pytest.approx(1.2)
    assert model.pmos_width(0.6, 1.0, 2.0) == pytest.approx(0.3)


def test_equation_two_by_hand():
    # 119 fF from 11.2 fF in three stages, as in the hand sizing
    assert model.taper(119e-15, 11.2e-15, 3) == pytest.approx(2.198, rel=1e-3)


def test_equation_three_by_hand():
    # 0.7 x 3 x 22.6 kohm x 5.8 fF = 275 ps
    assert model.chain_delay(3, 11.3e3, 11.3e3, 1.7e-15, 4.1e-15, 1.0) == pytest.approx(275.3e-12, rel=1e-3)
    # a tapered chain as printed: 0.7 x 1 x 10 kohm x (1 fF + 2^1 x 2 fF)
    assert model.chain_delay(1, 5e3, 5e3, 1e-15, 2e-15, 2.0) == pytest.approx(35e-12)


def test_edge_delays_sum_to_equation_three():
    fall, rise = model.edge_delays(10e3, 20e3, 5e-15)
    assert fall == pytest.approx(35e-12)
    assert rise == pytest.approx(70e-12)
    assert fall + rise == pytest.approx(model.chain_delay(1, 10e3, 20e3, 5e-15, 0.0, 1.0))


@pytest.mark.parametrize("values", [{"ff": 180.0, "ss": 420.0, "tt": 300.0}, {"ss": 420.0, "tt": 300.0, "ff": 180.0}])
def test_least_and_greatest_fwhm_in_either_order(values):
    assert model.least(values) == (180.0, "ff")
    assert model.greatest(values) == (420.0, "ss")


@pytest.mark.parametrize("values", [{"a": 7.8, "b": 7.9}, {"b": 7.9, "a": 7.8}])
def test_worst_energy_in_either_order(values):
    assert model.greatest(values) == (7.9, "b")


def test_follower_balances_the_load(typical, hand):
    out = model.follower_output(typical, hand["driver"], typical.vdd)
    current = hand["driver"]["w"] * typical.driver_current(typical.vdd - out, typical.vdd - out, out)
    assert out / model.LOAD_OHMS == pytest.approx(current, rel=1e-6)


def test_follower_source_resistance_against_a_longer_load(typical, hand, monkeypatch):
    # 10 ohm at the source into 50 ohm is the plain follower into 60 ohm, divided down to the load
    out = model.follower_output(typical, hand["driver"], typical.vdd, (10.0, 0.0))
    monkeypatch.setattr(model, "LOAD_OHMS", 60.0)
    fresh = devices.load({"tt_27_1v20": corners(LIMITS)["tt_27_1v20"]}, ROOT / "data/characterisation")
    source = model.follower_output(fresh, hand["driver"], fresh.vdd)
    assert out == pytest.approx(source * 50.0 / 60.0, rel=1e-4)


def test_follower_drain_resistance_lowers_the_peak(typical, hand):
    plain = model.follower_output(typical, hand["driver"], typical.vdd)
    assert model.follower_output(typical, hand["driver"], typical.vdd, (0.0, 20.0)) < plain


def test_wiring_resistance_slows_an_edge_by_its_share(typical, hand):
    from asaru_pulse.pulsegen import wiring
    series = {"rail_ohm_um": {"n": 150.0, "p": 400.0}, "node_ohm_um": {"n": 250.0, "p": 600.0},
              "driver_ohm_um": {"drain": 180.0, "source": 160.0}, "gate_ohm_per_square": 40.0,
              "route_ohm_per_um": 0.0}
    stage = hand["buffer"][0]
    ohms = model._wire_ohms({**series, "routes": {}}, stage, "fall", "b1", [hand["buffer"][1]], 0.5)
    gates = [model._gate_ohms(series, hand["buffer"][1][role]) for role in "np"]
    assert ohms == pytest.approx(400.0 / stage["n"]["w"] + 0.5 / sum(1 / value for value in gates))
    nand = model._wire_ohms({**series, "routes": {"nd": 7.0}}, hand["nand"], "fall", "nd", [stage], 0.0, 2)
    assert nand == pytest.approx(2 * 400.0 / hand["nand"]["n"]["w"] + 7.0)
    plain = model.pulse(hand, typical, 0.0)
    wired = model.pulse(hand, typical, 0.0, {"series": {**series, "routes": {}}})
    assert wired["nodes"][0]["t50"] > plain["nodes"][0]["t50"]
    assert wired["peak"] < plain["peak"]


def test_wider_capacitor_setting_widens_the_pulse(typical, hand):
    assert model.pulse(hand, typical, 1.2)["fwhm"] > 1.5 * model.pulse(hand, typical, 0.0)["fwhm"]


def test_prediction_against_ngspice_on_the_schematic(typical, hand, tmp_path):
    netlist = render.render(ROOT / "data/pulsegen-hand.json", tmp_path / "netlist")
    simulated = run_deck(ROOT / "benches/pulse.sp", netlist, corners(LIMITS)["tt_27_1v20"], tmp_path / "run",
                         ["fwhm0_ps", "fwhm1_ps", "peak_mv"])
    predicted = model.figures(hand, typical)
    print({key: (predicted[f"pulse.{key}"], simulated[key]) for key in simulated})
    for key in ("fwhm0_ps", "fwhm1_ps"):
        assert predicted[f"pulse.{key}"] == pytest.approx(simulated[key], rel=0.25)
    assert predicted["pulse.peak_mv"] == pytest.approx(simulated["peak_mv"], rel=0.25)


def test_idle_current_by_hand(typical, hand):
    # in low: d1 and d3 high (nMOS off), d2 low (pMOS off), nd high, b1 low, b2 high, g low, driver off
    delay = hand["delay"]
    expected = (2 * typical.off_current("n", delay["n"], 1.2) + typical.off_current("p", delay["p"], 1.2)
                + typical.off_current("n", hand["nand"]["n"], 1.2)
                + typical.off_current("p", hand["buffer"][0]["p"], 1.2)
                + typical.off_current("n", hand["buffer"][1]["n"], 1.2)
                + typical.off_current("p", hand["buffer"][2]["p"], 1.2)
                + typical.off_current("n", hand["driver"], 1.2))
    assert model.rest_leakage(hand, typical, 0) == pytest.approx(expected)


def test_delay_coefficient_fault_halves_the_step_term(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "asaru_pulse", copy / "asaru_pulse", ignore=shutil.ignore_patterns("__pycache__"))
    for folder in ("data", "signoff"):
        shutil.copytree(ROOT / folder, copy / folder)
    applied = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults/delay_coefficient.patch")], cwd=copy,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    def predicted(folder):
        script = ("from asaru_pulse import sizing, spice\nfrom asaru_pulse.pulsegen import devices, model\n"
                  "table = spice.corners('signoff/pulsegen.limits.toml')\n"
                  "corner = devices.load({'tt_27_1v20': table['tt_27_1v20']})\n"
                  "shape = model.trace(sizing.load('data/pulsegen-hand.json'), corner, 0.0)\n"
                  "print(shape['step'], shape['fwhm'])\n")
        environment = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
        result = subprocess.run(["python3", "-c", script], cwd=folder, capture_output=True, text=True, check=True,
                                env=environment)
        return [float(word) for word in result.stdout.split()]

    step, fwhm = predicted(ROOT)
    patched_step, patched_fwhm = predicted(copy)
    assert patched_step == pytest.approx(step / 2, rel=1e-9)
    # the FWHM falls by at least most of the halved step term; runt narrowing in the buffer may add to it
    assert patched_fwhm <= fwhm - 0.8 * step / 2
    assert step > 0.3 * fwhm


@pytest.mark.parametrize("samples, bound", [(40, 1.232), (30, 1.280)])
def test_sigma_bound_of_a_sample_count(samples, bound):
    # chi-square with n - 1 degrees of freedom, its 5 % point: 25.695 for 39 and 17.708 for 29
    assert model.sigma_bound(samples) == pytest.approx(bound, abs=1e-3)
    assert model.sigma_bound(samples + 10) < model.sigma_bound(samples)


def test_sigma_bound_of_one_sample_fails():
    with pytest.raises(ValueError):
        model.sigma_bound(1)


def sampled_spread(corner):
    rows = [line.split(",") for line in (ROOT / "tests/cases/mismatch/samples.csv").read_text().splitlines()
            if line and not line.startswith("#")][1:]
    values = np.array([float(row[2]) for row in rows if row[0] == corner])
    assert len(values) == 30, corner
    return values.std(ddof=1) / values.mean()


@pytest.mark.parametrize("corner", ["ss_m40_1v08", "ss_85_1v08", "ff_m40_1v32", "ff_85_1v32"])
def test_mismatch_term_against_the_sampled_spread(corner):
    # 30 samples of signoff's fwhm_mismatch row on the extracted layout of the sizing they were run on
    case = sizing.load(ROOT / "tests/cases/mismatch/sizing.json")
    one = devices.load({corner: corners(LIMITS)[corner]}, ROOT / "data/characterisation")
    nodes = wiring.estimate(wiring.load(ROOT / "data/wiring.json"), case)
    predicted = model.fwhm_spread(case, one, nodes)
    sampled = sampled_spread(corner)
    print(f"{corner}: sigma over mean {predicted:.4f} from the model, {sampled:.4f} from 30 samples")
    assert sampled <= predicted <= sampled * 1.5
