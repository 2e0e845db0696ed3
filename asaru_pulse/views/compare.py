import re
from pathlib import Path

import numpy as np

from ..array import pattern
from ..pulsegen import ook
from ..pulsegen.spectrum import read_waveform
from ..spice import SimulationError
from . import icarus
from .timing import EDRAM_LIMITS, EDRAM_RUN, PULSEGEN_LIMITS, PULSEGEN_RUN

CORNER = "tt_27_1v20"
PULSE_LINE = re.compile(r"^pulse (-?\d+) (\S+) (\S+) (\S+)$")
INPUTS = {0: "ook_in0.txt", 1: "ook_in1.txt"}

# each pulse is timed from the rising edge of in that starts it, since the two benches place that edge apart by
# their bridges' delays; its edges may then differ by a tenth of the simulated width, far below the factor of 2
# or the 500 ns of a swapped input edge that the comparison is there to catch
EDGE_SHARE = 0.1


def model_pulses(output):
    """(bit, rise of in, rise, fall) in seconds of each pulse that the pulse generator's testbench printed."""
    found = []
    for line in output.splitlines():
        if line.startswith("pulse"):
            match = PULSE_LINE.match(line.strip())
            try:
                if not match:
                    raise ValueError
                bit, *times = match.groups()
                found.append((int(bit), *(float(time) * 1e-9 for time in times)))
            except ValueError:
                raise SimulationError(f"unreadable pulse line {line.strip()[:80]!r}") from None
    return found


def half_maximum(times, volts, first, last):
    """The crossings of half the peak on either side of an excursion from first to last."""
    inside = np.flatnonzero((times >= first) & (times <= last))
    start, stop = max(inside[0] - 1, 0), min(inside[-1] + 1, len(times) - 1)
    span_times, span_volts = times[start:stop + 1], volts[start:stop + 1]
    top = int(np.argmax(span_volts))
    falls, rises = pattern.crossings(span_times, span_volts, span_volts[top] / 2)
    rising = [time for time in rises if time <= span_times[top]]
    falling = [time for time in falls if time >= span_times[top]]
    if not rising or not falling:
        raise SimulationError(f"the pulse from {first:.4g} s to {last:.4g} s has no half-maximum crossing")
    return rising[-1], falling[0]


def input_rises(path):
    """Times at which in rises through half of its swing."""
    times, volts = read_waveform(path)
    level = (volts.max() + volts.min()) / 2
    _, rises = pattern.crossings(times, volts, level)
    if not rises:
        raise SimulationError(f"{path}: in never rises")
    return rises


def simulated_pulses(path, inputs, level, start=ook.FRAME_START_S, period=ook.BIT_PERIOD_S):
    """(bit, rise of in, rise, fall) of each pulse of a waveform, with the last rise of in before it."""
    times, volts = read_waveform(path)
    found = []
    for first, last, _ in ook.pulses(times, volts, level):
        rise, fall = half_maximum(times, volts, first, last)
        before = [time for time in inputs if time < rise]
        if not before:
            raise SimulationError(f"{path}: the pulse at {rise:.4g} s comes before any rise of in")
        found.append((int(np.floor((rise - start) / period)), before[-1], rise, fall))
    return found


def pulse_rows(model, simulated, share=EDGE_SHARE):
    """One row per bit with a pulse in either list, with each edge timed from its rise of in."""
    rows = []
    for bit in sorted({pulse[0] for pulse in model} | {pulse[0] for pulse in simulated}):
        ours = [pulse for pulse in model if pulse[0] == bit]
        theirs = [pulse for pulse in simulated if pulse[0] == bit]
        if len(ours) != 1 or len(theirs) != 1:
            rows.append({"bit": bit, "model": len(ours), "ngspice": len(theirs), "holds": False})
            continue
        (_, start, rise, fall), (_, sim_start, sim_rise, sim_fall) = ours[0], theirs[0]
        row = {"bit": bit, "model": 1, "ngspice": 1, "rise": rise - start, "fall": fall - start,
               "sim_rise": sim_rise - sim_start, "sim_fall": sim_fall - sim_start,
               "bound": share * (sim_fall - sim_rise), "inputs": sim_start - start}
        row["holds"] = abs(row["rise"] - row["sim_rise"]) <= row["bound"] \
            and abs(row["fall"] - row["sim_fall"]) <= row["bound"]
        rows.append(row)
    return rows


