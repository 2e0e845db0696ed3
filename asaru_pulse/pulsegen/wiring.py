import json
import math
import re
from pathlib import Path

from .. import SizingError, sizing as sizing_module
from . import area
from .area import GAP, MARGIN, finger, pair, pitch, span
from ..spice import SimulationError

VALUE = re.compile(r"^([0-9.eE+-]+)$")
SUPPLIES = ("vdd", "vss")
KINDS = ("delay", "capacitor", "nd", "nm", "buffer", "g", "out", "in", "vctrl")
NUMBERED = {"d": "delay", "c": "capacitor", "b": "buffer"}

# a kind that the built layout lacks takes the coefficient of the kind routed the same way
STAND_IN = {"buffer": "nd"}

# against another sizing's extraction: the factor allowed at any node, and over all of them
NODE_LIMIT = 1.5
TOTAL_LIMIT = 1.15

# wire pieces of layout/pulsegen.tcl, um
END = 0.16
STRAP = 1.88
JOINER = 0.88
GATE_PAST_JOINER = 0.13
PAD_INSIDE = 0.165
TRACK_TO_ROW = 0.30
DRAIN_BAR_BELOW_ROW = 0.21
CAP_STRIP = 0.64
SHUNT_GATE_PAST_PITCH = 0.365
VCTRL_VIA_PAST_SHUNT = 0.4
VCTRL_ABOVE_ROW = 0.41
IN_RISE = 1.26
DRIVER_GATE_RUN = 0.5
DRIVER_GATE_LEFT = 0.63
LINE_END = 0.165


def kind_of(node):
    if node in KINDS:
        return node
    prefix, number = node[:1], node[1:]
    if prefix in NUMBERED and number.isdigit():
        return NUMBERED[prefix]
    raise SimulationError(f"node {node!r} is of no kind that the wiring estimate knows")


def net_of(terminal):
    """The schematic net of a terminal of the flat extracted netlist: NET or one of its pieces NET__*."""
    return terminal.split("__", 1)[0]


def _capacitors(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"{path}: {error.strerror}") from error
    rows = []
    for line in lines:
        words = line.split()
        if not words or not words[0][0] in "Cc":
            continue
        if len(words) != 4 or not VALUE.match(words[3]):
            raise SimulationError(f"{path}: unreadable capacitor {line.strip()!r}")
        try:
            value = float(words[3])
        except ValueError:
            raise SimulationError(f"{path}: unreadable capacitor {line.strip()!r}") from None
        if not math.isfinite(value) or value < 0:
            raise SimulationError(f"{path}: capacitor {words[0]} of {words[3]} F")
        rows.append((net_of(words[1]), net_of(words[2]), value))
    if not rows:
        raise SimulationError(f"{path}: no wiring capacitor")
    return rows


def per_net(path):
    """Farad of wiring capacitance on each net, each coupling capacitor counted on both of its nets."""
    totals = {}
    for first, second, value in _capacitors(path):
        for net in {first, second}:
            totals[net] = totals.get(net, 0.0) + value
    return totals


def coupling(path, first, second):
    """Farad between two nets."""
    return sum(value for one, other, value in _capacitors(path) if {one, other} == {first, second})


# device terminals as the layout assigns them: contacts 0, 2, 4 ... are drains
def drains(device):
    return device["nf"] // 2 + 1


def sources(device):
    return (device["nf"] + 1) // 2


def drain_bar(device):
    return 2 * (drains(device) - 1) * pitch(device) + 2 * END


def inverter_output(stage):
    n, p = stage["n"], stage["p"]
    return drains(n) * finger(n) + drains(p) * finger(p) + drain_bar(n) + drain_bar(p) + STRAP


def inverter_input(stage):
    return 2 * (pair(stage) + GATE_PAST_JOINER - PAD_INSIDE) + JOINER


def link(length):
    return length + 2 * END


def routes(sizing):
    """Routed length of every switched node in um, from the placement of layout/pulsegen.tcl."""
    try:
        return _routes(sizing)
    except (KeyError, TypeError, IndexError) as error:
        raise SizingError(f"sizing: no wiring estimate ({error!r})") from error


