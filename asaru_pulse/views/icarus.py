import shutil
import subprocess
from pathlib import Path

from ..spice import SimulationError, corners as read_corners
from .timing import EDRAM_LIMITS, PULSEGEN_LIMITS

VIEWS = "views"
PULSEGEN = ["tests/verilog/pulsegen_tb.v", "views/pulsegen.v", "rtl/ook_modulator.v"]
EDRAM = ["tests/verilog/edram8x8_tb.v", "views/edram8x8.v", "rtl/row_controller.v"]
EDRAM_X = ["tests/verilog/edram8x8_x_tb.v", "views/edram8x8.v"]
OUT = "build/verilog"

# the simulated time is bounded, so a run that hangs is a model fault; the limit is far above the longest run
RUN_LIMIT_S = 300


def tools():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise SimulationError(f"missing on PATH: {', '.join(missing)} (Icarus Verilog)")


def run(top, sources, parameters, folder, name, include=VIEWS):
    """Compiles and runs one testbench and returns its output, which must end in a PASS line."""
    tools()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    overrides = [f"-P{top}.{key}={value}" for key, value in parameters.items()]
    compile_ = subprocess.run(["iverilog", "-g2012", "-I", include, "-s", top, "-o", str(image), *overrides,
                               *sources], capture_output=True, text=True)
    if compile_.returncode != 0:
        raise SimulationError(f"iverilog {name}: {(compile_.stderr or compile_.stdout).strip()[-800:]}")
    try:
        result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"vvp {name}: no end after {RUN_LIMIT_S} s") from None
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    lines = [line for line in output.splitlines() if line.startswith(("PASS", "FAIL", "FATAL"))]
    if result.returncode != 0 or not lines or not lines[-1].startswith("PASS"):
        shown = "\n".join(line for line in output.splitlines() if line.startswith(("FAIL", "FATAL")))
        raise SimulationError(f"vvp {name} exited {result.returncode} without a last PASS line"
                              f"{':' + chr(10) + shown[-1500:] if shown else ''} (log {folder / f'{name}.log'})")
    return output


def pulsegen(corner, vctrl, folder=OUT):
    return run("pulsegen_tb", PULSEGEN, {"CORNER": f'"{corner}"', "VCTRL": vctrl}, folder,
               f"pulsegen_{corner}_vctrl{vctrl}")


def edram(corner, folder=OUT):
    return run("edram8x8_tb", EDRAM, {"CORNER": f'"{corner}"'}, folder, f"edram8x8_{corner}")


def edram_x(corner, folder=OUT):
    return run("edram8x8_x_tb", EDRAM_X, {"CORNER": f'"{corner}"'}, folder, f"edram8x8_x_{corner}")


def check(folder=OUT, pulsegen_limits=PULSEGEN_LIMITS, edram_limits=EDRAM_LIMITS):
    """Every testbench at every corner of its limits file; the last PASS line of each run."""
    outputs = [pulsegen(corner, vctrl, folder) for corner in read_corners(pulsegen_limits) for vctrl in (0, 1)]
    for corner in read_corners(edram_limits):
        outputs += [edram(corner, folder), edram_x(corner, folder)]
    return [line for text in outputs for line in text.splitlines() if line.startswith("PASS")]
