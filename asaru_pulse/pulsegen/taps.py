import json
import math
import shutil
from pathlib import Path

import numpy as np

from .. import SizingError, sizing as sizing_module
from ..spice import corners as read_corners, read_limits
from . import check, devices, model, optimise, window
from .wiring import for_model as estimate_wiring

TYPICAL = "tt_27_1v20"
FWHM = "pulse.fwhm0_ps"
# the typical width row's tolerance, which must stay below the step between neighbouring odd taps so that a
# tap drawn two stages off fails it
TOLERANCE = 0.05
PULSE_BENCH = "benches/pulse.sp"
WINDOW = "$ROOT/build/pulsegen/pulse_window.spice"


class TapError(SizingError):
    pass


def variant_name(width):
    return f"w{round(width):d}"


def window_row(limits_path):
    rows = [row for row in read_limits(limits_path, TapError).get("spec", []) if row.get("name") == "fwhm"]
    if len(rows) != 1 or rows[0].get("figure") != FWHM or "min" not in rows[0] or "max" not in rows[0]:
        raise TapError(f"{limits_path}: expected one fwhm row on {FWHM} with both bounds")
    return rows[0]


def band_of(values, spread, names, low, high, margin):
    """Typical widths that hold the window at every corner: each corner's FWHM scales with the typical one by the
    ratio that the sizing gives there, and carries the design margin and three times the mismatch term."""
    values = np.asarray(values, dtype=float)
    if TYPICAL not in names:
        raise TapError(f"the limits file has no corner {TYPICAL}")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise TapError("the model gives no FWHM at every corner, so no band follows")
    ratios = values / values[names.index(TYPICAL)]
    margins = margin + model.MISMATCH_SIGMAS * np.asarray(spread, dtype=float)
    lows = low * (1 + margins) / ratios
    highs = high * (1 - margins) / ratios
    first, last = int(np.argmax(lows)), int(np.argmin(highs))
    return {"low": float(lows[first]), "high": float(highs[last]), "low_corner": names[first],
            "high_corner": names[last], "least_ratio": float(ratios.min()), "greatest_ratio": float(ratios.max())}


def band(limits_path, tables=devices.TABLE_DIR, margin=None, wiring=None, report=print):
    """The band of typical widths, from the spread over the corners of the tool's own sizing."""
    row = window_row(limits_path)
    result = optimise.size(limits_path, tables, margin, wiring=wiring, report=lambda line: None)
    if result["failing"]:
        raise TapError("the model sizes no pulse generator under the limits, so no band follows")
    found = band_of(result["values"][FWHM], result["spread"], result["names"], row["min"], row["max"],
                    result["margin"])
    report(f"band of typical widths at {TYPICAL}: {found['low']:.1f} ps ({found['low_corner']}) to "
           f"{found['high']:.1f} ps ({found['high_corner']}), from the spread {found['least_ratio']:.2f} to "
           f"{found['greatest_ratio']:.2f} of the tool's sizing at {result['sizing']['delay']['stages']} stages")
    return found


def nearest(width, found):
    """None for a width inside the band, else the nearest width inside it."""
    if found["low"] > found["high"]:
        raise TapError(f"the band is empty: {found['low']:.1f} ps to {found['high']:.1f} ps")
    if width < found["low"]:
        return math.ceil(found["low"])
    if width > found["high"]:
        return math.floor(found["high"])
    return None


def typical_row(width, tolerance=TOLERANCE):
    return {"name": "typical_width", "figure": FWHM, "min": round(width * (1 - tolerance), 3),
            "max": round(width * (1 + tolerance), 3), "unit": "ps", "corners": [TYPICAL], "nominal": True,
            "about": f"typical FWHM at Vctrl = 0 V, within {tolerance:.0%} of {width:g} ps"}


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return repr(value)


def variant_limits(limits_path, width, out, tolerance=TOLERANCE):
    """The locked limits with the variant's typical width as a nominal row, for the size command only."""
    text = Path(limits_path).read_text()
    row = typical_row(width, tolerance)
    lines = ["", "[[spec]]"] + [f"{key} = {toml_value(value)}" for key, value in row.items()]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text.rstrip("\n") + "\n" + "\n".join(lines) + "\n")
    return out


def typical_corner(limits_path, tables):
    table = read_corners(limits_path)
    if TYPICAL not in table:
        raise TapError(f"{limits_path}: no corner {TYPICAL}")
    return devices.load({TYPICAL: table[TYPICAL]}, tables)


def tap_widths(sizing, limits_path, tables=devices.TABLE_DIR, wiring=None):
    """The model's typical FWHM of the sizing and of the same sizing with its delay line two stages shorter and
    two longer, by stage count."""
    corner = typical_corner(limits_path, tables)
    widths = {}
    for change in (-2, 0, 2):
        stages = sizing["delay"]["stages"] + change
        if stages < 1:
            continue
        other = {**sizing, "delay": {**sizing["delay"], "stages": stages}}
        nodes = None if wiring is None else estimate_wiring(wiring, other)
        widths[stages] = float(np.atleast_1d(model.pulse(other, corner, model.VCTRL[0], nodes)["fwhm"])[0]) * 1e12
    return widths


