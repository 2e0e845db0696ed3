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
CASES = Path(__file__).parent / "cases" / "area"
SIZINGS = [HAND_PATH, *sorted(CASES.glob("*.json"))]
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


def thick(sizing_dict, **shunt):
    changed = copy.deepcopy(sizing_dict)
    changed["delay"]["shunt"].update({"l": 0.5, "device": "nvt", **shunt})
    return changed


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


# the same sizing with an lvt shunt of the same size: the difference is all the marker spacing of the 3.3 V shunt,
# in width from the inverter's diffusion, in height from the n-well where the shunt and capacitor set the n row
@pytest.mark.parametrize("name", ["nvt_shunt", "nvt_wide_shunt", "nvt_floor"])
def test_estimate_gives_what_a_thick_shunt_adds_to_the_drawn_box(name, tmp_path):
    path = CASES / f"{name}.json"
    thin = json.loads(path.read_text())
    del thin["delay"]["shunt"]["device"]
    thin_path = tmp_path / "thin.json"
    thin_path.write_text(json.dumps(thin))
    for folder in ("thick", "thin"):
        (tmp_path / folder).mkdir()
    width, height = drawn_box(path, tmp_path / "thick")
    thin_width, thin_height = drawn_box(thin_path, tmp_path / "thin")

    estimate = area.bounding_box(sizing.load(path))
    thin_estimate = area.bounding_box(thin)
    assert estimate["width_um"] - thin_estimate["width_um"] == pytest.approx(width - thin_width, abs=1e-6)
    assert estimate["height_um"] - thin_estimate["height_um"] == pytest.approx(height - thin_height, abs=1e-6)
    assert width > thin_width


def test_thick_shunt_keeps_its_marker_clear_of_the_inverter_and_the_well():
    assert area.shunt_gap(thick(HAND)["delay"]) == pytest.approx(0.655)
    assert area.shunt_drop(thick(HAND)["delay"]) == pytest.approx(0.185)

    # a marker under 0.84 um across grows to it, on both sides of a narrow shunt
    assert area.shunt_drop(thick(HAND, w=0.42)["delay"]) == pytest.approx(0.21)
    assert area.shunt_drop(thick(HAND, w=0.5)["delay"]) == pytest.approx(0.185)


def test_named_lvt_shunt_gives_the_same_estimate():
    named = copy.deepcopy(HAND)
    named["delay"]["shunt"]["device"] = "lvt"
    assert area.bounding_box(named) == area.bounding_box(HAND)
    assert area.shunt_gap(HAND["delay"]) == area.GAP
    assert area.shunt_drop(HAND["delay"]) == 0.0


@pytest.mark.parametrize("width", [0.42, 0.84, 2.5, 5.0])
def test_thick_shunt_never_gives_a_smaller_estimate(width):
    thin = copy.deepcopy(HAND)
    thin["delay"]["shunt"].update(w=width, l=0.5)
    assert area.bounding_box(thick(HAND, w=width))["area_um2"] >= area.bounding_box(thin)["area_um2"]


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
    (lambda bad: bad["delay"]["shunt"].update(device="nvt"), "below the 0.5 um floor of the nvt shunt"),
    (lambda bad: bad["delay"]["shunt"].update(device="hvt"), "delay.shunt.device: expected one of"),
])
def test_bad_sizing_fails(change, message):
    bad = copy.deepcopy(HAND)
    change(bad)
    with pytest.raises(SizingError, match=message):
        area.bounding_box(bad)
