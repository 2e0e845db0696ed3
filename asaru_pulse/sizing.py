import json
import math
from pathlib import Path

from . import SizingError

W_MIN = 0.42
L_MIN = 0.35
GRID = 0.005
DIFF_EXT = 0.29

DEVICE_TYPES = {"n": "sky130_fd_pr__nfet_01v8_lvt", "p": "sky130_fd_pr__pfet_01v8_lvt"}
# the delay cell's shunt may be the native 3.3 V nMOS, whose model bins start at L = 0.5 um
SHUNT_DEVICES = {"lvt": DEVICE_TYPES["n"], "nvt": "sky130_fd_pr__nfet_03v3_nvt"}
SHUNT_L_MIN = {"lvt": L_MIN, "nvt": 0.5}
DRIVER_CONNECTIONS = ("follower",)


def _number(where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{where}: expected a finite number, got {value!r}")
    return float(value)


def _on_grid(where, value):
    steps = value / GRID
    if abs(steps - round(steps)) > 1e-6:
        raise SizingError(f"{where}: {value} um is not on the {GRID} um grid")


def check_device(where, device):
    if not isinstance(device, dict):
        raise SizingError(f"{where}: missing device")
    for key in ("w", "l", "nf"):
        if key not in device:
            raise SizingError(f"{where}: missing {key}")
    width = _number(f"{where}.w", device["w"])
    length = _number(f"{where}.l", device["l"])
    fingers = device["nf"]
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise SizingError(f"{where}.nf: expected a positive integer, got {fingers!r}")
    if length < L_MIN - 1e-9:
        raise SizingError(f"{where}: L = {length} um is below the {L_MIN} um floor")
    finger = width / fingers
    if finger < W_MIN - 1e-9:
        raise SizingError(f"{where}: finger width {finger:.4g} um is below the {W_MIN} um floor")
    _on_grid(f"{where}.l", length)
    _on_grid(f"{where} finger width", finger)
    return {"w": width, "l": length, "nf": fingers}


def check(sizing):
    if not isinstance(sizing, dict):
        raise SizingError("sizing: expected a JSON object")
    for part in ("delay", "nand", "buffer", "driver"):
        if part not in sizing:
            raise SizingError(f"sizing: missing {part}")
    for part in ("delay", "nand", "driver"):
        if not isinstance(sizing[part], dict):
            raise SizingError(f"{part}: expected a JSON object")
    delay = sizing["delay"]
    stages = delay.get("stages")
    if isinstance(stages, bool) or not isinstance(stages, int) or stages < 3 or stages % 2 == 0:
        raise SizingError(f"delay.stages: expected an odd count of 3 or more, got {stages!r}")
    for role in ("n", "p", "shunt", "cap"):
        check_device(f"delay.{role}", delay.get(role))
    kind = shunt_device(delay)
    if delay["shunt"]["l"] < SHUNT_L_MIN[kind] - 1e-9:
        raise SizingError(f"delay.shunt: L = {delay['shunt']['l']} um is below the {SHUNT_L_MIN[kind]} um floor "
                          f"of the {kind} shunt")
    for role in ("n", "p"):
        check_device(f"nand.{role}", sizing["nand"].get(role))
    buffer = sizing["buffer"]
    if not isinstance(buffer, list) or len(buffer) % 2 == 0:
        raise SizingError("buffer: expected an odd number of inverters, so the driver sees a positive pulse")
    for index, stage in enumerate(buffer):
        for role in ("n", "p"):
            check_device(f"buffer[{index}].{role}", stage.get(role) if isinstance(stage, dict) else None)
    driver = sizing["driver"]
    check_device("driver", driver)
    if driver.get("connection") not in DRIVER_CONNECTIONS:
        raise SizingError(f"driver.connection: expected one of {DRIVER_CONNECTIONS}, got {driver.get('connection')!r}")
    return sizing


def shunt_device(delay):
    """The delay cell's shunt device, lvt unless the sizing names another."""
    shunt = delay.get("shunt")
    kind = shunt.get("device", "lvt") if isinstance(shunt, dict) else "lvt"
    if kind not in SHUNT_DEVICES:
        raise SizingError(f"delay.shunt.device: expected one of {', '.join(SHUNT_DEVICES)}, got {kind!r}")
    return kind


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"{path}: {error.strerror}") from error
    try:
        sizing = json.loads(text)
    except json.JSONDecodeError as error:
        raise SizingError(f"{path}: not valid JSON ({error})") from error
    try:
        return check(sizing)
    except SizingError as error:
        raise SizingError(f"{path}: {error}") from error


def diffusion(device):
    # regions between and beside the fingers, each DIFF_EXT wide as the kit's generator draws them;
    # drains take the inner regions, so an even finger count puts sources at both ends
    fingers = device["nf"]
    finger = device["w"] / fingers
    drains = (fingers + 1) // 2
    sources = fingers + 1 - drains
    area = finger * DIFF_EXT
    perimeter = 2 * (finger + DIFF_EXT)
    return {"ad": drains * area, "as": sources * area, "pd": drains * perimeter, "ps": sources * perimeter}


def devices(sizing):
    """Flat device list: name, type, drain, gate, source, bulk and geometry."""
    rows = []

    def add(name, kind, drain, gate, source, geometry, model=None):
        bulk = "vss" if kind == "n" else "vdd"
        rows.append({"name": name, "model": model or DEVICE_TYPES[kind], "d": drain, "g": gate, "s": source,
                     "b": bulk, **geometry, **diffusion(geometry)})

    delay = sizing["delay"]
    previous = "in"
    for stage in range(1, delay["stages"] + 1):
        node = f"d{stage}"
        add(f"mdn{stage}", "n", node, previous, "vss", delay["n"])
        add(f"mdp{stage}", "p", node, previous, "vdd", delay["p"])
        add(f"msh{stage}", "n", node, "vctrl", f"c{stage}", delay["shunt"], SHUNT_DEVICES[shunt_device(delay)])
        add(f"mcap{stage}", "n", "vss", f"c{stage}", "vss", delay["cap"])
        previous = node

    nand = sizing["nand"]
    add("mna", "n", "nd", "in", "nm", nand["n"])
    add("mnb", "n", "nm", previous, "vss", nand["n"])
    add("mpa", "p", "nd", "in", "vdd", nand["p"])
    add("mpb", "p", "nd", previous, "vdd", nand["p"])

    previous = "nd"
    count = len(sizing["buffer"])
    for index, stage in enumerate(sizing["buffer"], start=1):
        node = "g" if index == count else f"b{index}"
        add(f"mbn{index}", "n", node, previous, "vss", stage["n"])
        add(f"mbp{index}", "p", node, previous, "vdd", stage["p"])
        previous = node

    add("mdrv", "n", "vdd", "g", "out", sizing["driver"])
    return rows
