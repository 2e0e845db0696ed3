import json
from pathlib import Path

from .. import sizing
from ..netlists import environment
from ..gaincell import cell as cell_module
from ..gaincell import render as cell_render

TEMPLATES = Path(__file__).resolve().parent / "templates"
CELL = "edram8x8"
ROWS = 8
COLUMNS = 8

PIN_DIRECTIONS = {"wwl": "in", "wbl": "in", "rwl": "in", "rbl": "out", "vdd": "inout", "vss": "inout"}
NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"

PRECHARGE = {"w": 0.84, "l": 0.35, "nf": 1}

# the wide pull-up puts the trip near 0.62 vdd; the pfet's threshold caps it at ss_m40_1v32
SENSE_PULL_UP = {"w": 4.0, "l": 0.35, "nf": 1}
SENSE_PULL_DOWN = {"w": 0.42, "l": 0.35, "nf": 1}


def ports():
    return ([f"wwl{row}" for row in range(ROWS)] + [f"rwl{row}" for row in range(ROWS)]
            + [f"wbl{column}" for column in range(COLUMNS)] + ["pre"]
            + [f"q{column}" for column in range(COLUMNS)] + [f"rbl{column}" for column in range(COLUMNS)]
            + ["vdd", "vss"])


def periphery():
    """Devices of each column: precharge pfet and sense inverter, with the drawn diffusion."""
    rows = []
    for column in range(COLUMNS):
        for name, model, drain, gate, source, bulk, geometry in (
                (f"mpre{column}", PFET, f"rbl{column}", "pre", "vdd", "vdd", PRECHARGE),
                (f"msp{column}", PFET, f"q{column}", f"rbl{column}", "vdd", "vdd", SENSE_PULL_UP),
                (f"msn{column}", NFET, f"q{column}", f"rbl{column}", "vss", "vss", SENSE_PULL_DOWN)):
            rows.append({"name": name, "model": model, "d": drain, "g": gate, "s": source, "b": bulk,
                         **geometry, **sizing.diffusion(geometry)})
    return rows


def cells():
    return [{"name": f"xr{row}c{column}", "nets": [f"wwl{row}", f"wbl{column}", f"rwl{row}", f"rbl{column}",
                                                  "vdd", "vss"]}
            for row in range(ROWS) for column in range(COLUMNS)]


def netlist(cell, source="sizing.json"):
    template = environment(TEMPLATES).get_template("edram8x8.spice.j2")
    return template.render(source=source, cell=cell_render.netlist(cell, source), ports=ports(),
                           cells=cells(), devices=periphery(), cell_ports=cell_module.PORTS)


def schematic(source="sizing.json"):
    template = environment(TEMPLATES).get_template("edram8x8.sch.j2")
    return template.render(source=source, ports=ports(), cells=cells(), devices=periphery(), rows=ROWS,
                           columns=COLUMNS, inputs=[port for port in ports()
                                                    if port.startswith(("wwl", "rwl", "wbl", "pre"))],
                           outputs=[port for port in ports() if port.startswith(("q", "rbl"))])


def symbol():
    template = environment(TEMPLATES).get_template("gaincell.sym.j2")
    return template.render(ports=cell_module.PORTS, directions=PIN_DIRECTIONS)


def render(sizing_path, out_dir):
    """The array's netlist, with the gain cell's subcircuit, and its schematic beside the cell's own."""
    cell = cell_module.load(sizing_path)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    source = Path(sizing_path).as_posix()
    target = out_dir / f"{CELL}.spice"
    target.write_text(netlist(cell, source))
    (out_dir / f"{CELL}.sch").write_text(schematic(source))
    (out_dir / "gaincell.sch").write_text(cell_render.schematic(cell, source))
    (out_dir / "gaincell.sym").write_text(symbol())
    (out_dir / "periphery.json").write_text(json.dumps(
        {"precharge": PRECHARGE, "pull_up": SENSE_PULL_UP, "pull_down": SENSE_PULL_DOWN}, indent=1) + "\n")
    return target

