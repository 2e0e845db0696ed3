import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np

MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class SimulationError(RuntimeError):
    pass


def batch(deck_path, simulator=("ngspice",), error=SimulationError):
    """Runs the simulator on a deck in batch mode in the deck's folder and writes run.log beside it. Returns the
    log's text; a missing simulator, a non-zero exit or an error line of the log raises the given error."""
    deck_path = Path(deck_path)
    log = deck_path.parent / "run.log"
    try:
        result = subprocess.run([*simulator, "-b", deck_path.name], cwd=deck_path.parent, capture_output=True,
                                text=True)
    except FileNotFoundError as caught:
        raise error(f"{deck_path}: {simulator[0]} not found") from caught
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise error(f"{deck_path}: {simulator[0]} exited {result.returncode}; see {log}")
    return text


def error_lines(text):
    return [line.strip() for line in text.splitlines() if line.lstrip().lower().startswith("error")]


def figures(text, names, where):
    """Values printed as 'name = number' for each of names; each must be printed once and be finite."""
    if not text.strip():
        raise SimulationError(f"{where}: empty log")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise SimulationError(f"{where}: unreadable value in {line.strip()!r}") from None
        if not math.isfinite(value):
            raise SimulationError(f"{where}: non-finite value in {line.strip()!r}")
        if name in found:
            raise SimulationError(f"{where}: {name} printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{where}: no value for {', '.join(missing)}")
    return found


def read_limits(limits_path, error=None):
    path = Path(limits_path)
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise (error or SimulationError)(f"{path}: {problem}") from problem


def corners(limits_path):
    path = Path(limits_path)
    rows = read_limits(path).get("corner") or []
    if not rows:
        raise SimulationError(f"{path}: no corners")
    return {row["name"]: row for row in rows}


def corner_header(corner):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT is not set")
    return (f".lib {Path(pdk) / MODELS} {corner['process']}\n"
            f".param vdd={corner['vdd']}\n.temp {corner['temp']}\n")


def run_deck(deck_path, netlist_path, corner, folder, names, root=None, timeout=600):
    """Runs a bench deck at one corner with the kit's models, as a designer's one-point check.

    $ROOT in the deck stands for root (default: the working folder, the project's root), as under signoff.
    timeout is in seconds, or None for a run that may take hours."""
    deck_path = Path(deck_path)
    lines = deck_path.read_text().splitlines()
    root = Path(root or Path.cwd()).resolve()
    body = "\n".join(lines[1:]).replace("$ROOT", str(root))
    folder = Path(folder)
    for line in body.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not (folder / words[1]).is_file():
            raise SimulationError(f"{deck_path}: .include of {words[1]}, which does not exist")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    run = folder / "run.sp"
    run.write_text(f"{lines[0]}\n{corner_header(corner)}.include {Path(netlist_path).resolve()}\n{body}\n")
    log = folder / "run.log"
    try:
        result = subprocess.run(["ngspice", "-b", run.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise SimulationError(f"{deck_path}: ngspice not found") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck_path}: ngspice timed out") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{deck_path}: ngspice exited {result.returncode}; see {log}")
    errors = [line for line in log.read_text().splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise SimulationError(f"{deck_path}: {errors[0].strip()}; see {log}")
    return figures(log.read_text(), names, deck_path)


def read_waveform(path):
    """Time and the first vector from a file of ngspice's wrdata, with or without wr_vecnames and wr_singlescale."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SimulationError(f"{path}: {error.strerror}") from error
    except UnicodeDecodeError:
        raise SimulationError(f"{path}: not a text file") from None

    rows = []
    numbers = []
    width = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if not rows and words[0].lower() == "time":
            continue  # header of wr_vecnames
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SimulationError(f"{path}:{number}: unreadable line {line.strip()!r}") from None
        if len(values) < 2 or (width is not None and len(values) != width):
            raise SimulationError(f"{path}:{number}: expected {width or 'at least 2'} columns in {line.strip()!r}")
        if not all(math.isfinite(value) for value in values):
            raise SimulationError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        width = len(values)
        rows.append(values[:2])
        numbers.append(number)
    if len(rows) < 2:
        raise SimulationError(f"{path}: no waveform, {len(rows)} data lines")

    data = np.array(rows)
    times, volts = data[:, 0], data[:, 1]
    steps = np.diff(times)
    if np.any(steps <= 0):
        number = numbers[int(np.argmax(steps <= 0)) + 1]
        raise SimulationError(f"{path}:{number}: time does not increase")
    return times, volts


def _elements(text, cell, where):
    """Element lines of one subcircuit, lower case with single spaces."""
    lines, inside, found = [], False, False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside, found = True, True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword.startswith("+"):
            raise SimulationError(f"{where}: continued line in {cell}, which the comparison does not read")
        elif inside:
            lines.append(" ".join(words).lower())
    if not found or inside:
        raise SimulationError(f"{where}: no complete subcircuit {cell}")
    return sorted(lines)


def simulated_netlist(cells_path, schematic_path, cell):
    """'schematic' or 'extracted': which netlist of the cell the run simulated, from the cells that signoff
    wrote into the run folder."""
    texts = {}
    for path in (Path(cells_path), Path(schematic_path)):
        try:
            texts[path] = path.read_text()
        except OSError as error:
            raise SimulationError(f"{path}: {error.strerror}") from error
    simulated = _elements(texts[Path(cells_path)], cell, cells_path)
    schematic = _elements(texts[Path(schematic_path)], cell, schematic_path)
    capacitors = [line for line in simulated if line.startswith("c")]
    if simulated == schematic:
        return "schematic"
    if capacitors and not set(simulated) & set(schematic):
        return "extracted"
    raise SimulationError(f"{cells_path}: {cell} is neither the schematic {schematic_path} nor an extracted "
                          "netlist with wiring capacitors, so the wiring cannot be chosen")
