import functools
import json
import math
import sys
import time
from pathlib import Path

import numpy as np

from .. import SizingError
from ..spice import SimulationError, corner_header, figures as read_figures, read_limits
from . import model, optimise, spread as spread_module, validate

CORNERS = validate.CORNERS
EXTREMES = ("ss_m40_1v08", "ss_85_1v08", "ff_m40_1v32", "ff_85_1v32")
ROUNDS = 3
PULSE = ("pulse.fwhm0_ps", "pulse.tuning_ratio", "pulse.peak_mv")
ENERGY = "energy.energy_pj"
# the rows that the check simulates, and so the figures that it can correct
CHECKED = (*PULSE, ENERGY)
FWHM = "pulse.fwhm0_ps"
ACCEPT_MARGIN = 0.01
GUARD_LESS_PCT = 1.0
DRAW_SAMPLES = 30
DRAW_STEP = 5e-12
ENERGY_DECK = Path(__file__).resolve().parents[2] / "benches" / "energy.sp"


class CheckError(SizingError):
    pass


def progress(done, total, label, elapsed):
    print(f"check [{done:>{len(str(total))}}/{total}] {label} {elapsed:.1f} s", file=sys.stderr, flush=True)


def pool(jobs, workers, report):
    try:
        return validate.pool(jobs, workers, report)
    except (validate.ValidationError, spread_module.SpreadError, SimulationError) as error:
        raise CheckError(f"check: {error}") from None


# layout and extraction

def build(sizing, folder, label, report=progress):
    """The extracted netlist of the sizing, laid out with the Magic command line of make layout and extracted by
    signoff extract as validation does."""
    folder = Path(folder)
    source = folder.parent / f"{folder.name}.json"
    folder.parent.mkdir(parents=True, exist_ok=True)
    source.write_text(json.dumps(sizing, indent=2) + "\n")
    try:
        started = time.monotonic()
        netlist, gds = validate.lay_out(label, source, folder)
        report(1, 2, f"{label} layout", time.monotonic() - started)
        started = time.monotonic()
        extracted = validate.extract(folder, gds, netlist)
        report(2, 2, f"{label} extraction", time.monotonic() - started)
    except validate.ValidationError as error:
        raise CheckError(f"check: {error}") from None
    return extracted


# simulation

def pulses(sizing, table, extracted, folder, workers, label, corner_names, tables=validate.TABLES, report=progress):
    """The pulse at each corner and both vctrl settings on the extracted netlist."""
    folder = Path(folder)
    predictions = [validate.predict(sizing, validate.device_corner(table, name, tables), model.VCTRL[-1], None)
                   for name in corner_names]
    stop = validate.window(predictions)
    jobs, keys = [], []
    for name in corner_names:
        for vctrl in model.VCTRL:
            run = f"{name}_vctrl_{vctrl:.1f}".replace(".", "v")
            title = f"check of {validate.CELL} before it is returned: {name}, vctrl = {vctrl:g} V"
            job = {"folder": folder / "runs" / run, "sizing": sizing, "names": validate.names_of(sizing),
                   "window": stop, "vdd": float(table[name]["vdd"]),
                   "deck": functools.partial(validate.deck, title, extracted, sizing, table[name], vctrl)}
            jobs.append((f"{label} corner {name} vctrl {vctrl:g} V", validate.simulate, (job, Path.cwd())))
            keys.append((name, vctrl))
    return dict(zip(keys, pool(jobs, workers, report)))


def energy_deck(title, netlist, corner, source=ENERGY_DECK):
    """The energy bench with the corner's models and the extracted netlist, as signoff runs it."""
    try:
        body = Path(source).read_text().splitlines()[1:]
    except OSError as error:
        raise CheckError(f"{source}: {error.strerror}") from error
    try:
        head = [title, corner_header(corner).rstrip(), f".include {Path(netlist).resolve()}"]
    except SimulationError as error:
        raise CheckError(str(error)) from None
    return "\n".join(head + body) + "\n"


def run_energy(job, root, simulator=("ngspice",)):
    """Energy per pulse of one corner, the greater of the two vctrl settings, in pJ."""
    started = time.monotonic()
    text, deck = spread_module.run_in(job["folder"], job["deck"], root, CheckError, simulator)
    try:
        value = read_figures(text, ["energy_pj"], deck)["energy_pj"]
    except SimulationError as error:
        raise CheckError(str(error)) from None
    if not value > 0:
        raise CheckError(f"{deck}: energy per pulse of {value} pJ")
    return value, time.monotonic() - started