def least_step(widths, stages):
    """The smaller relative change of the typical FWHM to a neighbouring odd tap."""
    own = widths[stages]
    return min(abs(width - own) / own for count, width in widths.items() if count != stages)


def size_variant(limits_path, width, folder, workers=2, tables=devices.TABLE_DIR, wiring=None, recorded=None,
                 margin=None, tolerance=TOLERANCE, checked=True, report=print):
    """The checked sizing of one variant, or the refusal of the size command."""
    folder = Path(folder)
    limits = variant_limits(limits_path, width, folder / "limits.toml", tolerance)
    if checked:
        result = check.checked_size(limits, folder / "check", workers, wiring=wiring, recorded=recorded,
                                    margin=margin, tables=tables, report=report)
    else:
        result = optimise.size(limits, tables, margin, wiring=wiring, report=report)
        result["check"] = "skipped by --no-check: the sizing was not simulated before it was returned"
    if result["failing"]:
        return result
    sizing = result["sizing"]
    widths = tap_widths(sizing, limits_path, tables, wiring)
    step = least_step(widths, sizing["delay"]["stages"])
    if step <= tolerance:
        raise TapError(f"{variant_name(width)}: a tap two stages off moves the typical FWHM by {step:.1%}, not more "
                       f"than the {tolerance:.0%} tolerance, so the width row could not tell the taps apart")
    result["taps"] = {"stages": sizing["delay"]["stages"], "typical_ps": widths, "least_step": step}
    return result


def write_variant(result, width, out, command, tolerance=TOLERANCE):
    """The variant's sizing, named after its width and carrying its typical width and tolerance."""
    path = optimise.write(result, out)
    document = json.loads(path.read_text())
    document.update({"variant": variant_name(width), "origin": command, "target_fwhm_ps": width,
                     "tolerance_pct": round(tolerance * 100, 6),
                     "taps": {"stages": result["taps"]["stages"], "least_step": round(result["taps"]["least_step"], 4),
                              "typical_ps": {str(count): round(value, 3)
                                             for count, value in result["taps"]["typical_ps"].items()}}})
    path.write_text(json.dumps(document, indent=2) + "\n")
    return path


def generate(limits_path, widths, out, workers=2, tables=devices.TABLE_DIR, wiring=None, recorded=None,
             margin=None, tolerance=TOLERANCE, checked=True, command="", work="build/variants/size", report=print):
    """Every width inside the band sized and written to out as NAME.json; the refused ones with the nearest
    width inside the band, or the rows that the size command could not hold."""
    found = band(limits_path, tables, margin, wiring, report)
    written, refused = [], []
    for width in widths:
        name = variant_name(width)
        inside = nearest(width, found)
        if inside is not None:
            refused.append(f"{width:g} ps lies outside the band of {found['low']:.1f} ps to {found['high']:.1f} ps; "
                           f"the nearest width inside is {inside} ps")
            continue
        report(f"{name}: sizing for a typical FWHM of {width:g} ps within {tolerance:.0%}")
        result = size_variant(limits_path, width, Path(work) / name, workers, tables, wiring, recorded, margin,
                              tolerance, checked, report)
        if result["failing"]:
            refused.append(f"{width:g} ps: no sizing holds {', '.join(result['failing'])}")
            continue
        written.append(write_variant(result, width, Path(out) / f"{name}.json", command, tolerance))
        taps = result["taps"]
        report(f"{name}: {taps['stages']} stages, {optimise.box_area(result['sizing']):.1f} um2, typical FWHM "
               + ", ".join(f"{value:.1f} ps at {count} stages" for count, value in sorted(taps["typical_ps"].items())))
    return found, written, refused


# the variant's build

def variant_deck(folder, source=PULSE_BENCH):
    """The pulse bench with its window read from the variant's folder; the other benches serve as they are."""
    text = Path(source).read_text()
    if text.count(WINDOW) != 1:
        raise TapError(f"{source}: expected one include of {WINDOW}")
    return text.replace(WINDOW, f"$ROOT/{(Path(folder) / 'pulse_window.spice').as_posix()}")


def build(sizing_path, folder, limits_path, tables, wiring_path, model_error_path, command):
    """The variant's sizing, netlist, schematic, window and pulse bench in its folder; the layout is Magic's."""
    from . import render
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sizing = sizing_module.load(sizing_path)
    # a width variant gives its typical width, a shunt variant its shunt device
    if "variant" not in sizing or ("target_fwhm_ps" not in sizing and
                                   sizing_module.shunt_device(sizing["delay"]) == "lvt"):
        raise TapError(f"{sizing_path}: not a variant (no variant name, or neither a target_fwhm_ps nor a shunt "
                       "other than lvt)")
    target = folder / "sizing.json"
    if Path(sizing_path).resolve() != target.resolve():
        shutil.copyfile(sizing_path, target)
    written = [target, render.render(target, folder)]
    written.append(window.write(target, limits_path, tables, wiring_path, model_error_path,
                                folder / "pulse_window.spice", command))
    deck = folder / "pulse.sp"
    deck.write_text(variant_deck(folder))
    written.append(deck)
    return written
