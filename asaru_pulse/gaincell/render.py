from pathlib import Path

from ..netlists import environment
from . import cell as cell_module

TEMPLATES = Path(__file__).resolve().parent / "templates"


def netlist(cell, source="sizing.json"):
    template = environment(TEMPLATES).get_template("gaincell.spice.j2")
    return template.render(source=source, ports=cell_module.PORTS, devices=cell_module.devices(cell),
                           capacitor=bool(cell.get("cap")))


def schematic(cell, source="sizing.json"):
    template = environment(TEMPLATES).get_template("gaincell.sch.j2")
    return template.render(source=source, devices=cell_module.devices(cell))


def render(sizing_path, out_dir):
    cell = cell_module.load(sizing_path)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    source = Path(sizing_path).as_posix()
    target = out_dir / "gaincell.spice"
    target.write_text(netlist(cell, source))
    (out_dir / "gaincell.sch").write_text(schematic(cell, source))
    return target