def energies(table, extracted, folder, workers, label, corner_names, report=progress):
    jobs = []
    for name in corner_names:
        title = f"energy check of {validate.CELL} before it is returned: {name}"
        job = {"folder": Path(folder) / "energy" / name, "deck": energy_deck(title, extracted, table[name])}
        jobs.append((f"{label} energy at {name}", run_energy, (job, Path.cwd())))
    return dict(zip(corner_names, pool(jobs, workers, report)))


def draw(sizing, table, extracted, folder, workers, label, corner_names, samples=DRAW_SAMPLES,
         tables=validate.TABLES, report=progress):
    """FWHM at vctrl = 0 V of the given number of mismatch samples at each corner, one ngspice run a sample
    with seeds 1, 2, ..., at the pulse bench's maximum step; in ps."""
    jobs, keys = [], []
    for name in corner_names:
        corner = {**table[name], "name": name}
        stop = validate.window([validate.predict(sizing, validate.device_corner(table, name, tables),
                                                 model.VCTRL[0], None)])
        for seed in range(1, samples + 1):
            title = f"mismatch draw of the check of {validate.CELL}: {name}, seed {seed}"
            deck = spread_module.deck(title, extracted, corner, 1, stop, seed, step=DRAW_STEP, least=1)
            job = {"folder": Path(folder) / "draw" / name / f"seed{seed}", "deck": deck, "samples": 1}
            jobs.append((f"{label} draw at {name} seed {seed}", spread_module.simulate, (job, Path.cwd())))
            keys.append(name)
    widths = {name: [] for name in corner_names}
    for name, values in zip(keys, pool(jobs, workers, report)):
        widths[name].append(float(values[0]) * 1e12)
    return {name: np.array(values) for name, values in widths.items()}


def figures(results, corner_names):
    """The pulse rows' figures at each corner from the runs, in the units of the rows. A runt has no FWHM and
    counts as a pulse of zero width and no peak."""
    values = {figure: [] for figure in PULSE}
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


# corners

def chosen_corners(slacks, rows, names, error, always=CORNERS):
    """Corners to simulate for the pulse rows and for energy: the given five, and for every row each corner whose
    corrected slack lies within the recorded model error there of that row's least slack."""
    figure_of = {row["name"]: row["figure"] for row in rows}
    error = dict(zip(names, np.asarray(error, dtype=float)))
    by_bound = {}
    for (row, bound, corner), value in slacks.items():
        if figure_of.get(row) in CHECKED:
            by_bound.setdefault((row, bound), {})[corner] = value
    pulse, energy = [name for name in always if name in names], []
    for (row, _), values in sorted(by_bound.items()):
        least = min(values.values())
        near = [corner for corner, value in values.items() if value - least <= error[corner] + 1e-12]
        chosen = energy if figure_of[row] == ENERGY else pulse
        chosen += [corner for corner in near if corner not in chosen]
    order = {name: index for index, name in enumerate(names)}
    return sorted(pulse, key=order.get), sorted(energy, key=order.get)


def draw_corners(rows, simulated, names):
    """The simulated corners where the FWHM lies nearest its minimum and nearest its maximum, by relative slack."""
    row = next((row for row in rows if optimise.windowed(row)), None)
    if row is None:
        return []
    values = dict(zip(names, np.asarray(simulated[FWHM], dtype=float)))
    chosen = []
    if "min" in row:
        chosen.append(min(names, key=lambda name: (values[name] / row["min"] - 1, name)))
    if "max" in row:
        corner = min(names, key=lambda name: (1 - values[name] / row["max"], name))
        if corner not in chosen:
            chosen.append(corner)
    return chosen


# acceptance

