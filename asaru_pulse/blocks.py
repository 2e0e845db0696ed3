import json
from pathlib import Path

from . import SizingError
from .spice import read_limits

# the first word of a figure names its bench or cell, and so the block that the limits file specifies
BLOCKS = {
    "pulsegen": ("pulse", "energy", "idle", "ook", "pulsegen"),
    "gaincell": ("retention", "gaincell", "pattern", "edram8x8"),
}


def block(limits_path):
    path = Path(limits_path)
    rows = read_limits(path, SizingError).get("spec") or []
    found = set()
    for row in rows:
        figure = row.get("figure") if isinstance(row, dict) else None
        if not isinstance(figure, str) or "." not in figure:
            raise SizingError(f"{path}: row {row.get('name') if isinstance(row, dict) else row!r} has no figure "
                              "of the form BENCH.NAME")
        owners = [name for name, prefixes in BLOCKS.items() if figure.split(".")[0] in prefixes]
        if not owners:
            raise SizingError(f"{path}: figure {figure} belongs to no block that the tool sizes")
        found.update(owners)
    if len(found) != 1:
        named = ", ".join(sorted(found)) or "none"
        raise SizingError(f"{path}: the figures name {'no block' if not found else 'more than one block'} ({named})")
    return found.pop()


def sized_block(sizing_path):
    """The block that a sizing JSON describes, from its cell field."""
    path = Path(sizing_path)
    try:
        document = json.loads(path.read_text())
    except OSError as error:
        raise SizingError(f"{path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise SizingError(f"{path}: not valid JSON ({error})") from error
    name = document.get("cell") if isinstance(document, dict) else None
    if name not in BLOCKS:
        raise SizingError(f"{path}: cell {name!r} is none of the blocks that the tool renders ({', '.join(BLOCKS)})")
    return name


def render(sizing_path, out_dir=None):
    name = sized_block(sizing_path)
    if name == "gaincell":
        from .gaincell.render import render as render_block
    else:
        from .pulsegen.render import render as render_block
    return render_block(sizing_path, out_dir or f"build/{name}")
