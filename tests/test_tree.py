import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def test_package_outside_the_tree_is_refused(tmp_path):
    # -P keeps the working folder off sys.path, as for an installed console script
    shutil.copytree(ROOT / "asaru_pulse", tmp_path / "asaru_pulse")
    result = subprocess.run(["python3", "-P", "-m", "asaru_pulse", "render", "tests/cases/valid.json", "--out",
                             str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "PYTHONPATH": str(tmp_path)})
    assert result.returncode != 0
    assert "not under the project root" in result.stderr
    assert not (tmp_path / "out").exists()


def test_package_inside_the_tree_runs(tmp_path):
    result = subprocess.run(["python3", "-m", "asaru_pulse", "render", "tests/cases/valid.json", "--out",
                             str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "PYTHONPATH": "."})
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "out" / "pulsegen.spice").exists()
