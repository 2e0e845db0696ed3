import os
import re
from pathlib import Path

import numpy as np

from ..spice import SimulationError, read_limits

MODULATOR = "rtl/ook_modulator.v"
LIMITS = "signoff/pulsegen.limits.toml"
BIT_PERIOD_S = 1e-6
FRAME_START_S = 1e-6
WAVEFORMS = {"vctrl0": "ook_out0.txt", "vctrl1": "ook_out1.txt"}
TRANSITIONS = [(0, 1), (1, 1), (1, 0), (0, 0)]
FRAME = re.compile(r"localparam\s*\[(\d+):0\]\s*FRAME\s*=\s*(\d+)'b([01_]+)\s*;")

STEP_LIMIT_PCT = 5.0

# the record may end a rounding step short of the stop time
TIME_TOLERANCE_S = 1e-12


def frame(modulator=MODULATOR):
    """Bits of the modulator's FRAME in the order sent, most significant first."""
    path = Path(modulator)
    try:
        text = path.read_text()
    except OSError as error:
        raise SimulationError(f"{path}: {error.strerror}") from error
    found = FRAME.findall(text)
    if len(found) != 1:
        raise SimulationError(f"{path}: expected one localparam [N:0] FRAME = N'b...; found {len(found)}")
    high, width, digits = found[0]
    bits = [int(digit) for digit in digits.replace("_", "")]
    if not (int(high) + 1 == int(width) == len(bits)):
        raise SimulationError(f"{path}: FRAME is declared [{high}:0] with {width} bits but holds {len(bits)}")
    missing = [f"{a} to {b}" for a, b in TRANSITIONS if (a, b) not in zip(bits, bits[1:])]
    if missing:
        raise SimulationError(f"{path}: FRAME {digits} lacks the transitions {', '.join(missing)}")
    return bits


def threshold(limits_path=LIMITS):
    """Half of the peak row's minimum, in volts."""
    rows = [row for row in read_limits(limits_path).get("spec", []) if row.get("name") == "peak"]
    if len(rows) != 1:
        raise SimulationError(f"{limits_path}: expected one peak row, found {len(rows)}")
    row = rows[0]
    if row.get("unit") != "mV" or not isinstance(row.get("min"), (int, float)) or row["min"] <= 0:
        raise SimulationError(f"{limits_path}: the peak row needs a positive min in mV, not "
                              f"min = {row.get('min')!r}, unit = {row.get('unit')!r}")
    return row["min"] / 2 * 1e-3


def pulses(times, volts, level):
    """Excursions above level as (first time above, last time above, peak), a pulse still above at either end
    of the record included."""
    times = np.asarray(times, dtype=float)
    volts = np.asarray(volts, dtype=float)
    above = volts > level
    edges = np.flatnonzero(np.diff(above.astype(int)))
    starts = list(edges[~above[edges]] + 1)
    ends = list(edges[above[edges]])
    if above[0]:
        starts.insert(0, 0)
    if above[-1]:
        ends.append(len(volts) - 1)
    return [(times[start], times[end], float(volts[start:end + 1].max())) for start, end in zip(starts, ends)]


def count(times, volts, bits, level, start=FRAME_START_S, period=BIT_PERIOD_S):
    """Pulses in each bit period, the peak of v(out) in each period, and the pulses outside the frame.

    A pulse is counted in every bit period that it reaches, so one that runs across a boundary also counts in
    the next bit."""
    times = np.asarray(times, dtype=float)
    volts = np.asarray(volts, dtype=float)
    stop = start + len(bits) * period
    if times[0] > start + TIME_TOLERANCE_S or times[-1] < stop - TIME_TOLERANCE_S:
        raise SimulationError(f"the record runs from {times[0]:.4g} s to {times[-1]:.4g} s and does not cover the "
                              f"frame from {start:.4g} s to {stop:.4g} s")

    counts = [0] * len(bits)
    outside = 0
    for first, last, _ in pulses(times, volts, level):
        reached = [index for index in range(len(bits))
                   if first < start + (index + 1) * period and last >= start + index * period]
        for index in reached:
            counts[index] += 1
        if first < start or last >= stop or not reached:
            outside += 1

    peaks = []
    for index in range(len(bits)):
        low, high = start + index * period, start + (index + 1) * period
        inside = volts[(times > low) & (times < high)]
        peaks.append(float(max(inside.max(initial=-np.inf), *np.interp([low, high], times, volts))))
    return counts, peaks, outside


def errors(counts, bits):
    return sum(1 for found, bit in zip(counts, bits) if found != bit)