def pulse_compare(run=PULSEGEN_RUN, limits=PULSEGEN_LIMITS, folder=icarus.OUT, corner=CORNER):
    level = ook.threshold(limits)
    results = {}
    for vctrl, name in enumerate(ook.WAVEFORMS.values()):
        model = model_pulses(icarus.pulsegen(corner, vctrl, folder))
        bench = Path(run) / "spec" / "ook" / corner
        simulated = simulated_pulses(bench / name, input_rises(bench / INPUTS[vctrl]), level)
        results[vctrl] = pulse_rows(model, simulated)
    return results


def model_reads(output):
    """Bit read by the array's testbench at each row, column and sample time after rwl falls, in ns."""
    found = {}
    for line in output.splitlines():
        if line.startswith("read "):
            words = line.split()
            try:
                row, after, bits = int(words[1]), round(float(words[2])), words[3]
            except (IndexError, ValueError):
                raise SimulationError(f"unreadable read line {line.strip()[:80]!r}") from None
            if len(words) != 4 or len(bits) != pattern.COLUMNS or set(bits) - set("01xz"):
                raise SimulationError(f"unreadable read line {line.strip()[:80]!r}")
            for column, bit in enumerate(bits):
                found[(row, column, after)] = bit
    return found


def read_rows(model, samples):
    """The model's bit beside ngspice's at every sample of the pattern bench."""
    rows = []
    for sample in samples:
        key = (sample["row"], sample["column"], round(sample["after"] * 1e9))
        found = model.get(key)
        rows.append({**{name: sample[name] for name in ("row", "column", "after", "written", "read")},
                     "model": found, "holds": found == str(sample["read"])})
    extra = set(model) - {(row["row"], row["column"], round(row["after"] * 1e9)) for row in rows}
    if extra:
        raise SimulationError(f"the testbench printed {len(extra)} samples that ngspice has not, such as "
                              f"{sorted(extra)[0]}")
    return rows


def read_compare(run=EDRAM_RUN, limits=EDRAM_LIMITS, folder=icarus.OUT, corner=CORNER):
    record = pattern.read_record(Path(run) / "spec" / "pattern" / corner / pattern.RECORD)
    samples, _ = pattern.compare(record, pattern.hold_time(limits))
    return read_rows(model_reads(icarus.edram(corner, folder)), samples)


def pulse_table(results):
    lines = ["Edges after the rise of in.", "",
             "| vctrl | bit | rise, model | rise, ngspice | fall, model | fall, ngspice | bound | in, ngspice less model | holds |",
             "|---|---|---|---|---|---|---|---|---|"]
    for vctrl, rows in results.items():
        for row in rows:
            if "rise" not in row:
                lines.append(f"| {vctrl} | {row['bit']} | {row['model']} pulses | {row['ngspice']} pulses | | | | | no |")
                continue
            lines.append(f"| {vctrl} | {row['bit']} | {row['rise'] * 1e12:.1f} ps | {row['sim_rise'] * 1e12:.1f} ps | "
                         f"{row['fall'] * 1e12:.1f} ps | {row['sim_fall'] * 1e12:.1f} ps | {row['bound'] * 1e12:.1f} ps | "
                         f"{row['inputs'] * 1e12:.1f} ps | {'yes' if row['holds'] else 'no'} |")
    return "\n".join(lines)


def read_table(rows):
    lines = [f"{sum(row['holds'] for row in rows)} of {len(rows)} samples of the pattern read alike in Icarus and "
             f"ngspice"]
    lines += [f"row {row['row']} column {row['column']} at {row['after'] * 1e9:g} ns: model {row['model']}, "
              f"ngspice {row['read']}, written {row['written']}" for row in rows if not row["holds"]]
    return "\n".join(lines)
