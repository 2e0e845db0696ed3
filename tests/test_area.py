import copy
import json
import os
import shutil
import subprocess
from functools import reduce
from pathlib import Path

import pytest

from asaru_pulse import SizingError, sizing

from asaru_pulse.pulsegen import area

ROOT = Path(__file__).resolve().parent.parent
HAND_PATH = ROOT / "data" / "pulsegen-hand.json"
SIZINGS = [HAND_PATH, *sorted((Path(__file__).parent / "cases" / "area").glob("*.json"))]
HAND = json.loads(HAND_PATH.read_text())
DEVICES = [("delay", "n"), ("delay", "p"), ("delay", "shunt"), ("delay", "cap"), ("nand", "n"), ("nand", "p"),
           *(("buffer", index, role) for index in range(len(HAND["buffer"])) for role in ("n", "p")), ("driver",)]

BBOX = """gds read $env(GDS)
load pulsegen
select top cell
puts "bbox [lmap value [box values] {magic::i2u $value}]"
quit -noprompt
"""


def magic(script, folder, **variables):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on the PATH")
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)], cwd=folder,
                            capture_output=True, text=True, env={**os.environ, **variables}, timeout=300)
    assert result.returncode == 0, result.stderr[-2000:]
    return result.stdout


def drawn_box(sizing_path, folder):
    gds = folder / "pulsegen.gds"
    magic(ROOT / "layout/pulsegen.tcl", folder, SIZING=str(sizing_path), GDS=str(gds))
    assert gds.exists(), "the generator wrote no GDS"

    # read the written GDS back rather than trust the generator's own report
    script = folder / "bbox.tcl"
    script.write_text(BBOX)
    line = next(line for line in magic(script, folder, GDS=str(gds)).splitlines() if line.startswith("bbox "))
    x1, y1, x2, y2 = map(float, line.split()[1:])
    return x2 - x1, y2 - y1


def device(sizing_dict, path):
    return reduce(lambda node, key: node[key], path, sizing_dict)


def widened(path):
    wider = copy.deepcopy(HAND)
    device(wider, path)["w"] *= 2
    return wider


@pytest.mark.parametrize("path", SIZINGS, ids=lambda path: path.stem)
def test_estimate_holds_to_the_drawn_box(path, tmp_path):
    width, height = drawn_box(path, tmp_path)
    estimate = area.bounding_box(sizing.load(path))
    assert estimate["width_um"] == pytest.approx(width, rel=0.1)
    assert estimate["height_um"] == pytest.approx(height, rel=0.1)
    assert estimate["area_um2"] == pytest.approx(width * height, rel=0.1)


@pytest.mark.parametrize("path", [("driver",), ("buffer", 2, "p"), ("delay", "cap")],
                         ids=lambda path: ".".join(map(str, path)))
def test_wider_device_gives_larger_estimate(path):
    assert area.bounding_box(widened(path))["area_um2"] > area.bounding_box(HAND)["area_um2"]


# a wider NAND nMOS reaches down past the last capacitor's implant, and the NAND then needs no clearance from it
@pytest.mark.parametrize("path", [path for path in DEVICES if path != ("nand", "n")],
                         ids=lambda path: ".".join(map(str, path)))
def test_no_widening_shrinks_the_estimate(path):
    assert area.bounding_box(widened(path))["area_um2"] >= area.bounding_box(HAND)["area_um2"]


def test_the_nand_clears_the_capacitor_only_while_their_implants_overlap_by_less_than_the_spacing():
    # the hand sizing's NAND nMOS finger of 1.26 um against a 0.84 um shunt finger and the 0.8 um drop of the
    # capacitor: an implant overlap of 1.26 - 0.84 - 0.8 + 0.25 = -0.13 um, so the NAND keeps 0.38 um from it
    assert area.cap_clearance(HAND) == pytest.approx(0.32)
    finger = max(area.finger(HAND["delay"]["n"]), area.finger(HAND["delay"]["shunt"])) + area.CAP_DROP
    for width, clearance in ((finger + 0.129, 0.32), (finger + 0.131, 0.0)):
        wider = copy.deepcopy(HAND)
        wider["nand"]["n"].update(w=round(width, 4), nf=1)
        assert area.cap_clearance(wider) == pytest.approx(clearance), width
    assert area.width(widened(("nand", "n"))) == pytest.approx(area.width(HAND) - 0.32)


@pytest.mark.parametrize("change, message", [
    (lambda bad: bad["delay"].pop("shunt"), "delay.shunt: missing device"),
    (lambda bad: bad["buffer"][1]["n"].update(w="wide"), "expected a finite number"),
    (lambda bad: bad["driver"].pop("nf"), "driver: missing nf"),
])
def test_bad_sizing_fails(change, message):
    bad = copy.deepcopy(HAND)
    change(bad)
    with pytest.raises(SizingError, match=message):
        area.bounding_box(bad)
