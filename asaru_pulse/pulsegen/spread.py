import csv
import math
import os
import shlex
import shutil
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

from .. import SizingError, sizing as sizing_module
from . import model, optimise, render, validate
from ..spice import MODELS, SimulationError, batch, corners as read_corners, error_lines, figures

CORNERS = ("ss_m40_1v08", "ss_85_1v08", "ff_m40_1v32", "ff_85_1v32")
SAMPLES = 30
OUT = "build/spread"
MISSES = "tests/cases/validation/spread_misses.toml"
VCTRL = model.VCTRL[0]
CELL = validate.CELL

COLUMNS = ["sizing", "corner", "samples", "model_fwhm_ps", "mean_fwhm_ps", "model_spread", "sampled_spread",
           "ratio"]


class SpreadError(RuntimeError):
    pass


# sizings

def sizings(paths, with_set=False, set_folder=validate.SET_FOLDER):
    """Name and path of each sizing to run: the files given, by their stem, and the validation set if asked."""
    chosen = dict(validate.validation_set(set_folder)) if with_set else {}
    given = set()
    for path in map(Path, paths):
        name = path.stem
        if name in given:
            raise SpreadError(f"{path}: a second sizing named {name}")
        if name in chosen and chosen[name].resolve() != path.resolve():
            raise SpreadError(f"{path}: {name} is also the name of {chosen[name]} of the validation set")
        given.add(name)
        chosen[name] = path
    if not chosen:
        raise SpreadError("no sizing: name sizing files or give --set")
    return chosen


def load(name, path):
    if not Path(path).is_file():
        hint = " (make netlist builds it)" if name in validate.BUILT else ""
        raise SpreadError(f"{path}: no such file{hint}")
    try:
        return sizing_module.load(path)
    except SizingError as error:
        raise SpreadError(str(error)) from None


# model side

def runt(sizing, corner):
    """Why the model reads this sizing as a runt at this corner, or None when every node swings fully."""
    values, _ = optimise.predict(sizing, corner)
    reach = float(np.atleast_1d(values[optimise.REACH])[0])
    if not reach >= optimise.REACH_MIN:
        return f"the model's swing reach of {reach:.3f} is below the optimiser's bound of {optimise.REACH_MIN:g}"
    fwhm = float(np.atleast_1d(values["pulse.fwhm0_ps"])[0])
    if not fwhm > 0:
        return "the model gives no pulse at vctrl = 0 V"
    return None


def predict(sizing, corner):
    """The model's FWHM, its mismatch term and the transient stop time at vctrl = 0 V, without wiring."""
    trace = model.trace(sizing, corner, VCTRL, None)
    if not math.isfinite(trace["fwhm"]):
        raise SpreadError(f"model.trace gave a FWHM of {trace['fwhm']}")
    term = float(model.fwhm_spread(sizing, corner, None, VCTRL))
    if not math.isfinite(term) or term <= 0:
        raise SpreadError(f"model.fwhm_spread gave {term}")
    return {"fwhm": trace["fwhm"], "term": term, "window": validate.window([trace])}


# ngspice deck

def names_of(samples):
    names = ["in_t50"]
    for index in range(samples):
        names += [f"out{index}_peak", f"out{index}_rise", f"out{index}_fall"]
    return names


