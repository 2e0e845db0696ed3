import json
import re
import subprocess
import os
from pathlib import Path

import pytest

from asaru_pulse import SizingError, optimise, sizing

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt_27_1v20", "ss_85_1v08", "ff_m40_1v32")


def limits(tmp_path, name, area_max=None, extra=""):
    """The specification narrowed to three corners, with its area limit replaced where given."""
    text = (ROOT / "signoff/pulsegen.limits.toml").read_text()
    blocks = text.split("[[")
    kept = [blocks[0]] + [block for block in blocks[1:]
                          if not block.startswith("corner]]") or re.search(r'name = "(%s)"' % "|".join(CORNERS), block)]
    text = "[[".join(kept)
    if area_max is not None:
        text = text.replace('figure = "pulsegen.area_um2"\nmax = 6000', f'figure = "pulsegen.area_um2"\nmax = {area_max}')
    path = tmp_path / f"{name}.limits.toml"
    path.write_text(text + extra)
    return path


def run(path):
    return optimise.size(path, ROOT / "data/characterisation", report=lambda line: None, delay_stages=(3,),
                         buffer_stages=(3,))


@pytest.fixture(scope="module")
def smallest(tmp_path_factory):
    return run(limits(tmp_path_factory.mktemp("limits"), "three"))


def test_default_rows_are_held(smallest):
    assert not smallest["failing"]
    assert min(smallest["margins"].values()) >= -1e-3
    sizing.check(smallest["sizing"])


def test_area_just_inside_is_sized(smallest, tmp_path):
    area = smallest["predicted"]["tt_27_1v20"]["pulsegen.area_um2"]
    result = run(limits(tmp_path, "inside", round(area * 1.02 / 0.9, 1)))
    assert not result["failing"]


def test_area_just_past_is_refused(smallest, tmp_path):
    area = smallest["predicted"]["tt_27_1v20"]["pulsegen.area_um2"]
    result = run(limits(tmp_path, "past", round(area * 0.97 / 0.9, 1)))
    assert "area" in result["failing"]


def test_unknown_figure_fails(tmp_path):
    path = limits(tmp_path, "unknown", extra='\n[[spec]]\nname = "jitter"\nfigure = "pulse.jitter_ps"\nmax = 5\n')
    with pytest.raises(SizingError, match="jitter"):
        optimise.read_rows(path)


def test_sign_off_rows_are_named(tmp_path):
    _, skipped = optimise.read_rows(ROOT / "signoff/pulsegen.limits.toml")
    assert {name for name, _ in skipped} == {"fwhm_prediction", "ook", "fwhm_spread", "band_share"}


def test_pmos_follows_equation_one(smallest):
    delay = smallest["sizing"]["delay"]
    assert 1.5 < delay["p"]["w"] / delay["n"]["w"] < 2.5


def test_infeasible_command_names_the_rows_and_exits_non_zero(smallest, tmp_path):
    area = smallest["predicted"]["tt_27_1v20"]["pulsegen.area_um2"]
    path = limits(tmp_path, "tight", round(area * 0.5, 1))
    result = subprocess.run(["python3", "-m", "asaru_pulse", "size", str(path), "--out", str(tmp_path / "s.json")],
                            cwd=ROOT, capture_output=True, text=True, env={**os.environ, "PYTHONPATH": "."})
    assert result.returncode == 1
    assert "area" in result.stderr
    assert not (tmp_path / "s.json").exists()


def test_output_is_deterministic(smallest, tmp_path):
    first = optimise.write(smallest, tmp_path / "first.json").read_text()
    again = optimise.write(run(limits(tmp_path, "again")), tmp_path / "again.json").read_text()
    assert first == again
    assert json.loads(first)["predicted"]["tt_27_1v20"]["pulsegen.area_um2"] > 0
