import functools
import json
import math
import sys
from pathlib import Path

import numpy as np

from .. import SizingError
from . import model, optimise, render, validate

CORNERS = validate.CORNERS
ROUNDS = 3
# the rows that the pulse bench judges, and so the figures that a check can correct
CHECKED = ("pulse.fwhm0_ps", "pulse.tuning_ratio", "pulse.peak_mv")
PREDICTION_PCT = 25.0


class CheckError(SizingError):
    pass


# simulation

def simulate(sizing, table, folder, wiring, workers, label, corner_names=CORNERS, tables=validate.TABLES,
             report=None):
    """The pulse at each corner and both vctrl settings on the netlist with its estimated wiring."""
    folder = Path(folder)
    netlist = render.render_wired(sizing, folder, wiring)
    predictions = []
    for name in corner_names:
        corner = validate.device_corner(table, name, tables)
        predictions.append(validate.predict(sizing, corner, model.VCTRL[-1], wiring))
    stop = validate.window(predictions)
    jobs, keys = [], []
    for name in corner_names:
        for vctrl in model.VCTRL:
            run = f"{name}_vctrl_{vctrl:.1f}".replace(".", "v")
            title = f"check of {validate.CELL} before it is returned: {name}, vctrl = {vctrl:g} V"
            job = {"folder": folder / "runs" / run, "sizing": sizing, "names": validate.names_of(sizing),
                   "window": stop, "vdd": float(table[name]["vdd"]),
                   "deck": functools.partial(validate.deck, title, netlist, sizing, table[name], vctrl)}
            jobs.append((f"{label} {name} vctrl {vctrl:g} V", validate.simulate, (job, Path.cwd())))
            keys.append((name, vctrl))
    try:
        results = validate.pool(jobs, workers, report or progress)
    except validate.ValidationError as error:
        raise CheckError(f"check: {error}") from None
    return dict(zip(keys, results))


def progress(done, total, label, elapsed):
    print(f"check [{done:>{len(str(total))}}/{total}] {label} {elapsed:.1f} s", file=sys.stderr, flush=True)


def figures(results, corner_names):
    """The pulse rows' figures at each corner from the runs, in the units of the rows. A runt has no FWHM and
    counts as a pulse of zero width and no peak."""
    values = {figure: [] for figure in CHECKED}
    widths = {vctrl: [] for vctrl in model.VCTRL}
    for name in corner_names:
        peaks = []
        for vctrl in model.VCTRL:
            if (name, vctrl) not in results:
                raise CheckError(f"check: no run at {name} with vctrl = {vctrl:g} V")
            run = results[(name, vctrl)]
            pulse = run["fwhm"] is not None and validate.gate_swing(run) >= validate.RUNT
            widths[vctrl].append(run["fwhm"] * 1e12 if pulse else 0.0)
            peaks.append(run["peak"] * 1e3 if pulse else 0.0)
        values["pulse.peak_mv"].append(min(peaks))
    low, high = np.array(widths[model.VCTRL[0]]), np.array(widths[model.VCTRL[1]])
    values["pulse.fwhm0_ps"] = low
    values["pulse.tuning_ratio"] = np.where(low > 0, high / np.where(low > 0, low, 1.0), 0.0)
    values["pulse.peak_mv"] = np.array(values["pulse.peak_mv"])
    return {"pulse.fwhm1_ps": high, **values}


# corrections

def pulse_rows(rows):
    return [row for row in rows if row["figure"] in CHECKED]


def misses(rows, simulated, spread, names):
    """Rows that the simulation misses with the mismatch term as their only margin, as (row, bound, corner)."""
    width = {figure: np.asarray(spread) for figure in optimise.WIDTH_FIGURES}
    margins = {row["name"]: width.get(row["figure"], np.zeros(len(names))) for row in pulse_rows(rows)}
    slacks = optimise.slack(pulse_rows(rows), simulated, names, margins)
    return sorted(key for key, value in slacks.items() if value < 0)


