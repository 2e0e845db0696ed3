import os
from pathlib import Path

from .. import sizing as sizing_module
from . import devices, model
from ..spice import SimulationError, corners as read_corners, figures, simulated_netlist
from .wiring import for_model as estimate_wiring, load as load_wiring

SCHEMATIC = "build/pulsegen/pulsegen.spice"


def error_pct(predicted, simulated):
    """Worse of the two vctrl settings, in percent of the simulated FWHM."""
    worst = 0.0
    for name in ("fwhm0_ps", "fwhm1_ps"):
        if simulated[name] <= 0:
            raise SimulationError(f"simulated {name} is {simulated[name]}, not a width")
        worst = max(worst, abs(predicted[name] - simulated[name]) / simulated[name] * 100)
    return worst


def fwhm_error(sizing_path, limits_path, tables, log=None, corner=None, wiring_path="none", cells=None,
               schematic=SCHEMATIC):
    corner = corner or os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise SimulationError("no corner: give --corner or run under signoff, which sets SIGNOFF_CORNER")
    folder = os.environ.get("SIGNOFF_DIR")
    if log is None or cells is None:
        if not folder:
            raise SimulationError("no log: give --log and --cells or run under signoff, which sets SIGNOFF_DIR")
        log = Path(folder) / "run.log" if log is None else log
        cells = Path(folder) / "cells.spice" if cells is None else cells
    log = Path(log)
    try:
        text = log.read_text()
    except OSError as error:
        raise SimulationError(f"{log}: {error.strerror}") from error
    simulated = figures(text, ["fwhm0_ps", "fwhm1_ps"], log)

    table = read_corners(limits_path)
    if corner not in table:
        raise SimulationError(f"corner {corner} is not in {limits_path}")
    sizing = sizing_module.load(sizing_path)
    shunt = sizing_module.shunt_device(sizing["delay"])
    device_corner = devices.load({corner: table[corner]}, tables, shunts=(shunt,))[corner]

    # the wiring estimate stands for the extracted layout's wiring, so a schematic run is predicted without it
    netlist = simulated_netlist(cells, schematic, "pulsegen")
    if netlist == "extracted":
        if wiring_path in (None, "none"):
            raise SimulationError("the run simulated the extracted layout, and no wiring coefficients were given")
        wiring = estimate_wiring(load_wiring(wiring_path), sizing)
    else:
        wiring = None
    predicted = {key.split(".")[1]: value for key, value in model.figures(sizing, device_corner, wiring).items()}
    # signoff keeps numbers only, so the wiring added is printed as a figure, 0 on a schematic run
    farad = sum(value for node, value in wiring.items() if node != "series") if wiring else 0
    lines = [f"wiring_ff = {farad * 1e15:.6g}",
             f"predicted_fwhm0_ps = {predicted['fwhm0_ps']:.6g}", f"predicted_fwhm1_ps = {predicted['fwhm1_ps']:.6g}",
             f"fwhm_error_pct = {error_pct(predicted, simulated):.6g}"]
    if "target_fwhm_ps" in sizing:
        lines.append(f"typical_width_error_pct = {width_error_pct(sizing['target_fwhm_ps'], simulated['fwhm0_ps']):.6g}")
    return "\n".join(lines)


def width_error_pct(target, simulated):
    """A width variant's FWHM at vctrl = 0 V against its typical width, in percent of the typical width."""
    if isinstance(target, bool) or not isinstance(target, (int, float)) or not target > 0:
        raise SimulationError(f"the sizing's target_fwhm_ps is {target!r}, not a width")
    return abs(simulated - target) / target * 100


def band_share_line(waveform=None):
    from . import spectrum
    if waveform is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise SimulationError("no waveform: give --waveform or run under signoff, which sets SIGNOFF_DIR")
        waveform = Path(folder) / "pulse_out.txt"
    times, volts = spectrum.read_waveform(waveform)
    return f"band_share = {spectrum.band_share(times, volts):.6g}"
