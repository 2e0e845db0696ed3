import math
import os
import re
from pathlib import Path

import numpy as np

from ..gaincell import scheme
from ..spice import SimulationError, read_limits

ROWS = 8
COLUMNS = 8
RECORD = "pattern.txt"
LIMITS = "signoff/edram.limits.toml"
PROBE = re.compile(r"^sn_r(\d+)c(\d+)$")

# the stored level is read this long after the bit line turns, as the cell's level table gives it
LEVEL_DELAY = 50e-9


def read_record(path):
    """Columns of a wrdata record written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"{path}: {error.strerror}") from error
    if len(lines) < 3:
        raise SimulationError(f"{path}: no record")
    names = lines[0].split()
    if not names or names[0] != "time" or len(set(names)) != len(names):
        raise SimulationError(f"{path}: the first line must name time and each vector once, not {lines[0][:80]!r}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SimulationError(f"{path}:{number}: unreadable line {line.strip()[:80]!r}") from None
        if len(values) != len(names) or not all(math.isfinite(value) for value in values):
            raise SimulationError(f"{path}:{number}: expected {len(names)} finite values, found {line.strip()[:80]!r}")
        rows.append(values)
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise SimulationError(f"{path}: time does not increase")
    return {name.removeprefix("v(").removesuffix(")"): table[:, index] for index, name in enumerate(names)}


def crossings(times, volts, level):
    """Times at which volts falls through level and rises through it, interpolated."""
    above = volts > level
    edges = np.flatnonzero(above[1:] != above[:-1])
    falls, rises = [], []
    for index in edges:
        span = volts[index + 1] - volts[index]
        at = times[index] + (level - volts[index]) / span * (times[index + 1] - times[index])
        (falls if above[index] else rises).append(float(at))
    return falls, rises


def pulses(times, volts):
    """Low pulses of a word line as (fall, rise) at the middle of its swing; a line low at either end of the
    record gives no pulse there."""
    level = (volts.min() + volts.max()) / 2
    falls, rises = crossings(times, volts, level)
    found = []
    for fall in falls:
        later = [rise for rise in rises if rise > fall]
        if later:
            found.append((fall, later[0]))
    return found


def value(record, name, at):
    return float(np.interp(at, record["time"], record[name]))


def need(record, names):
    missing = [name for name in names if name not in record]
    if missing:
        raise SimulationError(f"the record lacks {', '.join(missing)}")


def writes(record, rows=ROWS, columns=COLUMNS):
    """Each write as (row, end, bits): the bits that the write bit lines held when wwl rose."""
    need(record, [f"wwl{row}" for row in range(rows)] + [f"wbl{column}" for column in range(columns)] + ["vdd"])
    found = []
    for row in range(rows):
        for _, rise in pulses(record["time"], record[f"wwl{row}"]):
            half = value(record, "vdd", rise) / 2
            found.append((row, rise, tuple(int(value(record, f"wbl{column}", rise) > half)
                                            for column in range(columns))))
    return sorted(found, key=lambda write: write[1])


def coverage(data):
    """Raises unless the data read holds an all-ones column, an all-zeros column and a checkerboard of two
    columns side by side."""
    rows = sorted(data)
    columns = range(len(data[rows[0]]))
    column = {index: [data[row][index] for row in rows] for index in columns}
    if not any(all(column[index]) for index in columns):
        raise SimulationError("the data read has no all-ones column")
    if not any(not any(column[index]) for index in columns):
        raise SimulationError("the data read has no all-zeros column")
    checkerboard = any(all(a != b for a, b in zip(column[index], column[index][1:]))
                       and all(a != b for a, b in zip(column[index], column[index + 1]))
                       for index in list(columns)[:-1])
    if not checkerboard:
        raise SimulationError("the data read has no checkerboard of two adjacent columns")


def compare(record, hold, early=scheme.EARLY, late=scheme.LATE, band=(scheme.SENSE_LOW, scheme.SENSE_HIGH),
            rows=ROWS, columns=COLUMNS):
    """Read data against written data at both sampling times of every read.

    Returns the samples as dicts (row, column, time after rwl falls, written bit, read bit, margin in volts)
    and the data read. The margin is how far rbl lies beyond the sense band's edge on the side of the written
    bit, so a negative margin is a bit that a trip inside the band may read wrongly."""
    need(record, [f"rwl{row}" for row in range(rows)] + [f"q{column}" for column in range(columns)]
         + [f"rbl{column}" for column in range(columns)])
    written = writes(record, rows, columns)
    samples, data = [], {}
    for row in range(rows):
        reads = pulses(record["time"], record[f"rwl{row}"])
        if not reads:
            raise SimulationError(f"row {row} is never read")
        for fall, rise in reads:
            before = [write for write in written if write[0] == row and write[1] < fall]
            if not before:
                raise SimulationError(f"row {row} is read at {fall * 1e6:.3f} us before it is written")
            end, bits = before[-1][1:]
            if fall - end < hold:
                raise SimulationError(f"row {row} is read {(fall - end) * 1e6:.3f} us after its write, under the "
                                      f"hold of {hold * 1e6:g} us")
            if rise < fall + late:
                raise SimulationError(f"row {row}: rwl rises {(rise - fall) * 1e6:.3f} us after it falls, before "
                                      f"the latest sample at {late * 1e6:g} us")
            data[row] = bits
            for delay in (early, late):
                at = fall + delay
                vdd = value(record, "vdd", at)
                for column in range(columns):
                    bit = bits[column]
                    bitline = value(record, f"rbl{column}", at)
                    margin = band[0] * vdd - bitline if bit else bitline - band[1] * vdd
                    samples.append({"row": row, "column": column, "after": delay, "written": bit,
                                    "read": int(value(record, f"q{column}", at) > vdd / 2), "margin": margin})
    return samples, data


def worst(samples):
    """The sample of least margin; the first of equal ones."""
    if not samples:
        raise SimulationError("no samples")
    least = samples[0]
    for sample in samples[1:]:
        if sample["margin"] < least["margin"]:
            least = sample
    return least


def stored_levels(record, rows=ROWS, columns=COLUMNS, delay=LEVEL_DELAY):
    """The lowest probed one and the highest probed zero, each read delay after its write bit line first
    turns following the last write of its row."""
    written = writes(record, rows, columns)
    ones, zeros = [], []
    for name in record:
        match = PROBE.match(name)
        if not match:
            continue
        row, column = int(match.group(1)), int(match.group(2))
        if row >= rows or column >= columns:
            raise SimulationError(f"{name}: no such cell in {rows} rows of {columns}")
        mine = [write for write in written if write[0] == row]
        if not mine:
            raise SimulationError(f"{name}: row {row} is never written")
        _, end, bits = mine[-1]
        times, line = record["time"], record[f"wbl{column}"]
        half = value(record, "vdd", end) / 2
        falls, rises = crossings(times, line, half)
        turns = [at for at in falls + rises if at > end]
        if not turns:
            raise SimulationError(f"{name}: wbl{column} never turns after the last write of row {row}")
        level = value(record, name, min(turns) + delay)
        (ones if bits[column] else zeros).append(level)
    if not ones or not zeros:
        raise SimulationError("the record needs a probed one and a probed zero (sn_rRcC)")
    return min(ones), max(zeros)


def write_time(record, rows=ROWS):
    """The shortest write pulse, at the middle of the wwl swing."""
    widths = [rise - fall for row in range(rows) for fall, rise in pulses(record["time"], record[f"wwl{row}"])]
    if not widths:
        raise SimulationError("no write pulse in the record")
    return min(widths)


def hold_time(limits_path=LIMITS):
    """The retention row's minimum, in seconds."""
    rows = [row for row in read_limits(limits_path).get("spec", []) if row.get("name") == "retention"]
    if len(rows) != 1:
        raise SimulationError(f"{limits_path}: expected one retention row, found {len(rows)}")
    row = rows[0]
    if row.get("unit") != "us" or isinstance(row.get("min"), bool) or not isinstance(row.get("min"), (int, float)) \
            or row["min"] <= 0:
        raise SimulationError(f"{limits_path}: the retention row needs a positive min in us")
    return row["min"] * 1e-6


