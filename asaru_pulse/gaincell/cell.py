from pathlib import Path

from .. import SizingError, read_json, sizing
from . import model, scheme

CELL = "gaincell"
PORTS = ("wwl", "wbl", "rwl", "rbl", "vdd", "vss")


def load(path):
    """The gain cell of a sizing JSON written by the size command, checked."""
    path = Path(path)
    document = read_json(path)
    if not isinstance(document, dict) or document.get("cell") != CELL:
        raise SizingError(f"{path}: not a gain-cell sizing (no \"cell\": \"{CELL}\")")
    try:
        model.check(document)
    except SizingError as error:
        raise SizingError(f"{path}: {error}") from error
    return document


def devices(cell):
    """Flat device list of the cell: name, model, drain, gate, source, bulk and the drawn geometry."""
    rows = [("mwrite", scheme.WRITE, "wbl", "wwl", "sn", "vdd", cell["write"]),
            ("mread", scheme.READ, "rbl", "sn", "rwl", "vss", cell["read"])]
    if cell.get("cap"):
        rows.append(("mcap", scheme.CAPACITOR, "vss", "sn", "vss", "vss", cell["cap"]))
    return [{"name": name, "model": kind, "d": drain, "g": gate, "s": source, "b": bulk,
             "w": geometry["w"], "l": geometry["l"], "nf": geometry["nf"], **sizing.diffusion(geometry)}
            for name, kind, drain, gate, source, bulk, geometry in rows]
