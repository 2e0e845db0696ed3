import json
import subprocess
import os
from pathlib import Path

import pytest

from asaru_pulse import SizingError, blocks
from asaru_pulse.gaincell import render
from test_schematic import instances, lvs, schematic_netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "gaincell"
SIZED = CASES / "cell.json"
PORTS = ["wwl", "wbl", "rwl", "rbl", "vdd", "vss"]


def check(spice_sizing, schematic_sizing, out_dir):
    spice = render.render(spice_sizing, out_dir / "spice")
    schematic = render.render(schematic_sizing, out_dir / "schematic").with_name("gaincell.sch")
    netlist = schematic_netlist(schematic, out_dir / "xschem", "gaincell")
    return lvs(spice, netlist, out_dir, "gaincell"), instances(spice), instances(netlist)


def test_schematic_matches_netlist(tmp_path):
    verdict, spice, schematic = check(SIZED, SIZED, tmp_path)
    assert verdict == "Circuits match uniquely.", verdict
    assert set(spice) == {"Xmwrite", "Xmread", "Xmcap"}
    assert schematic == spice


def test_changed_schematic_fails_instance_check(tmp_path):
    verdict, spice, schematic = check(SIZED, CASES / "wide_read.json", tmp_path)
    assert schematic["Xmread"]["w"] == 0.63 and spice["Xmread"]["w"] == 0.84
    assert schematic != spice


def test_missing_capacitor_fails_lvs(tmp_path):
    verdict, _, _ = check(SIZED, CASES / "no_capacitor.json", tmp_path)
    assert verdict != "Circuits match uniquely.", verdict


def test_netlist_ports_devices_and_diffusion(tmp_path):
    spice = render.render(SIZED, tmp_path)
    lines = spice.read_text().splitlines()
    assert next(line for line in lines if line.startswith(".subckt")).split()[2:] == PORTS
    rows = instances(spice)
    assert rows["Xmwrite"]["model"] == "sky130_fd_pr__pfet_01v8_hvt"
    assert rows["Xmwrite"]["nets"] == ["wbl", "wwl", "sn", "vdd"]
    assert rows["Xmread"]["nets"] == ["rbl", "sn", "rwl", "vss"]
    assert rows["Xmcap"]["nets"] == ["vss", "sn", "vss", "vss"]
    # one finger, 0.29 um of diffusion either side of the gate
    assert rows["Xmread"]["ad"] == pytest.approx(0.84 * 0.29)
    assert rows["Xmread"]["pd"] == pytest.approx(2 * (0.84 + 0.29))


def test_write_device_below_the_length_floor_is_refused(tmp_path):
    with pytest.raises(SizingError, match="0.35 um floor"):
        render.render(CASES / "short_write.json", tmp_path)
    assert not (tmp_path / "gaincell.spice").exists()


@pytest.mark.parametrize("case, message", [("garbled.json", "not valid JSON"), ("missing.json", "No such file"),
                                           ("unknown_cell.json", "none of the blocks")])
def test_render_refuses_a_bad_sizing(case, message, tmp_path):
    with pytest.raises(SizingError, match=message):
        blocks.render(CASES / case, tmp_path)


def test_render_command_dispatches_on_the_cell_field(tmp_path):
    for sizing, name in ((SIZED, "gaincell"), (ROOT / "data" / "pulsegen-hand.json", "pulsegen")):
        result = subprocess.run(["python3", "-m", "asaru_pulse", "render", str(sizing), "--out", str(tmp_path / name)],
                                cwd=ROOT, capture_output=True, text=True, env={**os.environ, "PYTHONPATH": "."})
        assert result.returncode == 0, result.stderr
        assert result.stdout.strip().endswith(f"{name}.spice")
        assert json.loads(Path(sizing).read_text())["cell"] == name