def acceptance(rows, simulated, spread, draws=None, margin=ACCEPT_MARGIN):
    """Bounds that the simulated sizing misses, as (row, bound, corner, value): every simulated row with the
    margin; the FWHM at each simulated extreme corner also with three times the larger of the model's mismatch
    term and the sampled sigma over mean there; and each drawn sample outside the FWHM window.

    simulated maps each figure to {corner: value}, spread each corner to the model's sigma over mean, and
    draws each drawn corner to its widths."""
    draws = draws or {}
    missed = []
    for row in rows:
        values = simulated.get(row["figure"], {})
        for corner, value in sorted(values.items()):
            if row.get("corners") and corner not in row["corners"]:
                continue
            share = margin
            if optimise.windowed(row) and corner in EXTREMES:
                sampled = spread_module.sampled_spread(draws[corner]) if corner in draws else 0.0
                share += model.MISMATCH_SIGMAS * max(spread.get(corner, 0.0), sampled)
            if "min" in row and not value >= row["min"] * (1 + share):
                missed.append((row["name"], "min", corner, float(value)))
            if "max" in row and not value <= row["max"] * (1 - share):
                missed.append((row["name"], "max", corner, float(value)))
        if optimise.windowed(row):
            for corner, widths in sorted(draws.items()):
                outside = [float(width) for width in widths
                           if ("min" in row and width < row["min"]) or ("max" in row and width > row["max"])]
                if outside:
                    missed.append((row["name"], "samples", corner, min(outside) if "min" in row and
                                   min(outside) < row["min"] else max(outside)))
    return missed


def corrections(missed, rows, predicted, simulated, names, earlier=None):
    """The relative difference of simulation and model of each missed row's figure at each corner where it
    missed, with the corrections of earlier rounds measured again on this sizing. predicted holds the model's
    figures at every corner of names, simulated those at the simulated corners."""
    figures_of = {row["name"]: row["figure"] for row in rows}
    wanted = {figure: set(corners) for figure, corners in (earlier or {}).items()}
    for row, _, corner, *_ in missed:
        wanted.setdefault(figures_of[row], set()).add(corner)
    result = {}
    for figure, corners in sorted(wanted.items()):
        result[figure] = {}
        for corner in sorted(corners):
            if corner not in simulated.get(figure, {}):
                continue
            model_value = float(np.asarray(predicted[figure])[names.index(corner)])
            if not math.isfinite(model_value) or model_value <= 0:
                raise CheckError(f"check: the model gives {figure} = {model_value} at {corner}, which no "
                                 "simulation can correct")
            result[figure][corner] = float(simulated[figure][corner]) / model_value - 1
    return {figure: values for figure, values in result.items() if values}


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


def prediction_bound(limits_path):
    """The limits file's fwhm_prediction bound less 1 %, or None where the file has no such row."""
    table = read_limits(Path(limits_path), CheckError)
    rows = [row for row in table.get("spec", []) if row.get("name") == "fwhm_prediction"]
    if not rows:
        return None
    bound = rows[0].get("max")
    if isinstance(bound, bool) or not isinstance(bound, (int, float)) or not math.isfinite(bound) or bound <= 0:
        raise CheckError(f"{limits_path}: fwhm_prediction has no upper bound in percent")
    return float(bound) - GUARD_LESS_PCT


class Simulator:
    """The check's steps on the extracted layout; a test gives its own."""

    def __init__(self, table, workers, tables=validate.TABLES):
        self.table, self.workers, self.tables = table, workers, tables

    def build(self, sizing, folder, label):
        return build(sizing, folder, label)

    def pulses(self, sizing, extracted, folder, label, corner_names):
        return pulses(sizing, self.table, extracted, folder, self.workers, label, corner_names, self.tables)

    def energies(self, extracted, folder, label, corner_names):
        return energies(self.table, extracted, folder, self.workers, label, corner_names)

    def draw(self, sizing, extracted, folder, label, corner_names):
        return draw(sizing, self.table, extracted, folder, self.workers, label, corner_names, tables=self.tables)


# one pair of stage counts

