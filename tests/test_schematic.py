import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from asaru_pulse.pulsegen import render

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "schematic"
HAND = ROOT / "data" / "pulsegen-hand.json"
SIZES = ("w", "l", "nf", "ad", "as", "pd", "ps")


def _tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH; the schematic check needs it")
    return path


def _tech():
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech"


def schematic_netlist(schematic, out_dir, cell="pulsegen"):
    xschem = _tool("xschem")
    Path.home().joinpath(".xschem").mkdir(exist_ok=True)
    out_dir.mkdir(parents=True, exist_ok=True)
    name = f"{cell}_schematic.spice"

    # keep undo in memory: with the default undo on disk, runs started together can fail
    result = subprocess.run(
        [xschem, "-n", "-s", "-q", "-x", "-r", "--rcfile", str(_tech() / "xschem" / "xschemrc"),
         "--tcl", "set undo_type memory; set top_is_subckt 1",
         "-o", str(out_dir), "--netlist_filename", name, str(schematic)],
        capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=120)
    netlist = out_dir / name
    assert result.returncode == 0, result.stderr[-2000:]
    assert netlist.exists(), f"xschem wrote no netlist\n{result.stderr[-2000:]}"
    return netlist


def lvs(first, second, out_dir, cell="pulsegen"):
    netgen = _tool("netgen")
    report = out_dir / "lvs.out"
    report.unlink(missing_ok=True)
    result = subprocess.run(
        [netgen, "-batch", "lvs", f"{first} {cell}", f"{second} {cell}",
         str(_tech() / "netgen" / "sky130A_setup.tcl"), str(report)],
        capture_output=True, text=True, stdin=subprocess.DEVNULL, cwd=out_dir, timeout=120)
    assert report.exists(), f"netgen wrote no report (exit {result.returncode})\n{result.stdout[-2000:]}"
    lines = report.read_text().splitlines()
    finals = [index for index, line in enumerate(lines) if line.startswith("Final result:")]
    assert finals, f"no final result in {report}"

    # property errors follow the final result line, so read the whole tail of the report
    tail = [line.strip() for line in lines[finals[-1]:]]
    tail[0] = tail[0].removeprefix("Final result:").strip()
    return " ".join(line for line in tail if line and line != ".")


def instances(netlist):
    text = Path(netlist).read_text().replace("\n+", " ")
    rows = {}
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        values = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        rows[words[0]] = {"nets": words[1:5], "model": words[5], **{key: float(values[key]) for key in SIZES}}
    return rows


def check(spice_sizing, schematic_sizing, out_dir):
    spice = render.render(spice_sizing, out_dir / "spice")
    schematic = render.render(schematic_sizing, out_dir / "schematic").with_name("pulsegen.sch")
    assert schematic.exists()
    netlist = schematic_netlist(schematic, out_dir / "xschem")
    return lvs(spice, netlist, out_dir), instances(spice), instances(netlist)


@pytest.mark.parametrize("sizing", [HAND, CASES / "five_stages.json", ROOT / "tests/cases/area/nvt_shunt.json"],
                         ids=["hand", "five_stages", "nvt_shunt"])
def test_schematic_matches_netlist(sizing, tmp_path):
    verdict, spice, schematic = check(sizing, sizing, tmp_path)
    assert verdict == "Circuits match uniquely.", verdict

    # netgen drops nf and the diffusion terms in the kit setup, so hold every instance here too
    assert spice
    assert schematic == spice


@pytest.mark.parametrize("case", ["wide_driver.json", "five_stages.json"])
def test_changed_schematic_fails_lvs(case, tmp_path):
    verdict, _, _ = check(HAND, CASES / case, tmp_path)
    assert verdict != "Circuits match uniquely.", verdict


def test_a_native_shunt_schematic_fails_against_the_lvt_netlist(tmp_path):
    native = ROOT / "tests/cases/area/nvt_shunt.json"
    lvt = tmp_path / "lvt.json"
    document = json.loads(native.read_text())
    del document["delay"]["shunt"]["device"]
    lvt.write_text(json.dumps(document))
    verdict, _, _ = check(lvt, native, tmp_path / "check")
    assert verdict != "Circuits match uniquely.", verdict


def test_changed_fingers_fail_instance_check(tmp_path):
    verdict, spice, schematic = check(HAND, CASES / "driver_fingers.json", tmp_path)
    assert verdict == "Circuits match uniquely.", verdict
    assert schematic["Xmdrv"]["nf"] == 10 and spice["Xmdrv"]["nf"] == 8
    assert schematic != spice


def test_render_writes_schematic(tmp_path):
    spice = render.render(HAND, tmp_path)
    assert spice == tmp_path / "pulsegen.spice"
    text = (tmp_path / "pulsegen.sch").read_text()
    assert text.count("{sky130_fd_pr/nfet_01v8_lvt.sym}") == 15
    assert text.count("{sky130_fd_pr/pfet_01v8_lvt.sym}") == 8
    ports = sorted((line.split()[1], line.split("lab=")[1].rstrip("}")) for line in text.splitlines()
                   if line.startswith("C {devices/") and "pin.sym}" in line and "lab_pin" not in line)
    assert ports == [("{devices/iopin.sym}", "vdd"), ("{devices/iopin.sym}", "vss"), ("{devices/ipin.sym}", "in"),
                     ("{devices/ipin.sym}", "vctrl"), ("{devices/opin.sym}", "out")]