def post(path=None, limits_path=LIMITS):
    """Figures of the pattern bench from the record that its deck wrote in the run folder."""
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise SimulationError("no record: give --waveform or run under signoff, which sets SIGNOFF_DIR")
        path = Path(folder) / RECORD
    record = read_record(path)
    samples, data = compare(record, hold_time(limits_path))
    coverage(data)
    errors = [sample for sample in samples if sample["read"] != sample["written"]]
    least = worst(samples)
    one, zero = stored_levels(record)

    lines = [f"row {row} read {''.join(str(bit) for bit in data[row])}" for row in sorted(data)]
    lines += [f"error at row {sample['row']} column {sample['column']}, {sample['after'] * 1e9:g} ns after rwl "
              f"falls: wrote {sample['written']}, read {sample['read']}" for sample in errors]
    lines += [f"worst margin at row {least['row']} column {least['column']}, {least['after'] * 1e9:g} ns after "
              f"rwl falls, on a {least['written']}",
              f"errors = {len(errors)}",
              f"worst_margin_mv = {least['margin'] * 1e3:.6g}",
              f"one_mv = {one * 1e3:.6g}",
              f"zero_mv = {zero * 1e3:.6g}",
              f"write_ns = {write_time(record) * 1e9:.6g}"]
    return "\n".join(lines)
