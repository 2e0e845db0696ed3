import json
import math
from pathlib import Path

import numpy as np

from .. import sizing as sizing_module
from . import devices, model
from ..spice import SimulationError, corners as read_corners
from .wiring import for_model as estimate_wiring, load as load_wiring

VCTRL = 1.2

# in's 50 % crossing in benches/pulse.sp, a 50 ps edge from 200 ps
INPUT_CROSSING = 225e-12

# the fwhm_prediction row's bound, taken while no error of the model is recorded
MODEL_ERROR_PCT = 25.0


# out's fall from half its peak to rest, past the widened crossing
TAIL = 0.5e-9

GRID = 10e-12


def model_error(path):
    """Recorded worst FWHM error of the model at each corner, in percent, or None while no file exists."""
    path = Path(path)
    if not path.exists():
        return None
    try:
        document = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path}: unreadable model error ({error})") from error
    if not isinstance(document, dict) or not isinstance(document.get("written_by"), str):
        raise SimulationError(f"{path}: no written_by")
    errors = document.get("fwhm_error_pct")
    if not isinstance(errors, dict) or not errors:
        raise SimulationError(f"{path}: no fwhm_error_pct of each corner")
    for corner, value in errors.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise SimulationError(f"{path}: fwhm_error_pct of {corner} is {value!r}, not a percentage")
    return {corner: float(value) for corner, value in errors.items()}


def corner_errors(errors, corners, where="model error"):
    """Error bound at each corner: the recorded one, the worst recorded where a corner has none, or the
    fwhm_prediction bound while nothing is recorded."""
    if errors is None:
        return {corner: MODEL_ERROR_PCT for corner in corners}
    unknown = sorted(set(errors) - set(corners))
    if unknown:
        raise SimulationError(f"{where}: corners {', '.join(unknown)} are not in the limits file")
    worst = max(errors.values())
    return {corner: errors.get(corner, worst) for corner in corners}


def falls(sizing, corners, wiring):
    """The model's out fall at vctrl = 1.2 V and the FWHM's sigma over mean from mismatch, at each corner."""
    fall = np.atleast_1d(model.trace(sizing, corners, VCTRL, wiring)["out"]["fall"])
    spread = np.atleast_1d(model.fwhm_spread(sizing, corners, wiring, VCTRL))
    return {name: (float(fall[index]), float(spread[index])) for index, name in enumerate(corners.names)}


def widest(predicted, errors):
    """Latest widened fall of out over the corners, in seconds after in's crossing: each corner's fall
    widened by the model's error there and by the mismatch term of the optimiser."""
    rows = []
    for name, (fall, spread) in predicted.items():
        if not math.isfinite(fall) or fall <= 0:
            raise SimulationError(f"{name}: the model gives out a fall at {fall!r} s")
        widened = fall * (1 + errors[name] / 100) * (1 + model.MISMATCH_SIGMAS * spread)
        rows.append((widened, name, fall, spread))
    widened, name, fall, spread = max(rows)
    return {"widened": widened, "corner": name, "fall": fall, "spread": spread, "error_pct": errors[name]}


def stop_time(widened):
    return math.ceil((INPUT_CROSSING + widened + TAIL) / GRID - 1e-6) * GRID


def write(sizing_path, limits_path, tables, wiring_path, model_error_path, out, command):
    sizing = sizing_module.load(sizing_path)
    table = read_corners(limits_path)
    corners = devices.load(table, tables)
    wiring = estimate_wiring(load_wiring(wiring_path), sizing)
    recorded = model_error(model_error_path)
    errors = corner_errors(recorded, corners, model_error_path)
    pulse = widest(falls(sizing, corners, wiring), errors)
    stop = stop_time(pulse["widened"])
    source = f"{model_error_path}" if recorded is not None else "the fwhm_prediction bound"
    text = (f"* pulse bench window of {Path(sizing_path).as_posix()}, written by {command}\n"
            f"* out falls {pulse['fall'] * 1e9:.3f} ns after in at vctrl = 1.2 V and {pulse['corner']} in the model,"
            f" widened by {pulse['error_pct']:g} % from {source},"
            f" {model.MISMATCH_SIGMAS * pulse['spread'] * 100:.3g} % of mismatch and a"
            f" {TAIL * 1e9:g} ns tail\n"
            f".csparam pulse_stop = {stop:.4g}\n")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out