def deck(title, netlist, corner, samples, stop, seed=1, step=validate.STEP, least=2):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SpreadError("PDK_ROOT is not set")
    if samples < least:
        raise SpreadError(f"a spread needs {least} samples or more, got {samples}")
    vdd = float(corner["vdd"])
    half = f"{0.5 * vdd:.6g}"
    start_ps = f"{validate.EDGE_START * 1e12:.0f}p"
    stop_ps = f"{stop * 1e12:.0f}p"

    copies, measures = [], [f"meas tran m_in when v(in)={half} rise=1"]
    echoes = ['echo "in_t50 = $&m_in"']
    for index in range(samples):
        copies += [f"xdut{index} in vctrl out{index} vdd vss {CELL}", f"rload{index} out{index} 0 50"]
        measures += [f"meas tran m_peak{index} max v(out{index}) from={start_ps} to={stop_ps}",
                     f"let half{index} = m_peak{index} / 2",
                     f"meas tran m_rise{index} when v(out{index})=half{index} rise=1",
                     f"meas tran m_fall{index} when v(out{index})=half{index} fall=1"]
        echoes += [f'echo "out{index}_peak = $&m_peak{index}"', f'echo "out{index}_rise = $&m_rise{index}"',
                   f'echo "out{index}_fall = $&m_fall{index}"']

    lines = [
        f"{title}, {stop * 1e9:.1f} ns window",
        # the _mm section draws each device instance's own mismatch, so every copy is a sample
        f".lib {Path(pdk) / MODELS} {corner['process']}_mm",
        f".param vdd={vdd}",
        f".temp {corner['temp']}",
        f".option seed={seed}",
        f".include {Path(netlist).resolve()}",
        "",
        *copies,
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        f"vcontrol vctrl 0 {VCTRL}",
        f"vin in 0 pwl(0 0 {start_ps} 0 {(validate.EDGE_START + validate.EDGE_TIME) * 1e12:.0f}p {{vdd}})",
        "",
        ".control",
        f"tran 1p {stop_ps} 0 {step * 1e12:.0f}p",
        *measures,
        *echoes,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def widths(text, samples, where):
    """FWHM of every copy from one log; a missing, unreadable or non-finite value or a copy without a pulse
    fails with where, the deck's path."""
    try:
        values = figures(text, names_of(samples), where)
    except SimulationError as error:
        raise SpreadError(str(error)) from None
    start = values["in_t50"]
    result = []
    for index in range(samples):
        peak, rise, fall = (values[f"out{index}_{key}"] for key in ("peak", "rise", "fall"))
        if peak <= 0 or rise <= start or fall <= rise:
            raise SpreadError(f"{where}: no pulse at out{index} (peak {peak:g} V, half-peak rise {rise:g} s and "
                              f"fall {fall:g} s, in at {start:g} s)")
        result.append(fall - rise)
    return np.array(result)


def sampled_spread(values):
    """Sigma over mean of the samples, with the sample sigma (ddof = 1)."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise SpreadError(f"a spread needs 2 finite samples or more, got {values.tolist()}")
    mean = values.mean()
    if mean <= 0:
        raise SpreadError(f"samples of mean {mean:g} carry no relative spread")
    return float(values.std(ddof=1) / mean)


# runs

def run_in(folder, deck, root, error, simulator=("ngspice",)):
    """One batch run of a deck in a fresh folder with the project's .spiceinit: the log's text and the deck's
    path; an error line of the log raises the given error with the deck's path."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck_path = folder / "run.sp"
    (folder / ".spiceinit").write_text(validate.spiceinit(root))
    deck_path.write_text(deck)
    text = batch(deck_path, simulator, error)
    errors = error_lines(text)
    if errors:
        raise error(f"{deck_path}: {errors[0]}; see {folder / 'run.log'}")
    return text, deck_path


def simulate(job, root, simulator=("ngspice",)):
    started = time.monotonic()
    text, deck_path = run_in(job["folder"], job["deck"], root, SpreadError, simulator)
    return widths(text, job["samples"], deck_path), time.monotonic() - started


# listed misses

def read_misses(path):
    path = Path(path)
    try:
        document = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpreadError(f"{path}: {error}") from error
    unknown = set(document) - {"miss"}
    if unknown:
        raise SpreadError(f"{path}: unknown key {', '.join(sorted(unknown))}")
    entries = document.get("miss", [])
    if not isinstance(entries, list):
        raise SpreadError(f"{path}: miss must be an array of tables")
    misses = {}
    for index, entry in enumerate(entries):
        where = f"{path}: miss {index + 1}"
        if not isinstance(entry, dict) or set(entry) != {"name", "corner", "ratio", "reason"}:
            keys = sorted(entry) if isinstance(entry, dict) else entry
            raise SpreadError(f"{where}: expected name, corner, ratio and reason, got {keys}")
        name, corner, ratio, reason = entry["name"], entry["corner"], entry["ratio"], entry["reason"]
        for key, value in (("name", name), ("corner", corner), ("reason", reason)):
            if not isinstance(value, str) or not value.strip():
                raise SpreadError(f"{where}: no {key}")
        if isinstance(ratio, bool) or not isinstance(ratio, (int, float)) or not math.isfinite(ratio) or ratio < 0:
            raise SpreadError(f"{where}: ratio of {ratio!r} is not the measured figure")
        if (name, corner) in misses:
            raise SpreadError(f"{where}: {name} at {corner} is listed twice")
        misses[(name, corner)] = {"ratio": float(ratio), "reason": reason.strip()}
    return misses


def judge(rows, misses):
    """Pairs whose model term reads below the sampled sigma, listed pairs that still do, and listed pairs that
    no longer do."""
    failed, missed, passing = [], [], []
    for row in rows:
        key = (row["sizing"], row["corner"])
        below = row["ratio"] < 1
        if below and key in misses:
            missed.append(key)
        elif below:
            failed.append(key)
        elif key in misses:
            passing.append(key)
    return failed, missed, passing


# reports

def terminal_table(rows):
    lines = [f"{'sizing':<28} {'corner':<12} {'samples':>7} {'model fwhm':>10} {'mean':>6} "
             f"{'model term':>10} {'sampled':>8} {'ratio':>6}"]
    for row in rows:
        lines.append(f"{row['sizing']:<28} {row['corner']:<12} {row['samples']:>7} {row['model_fwhm_ps']:>8.0f}ps "
                     f"{row['mean_fwhm_ps']:>4.0f}ps {row['model_spread']:>10.4f} {row['sampled_spread']:>8.4f} "
                     f"{row['ratio']:>6.2f}")
    return "\n".join(lines)


def markdown(rows, skipped, command_text):
    lines = ["| Sizing | Corner | Model term | Sampled | Model / sampled |", "|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['sizing']} | {row['corner']} | {row['model_spread']:.4f} | "
                     f"{row['sampled_spread']:.4f} | {row['ratio']:.2f} |")
    samples = sorted({row["samples"] for row in rows})
    lines += ["", f"The sampled figure is the sigma over mean of the FWHM at vctrl = 0 V over "
              f"{', '.join(str(count) for count in samples) or 'no'} copies of the rendered netlist in one deck, "
              f"each drawing its own mismatch, from `{command_text}`. The netlist is not extracted, so the model "
              "term is taken without wiring."]
    if skipped:
        lines += ["", "These were not run, because the model reads a runt pulse there:", ""]
        lines += [f"- {name} at {corner}, since {reason}." for name, corner, reason in skipped]
    return "\n".join(lines) + "\n"


def write_csv(path, rows):
    with Path(path).open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value for key, value in row.items()})


