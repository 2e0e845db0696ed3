import json
import math
import re
from pathlib import Path

import numpy as np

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
    sizing = sizing_module.load(sizing_path)
    document = {"written_by": command, "extracted": Path(extracted).as_posix(),
                "sizing": Path(sizing_path).as_posix(), **fit(extracted, sizing),
                "resistance": fit_resistance(extracted, sizing)}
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
    coefficients["resistance"] = load_resistance(path)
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


# resistance of the estimate: each device's source and drain as ohm times micron of width, each gate
# finger as ohm per square of poly, and each route as ohm per micron, fitted from an extracted layout

RAILS = ("vdd", "vss", "out")
RESISTANCE_KEYS = ("rail_ohm_um", "node_ohm_um", "driver_ohm_um", "gate_ohm_per_square", "route_ohm_per_um")


def _network(path):
    """Resistors and device fingers of a flat extracted netlist."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"{path}: {error.strerror}") from error
    resistors, fingers = [], []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0][0] in "Rr":
            value = float(words[3]) if len(words) == 4 and VALUE.match(words[3]) else math.nan
            if not math.isfinite(value) or value <= 0:
                raise SimulationError(f"{path}: unreadable resistor {line.strip()!r}")
            resistors.append((words[1], words[2], value))
        elif words[0][0] in "Xx":
            parameters = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            try:
                fingers.append({"d": words[1], "g": words[2], "s": words[3], "model": words[5],
                                "w": float(parameters["w"]), "l": float(parameters["l"])})
            except (IndexError, KeyError, ValueError):
                raise SimulationError(f"{path}: unreadable device {line.strip()!r}") from None
    if not resistors:
        raise SimulationError(f"{path}: no resistor; is it an extraction with resistance?")
    return resistors, fingers


def effective(resistors, first, second):
    """Ohm between two groups of nodes, each group tied together, through the given resistors."""
    first, second = set(first), set(second)
    index = {}
    for a, b, _ in resistors:
        for node in (a, b):
            key = "first" if node in first else "second" if node in second else node
            index.setdefault(key, len(index))
    if "first" not in index or "second" not in index:
        raise SimulationError(f"no resistor reaches {sorted(first)[0] if 'first' not in index else sorted(second)[0]}")
    size = len(index)
    laplacian = np.zeros((size, size))
    for a, b, value in resistors:
        i = index["first" if a in first else "second" if a in second else a]
        j = index["first" if b in first else "second" if b in second else b]
        if i == j:
            continue
        conductance = 1.0 / value
        laplacian[i, i] += conductance
        laplacian[j, j] += conductance
        laplacian[i, j] -= conductance
        laplacian[j, i] -= conductance
    keep = [position for position in range(size) if position != index["second"]]
    current = np.zeros(len(keep))
    current[keep.index(index["first"])] = 1.0
    try:
        voltage = np.linalg.solve(laplacian[np.ix_(keep, keep)], current)
    except np.linalg.LinAlgError:
        raise SimulationError(f"{sorted(first)[0]} is not connected to {sorted(second)[0]}") from None
    return float(voltage[keep.index(index["first"])])


def _device_key(gate, model, nets):
    return gate, model, frozenset(nets)


def fit_resistance(extracted, sizing):
    """Resistance coefficients from one extracted layout and its sizing.

    A terminal on a rail or on out is measured to the port. A terminal on a switched node is measured to
    each gate finger that the node drives, which holds its own resistance, the route and the gate's poly,
    and the three are parted by least squares over every such pair."""
    resistors, fingers = _network(extracted)
    by_net = {}
    for resistor in resistors:
        by_net.setdefault(net_of(resistor[0]), []).append(resistor)
    rows = sizing_module.devices(sizing)
    keys = {_device_key(row["g"], row["model"], (row["d"], row["s"])): row for row in rows}
    members = {row["name"]: [] for row in rows}
    for finger in fingers:
        key = _device_key(net_of(finger["g"]), finger["model"], (net_of(finger["d"]), net_of(finger["s"])))
        if key not in keys:
            raise SimulationError(f"{extracted}: a device on {sorted(key[2])} with its gate on {key[0]} is not in "
                                  f"the sizing; is it the layout of this sizing?")
        members[keys[key]["name"]].append(finger)
    empty = [name for name, found in members.items() if not found]
    if empty:
        raise SimulationError(f"{extracted}: no device for {', '.join(empty)}")

    lengths = routes(sizing)
    rail = {"n": [], "p": []}
    driver = {}
    pairs, measured = [], []
    for row in rows:
        kind = "n" if row["model"].endswith("nfet_01v8_lvt") else "p"
        width = row["w"]
        for net in {row["d"], row["s"]}:
            terminals = {finger[role] for finger in members[row["name"]] for role in ("d", "s")
                         if net_of(finger[role]) == net}
            if row["name"] == "mdrv":
                driver[net] = effective(by_net.get(net, []), terminals, {net}) * width
            elif row["name"].startswith("mcap"):
                continue
            elif net in RAILS:
                rail[kind].append(effective(by_net.get(net, []), terminals, {net}) * width)
            elif net in lengths:
                for load in rows:
                    if load["g"] != net:
                        continue
                    gate = members[load["name"]][0]["g"]
                    if gate == net:
                        continue
                    ohms = effective(by_net[net], terminals, {gate})
                    finger_width = load["w"] / load["nf"]
                    pairs.append([1 / width if kind == "n" else 0.0, 1 / width if kind == "p" else 0.0,
                                  lengths[net], finger_width / load["l"]])
                    measured.append(ohms)
    if not rail["n"] or not rail["p"] or set(driver) != {"vdd", "out"} or len(pairs) < 4:
        raise SimulationError(f"{extracted}: too few terminals to fit the resistance")
    # the route and the terminals part poorly on one layout, so the fit keeps every coefficient at zero or
    # above; only the route may end at zero
    # imported here, since the model's readers of this module, every post script among them, never fit
    from scipy.optimize import nnls
    solution = nnls(np.array(pairs), np.array(measured))[0]
    if not np.all(solution[[0, 1, 3]] > 0):
        raise SimulationError(f"{extracted}: the resistance fit left a terminal or gate coefficient at zero")
    fitted = np.array(pairs) @ solution
    worst = float(np.max(np.abs(fitted / np.array(measured) - 1)))
    return {"rail_ohm_um": {kind: float(f"{np.mean(values):.4g}") for kind, values in rail.items()},
            "node_ohm_um": {"n": float(f"{solution[0]:.4g}"), "p": float(f"{solution[1]:.4g}")},
            "driver_ohm_um": {"drain": float(f"{driver['vdd']:.4g}"), "source": float(f"{driver['out']:.4g}")},
            "gate_ohm_per_square": float(f"{solution[3]:.4g}"),
            "route_ohm_per_um": float(f"{solution[2]:.4g}"),
            "fit_pairs": len(measured), "fit_worst": round(worst, 4)}


def load_resistance(path):
    """The resistance coefficients of a wiring table."""
    path = Path(path)
    try:
        document = json.loads(path.read_text())
        table = document["resistance"]
        values = {key: table[key] for key in RESISTANCE_KEYS}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SimulationError(f"{path}: no resistance coefficients ({error})") from error
    result = {}
    for key, value in values.items():
        if isinstance(value, dict):
            result[key] = {part: _positive(f"{path}: {key}.{part}", number) for part, number in value.items()}
        elif key == "route_ohm_per_um" and value == 0:
            result[key] = 0.0
        else:
            result[key] = _positive(f"{path}: {key}", value)
    for key, parts in (("rail_ohm_um", {"n", "p"}), ("node_ohm_um", {"n", "p"}),
                       ("driver_ohm_um", {"drain", "source"})):
        if not isinstance(result[key], dict) or set(result[key]) != parts:
            raise SimulationError(f"{path}: {key} must give exactly {', '.join(sorted(parts))}")
    return result


def resistances(resistance, sizing):
    """Ohm at every device terminal (d, g, s) and along every route of the sizing."""
    devices = {}
    for row in sizing_module.devices(sizing):
        kind = "n" if row["model"].endswith("nfet_01v8_lvt") else "p"
        width, fingers = row["w"], row["nf"]
        terminal = {}
        for role in ("d", "s"):
            net = row[role]
            if row["name"] == "mdrv":
                terminal[role] = resistance["driver_ohm_um"]["drain" if net == "vdd" else "source"] / width
            elif net in RAILS:
                terminal[role] = resistance["rail_ohm_um"][kind] / width
            else:
                terminal[role] = resistance["node_ohm_um"][kind] / width
        terminal["g"] = resistance["gate_ohm_per_square"] * width / fingers / row["l"] / fingers
        devices[row["name"]] = terminal
    lengths = {node: resistance["route_ohm_per_um"] * length for node, length in routes(sizing).items()
               if node != "out"}
    return {"devices": devices, "routes": lengths}


def for_model(coefficients, sizing):
    """The wiring that the model takes: farad on each node and the resistance coefficients, where the table
    has them."""
    nodes = estimate(coefficients, sizing)
    resistance = coefficients.get("resistance")
    if resistance is not None:
        nodes["series"] = {**resistance, "routes": resistances(resistance, sizing)["routes"]}
    return nodes
