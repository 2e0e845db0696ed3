from pathlib import Path

import json

from .. import SizingError, sizing as sizing_module
from ..netlists import environment
from .wiring import estimate, resistances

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
    """The rendered netlist with each node's estimated wiring as a capacitor to vss inside the cell and, when
    the table holds resistance coefficients, a resistor at every device terminal and along every route. A routed
    node keeps its name on the drains' side, and its gates hang from its far end."""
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
    body, extra = lines[:ends[0]], []
    far = {}
    resistance = coefficients.get("resistance") if coefficients else None
    if resistance is not None:
        series = resistances(resistance, sizing)
        for node, ohms in sorted(series["routes"].items()):
            if ohms <= 0:
                continue
            far[node] = f"{node}_far"
            extra.append(f"rroute_{node} {node} {node}_far {ohms:.6g}")
        for index, line in enumerate(body):
            words = line.split()
            name = words[0][1:] if words and words[0][:1] in "Xx" else None
            if name not in series["devices"]:
                continue
            ohms = series["devices"][name]
            pins = {"d": words[1], "g": words[2], "s": words[3]}
            for role, net in pins.items():
                inner = f"{net}_{name}_{role}"
                start = far.get(net, net) if role == "g" else net
                extra.append(f"r{role}_{name} {start} {inner} {ohms[role]:.6g}")
                pins[role] = inner
            body[index] = " ".join([words[0], pins["d"], pins["g"], pins["s"], *words[4:]])
    capacitors = []
    for node, value in sorted(nodes.items()):
        if value <= 0:
            continue
        if node in far:
            capacitors += [f"cwire_{node} {node} vss {value / 2:.6g}", f"cwire_{node}_far {far[node]} vss {value / 2:.6g}"]
        else:
            capacitors.append(f"cwire_{node} {node} vss {value:.6g}")
    wired = folder / "pulsegen_wired.spice"
    wired.write_text("\n".join(body + extra + capacitors + lines[ends[0]:]) + "\n")
    return wired