def post(folder=None, limits_path=LIMITS, modulator=MODULATOR):
    """Figures of the ook bench from the waveforms that its deck wrote in the run folder."""
    from .spectrum import read_waveform
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SimulationError("no run folder: give --folder or run under signoff, which sets SIGNOFF_DIR")
    bits = frame(modulator)
    level = threshold(limits_path)

    lines, total, ones, zeros, outside = [], 0, [], [], 0
    for setting, name in WAVEFORMS.items():
        times, volts = read_waveform(Path(folder) / name)
        counts, peaks, stray = count(times, volts, bits, level)
        found = errors(counts, bits)
        total += found
        outside += stray
        ones += [peak for peak, bit in zip(peaks, bits) if bit]
        zeros += [peak for peak, bit in zip(peaks, bits) if not bit]
        lines.append(f"pulses in each bit at {setting}: {' '.join(str(number) for number in counts)}")
        lines.append(f"bit_errors_{setting} = {found}")

    # the two settings are summed, so a bit that fails at both counts twice
    lines += [f"bit_errors = {total}", f"pulses_outside_frame = {outside}",
              f"one_peak_mv = {min(ones) * 1e3:.6g}", f"zero_peak_mv = {max(zeros) * 1e3:.6g}"]
    return "\n".join(lines)


def maximum_step(text):
    """The maximum step that every transient of the deck states."""
    steps = {line.split()[4] for line in text.splitlines() if line.split()[:1] == ["tran"] and len(line.split()) == 5}
    if len(steps) != 1:
        raise SimulationError(f"expected one maximum step over the deck's transients, found {sorted(steps)}")
    return steps.pop()


def with_step(text, step, method=None):
    """The deck with the maximum step of every transient set to step, and the integration method set before the
    first transient when one is given."""
    if method not in (None, "trap", "gear"):
        raise SimulationError(f"integration method {method!r}: expected trap or gear")
    lines, found = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == "tran":
            if len(words) != 5:
                raise SimulationError(f"{line.strip()!r}: expected tran tstep tstop tstart tmax")
            if method and not found:
                lines.append(f"option method={method}")
            line = " ".join(words[:4] + [step])
            found += 1
        lines.append(line)
    if not found:
        raise SimulationError("the deck has no transient")
    return "\n".join(lines) + "\n"


# the bench's modulator chain and the edges it gives at in: the clock crosses 0.5 V half way through its 1 ns
# edges, and d_cosim adds its default 1 ns output delay
MODULATOR_PARTS = ("vclock", "vreset", "aclock", "amodulator", "adrive")
MODULATOR_MODELS = ("logic_level", "modulator", "drive")
RISE_DELAY_S = 2.5e-9
FALL_DELAY_S = 1.5e-9
EDGE_S = 50e-12


def drive_edges(bits):
    """Times and levels, as shares of vdd, of a source that gives in the modulator's edges for the frame."""
    points = [(0.0, 0)]
    for index, bit in enumerate(bits):
        if bit:
            start = FRAME_START_S + index * BIT_PERIOD_S
            rise = start + RISE_DELAY_S
            fall = start + BIT_PERIOD_S / 2 + FALL_DELAY_S
            points += [(rise, 0), (rise + EDGE_S, 1), (fall, 1), (fall + EDGE_S, 0)]
    return points


def with_source(text, bits):
    """The deck with its modulator, bridges and clock replaced by a pwl source of the same edges at in."""
    lines, removed = [], set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in MODULATOR_PARTS:
            removed.add(words[0].lower())
            continue
        if len(words) > 1 and words[0].lower() == ".model" and words[1].lower() in MODULATOR_MODELS:
            removed.add(words[1].lower())
            continue
        lines.append(line)
    missing = [name for name in MODULATOR_PARTS + MODULATOR_MODELS if name not in removed]
    if missing:
        raise SimulationError(f"the deck lacks the modulator parts {', '.join(missing)}")
    points = " ".join(f"{time:.12g} {{vdd}}" if level else f"{time:.12g} 0"
                      for time, level in drive_edges(bits))
    at = next(number for number, line in enumerate(lines) if line.strip().lower() == ".control")
    lines[at:at] = [f"vdrive in 0 pwl({points})", ""]
    return "\n".join(lines) + "\n"


