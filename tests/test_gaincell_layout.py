import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "gaincell"
SIZED = CASES / "cell.json"


def magic(script, out_dir, **settings):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH; the layout checks need it")
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    out_dir.mkdir(parents=True, exist_ok=True)
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(ROOT / script)],
                          cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300,
                          env={**os.environ, **{key: str(value) for key, value in settings.items()}})


def tile_errors(out_dir, columns, rows, shift):
    result = magic("tests/cases/gaincell/tile.tcl", out_dir, SIZING=SIZED, COLUMNS=columns, ROWS=rows, SHIFT=shift)
    assert result.returncode == 0, result.stderr[-2000:]
    found = re.search(r"^tile: errors (\d+)$", result.stdout, re.M)
    assert found, f"no error count from the tile\n{result.stdout[-2000:]}"
    return int(found.group(1))


def test_lone_cell_writes_gds_and_its_box(tmp_path):
    gds = tmp_path / "gaincell.gds"
    result = magic("layout/gaincell.tcl", tmp_path, SIZING=SIZED, GDS=gds)
    assert result.returncode == 0, result.stderr[-2000:]
    assert gds.stat().st_size > 0
    found = re.search(r"gaincell: pitch ([\d.]+) x ([\d.]+) um, drawn ([\d.]+) x ([\d.]+) um", result.stdout)
    assert found, result.stdout[-2000:]
    pitch_x, pitch_y, drawn_x, drawn_y = map(float, found.groups())
    assert drawn_x == pitch_x
    # the well runs 0.085 um past the vdd rail to enclose its tap
    assert drawn_y == pytest.approx(pitch_y + 0.085)


def test_mirrored_rows_tile_without_drc_errors(tmp_path):
    assert tile_errors(tmp_path, 2, 3, 0) == 0


def test_cells_pulled_together_fail_drc(tmp_path):
    assert tile_errors(tmp_path, 2, 1, -0.2) > 0


def test_layout_refuses_a_pulse_generator_sizing(tmp_path):
    gds = tmp_path / "gaincell.gds"
    result = magic("layout/gaincell.tcl", tmp_path, SIZING=ROOT / "data" / "pulsegen-hand.json", GDS=gds)
    assert result.returncode != 0
    assert "not a gain-cell sizing" in result.stderr
    assert not gds.exists()


def test_layout_fails_on_a_missing_sizing(tmp_path):
    gds = tmp_path / "gaincell.gds"
    result = magic("layout/gaincell.tcl", tmp_path, SIZING=tmp_path / "missing.json", GDS=gds)
    assert result.returncode != 0
    assert not gds.exists()