def corrections(missed, rows, predicted, simulated, names, earlier=None):
    """The relative difference of simulation and model of each missed row's figure at each corner where it
    missed, with the corrections of earlier rounds measured again on this sizing."""
    figures_of = {row["name"]: row["figure"] for row in rows}
    wanted = {figure: set(corners) for figure, corners in (earlier or {}).items()}
    for row, _, corner in missed:
        wanted.setdefault(figures_of[row], set()).add(corner)
    result = {}
    for figure, corners in sorted(wanted.items()):
        result[figure] = {}
        for corner in sorted(corners):
            index = names.index(corner)
            model_value = float(predicted[figure][index])
            if not math.isfinite(model_value) or model_value <= 0:
                raise CheckError(f"check: the model gives {figure} = {model_value} at {corner}, which no "
                                 "simulation can correct")
            result[figure][corner] = float(simulated[figure][index]) / model_value - 1
    return result


def prediction_errors(results, predicted_widths, corner_names):
    """The uncorrected model's FWHM error at each corner and vctrl setting, in percent of the simulated FWHM;
    a runt that the model reads as a pulse counts as 100 %."""
    errors = {}
    for name in corner_names:
        for vctrl in model.VCTRL:
            run = results[(name, vctrl)]
            predicted = predicted_widths[(name, vctrl)]
            if run["fwhm"] is None or validate.gate_swing(run) < validate.RUNT:
                errors[(name, vctrl)] = 100.0
            else:
                errors[(name, vctrl)] = abs(predicted - run["fwhm"]) / run["fwhm"] * 100
    return errors


def prediction_bound(record_path):
    """The fwhm_prediction bound less the measured difference between the wiring estimate and extraction."""
    path = Path(record_path) if record_path else None
    if path is None or not path.exists():
        return PREDICTION_PCT, None
    try:
        document = json.loads(path.read_text())
        wiring = document.get("wiring_fwhm_pct")
    except (OSError, ValueError, AttributeError) as error:
        raise CheckError(f"{path}: {error}") from error
    if wiring is None:
        return PREDICTION_PCT, None
    if isinstance(wiring, bool) or not isinstance(wiring, (int, float)) or not math.isfinite(wiring) or wiring < 0:
        raise CheckError(f"{path}: wiring_fwhm_pct of {wiring!r} is not a measured difference")
    return PREDICTION_PCT - float(wiring), float(wiring)


# the checked sizing

def checked_size(limits_path, folder, workers, wiring=None, recorded=None, margin=None, rounds=ROUNDS,
                 tables=validate.TABLES, size=optimise.size, run=simulate, report=print):
    """Sizes by the model, simulates the sizing at the checked corners, and sizes again with the model's
    figures corrected by the simulated difference where a row misses, at most the given number of rounds."""
    table = validate.read_corners(limits_path)
    names = [name for name in CORNERS if name in table]
    if not names:
        raise CheckError(f"{limits_path}: none of the checked corners {', '.join(CORNERS)} is in the limits file")
    bound, wiring_pct = prediction_bound(recorded)
    folder = Path(folder)
    found = {}
    history = []
    for round_number in range(1, rounds + 2):
        result = size(limits_path, tables, margin, wiring=wiring, recorded=recorded, report=report,
                      corrections=found or None)
        if result["failing"]:
            result["check"] = {"rounds": history, "corrections": found, "refused_in_round": round_number}
            return result
        sizing = result["sizing"]
        report(f"check round {round_number}: simulating at {', '.join(names)}, both vctrl settings")
        results = run(sizing, table, folder / f"round{round_number}", wiring, workers, f"round {round_number}:",
                      names, tables)
        simulated = figures(results, names)
        index = [result["names"].index(name) for name in names]
        raw = {figure: np.asarray(values)[index] for figure, values in result["raw"].items()}
        corrected = {figure: np.asarray(values)[index] for figure, values in result["values"].items()}
        spread = model.MISMATCH_SIGMAS * np.asarray(result["spread"])[index]
        missed = misses(result["rows"], simulated, spread, names)
        widths = {(name, vctrl): float(raw["pulse.fwhm0_ps" if vctrl == model.VCTRL[0] else "pulse.fwhm1_ps"][i]) * 1e-12
                  for i, name in enumerate(names) for vctrl in model.VCTRL}
        errors = prediction_errors(results, widths, names)
        history.append({"round": round_number, "corrections": found, "missed": [list(key) for key in missed],
                        "model": tabulate(raw, names), "corrected": tabulate(corrected, names),
                        "simulated": tabulate(simulated, names),
                        "fwhm_error_pct": {f"{name} {vctrl:g}": round(value, 2)
                                           for (name, vctrl), value in errors.items()}})
        if not missed:
            worst = max(errors, key=lambda key: (errors[key], key))
            result["check"] = {"rounds": history, "corrections": found, "prediction_bound_pct": bound,
                               "wiring_fwhm_pct": wiring_pct}
            if errors[worst] > bound:
                result["failing"] = ["fwhm_prediction"]
                result["prediction"] = {"corner": worst[0], "vctrl": worst[1], "error_pct": errors[worst],
                                        "bound_pct": bound}
            return result
        if round_number > rounds:
            break
        found = corrections(missed, result["rows"], raw, simulated, names, found)
    result["failing"] = sorted({key[0] for key in missed})
    result["check"] = {"rounds": history, "corrections": found, "unmet_after": rounds}
    result["missed"] = missed
    return result