def check_pair(pair, setting, simulator):
    """Rounds of layout, extraction, simulation and correction of one pair of stage counts: the accepted
    result and None, or the last result and why the pair was refused."""
    found, sampled, history = {}, {}, []
    stages, buffers, shunt = pair
    label = f"{stages} stages, {buffers} buffers" + ("" if shunt == "lvt" else f", {shunt} shunt")
    place = f"{stages}_{buffers}" + ("" if shunt == "lvt" else f"_{shunt}")
    size, names, error, bound, rounds, report = (setting[key] for key in
                                                 ("size", "names", "error", "bound", "rounds", "report"))
    for round_number in range(1, rounds + 2):
        result = size(setting["limits"], setting["tables"], setting["margin"], wiring=setting["wiring"],
                      report=lambda line: None, delay_stages=(stages,), buffer_stages=(buffers,),
                      corrections=found or None, sampled=sampled or None, shunt=shunt)
        if result["failing"]:
            return result, {"pair": label, "round": round_number, "why": "the model holds no sizing",
                            "missed": [], "rounds": history}
        sizing = result["sizing"]
        step = f"round {round_number} ({label}):"
        folder_round = Path(setting["folder"]) / f"{place}_round{round_number}"
        pulse_corners, energy_corners = chosen_corners(result["margins"], result["rows"], names, error)
        report(f"check {step} layout, extraction, pulse at {', '.join(pulse_corners)}"
               + (f", energy at {', '.join(energy_corners)}" if energy_corners else ""))
        extracted = simulator.build(sizing, folder_round / "layout", step)
        results = simulator.pulses(sizing, extracted, folder_round, step, pulse_corners)
        simulated = {figure: dict(zip(pulse_corners, values))
                     for figure, values in figures(results, pulse_corners).items()}
        if energy_corners:
            simulated[ENERGY] = dict(simulator.energies(extracted, folder_round, step, energy_corners))
        raw = result["raw"]
        widths = {(name, vctrl): float(np.asarray(raw[FWHM if vctrl == model.VCTRL[0] else "pulse.fwhm1_ps"])
                                       [names.index(name)]) * 1e-12
                  for name in pulse_corners for vctrl in model.VCTRL}
        errors = prediction_errors(results, widths, pulse_corners)
        spread = {name: float(value) for name, value in zip(names, np.asarray(result["spread"]))}
        missed = acceptance(result["rows"], simulated, spread)
        entry = {"round": round_number, "pair": label, "corrections": found, "sampled": dict(sampled),
                 "corners": pulse_corners, "energy_corners": energy_corners,
                 "model": tabulate(raw, names, pulse_corners, energy_corners),
                 "corrected": tabulate(result["values"], names, pulse_corners, energy_corners),
                 "simulated": simulated_table(simulated),
                 "fwhm_error_pct": {f"{name} {vctrl:g}": round(value, 2) for (name, vctrl), value in errors.items()},
                 "missed": [list(item) for item in missed], "draws": {}}
        history.append(entry)
        worst = max(errors, key=lambda key: (errors[key], key))
        if not missed and bound is not None and errors[worst] > bound:
            return result, {"pair": label, "round": round_number, "rounds": history, "missed": [],
                            "why": f"the uncorrected model reads the FWHM {errors[worst]:.1f} % off the extracted "
                                   f"layout at {worst[0]} with vctrl = {worst[1]:g} V, past fwhm_prediction's bound "
                                   f"less 1 %, {bound:g} %", "prediction": {"corner": worst[0], "vctrl": worst[1],
                                                                          "error_pct": errors[worst]}}
        if not missed:
            corners = draw_corners(result["rows"], {FWHM: [simulated[FWHM][name] for name in pulse_corners]},
                                   pulse_corners)
            report(f"check {step} draw of {DRAW_SAMPLES} samples at {', '.join(corners)}")
            draws = simulator.draw(sizing, extracted, folder_round, step, corners)
            entry["draws"] = {name: summary(values, spread.get(name, 0.0)) for name, values in draws.items()}
            missed = acceptance(result["rows"], simulated, spread, draws)
            entry["missed"] = [list(item) for item in missed]
            if not missed:
                result["check"] = {"rounds": history, "corrections": found, "prediction_bound_pct": bound,
                                   "pair": label}
                return result, None
            for name, values in draws.items():
                sampled[name] = max(sampled.get(name, 0.0), spread_module.sampled_spread(values))
        if round_number > rounds:
            break
        found = corrections(missed, result["rows"], raw, simulated, names, found)
    return result, {"pair": label, "round": len(history), "rounds": history, "missed": history[-1]["missed"],
                    "why": f"after {rounds} rounds of correction the extracted layout still misses"}


def summary(widths, term):
    widths = np.asarray(widths, dtype=float)
    return {"samples": int(widths.size), "least_ps": round(float(widths.min()), 2),
            "greatest_ps": round(float(widths.max()), 2),
            "sigma_over_mean": round(spread_module.sampled_spread(widths), 5), "model_term": round(term, 5)}


# the checked sizing

