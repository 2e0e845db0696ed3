import subprocess
import os
from pathlib import Path

import pytest

from asaru_pulse import SizingError, sizing

from asaru_pulse.pulsegen import render

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
WIRED_SIZING = sizing.load(CASES / "validation/three_one_small_driver.json")


@pytest.mark.parametrize("case, message", [
    ("narrow_width.json", "below the 0.42 um floor"),
    ("narrow_finger.json", "below the 0.42 um floor"),
    ("short_length.json", "below the 0.35 um floor"),
    ("missing_shunt.json", "delay.shunt: missing device"),
    ("even_stages.json", "odd count"),
    ("garbled.json", "not valid JSON"),
    ("absent.json", "No such file"),
])
def test_bad_sizing_fails(case, message, tmp_path):
    with pytest.raises(SizingError, match=message):
        render.render(CASES / case, tmp_path)
    assert not (tmp_path / "pulsegen.spice").exists()


def test_floor_values_render(tmp_path):
    assert render.render(CASES / "at_floor.json", tmp_path).exists()


def test_command_reports_bad_sizing():
    result = subprocess.run(["python3", "-m", "asaru_pulse", "render", str(CASES / "short_length.json"), "--out",
                             "build/test-render"], capture_output=True, text=True, env={**os.environ, "PYTHONPATH": "."})
    assert result.returncode == 1
    assert "below the 0.35 um floor" in result.stderr


def test_netlist_matches_sizing():
    text = render.netlist(sizing.load(CASES / "valid.json"))
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 3 * 4 + 4 + 3 * 2 + 1
    driver = next(device for device in devices if device[0] == "Xmdrv")
    assert driver[1:6] == ["vdd", "g", "out", "vss", "sky130_fd_pr__nfet_01v8_lvt"]
    assert "w=40" in driver and "nf=8" in driver


def test_diffusion_of_two_fingers():
    # w = 4 in two fingers: one inner drain 2 x 0.29 um and two end sources
    geometry = sizing.diffusion({"w": 4.0, "l": 0.35, "nf": 2})
    assert geometry["ad"] == pytest.approx(0.58)
    assert geometry["as"] == pytest.approx(1.16)
    assert geometry["pd"] == pytest.approx(4.58)
    assert geometry["ps"] == pytest.approx(9.16)


def test_netlist_reads_in_ngspice(tmp_path):
    netlist = render.render(CASES / "valid.json", tmp_path)
    pdk = os.environ["PDK_ROOT"]
    deck = tmp_path / "read.sp"
    deck.write_text(
        "read check\n"
        f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
        f".include {netlist}\n"
        "xdut in vctrl out vdd 0 pulsegen\n"
        "rload out 0 50\nvsupply vdd 0 1.2\nvcontrol vctrl 0 0\nvin in 0 0\n"
        ".control\nop\nlet supply_ua = -i(vsupply) * 1e6\necho \"supply_ua = $&supply_ua\"\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:]
    assert "supply_ua = " in result.stdout
    assert "error" not in result.stdout.lower()


def test_wired_netlist_adds_the_estimate_inside_the_cell(tmp_path):
    from asaru_pulse.pulsegen import wiring
    coefficients = wiring.load(ROOT / "data/wiring.json")
    path = render.render_wired(WIRED_SIZING, tmp_path, coefficients)
    lines = path.read_text().splitlines()
    ends = next(index for index, line in enumerate(lines) if line.startswith(".ends"))
    added = [line for line in lines if line.startswith("cwire_")]
    estimate = wiring.estimate(coefficients, WIRED_SIZING)
    assert all(lines.index(line) < ends for line in added)
    routed = {node for node, ohms in wiring.resistances(coefficients["resistance"], WIRED_SIZING)["routes"].items()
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
    lines = render.render_wired(WIRED_SIZING, tmp_path, coefficients).read_text().splitlines()
    series = wiring.resistances(coefficients["resistance"], WIRED_SIZING)
    driver = next(line.split() for line in lines if line.startswith("Xmdrv "))
    assert driver[1:4] == ["vdd_mdrv_d", "g_mdrv_g", "out_mdrv_s"]
    gate = next(line.split() for line in lines if line.startswith("rg_mdrv "))
    assert gate[1:3] == ["g_far", "g_mdrv_g"] and float(gate[3]) == pytest.approx(series["devices"]["mdrv"]["g"],
                                                                                  rel=1e-5)
    route = next(line.split() for line in lines if line.startswith("rroute_g "))
    assert route[1:3] == ["g", "g_far"] and float(route[3]) == pytest.approx(wiring.routes(WIRED_SIZING)["g"], rel=1e-5)
    source = next(line.split() for line in lines if line.startswith("rs_mdrv "))
    assert source[1:3] == ["out", "out_mdrv_s"]


def test_wired_netlist_leaves_out_a_route_of_no_resistance(tmp_path):
    from asaru_pulse.pulsegen import wiring
    coefficients = wiring.load(ROOT / "data/wiring.json")
    coefficients["resistance"] = {**coefficients["resistance"], "route_ohm_per_um": 0.0}
    text = render.render_wired(WIRED_SIZING, tmp_path, coefficients).read_text()
    assert "rroute_" not in text and "_far" not in text
