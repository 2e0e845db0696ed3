from pathlib import Path

import json

from .. import SizingError, sizing as sizing_module
from ..netlists import environment
from .wiring import estimate

TEMPLATES = Path(__file__).resolve().parent / "templates"


def netlist(sizing, source="sizing.json"):
    template = environment(TEMPLATES).get_template("pulsegen.spice.j2")
    return template.render(
        source=source,
        devices=sizing_module.devices(sizing),
        stages=sizing["delay"]["stages"],
        buffers=len(sizing["buffer"]),
    )


def schematic(sizing, source="sizing.json"):
    template = environment(TEMPLATES).get_template("pulsegen.sch.j2")
    return template.render(
        source=source,
        device={row["name"]: row for row in sizing_module.devices(sizing)},
        stages=sizing["delay"]["stages"],
        buffers=len(sizing["buffer"]),
    )


def render(sizing_path, out_dir):
    sizing = sizing_module.load(sizing_path)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    target = out_dir / "pulsegen.spice"
    source = Path(sizing_path).as_posix()
    target.write_text(netlist(sizing, source))
    (out_dir / "pulsegen.sch").write_text(schematic(sizing, source))
    return target


def render_wired(sizing, folder, coefficients):
    """The rendered netlist with each node's estimated wiring as a capacitor to vss inside the cell."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "sizing.json"
    path.write_text(json.dumps(sizing, indent=2) + "\n")
    plain = render(path, folder)
    lines = plain.read_text().splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".ends")]
    if len(ends) != 1:
        raise SizingError(f"{plain}: expected one .ends, found {len(ends)}")
    nodes = estimate(coefficients, sizing) if coefficients else {}
    capacitors = [f"cwire_{node} {node} vss {value:.6g}" for node, value in sorted(nodes.items()) if value > 0]
    wired = folder / "pulsegen_wired.spice"
    wired.write_text("\n".join(lines[:ends[0]] + capacitors + lines[ends[0]:]) + "\n")
    return wired
