import itertools
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from asaru_pulse import SizingError
from asaru_pulse.gaincell import area, cell as cell_module, model, optimise

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "gaincell"
SIZINGS = ["cell", "no_capacitor", "wide_read", "least", "largest", "least_capacitor", "long_write", "half_grid"]
TOLERANCE = 0.01


def run(command, folder, **settings):
    if shutil.which(command[0]) is None:
        pytest.fail(f"{command[0]} is not on the PATH; the drawn box needs it")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                            timeout=300, env={**os.environ, **{key: str(value) for key, value in settings.items()}})
    assert result.returncode == 0, result.stderr[-2000:]
    return result.stdout


def drawn(sizing_path, folder):
    """The pitch that the layout script prints and the box of the GDS that it writes, as signoff reads it."""
    gds = folder / "gaincell.gds"
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    printed = run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(ROOT / "layout" / "gaincell.tcl")],
                  folder, SIZING=sizing_path, GDS=gds)
    found = re.search(r"gaincell: pitch ([\d.]+) x ([\d.]+) um", printed)
    assert found, printed[-2000:]
    assert gds.exists(), "the layout script wrote no GDS"

    line = run(["klayout", "-b", "-rd", f"gds={gds}", "-r", str(CASES / "gds_box.py")], folder)
    found_box = re.search(r"^box (\S+) (\S+) (\S+) (\S+)$", line, re.M)
    assert found_box, line[-2000:]
    x1, y1, x2, y2 = map(float, found_box.groups())
    return tuple(map(float, found.groups())), (x2 - x1, y2 - y1)


@pytest.mark.parametrize("name", SIZINGS)
def test_estimate_holds_to_the_drawn_box(name, tmp_path):
    path = CASES / f"{name}.json"
    (pitch_x, pitch_y), (box_x, box_y) = drawn(path, tmp_path)
    cell = cell_module.load(path)
    plan = area.floor_plan(cell)
    estimate = area.bounding_box(cell)
    print(f"{name}: estimate {estimate['width_um']:.3f} x {estimate['height_um']:.3f} um, "
          f"drawn {box_x:.3f} x {box_y:.3f} um")
    assert plan["width"] == pytest.approx(pitch_x, rel=TOLERANCE)
    assert plan["height"] == pytest.approx(pitch_y, rel=TOLERANCE)
    assert estimate["width_um"] == pytest.approx(box_x, rel=TOLERANCE)
    assert estimate["height_um"] == pytest.approx(box_y, rel=TOLERANCE)
    assert estimate["area_um2"] == pytest.approx(box_x * box_y, rel=TOLERANCE)


def test_least_cell_by_hand():
    plan = area.floor_plan(model.cell(0.42, 0.35, 0.42, 0.35))
    # wbl 0.455 um past rwl at 0.985 um, the write device 0.785 um to its left, 0.93 um long, and the edge
    assert plan["width"] == pytest.approx(1.44 - 0.785 + 0.93 + 0.2)
    # lower row top at 0.7 + 0.42, poly gap 0.44 + 0.21 + 0.13, wwl 0.74 up, rail 0.3 above it, 0.48 rail
    assert plan["height"] == pytest.approx(1.12 + 0.78 + 0.74 + 0.3 + 0.48)
    assert area.height(model.cell(0.42, 0.35, 0.42, 0.35)) == pytest.approx(3.42 + 0.085 + 0.03)


def test_committed_sizing_gives_the_drawn_box():
    box = area.bounding_box(cell_module.load(CASES / "cell.json"))
    assert (box["width_um"], box["height_um"]) == (pytest.approx(3.43), pytest.approx(4.365))


@pytest.mark.parametrize("read_w, cap_side", [(0.84, 0.63), (0.63, 0.84)])
def test_lower_row_follows_the_taller_device_in_either_order(read_w, cap_side):
    plan = area.floor_plan(model.cell(0.42, 0.35, read_w, 0.35, cap_side))
    assert plan["n_top"] == pytest.approx(0.7 + 0.84)


@pytest.mark.parametrize("write_l, cap_side, sets", [(0.5, 0.0, "write"), (0.35, 1.25, "lower")])
def test_width_follows_the_longer_row_in_either_order(write_l, cap_side, sets):
    cell = model.cell(0.42, write_l, 0.42, 0.35, cap_side)
    plan = area.floor_plan(cell)
    lower = area.EDGE + 0.93 + (area.CAP_GAP + cap_side + 0.58 if cap_side else 0.0) + area.EDGE
    upper = plan["write_x"] + write_l + 0.58 + area.EDGE
    assert plan["width"] == pytest.approx(max(lower, upper))
    assert (upper > lower + 1e-9) == (sets == "write")


@pytest.mark.parametrize("change, grows", [
    ({"write_w": 0.63}, "height"), ({"write_l": 0.5}, "width"), ({"read_w": 0.63}, "height"),
    ({"read_l": 0.5}, "width"), ({"cap_side": 0.6}, "both"),
])
def test_every_size_grows_its_extent(change, grows):
    sizes = {"write_w": 0.42, "write_l": 0.35, "read_w": 0.42, "read_l": 0.35, "cap_side": 0.0}
    base = area.bounding_box(model.cell(**sizes))
    grown = area.bounding_box(model.cell(**{**sizes, **change}))
    assert (grown["width_um"] > base["width_um"] + 1e-9) == (grows in ("width", "both"))
    assert (grown["height_um"] > base["height_um"] + 1e-9) == (grows in ("height", "both"))


def test_kit_rounds_a_half_grid_length_up():
    def box(length):
        return area.bounding_box(model.cell(0.42, length, 0.42, length))["area_um2"]

    assert box(0.425) == pytest.approx(box(0.43))
    assert box(0.435) > box(0.43) + 1e-9


@pytest.mark.parametrize("change, message", [
    (lambda cell: cell.pop("read"), "gaincell.read: missing device"),
    (lambda cell: cell.pop("cap"), "gaincell.cap: missing device"),
    (lambda cell: cell["write"].update(w="wide"), "expected a positive number"),
    (lambda cell: cell["read"].update(nf=2), "one finger"),
])
def test_bad_cell_fails(change, message):
    cell = model.cell(0.42, 0.35, 0.84, 0.35, 1.25)
    change(cell)
    with pytest.raises(SizingError, match=message):
        area.bounding_box(cell)


def test_garbled_sizing_fails():
    with pytest.raises(SizingError):
        area.bounding_box(cell_module.load(CASES / "garbled.json"))


def test_poly_spacing_sets_the_row_gap_everywhere_in_the_search():
    for write_w, write_l, read_w, read_l, side in itertools.product(
            optimise.WRITE_WIDTHS, optimise.WRITE_LENGTHS, optimise.READ_WIDTHS, optimise.READ_LENGTHS,
            (0.0, *optimise.SIDES)):
        plan = area.floor_plan(model.cell(write_w, write_l, read_w, read_l, side))
        assert plan["write_y"] - plan["n_top"] == pytest.approx(0.44 + area.POLY_SPACE + area.POLY_BELOW)
