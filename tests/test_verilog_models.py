import shutil
from pathlib import Path

import pytest

from asaru_pulse.spice import SimulationError
from asaru_pulse.views import icarus

ROOT = Path(__file__).resolve().parent.parent
CORNER = "ss_85_1v08"


def copy_with(tmp_path, name, old, new):
    """The views folder with one model changed, and the sources of the testbench that read it."""
    views = tmp_path / "views"
    shutil.copytree(ROOT / "views", views)
    text = (views / name).read_text()
    assert text.count(old) == 1
    (views / name).write_text(text.replace(old, new))
    return views


def sources(views, testbench_sources):
    return [str(views / Path(source).name) if source.startswith("views/") else str(ROOT / source)
            for source in testbench_sources]


@pytest.mark.parametrize("vctrl", [0, 1])
def test_every_model_passes_its_testbench(tmp_path, vctrl):
    assert f"PASS pulsegen {CORNER} vctrl {vctrl}" in icarus.pulsegen(CORNER, vctrl, tmp_path)
    if vctrl == 0:
        assert f"PASS edram8x8 {CORNER}" in icarus.edram(CORNER, tmp_path)
        assert f"PASS edram8x8 x cases {CORNER}" in icarus.edram_x(CORNER, tmp_path)


@pytest.mark.parametrize("old, new, says", [
    ("width_ns = width1_ps(CORNER) / 1000.0;", "width_ns = width0_ps(CORNER) / 1000.0;", "FAIL width"),
    ("always @(posedge in) begin", "always @(negedge in) begin", "FAIL delay"),
    ("delay_ns = delay0_ps(CORNER) / 1000.0;", "delay_ns = 2 * delay0_ps(CORNER) / 1000.0;", "FAIL delay"),
])
def test_the_pulse_testbench_fails_a_wrong_width_delay_or_edge(tmp_path, old, new, says):
    views = copy_with(tmp_path, "pulsegen.v", old, new)
    with pytest.raises(SimulationError, match=says):
        for vctrl in (0, 1):
            icarus.run("pulsegen_tb", sources(views, icarus.PULSEGEN), {"CORNER": f'"{CORNER}"', "VCTRL": vctrl},
                       tmp_path, f"broken{vctrl}", include=str(views))


def test_an_unknown_corner_stops_the_run(tmp_path):
    with pytest.raises(SimulationError, match="no timing for corner nokit_27_1v20"):
        icarus.pulsegen("nokit_27_1v20", 0, tmp_path)
    with pytest.raises(SimulationError, match="no timing for corner nokit_27_1v20"):
        icarus.edram("nokit_27_1v20", tmp_path)


def test_the_pattern_testbench_fails_a_late_window(tmp_path):
    views = copy_with(tmp_path, "edram8x8_timing.vh", "READ_OPEN_NS = 50.0;", "READ_OPEN_NS = 60.0;")
    with pytest.raises(SimulationError, match="samples wrong"):
        icarus.run("edram8x8_tb", sources(views, icarus.EDRAM), {"CORNER": f'"{CORNER}"'}, tmp_path, "broken",
                   include=str(views))


def test_the_x_testbench_fails_a_model_that_never_forgets(tmp_path):
    views = copy_with(tmp_path, "edram8x8.v", "else if (now - write_end[row] > RETENTION_PS)",
                      "else if (1'b0)")
    with pytest.raises(SimulationError, match="without a last PASS line"):
        icarus.run("edram8x8_x_tb", sources(views, icarus.EDRAM_X), {"CORNER": f'"{CORNER}"'}, tmp_path, "broken",
                   include=str(views))
