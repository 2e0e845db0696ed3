import subprocess
import os
from pathlib import Path

import pytest

from asaru_pulse import SizingError, sizing

from asaru_pulse.pulsegen import render

CASES = Path(__file__).parent / "cases"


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