def command_line(argv):
    return shlex.join(["PYTHONPATH=.", "python3", "-m", "asaru_pulse", "spread", *argv])


# the whole run

def spread(paths, with_set=False, samples=SAMPLES, corner_names=CORNERS, workers=3, out=OUT,
           limits=validate.LIMITS, tables=validate.TABLES, misses=MISSES, set_folder=validate.SET_FOLDER,
           command_text="python3 -m asaru_pulse spread", report=validate.progress):
    root = Path.cwd()
    if samples < 2:
        raise SpreadError(f"a spread needs 2 samples or more, got {samples}")
    chosen = sizings(paths, with_set, set_folder)
    table = read_corners(limits)
    corner_list = list(dict.fromkeys(corner_names))
    unknown = [name for name in corner_list if name not in table]
    if unknown:
        raise SpreadError(f"corner {', '.join(unknown)} is not in {limits}")
    listed = read_misses(misses)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    # model
    device_corners = {name: validate.device_corner(table, name, tables) for name in corner_list}
    loaded, predictions, skipped = {}, {}, []
    for name, path in chosen.items():
        loaded[name] = load(name, path)
        for corner in corner_list:
            reason = runt(loaded[name], device_corners[corner])
            if reason:
                skipped.append((name, corner, reason))
            else:
                predictions[(name, corner)] = predict(loaded[name], device_corners[corner])

    # netlists and decks
    jobs, keys = [], []
    for name, path in chosen.items():
        if not any((name, corner) in predictions for corner in corner_list):
            continue
        folder = out / name
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        copy = folder / "sizing.json"
        copy.write_text(Path(path).read_text())
        netlist = render.render(copy, folder)
        for corner in corner_list:
            if (name, corner) not in predictions:
                continue
            title = f"mismatch spread of {CELL}: {name} at {corner}, {samples} samples, vctrl = {VCTRL:g} V"
            text = deck(title, netlist, table[corner], samples, predictions[(name, corner)]["window"])
            job = {"folder": folder / corner, "deck": text, "samples": samples}
            jobs.append((f"{name} {corner}", simulate, (job, root)))
            keys.append((name, corner))
    results = dict(zip(keys, validate.pool(jobs, workers, report)))

    # comparison
    rows = []
    for name, corner in keys:
        sampled = sampled_spread(results[(name, corner)])
        term = predictions[(name, corner)]["term"]
        rows.append({"sizing": name, "corner": corner, "samples": samples,
                     "model_fwhm_ps": predictions[(name, corner)]["fwhm"] * 1e12,
                     "mean_fwhm_ps": float(results[(name, corner)].mean()) * 1e12,
                     "model_spread": term, "sampled_spread": sampled, "ratio": term / sampled})
    write_csv(out / "spread.csv", rows)
    (out / "report.md").write_text(markdown(rows, skipped, command_text))
    failed, missed, passing = judge(rows, listed)
    return {"rows": rows, "skipped": skipped, "failed": failed, "missed": missed, "passing": passing,
            "listed": listed, "misses": misses, "out": out}


def print_result(result, stream=sys.stdout):
    print(terminal_table(result["rows"]), file=stream)
    for name, corner, reason in result["skipped"]:
        print(f"skipped: {name} at {corner}, not run, because {reason}", file=stream)
    print(f"{result['out'] / 'spread.csv'}\n{result['out'] / 'report.md'}", file=stream)
    ratios = {(row["sizing"], row["corner"]): row["ratio"] for row in result["rows"]}
    for key in result["missed"]:
        listed = result["listed"][key]
        print(f"listed miss: {key[0]} at {key[1]}, ratio {ratios[key]:.2f} now, {listed['ratio']:g} listed "
              f"({listed['reason']})", file=stream)
    for key in result["passing"]:
        print(f"listed miss now holds: {key[0]} at {key[1]}, ratio {ratios[key]:.2f}; narrow {result['misses']}",
              file=stream)