def _routes(sizing):
    delay, nand, buffer, driver = sizing["delay"], sizing["nand"], sizing["buffer"], sizing["driver"]
    stages = delay["stages"]
    shunt, cap, nand_n, nand_p = delay["shunt"], delay["cap"], nand["n"], nand["p"]
    depth = area.n_depth(sizing)
    lengths = {}

    # delay line: inverter drains, shunt drains and the link to the next input
    for index in range(1, stages + 1):
        following = delay if index < stages else nand
        lengths[f"d{index}"] = (inverter_output(delay) + drains(shunt) * finger(shunt) + drain_bar(shunt)
                                + link(GAP) + link(area.tail(delay) + GAP) + inverter_input(following))

    # capacitor gate: shunt sources, their strips down to the capacitor's gate pads, and the pad bar
    strip = max(finger(delay["n"]), finger(shunt)) - finger(shunt) + CAP_STRIP
    for index in range(1, stages + 1):
        lengths[f"c{index}"] = sources(shunt) * (finger(shunt) + strip) + span(cap) - 2 * PAD_INSIDE

    # nand: one n drain bar, one p drain bar over both pMOS, the series node on the bottom track
    odd = nand_p["nf"] % 2
    p_bar = GAP + pair(nand) + span(nand_p) - odd * pitch(nand_p) + 2 * END
    lengths["nd"] = (drains(nand_n) * finger(nand_n) + 2 * drains(nand_p) * finger(nand_p) + drain_bar(nand_n)
                     + p_bar + STRAP + link(GAP) + inverter_input(buffer[0]))
    odd = nand_n["nf"] % 2
    series_bar = GAP + pair(nand) - pitch(nand_n) + span(nand_n) - odd * pitch(nand_n) + 2 * END
    lengths["nm"] = (drains(nand_n) + sources(nand_n)) * (TRACK_TO_ROW + END + depth - finger(nand_n)) + series_bar

    # buffer chain; the last output runs down the strap and along the bottom track to the driver's gate bar
    for index, stage in enumerate(buffer[:-1], start=1):
        lengths[f"b{index}"] = inverter_output(stage) + link(GAP) + inverter_input(buffer[index])
    lengths["g"] = (inverter_output(buffer[-1]) + TRACK_TO_ROW + depth - DRAIN_BAR_BELOW_ROW
                    + link(DRIVER_GATE_RUN) + TRACK_TO_ROW + depth - finger(driver)
                    + span(driver) + DRIVER_GATE_LEFT - PAD_INSIDE)

    # driver sources under the out plate
    lengths["out"] = sources(driver) * finger(driver) + 2 * (sources(driver) - 1) * pitch(driver) + 2 * END

    # in and vctrl on metal3 over the rails, with a drop to each gate
    stage_pitch = area.stage_pitch(delay)
    x_nand = MARGIN + stages * stage_pitch + pair(nand) + GAP
    lengths["in"] = (inverter_input(delay) + inverter_input(nand) + 2 * (IN_RISE + area.p_height(sizing))
                     + x_nand + LINE_END)
    x_vctrl = MARGIN + (stages - 1) * stage_pitch + pair(delay) + GAP + span(shunt) + VCTRL_VIA_PAST_SHUNT
    rise = area.BELOW_N_ROW + depth + VCTRL_ABOVE_ROW
    lengths["vctrl"] = x_vctrl + LINE_END + stages * (rise + span(shunt) + SHUNT_GATE_PAST_PITCH)
    return lengths


def gate_widths(sizing):
    """Width in um of the gate fingers that each node drives, which couple to their contact strips."""
    try:
        delay, nand, buffer, driver = sizing["delay"], sizing["nand"], sizing["buffer"], sizing["driver"]
        stages = delay["stages"]

        def inverter(stage):
            return stage["n"]["w"] + stage["p"]["w"]

        widths = {f"d{index}": inverter(delay if index < stages else nand) for index in range(1, stages + 1)}
        widths.update({f"c{index}": delay["cap"]["w"] for index in range(1, stages + 1)})
        widths.update({f"b{index}": inverter(buffer[index]) for index in range(1, len(buffer))})
        widths.update({"nd": inverter(buffer[0]), "nm": 0.0, "g": driver["w"], "out": 0.0,
                       "in": inverter(delay) + inverter(nand), "vctrl": stages * delay["shunt"]["w"]})
    except (KeyError, TypeError, IndexError) as error:
        raise SizingError(f"sizing: no wiring estimate ({error!r})") from error
    return widths


def matching(extracted, sizing):
    """Per-net wiring of an extracted netlist whose nets are exactly those of the sizing."""
    totals = per_net(extracted)
    nodes = set(routes(sizing))
    nets = set(totals) - set(SUPPLIES)
    if nets != nodes:
        raise SimulationError(f"{extracted}: nets do not match the sizing (missing {sorted(nodes - nets)}, "
                              f"extra {sorted(nets - nodes)}); is it the layout of this sizing?")
    return totals


