from pathlib import Path

from .. import sizing as sizing_module
from ..netlists import environment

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