def checked_size(limits_path, folder, workers, wiring=None, recorded=None, margin=None, rounds=ROUNDS,
                 tables=validate.TABLES, size=optimise.size, report=print, simulator=None):
    """Sizes by the model, and checks the best sizing of each pair of stage counts in order of area on its
    extracted layout, correcting the model where a row misses, until one is accepted or every pair is
    refused."""
    simulator = simulator or Simulator(validate.read_corners(limits_path), workers, tables)
    first = size(limits_path, tables, margin, wiring=wiring, report=report)
    names = first["names"]
    bound = prediction_bound(limits_path)
    pairs = [(pair["stages"], pair["buffers"], pair.get("shunt", "lvt")) for pair in first["pairs"]
             if pair["feasible"]]
    if not pairs:
        first["check"] = {"rounds": [], "refused": [], "prediction_bound_pct": bound}
        return first
    setting = {"limits": limits_path, "tables": tables, "margin": margin, "wiring": wiring, "size": size,
               "names": names, "error": optimise.recorded_error(recorded, names), "bound": bound, "rounds": rounds,
               "report": report, "folder": folder}
    refused = []
    for pair in pairs:
        result, why = check_pair(pair, setting, simulator)
        if why is None:
            result["check"]["refused"] = refused
            return result
        refused.append(why)
        report(f"check: {why['pair']} refused in round {why['round']}, {why['why']}; next pair")
    result["failing"] = sorted({item[0] for why in refused for item in why["missed"]} |
                               ({"fwhm_prediction"} if any("prediction" in why for why in refused) else set()))
    if not result["failing"]:
        result["failing"] = first["failing"] or ["the check"]
    result["check"] = {"rounds": [entry for why in refused for entry in why["rounds"]], "refused": refused,
                       "prediction_bound_pct": bound}
    return result


def tabulate(values, names, corners, energy_corners=()):
    wanted = set(corners) | set(energy_corners)
    return {name: {figure: round(float(np.asarray(series)[index]), 4) for figure, series in values.items()
                   if figure in CHECKED or figure == "pulse.fwhm1_ps"}
            for index, name in enumerate(names) if name in wanted}


def simulated_table(simulated):
    table = {}
    for figure, values in simulated.items():
        for corner, value in values.items():
            table.setdefault(corner, {})[figure] = round(float(value), 4)
    return table


def table(result):
    """The model's, the corrected and the simulated figure of each checked row at each checked corner, and each
    draw's range and sigma, round by round."""
    lines = []
    check = result.get("check", {})
    for entry in check.get("rounds", []):
        missed = entry["missed"]
        lines.append(f"check round {entry['round']} ({entry['pair']}): " + ("no row missed" if not missed else
                     "missed " + ", ".join(f"{row} {bound} at {corner}" for row, bound, corner, *_ in missed)))
        lines.append(f"  {'row':<14} {'corner':<12} {'model':>9} {'corrected':>10} {'simulated':>10}")
        for row in result["rows"]:
            if row["figure"] not in CHECKED:
                continue
            for corner, figures_at in entry["simulated"].items():
                if row["figure"] not in figures_at:
                    continue
                lines.append(f"  {row['name']:<14} {corner:<12} {entry['model'][corner][row['figure']]:>9.4g} "
                             f"{entry['corrected'][corner][row['figure']]:>10.4g} "
                             f"{figures_at[row['figure']]:>10.4g}")
        for corner, draw_summary in entry.get("draws", {}).items():
            lines.append(f"  draw at {corner}: {draw_summary['samples']} samples, {draw_summary['least_ps']:.1f} ps "
                         f"to {draw_summary['greatest_ps']:.1f} ps, sigma over mean "
                         f"{draw_summary['sigma_over_mean']:.4f} (model {draw_summary['model_term']:.4f})")
    return "\n".join(lines)


def refusal(result):
    """Why the checked sizing is refused: a bound that no sizing holds by the model, or, for every pair of stage
    counts that the model holds, the guard or the simulated figures that still missed."""
    check = result.get("check")
    if not isinstance(check, dict) or not check.get("refused"):
        return optimise.refusal(result)
    rows = {row["name"]: row for row in result["rows"]}
    lines = [f"asaru_pulse: no sizing holds {', '.join(result['failing'])} on its extracted layout; each pair of "
             "stage counts that the model holds was refused:"]
    for why in check["refused"]:
        lines.append(f"  {why['pair']}, round {why['round']}: {why['why']}")
        for name, bound, corner, value in why["missed"]:
            row = rows[name]
            unit = f" {row['unit']}" if row.get("unit") else ""
            limit = f"{bound} {row[bound]:g}{unit}" if bound in row else \
                f"the window {row.get('min', '-')} to {row.get('max', '-')}{unit}"
            lines.append(f"    {name} {limit} at {corner}: simulated {value:.4g}{unit}")
    return "\n".join(lines)