def fit(extracted, sizing):
    """Coefficients from one extracted layout and its sizing.

    The driver's gate-to-source coupling, which no wire of g reaches, gives the coupling of a gate finger
    to one side's contact strip; both sides are counted. Each kind's capacitance per micron of route
    carries the rest."""
    totals = matching(extracted, sizing)
    lengths = routes(sizing)
    widths = gate_widths(sizing)

    finger_f = 2 * coupling(extracted, "g", "out") / sizing["driver"]["w"]
    if finger_f <= 0:
        raise SimulationError(f"{extracted}: no coupling between g and out")
    sums = {}
    for node, length in lengths.items():
        charge, route = sums.get(kind_of(node), (0.0, 0.0))
        sums[kind_of(node)] = (charge + totals[node] - finger_f * widths[node], route + length)
    per_um = {}
    for kind, (capacitance, route) in sums.items():
        if capacitance <= 0 or route <= 0:
            raise SimulationError(f"{extracted}: the {kind} nodes leave {capacitance:.3g} F over {route:.3g} um")
        per_um[kind] = capacitance / route
    stand_in = {kind: other for kind, other in STAND_IN.items() if kind not in per_um}
    for kind, other in stand_in.items():
        per_um[kind] = per_um[other]
    nodes = {node: {"route_um": round(lengths[node], 4), "gate_um": round(widths[node], 4),
                    "extracted_f": float(f"{totals[node]:.4g}")} for node in sorted(lengths)}
    return {"f_per_um": {kind: float(f"{per_um[kind]:.4g}") for kind in KINDS},
            "finger_f_per_um": float(f"{finger_f:.4g}"), "stand_in": stand_in, "nodes": nodes}


def write(extracted, sizing_path, out, command):
    document = {"written_by": command, "extracted": Path(extracted).as_posix(),
                "sizing": Path(sizing_path).as_posix(), **fit(extracted, sizing_module.load(sizing_path))}
    Path(out).write_text(json.dumps(document, indent=2) + "\n")
    return Path(out)


def write_totals(extracted, sizing_path, out, command):
    """Per-net wiring of an extracted layout, for holding the estimate against it."""
    totals = matching(extracted, sizing_module.load(sizing_path))
    document = {"written_by": command, "sizing": Path(sizing_path).as_posix(),
                "wiring_f": {net: float(f"{value:.4g}") for net, value in sorted(totals.items())}}
    Path(out).write_text(json.dumps(document, indent=2) + "\n")
    return Path(out)


def _positive(where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SimulationError(f"{where}: expected a positive number, got {value!r}")
    return float(value)


def load(path):
    """Per-kind coefficients of the wiring estimate."""
    path = Path(path)
    try:
        document = json.loads(path.read_text())
        per_um = document["f_per_um"]
        finger_f = document["finger_f_per_um"]
        document["written_by"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SimulationError(f"{path}: no wiring coefficients ({error})") from error
    if not isinstance(per_um, dict) or set(per_um) != set(KINDS):
        raise SimulationError(f"{path}: f_per_um must give exactly the kinds {', '.join(KINDS)}")
    coefficients = {kind: _positive(f"{path}: {kind}", per_um[kind]) for kind in KINDS}
    coefficients["finger"] = _positive(f"{path}: finger_f_per_um", finger_f)
    return coefficients


def estimate(coefficients, sizing):
    """Farad of wiring on every switched node of the sizing, for the model's wiring.get(node, default)."""
    widths = gate_widths(sizing)
    return {node: coefficients[kind_of(node)] * length + coefficients["finger"] * widths[node]
            for node, length in routes(sizing).items()}


def ratios(coefficients, sizing, totals):
    """Estimate over extracted wiring at each node of the sizing."""
    estimated = estimate(coefficients, sizing)
    missing = sorted(set(estimated) - set(totals))
    if missing:
        raise SimulationError(f"no extracted wiring for {', '.join(missing)}")
    for node in estimated:
        if not isinstance(totals[node], (int, float)) or not math.isfinite(totals[node]) or totals[node] <= 0:
            raise SimulationError(f"extracted wiring of {node} is {totals[node]!r}")
    return {node: estimated[node] / totals[node] for node in estimated}


def worst(node_ratios):
    """The node whose estimate is farthest from its extracted wiring, either way, and its ratio."""
    node = max(node_ratios, key=lambda name: (abs(math.log(node_ratios[name])), name))
    return node, node_ratios[node]


def within(ratio, limit):
    return abs(math.log(ratio)) <= math.log(limit)


def check(coefficients, fixture_path, root="."):
    """The estimate against one fixture of make wiring-cases: its worst node and ratio, the ratio over all
    nodes, and whether both hold."""
    fixture_path = Path(fixture_path)
    try:
        fixture = json.loads(fixture_path.read_text())
        sizing_path, totals = Path(root) / fixture["sizing"], fixture["wiring_f"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SimulationError(f"{fixture_path}: no per-net wiring ({error})") from error
    case = sizing_module.load(sizing_path)
    node_ratios = ratios(coefficients, case, totals)
    node, ratio = worst(node_ratios)
    kinds = {}
    for kind in KINDS:
        members = {name: value for name, value in node_ratios.items() if kind_of(name) == kind}
        if members:
            kinds[kind] = worst(members)[1]
    estimated = estimate(coefficients, case)
    total = sum(estimated.values()) / sum(totals[name] for name in estimated)
    return {"case": fixture_path.stem, "node": node, "ratio": ratio, "kinds": kinds, "total": total,
            "holds": within(ratio, NODE_LIMIT) and within(total, TOTAL_LIMIT)}
