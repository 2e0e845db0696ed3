from pathlib import Path

import json

import jinja2

from . import PACKAGE_DIR, sizing as sizing_module


def _environment(folder=PACKAGE_DIR / "templates"):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(folder),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    environment.filters["um"] = lambda value: f"{value:.4f}".rstrip("0").rstrip(".")
    environment.filters["um2"] = lambda value: f"{value:.6f}".rstrip("0").rstrip(".")
    return environment


def netlist(sizing, source="sizing.json"):
    template = _environment().get_template("pulsegen.spice.j2")
    return template.render(
        source=source,
        devices=sizing_module.devices(sizing),
        stages=sizing["delay"]["stages"],
        buffers=len(sizing["buffer"]),
    )


def schematic(sizing, source="sizing.json"):
    template = _environment().get_template("pulsegen.sch.j2")
    return template.render(
        source=source,
        device={row["name"]: row for row in sizing_module.devices(sizing)},
        stages=sizing["delay"]["stages"],
        buffers=len(sizing["buffer"]),
    )


def cell_of(sizing_path):
    """The cell that a sizing JSON describes: its "cell" field, or the pulse generator when it has none."""
    try:
        document = json.loads(Path(sizing_path).read_text())
    except (OSError, ValueError):
        # the loader of the block reports what is wrong with the file
        return "pulsegen"
    return document.get("cell", "pulsegen") if isinstance(document, dict) else "pulsegen"


def render(sizing_path, out_dir):
    if cell_of(sizing_path) == "gaincell":
        from .gaincell import render as gaincell_render
        return gaincell_render.render(sizing_path, out_dir)
    sizing = sizing_module.load(sizing_path)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    target = out_dir / "pulsegen.spice"
    source = Path(sizing_path).as_posix()
    target.write_text(netlist(sizing, source))
    (out_dir / "pulsegen.sch").write_text(schematic(sizing, source))
    return target
