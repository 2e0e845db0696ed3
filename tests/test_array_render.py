import subprocess
from pathlib import Path

from asaru_pulse.array import render
from test_schematic import _tech, _tool

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "tests/cases/retention/sizing.json"


def schematic_netlist(folder, out):
    Path.home().joinpath(".xschem").mkdir(exist_ok=True)
    out.mkdir(parents=True, exist_ok=True)

    # the cell's symbol lies beside the array's schematic, outside the kit's library path
    result = subprocess.run(
        [_tool("xschem"), "-n", "-s", "-q", "-x", "-r", "--rcfile", str(_tech() / "xschem" / "xschemrc"),
         "--tcl", f"set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :{folder}",
         "-o", str(out), "--netlist_filename", "edram8x8_schematic.spice", str(folder / "edram8x8.sch")],
        capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=120)
    netlist = out / "edram8x8_schematic.spice"
    assert result.returncode == 0, result.stderr[-2000:]
    assert netlist.exists(), result.stderr[-2000:]
    assert "IS MISSING" not in netlist.read_text()
    return netlist


def lvs(first, second, out):
    report = out / "lvs.out"
    subprocess.run([_tool("netgen"), "-batch", "lvs", f"{first} edram8x8", f"{second} edram8x8",
                    str(_tech() / "netgen" / "sky130A_setup.tcl"), str(report)],
                   capture_output=True, text=True, stdin=subprocess.DEVNULL, cwd=out, timeout=120)
    lines = report.read_text().splitlines()
    finals = [line for line in lines if line.startswith("Final result:")]
    assert finals, f"no final result in {report}"
    return finals[-1].removeprefix("Final result:").strip()


def test_netlist_holds_every_cell_and_column(tmp_path):
    spice = render.render(SIZING, tmp_path).read_text()
    cells = [line for line in spice.splitlines() if line.startswith("xr")]
    assert len(cells) == 64
    assert "xr7c3 wwl7 wbl3 rwl7 rbl3 vdd vss gaincell" in cells
    periphery = [line.split()[0] for line in spice.splitlines() if line.startswith(("Xmpre", "Xmsp", "Xmsn"))]
    assert len(periphery) == 24
    header = next(line for line in spice.splitlines() if line.startswith(".subckt edram8x8"))
    assert header.split()[2:] == render.ports()
    assert spice.index(".subckt gaincell") < spice.index(".subckt edram8x8")


def test_schematic_matches_netlist(tmp_path):
    spice = render.render(SIZING, tmp_path / "render")
    netlist = schematic_netlist(tmp_path / "render", tmp_path / "xschem")
    assert lvs(spice, netlist, tmp_path) == "Circuits match uniquely."


def test_changed_column_fails_lvs(tmp_path):
    spice = render.render(SIZING, tmp_path / "render")
    netlist = schematic_netlist(tmp_path / "render", tmp_path / "xschem")
    changed = tmp_path / "changed.spice"
    changed.write_text(spice.read_text().replace("Xmsn3 q3 rbl3 vss", "Xmsn3 q3 rbl4 vss"))
    assert lvs(changed, netlist, tmp_path) != "Circuits match uniquely."