def split(text):
    """One deck for each vctrl setting, cut at the deck's one alter line, so that each long run has a core."""
    lines = text.splitlines()
    trans = [number for number, line in enumerate(lines) if line.split()[:1] == ["tran"]]
    alters = [number for number, line in enumerate(lines) if line.split()[:1] == ["alter"]]
    ends = [number for number, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(trans) != 2 or len(alters) != 1 or len(ends) != 1 or not trans[0] < alters[0] < trans[1] < ends[0]:
        raise SimulationError("expected two transients with one alter between them inside .control")
    low = lines[:alters[0]] + lines[ends[0]:]
    high = lines[:trans[0]] + lines[alters[0]:]
    return "\n".join(low) + "\n", "\n".join(high) + "\n"


def compare(coarse, fine, bits):
    """Rows of each bit at each setting, from (counts, peaks) of the two runs, and the largest peak difference
    in percent of the fine run's peak over the one bits."""
    rows, worst = [], None
    for setting in WAVEFORMS:
        (coarse_counts, coarse_peaks), (fine_counts, fine_peaks) = coarse[setting], fine[setting]
        for index, bit in enumerate(bits):
            difference = (coarse_peaks[index] - fine_peaks[index]) / fine_peaks[index] * 100 if bit else None
            rows.append({"setting": setting, "bit": index, "sent": bit, "coarse_pulses": coarse_counts[index],
                         "fine_pulses": fine_counts[index], "coarse_peak_mv": coarse_peaks[index] * 1e3,
                         "fine_peak_mv": fine_peaks[index] * 1e3, "difference_pct": difference})
            if difference is not None and (worst is None or abs(difference) > abs(worst["difference_pct"])):
                worst = rows[-1]
    return rows, worst


def step_check(deck, netlist, corner_name, fine_step, out, limits_path=LIMITS, modulator=MODULATOR, workers=3,
               method=None, source=False):
    """The bench as written against the same deck with fine_step as its maximum step, and method as its
    integration method when one is given, at one corner. With source, the fine run drives in from a pwl source
    of the modulator's edges in place of the modulator and its bridges."""
    from concurrent.futures import ThreadPoolExecutor

    from .spectrum import read_waveform
    from ..spice import corners, run_deck

    table = corners(limits_path)
    if corner_name not in table:
        raise SimulationError(f"corner {corner_name} is not in {limits_path}")
    bits = frame(modulator)
    level = threshold(limits_path)
    try:
        text = Path(deck).read_text()
    except OSError as error:
        raise SimulationError(f"{deck}: {error.strerror}") from error
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    fine = with_step(text, fine_step, method)
    low, high = split(with_source(fine, bits) if source else fine)
    decks = {"coarse": text, "fine_vctrl0": low, "fine_vctrl1": high}
    for name, body in decks.items():
        (out / f"{name}.sp").write_text(body)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        # no time-out: a fine step over the 9 us frame runs for many minutes on the extracted layout
        runs = {name: pool.submit(run_deck, out / f"{name}.sp", netlist, table[corner_name], out / name, [],
                                  timeout=None)
                for name in decks}
        for run in runs.values():
            run.result()

    points, measured = {}, {"coarse": {}, "fine": {}}
    for setting, waveform in WAVEFORMS.items():
        for run, folder in (("coarse", out / "coarse"), ("fine", out / f"fine_{setting}")):
            times, volts = read_waveform(folder / waveform)
            counts, peaks, _ = count(times, volts, bits, level)
            measured[run][setting] = (counts, peaks)
            points[run, setting] = len(times)
    rows, worst = compare(measured["coarse"], measured["fine"], bits)
    errors_found = {run: sum(errors(measured[run][setting][0], bits) for setting in WAVEFORMS) for run in measured}
    return {"rows": rows, "worst": worst, "errors": errors_found, "points": points, "coarse_step": maximum_step(text),
            "fine_step": fine_step, "method": method or "trap", "source": source, "holds": holds(rows, worst)}


def holds(rows, worst):
    """Every bit gives the same count in both runs and every peak is within STEP_LIMIT_PCT."""
    return (all(row["coarse_pulses"] == row["fine_pulses"] for row in rows)
            and abs(worst["difference_pct"]) <= STEP_LIMIT_PCT)


def step_table(result):
    coarse_step, fine_step = result["coarse_step"], result["fine_step"]
    lines = [f"{'setting':<8}{'bit':>4}{'sent':>5}{'pulses':>8}{'fine':>6}{'peak mV':>10}{'fine mV':>10}"
             f"{'diff %':>8}"]
    for row in result["rows"]:
        difference = "" if row["difference_pct"] is None else f"{row['difference_pct']:.2f}"
        lines.append(f"{row['setting']:<8}{row['bit']:>4}{row['sent']:>5}{row['coarse_pulses']:>8}"
                     f"{row['fine_pulses']:>6}{row['coarse_peak_mv']:>10.2f}{row['fine_peak_mv']:>10.2f}"
                     f"{difference:>8}")
    worst = result["worst"]
    points = result["points"]
    lines += [
        f"bit errors: {result['errors']['coarse']} with a {coarse_step} maximum step, "
        f"{result['errors']['fine']} with {fine_step} and {result['method']} integration"
        + (", in driven by a pwl source of the modulator's edges" if result.get("source") else ""),
        f"largest peak difference: {worst['difference_pct']:.2f} % at {worst['setting']} bit {worst['bit']}",
        "time points: " + ", ".join(f"{setting} {points['coarse', setting]} and {points['fine', setting]}"
                                    for setting in WAVEFORMS),
    ]
    return "\n".join(lines)
