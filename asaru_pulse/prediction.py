import os
from pathlib import Path

from . import devices, model, sizing as sizing_module
from .spice import SimulationError, corners as read_corners, figures
from .wiring import load as load_wiring


def error_pct(predicted, simulated):
    """Worse of the two vctrl settings, in percent of the simulated FWHM."""
    worst = 0.0
    for name in ("fwhm0_ps", "fwhm1_ps"):
        if simulated[name] <= 0:
            raise SimulationError(f"simulated {name} is {simulated[name]}, not a width")
        worst = max(worst, abs(predicted[name] - simulated[name]) / simulated[name] * 100)
    return worst


def fwhm_error(sizing_path, limits_path, tables, log=None, corner=None, wiring_path="none"):
    corner = corner or os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise SimulationError("no corner: give --corner or run under signoff, which sets SIGNOFF_CORNER")
    if log is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise SimulationError("no log: give --log or run under signoff, which sets SIGNOFF_DIR")
        log = Path(folder) / "run.log"
    log = Path(log)
    try:
        text = log.read_text()
    except OSError as error:
        raise SimulationError(f"{log}: {error.strerror}") from error
    simulated = figures(text, ["fwhm0_ps", "fwhm1_ps"], log)

    table = read_corners(limits_path)
    if corner not in table:
        raise SimulationError(f"corner {corner} is not in {limits_path}")
    device_corner = devices.load({corner: table[corner]}, tables)[corner]
    wiring = None if wiring_path in (None, "none") else load_wiring(wiring_path)
    predicted = {key.split(".")[1]: value for key, value in
                 model.figures(sizing_module.load(sizing_path), device_corner, wiring).items()}
    lines = [f"predicted_fwhm0_ps = {predicted['fwhm0_ps']:.6g}", f"predicted_fwhm1_ps = {predicted['fwhm1_ps']:.6g}",
             f"fwhm_error_pct = {error_pct(predicted, simulated):.6g}"]
    return "\n".join(lines)


def band_share_line(waveform=None):
    from . import spectrum
    if waveform is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise SimulationError("no waveform: give --waveform or run under signoff, which sets SIGNOFF_DIR")
        waveform = Path(folder) / "pulse_out.txt"
    times, volts = spectrum.read_waveform(waveform)
    return f"band_share = {spectrum.band_share(times, volts):.6g}"
