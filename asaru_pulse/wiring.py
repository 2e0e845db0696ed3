import json
import math
import re
from pathlib import Path

from .spice import SimulationError

VALUE = re.compile(r"^([0-9.eE+-]+)$")


def net_of(terminal):
    """The schematic net of a terminal of the flat extracted netlist: NET or one of its pieces NET__*."""
    return terminal.split("__", 1)[0]


def per_net(path):
    """Farad of wiring capacitance on each net, each coupling capacitor counted on both of its nets."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"{path}: {error.strerror}") from error
    totals = {}
    count = 0
    for line in lines:
        words = line.split()
        if not words or not words[0][0] in "Cc":
            continue
        if len(words) != 4 or not VALUE.match(words[3]):
            raise SimulationError(f"{path}: unreadable capacitor {line.strip()!r}")
        value = float(words[3])
        if not math.isfinite(value) or value < 0:
            raise SimulationError(f"{path}: capacitor {words[0]} of {words[3]} F")
        for net in {net_of(words[1]), net_of(words[2])}:
            totals[net] = totals.get(net, 0.0) + value
        count += 1
    if count == 0:
        raise SimulationError(f"{path}: no wiring capacitor")
    return totals


def write(extracted, out, command):
    totals = per_net(extracted)
    document = {"written_by": command, "extracted": Path(extracted).as_posix(),
                "wiring_f": {net: float(f"{value:.4g}") for net, value in sorted(totals.items())}}
    Path(out).write_text(json.dumps(document, indent=2) + "\n")
    return Path(out)


def load(path):
    """Wiring of each switched node for the model. A node that the extracted layout lacks, such as a
    fifth delay stage, takes the mean of its kind."""
    path = Path(path)
    try:
        nets = json.loads(path.read_text())["wiring_f"]
    except (OSError, ValueError, KeyError) as error:
        raise SimulationError(f"{path}: no wiring table ({error})") from error
    return Wiring(nets)


class Wiring(dict):
    def get(self, name, default=0.0):
        if name in self:
            return self[name]
        kind = name.rstrip("0123456789")
        same = [value for key, value in self.items() if key.rstrip("0123456789") == kind and key[len(kind):].isdigit()]
        return sum(same) / len(same) if same else default