def tabulate(values, names):
    return {name: {figure: round(float(np.asarray(series)[index]), 4) for figure, series in values.items()
                   if figure in CHECKED or figure == "pulse.fwhm1_ps"}
            for index, name in enumerate(names)}


def table(result):
    """The model's, the corrected and the simulated figure of each checked row at each checked corner, round by
    round."""
    lines = []
    for entry in result.get("check", {}).get("rounds", []):
        lines.append(f"check round {entry['round']}: " + ("no row missed" if not entry["missed"] else
                     "missed " + ", ".join(f"{row} {bound} at {corner}" for row, bound, corner in entry["missed"])))
        lines.append(f"  {'row':<14} {'corner':<12} {'model':>9} {'corrected':>10} {'simulated':>10}")
        for row in pulse_rows(result["rows"]):
            for corner, figures_at in entry["model"].items():
                lines.append(f"  {row['name']:<14} {corner:<12} {figures_at[row['figure']]:>9.4g} "
                             f"{entry['corrected'][corner][row['figure']]:>10.4g} "
                             f"{entry['simulated'][corner][row['figure']]:>10.4g}")
    return "\n".join(lines)


def refusal(result):
    """Why the checked sizing is refused: a bound that no sizing holds by the model, a row that the simulation
    still misses after the last round, or the uncorrected model's FWHM error past what fwhm_prediction allows."""
    check = result.get("check")
    if isinstance(check, dict) and "prediction" in result:
        item = result["prediction"]
        wiring = check.get("wiring_fwhm_pct")
        less = f" less the wiring estimate's measured {wiring:g} %" if wiring is not None else ""
        return (f"asaru_pulse: no sizing holds fwhm_prediction: the checked sizing's uncorrected model reads the "
                f"FWHM {item['error_pct']:.1f} % off the simulation at {item['corner']} with vctrl = "
                f"{item['vctrl']:g} V, past the bound of {PREDICTION_PCT:g} %{less}, "
                f"{item['bound_pct']:.1f} %")
    if isinstance(check, dict) and "unmet_after" in check:
        last = check["rounds"][-1]
        lines = [f"asaru_pulse: no sizing holds {', '.join(result['failing'])}: after {check['unmet_after']} rounds "
                 "of correction the simulation still misses, with the mismatch term as the only margin:"]
        rows = {row["name"]: row for row in result["rows"]}
        for name, bound, corner in last["missed"]:
            row = rows[name]
            unit = f" {row['unit']}" if row.get("unit") else ""
            lines.append(f"  {name} {bound} {row[bound]:g}{unit} at {corner}: simulated "
                         f"{last['simulated'][corner][row['figure']]:.4g}{unit}, model "
                         f"{last['model'][corner][row['figure']]:.4g}{unit}")
        return "\n".join(lines)
    return optimise.refusal(result)
