import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from asaru_pulse.spice import corners, run_deck

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/write_lvt"
SIZING = ROOT / "tests/cases/retention/sizing.json"


def render(tree, out):
    result = subprocess.run([sys.executable, "-m", "asaru_pulse", "array", str(SIZING), "--out", str(out)], cwd=tree,
                            env={**os.environ, "PYTHONPATH": "."},
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return out / "edram8x8.spice"


def test_patched_array_simulates(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "asaru_pulse", copy / "asaru_pulse", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "layout", copy / "layout")
    applied = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults/write_lvt.patch")], cwd=copy,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    netlist = render(copy, tmp_path / "netlist")
    writes = [line.split() for line in netlist.read_text().splitlines() if line.startswith("Xmwrite")]
    assert len(writes) == 1
    assert writes[0][5] == "sky130_fd_pr__pfet_01v8_lvt"
    assert "w=0.42" in writes[0] and "l=0.35" in writes[0]

    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copy(CASES / "rest.sp", folder / "rest.sp")
    figures = run_deck(CASES / "hold.sp", netlist, corners(ROOT / "signoff/edram.limits.toml")["tt_27_1v20"], folder,
                       ["zero_written", "zero_held"])

    # the lvt device leaks about a nanoampere, so the zero rises within the hold
    assert figures["zero_written"] < 0.2
    assert figures["zero_held"] > figures["zero_written"] + 0.1


def test_unpatched_array_keeps_its_hvt_write_device(tmp_path):
    netlist = render(ROOT, tmp_path / "netlist")
    models = {line.split()[5] for line in netlist.read_text().splitlines() if line.startswith("Xmwrite")}
    assert models == {"sky130_fd_pr__pfet_01v8_hvt"}
