import math

import numpy as np

from .. import sizing as sizing_module
from .devices import MISMATCH_SAMPLES, floored, table_stage

VCTRL = (0.0, 1.2)
DELAY_COEFFICIENT = 0.7
LOAD_OHMS = 50.0
PERIOD = 1e-6
# 20 % to 80 % of the 50 ps edge at in, as the bench drives it
INPUT_SLEW = 0.6 * 50e-12
# share of a full swing between 20 % and 80 % of a straight ramp
SLEW_SHARE = 0.6
GAUSSIAN_AREA = math.sqrt(math.pi / (4 * math.log(2)))
BISECTIONS = 12
# every one of 30 mismatch samples must hold the FWHM limits
MISMATCH_SIGMAS = 3.0
# the characterised sigma comes from a few tens of samples, which fix it only to about 11 %, so the term takes
# its one-sided upper confidence bound
SPREAD_CONFIDENCE = 0.95


def mobility_ratio(corners, length):
    """mu_n / mu_p from the characterised switching resistances at one L and a 1 um finger."""
    unit = {"w": 1.0, "l": length, "nf": 1}
    return _plain(corners.switching_resistance("p", unit) / corners.switching_resistance("n", unit))


def pmos_width(nmos_width, mu_n, mu_p):
    # equation (1): (W/L)n / (W/L)p = mu_p / mu_n, at equal L
    return nmos_width * mu_n / mu_p


def taper(load, first_input, stages):
    # equation (2)
    return (load / first_input) ** (1.0 / stages)


def chain_delay(stages, r_n, r_p, c_out, c_in, taper_factor):
    # equation (3) as printed: the sum of the rising and falling delays of a chain of equal stages
    return DELAY_COEFFICIENT * stages * (r_n + r_p) * (c_out + taper_factor ** stages * c_in)


def edge_delays(r_n, r_p, load):
    """Falling and rising delay of one stage into its load from a step: equation (3) with N = 1, split by edge."""
    return chain_delay(1, r_n, 0.0, load, 0.0, 1.0), chain_delay(1, 0.0, r_p, load, 0.0, 1.0)


def inverter_gate(corners, stage):
    return corners.gate_capacitance("n", stage["n"]) + corners.gate_capacitance("p", stage["p"])


def inverter_drain(corners, stage):
    return corners.drain_capacitance("n", stage["n"]) + corners.drain_capacitance("p", stage["p"])


def stage_rc(corners, stage, edge, vctrl, parts, load, series=0.0):
    """Resistance of the device that drives the edge, and the node's plain and whole capacitance.

    The plain capacitance holds the stage's own drains and the load beyond them. A delay stage adds its
    shunt's drain, and with vctrl high the whole MOS capacitor, which the stage table then corrects for
    the part that the shunt hides. The NAND's series pair pulls down through twice one device's resistance.
    series is the wiring's resistance in ohm, added to the device's."""
    nand = stage == "nand"
    if edge == "fall":
        resistance = corners.switching_resistance("n", parts["n"]) * (2 if nand else 1) + series
    else:
        resistance = corners.switching_resistance("p", parts["p"]) + series
    plain = (corners.drain_capacitance("n", parts["n"]) + (2 if nand else 1) * corners.drain_capacitance("p", parts["p"])
             + load)
    total = plain
    if stage == "delay":
        plain = plain + corners.shunt_drain(parts["shunt"])
        total = plain + (corners.capacitor(parts["cap"]) if vctrl > 0 else 0.0)
    return resistance, plain, total


def arc(corners, stage, edge, vctrl, parts, load, slew_in=None, floor=0.0, ranges=None, series=0.0):
    """Step term, its correction from the stage table, the output slew and, for a delay stage's falling
    output, the share of vdd where it dwells, for one edge through one stage. floor is the share of vdd
    where a falling input stops. A line stage is a delay stage driven by the one before it, whose edge its
    table holds, so it takes no input slew; its table's load is what lies beyond that next stage's gates."""
    line = stage == "line"
    resistance, plain, total = stage_rc(corners, "delay" if line else stage, edge, vctrl, parts, load, series)
    width = parts["n"]["w"]
    coordinates = [parts["n"]["w"] / parts["n"]["nf"]]
    if stage in ("delay", "line"):
        coordinates += [parts["shunt"]["w"] / parts["shunt"]["nf"], math.sqrt(parts["cap"]["w"] * parts["cap"]["l"])]
    if line:
        coordinates.append((load - inverter_gate(corners, parts)) / width * 1e15)
    else:
        coordinates += [load / width * 1e15, slew_in / (resistance * plain)]
    if floored(stage, edge, vctrl):
        coordinates.append(floor)
    key = table_stage(stage, sizing_module.shunt_device(parts)) if stage in ("delay", "line") else stage
    if ranges is not None:
        ranges.append(corners.beyond(key, edge, vctrl, *coordinates))

    # equation (3) with N = 1 for one edge of one stage
    step = DELAY_COEFFICIENT * resistance * total
    excess = corners.stage(key, edge, vctrl, "excess", *coordinates) * resistance * total
    slew = corners.stage(key, edge, vctrl, "slew", *coordinates) * resistance * total
    dwell = corners.stage(key, edge, vctrl, "dwell", *coordinates) if stage in ("delay", "line") and edge == "fall" \
        else 0.0
    return step, excess, slew, dwell


def _bisect(function, low, high):
    """Root of a function that increases in its argument, per corner, by a fixed number of false-position
    steps that keep the root bracketed (the Illinois form, which halves a stale end's value), or nan where
    the bracket holds no root."""
    low, high = np.array(low, dtype=float), np.array(high, dtype=float)
    at_low, at_high = function(low), function(high)
    found = (at_low <= 0) & (at_high >= 0)
    side = np.zeros(low.shape)
    for _ in range(BISECTIONS):
        span = at_high - at_low
        middle = np.where(span > 0, low - at_low * (high - low) / np.where(span > 0, span, 1.0), 0.5 * (low + high))
        value = function(middle)
        above = value > 0
        high, at_high = np.where(above, middle, high), np.where(above, value, at_high)
        low, at_low = np.where(above, low, middle), np.where(above, at_low, value)
        at_low = np.where(above & (side > 0), 0.5 * at_low, at_low)
        at_high = np.where(~above & (side < 0), 0.5 * at_high, at_high)
        side = np.where(above, 1.0, -1.0)
    return np.where(found, np.where(np.abs(at_low) < np.abs(at_high), low, high), np.nan)


def _kept(corners, name, width, level, solve):
    # the two vctrl settings mostly bring the driver's gate to the same level, so each solution is kept
    memo = corners.__dict__.setdefault("solutions", {})
    key = (name, width, level.tobytes())
    if key not in memo:
        memo[key] = solve()
    return memo[key]


def follower_output(corners, driver, gate, ohms=(0.0, 0.0)):
    """Source voltage of the follower with its gate at the given level, into the 50 ohm load, with the
    wiring's (source, drain) ohms in series with the device."""
    vdd = corners.vdd
    gate = np.ascontiguousarray(np.broadcast_to(np.asarray(gate, dtype=float), vdd.shape))
    return _kept(corners, "follower_output", (driver["w"], *ohms), gate,
                 lambda: _follower_output(corners, driver, gate, ohms))


def _terminals(out, ohms, vdd):
    """The follower's own source and drain levels when out carries the load's current."""
    current = out / LOAD_OHMS
    return out + current * ohms[0], vdd - current * ohms[1]


def _follower_output(corners, driver, gate, ohms):
    vdd = corners.vdd

    def balance(out):
        source, drain = _terminals(out, ohms, vdd)
        return out / LOAD_OHMS - driver["w"] * corners.driver_current(gate - source, drain - source, source)
    out = _bisect(balance, np.zeros_like(vdd), np.maximum(gate, 0.0))
    return np.nan_to_num(out)


def follower_gate(corners, driver, out, ohms=(0.0, 0.0)):
    """Gate level that holds the follower's source at out, or nan where no level up to vdd does."""
    vdd = corners.vdd
    out = np.ascontiguousarray(np.broadcast_to(np.asarray(out, dtype=float), vdd.shape))
    return _kept(corners, "follower_gate", (driver["w"], *ohms), out,
                 lambda: _follower_gate(corners, driver, out, ohms))


def _follower_gate(corners, driver, out, ohms):
    vdd = corners.vdd
    source, drain = _terminals(out, ohms, vdd)

    def balance(gate):
        return driver["w"] * corners.driver_current(gate - source, drain - source, source) - out / LOAD_OHMS
    return _bisect(balance, source, vdd)


def _gate_ohms(series, device):
    fingers = device["nf"]
    return series["gate_ohm_per_square"] * device["w"] / fingers / device["l"] / fingers


def _wire_ohms(series, parts, edge, node, loads, gate_share, pair=1):
    """Wiring resistance of one edge: the driving device's source and drain (each of a series pair), the
    route, and the poly of the gates it drives in parallel, weighted by their share of the node's load."""
    if not series:
        return 0.0
    kind = "n" if edge == "fall" else "p"
    terminals = pair * (series["rail_ohm_um"][kind] + series["node_ohm_um"][kind]) / parts[kind]["w"]
    gates = [_gate_ohms(series, stage[role]) for stage in loads for role in ("n", "p") if role in stage]
    gate = 1.0 / sum(1.0 / ohms for ohms in gates)
    return terminals + series["routes"].get(node, 0.0) + gate * gate_share


def _driver_ohms(series, driver):
    if not series:
        return (0.0, 0.0)
    return (series["driver_ohm_um"]["source"] / driver["w"], series["driver_ohm_um"]["drain"] / driver["w"])


def _ramp(slew):
    return slew / SLEW_SHARE


def _reach(edge):
    """Share of the supply that a node reaches before its trailing edge turns it back.

    A heavily loaded node approaches the rail as an RC edge does, slower near the top than a straight ramp,
    so the leading edge is taken as an exponential with the tabulated 20 % to 80 % time (ln 4 time constants)
    through its t50, and the trailing edge as starting ln 2 of its own time constants before its t50."""
    lead, trail = edge["lead_slew"] / math.log(4), edge["trail_slew"] / math.log(4)
    start = edge["trail"] - trail * math.log(2) - (edge["lead"] - lead * math.log(2))
    reach = 1.0 - np.exp(-np.maximum(start, 0.0) / lead)
    return np.where(edge["trail"] > edge["lead"], reach, 0.0)


def _narrowed(edge):
    """Input times that the next stage sees: a node that turns back below the supply hands on a pulse
    narrowed about its middle, and one that stays below half the supply hands on none."""
    reach = _reach(edge)
    middle = 0.5 * (edge["lead"] + edge["trail"])
    width = (edge["trail"] - edge["lead"]) * np.clip(2 * reach - 1, 0.0, 1.0)
    return middle - width / 2, middle + width / 2


def _cell(delay):
    return {role: delay[role] for role in ("n", "p", "shunt", "cap")}


def pulse(sizing, corners, vctrl, wiring=None):
    """Every node's edges for one rising edge at in, then FWHM and peak across the load.

    Times are from in's 50 % crossing. Each stage adds its step term, equation (3) for one edge, and the
    correction that its stage table gives for the input slew and the load; step_ps sums the step terms
    along the trailing path less those along the leading path, which is their share of the FWHM."""
    wiring = wiring or {}
    delay, nand, buffer, driver = sizing["delay"], sizing["nand"], sizing["buffer"], sizing["driver"]
    stages = delay["stages"]
    zero = np.zeros(len(corners))
    nodes, arcs, ranges = [], [], []
    series = wiring.get("series")

    def wire(parts, edge, node, loads, following, load, pair=1):
        return _wire_ohms(series, parts, edge, node, loads, following / load, pair)

    def driven(parts, edge, delay, slew_in, count=1, stage=None):
        device = parts["n"] if edge == "fall" else parts["p"]
        arcs.append((delay, slew_in, edge, device["w"] * device["l"] * count, stage if stage else len(arcs)))

    # delay line: in rises, so odd nodes fall
    time, slew, steps, dwell = zero, zero + INPUT_SLEW, zero, zero
    for index in range(1, stages + 1):
        name = f"d{index}"
        edge = "fall" if index % 2 else "rise"
        following = inverter_gate(corners, delay if index < stages else nand)
        load = following + wiring.get(name, 0.0)
        kind = "delay" if index == 1 else "line"
        slew_in = slew
        ohms = wire(delay, edge, name, [delay if index < stages else nand], following, load)
        step, excess, slew, dwell = arc(corners, kind, edge, vctrl, _cell(delay), load, slew, dwell, ranges, ohms)
        time, steps = time + step + excess, steps + step
        driven(delay, edge, step + excess, slew_in)
        nodes.append({"name": name, "edge": edge, "t50": time, "slew": slew, "load": stage_rc(
            corners, "delay", edge, vctrl, _cell(delay), load, ohms)[2]})

    # nd falls on in and rises on the last line node
    parts = {"n": nand["n"], "p": nand["p"]}
    following = inverter_gate(corners, buffer[0])
    load = following + wiring.get("nd", 0.0)
    lead_ohms = wire(parts, "fall", "nd", [buffer[0]], following, load, 2)
    trail_ohms = wire(parts, "rise", "nd", [buffer[0]], following, load)
    lead_step, lead_excess, lead_slew, _ = arc(corners, "nand", "fall", 0.0, parts, load, zero + INPUT_SLEW,
                                               ranges=ranges, series=lead_ohms)
    trail_step, trail_excess, trail_slew, _ = arc(corners, "nand", "rise", 0.0, parts, load, slew, dwell, ranges,
                                                  trail_ohms)
    driven(parts, "fall", lead_step + lead_excess, zero + INPUT_SLEW, 2)
    driven(parts, "rise", trail_step + trail_excess, slew)
    edge = {"name": "nd", "lead": lead_step + lead_excess, "lead_slew": lead_slew, "lead_step": lead_step,
            "trail": time + trail_step + trail_excess, "trail_slew": trail_slew, "trail_step": steps + trail_step,
            "falling": True, "load": stage_rc(corners, "nand", "rise", 0.0, parts, load, trail_ohms)[2]}
    pairs = [edge]

    # buffer: each stage moves both edges
    for index, stage in enumerate(buffer, start=1):
        last = index == len(buffer)
        name = "g" if last else f"b{index}"
        following = corners.gate_capacitance("n", driver) if last else inverter_gate(corners, buffer[index])
        load = following + wiring.get(name, 0.0)
        lead_in, trail_in = _narrowed(edge)
        lead_output, trail_output = ("rise", "fall") if edge["falling"] else ("fall", "rise")
        loads = [{"n": driver}] if last else [buffer[index]]
        lead_ohms = wire(stage, lead_output, name, loads, following, load)
        trail_ohms = wire(stage, trail_output, name, loads, following, load)
        lead_step, lead_excess, lead_slew, _ = arc(corners, "inverter", lead_output, 0.0, stage, load,
                                                   edge["lead_slew"], ranges=ranges, series=lead_ohms)
        trail_step, trail_excess, trail_slew, _ = arc(corners, "inverter", trail_output, 0.0, stage, load,
                                                      edge["trail_slew"], ranges=ranges, series=trail_ohms)
        driven(stage, lead_output, lead_step + lead_excess, edge["lead_slew"], stage=name)
        driven(stage, trail_output, trail_step + trail_excess, edge["trail_slew"], stage=name)
        edge = {"name": name, "lead": lead_in + lead_step + lead_excess, "lead_slew": lead_slew,
                "lead_step": edge["lead_step"] + lead_step, "trail": trail_in + trail_step + trail_excess,
                "trail_slew": trail_slew, "trail_step": edge["trail_step"] + trail_step,
                "falling": not edge["falling"], "load": stage_rc(corners, "inverter", "rise", 0.0, stage, load,
                                                                 lead_ohms)[2]}
        pairs.append(edge)

    # the output follows the gate through the driver; its half-peak crossings lie where the gate's
    # ramps pass the level that holds half the peak
    vdd = corners.vdd
    gate_peak = vdd * _reach(edge)
    ohms = _driver_ohms(series, driver)
    peak = follower_output(corners, driver, gate_peak, ohms)
    half_gate = follower_gate(corners, driver, peak / 2, ohms)
    above = np.nan_to_num(half_gate / vdd - 0.5, nan=0.0)
    rise = edge["lead"] + above * _ramp(edge["lead_slew"])
    fall = edge["trail"] - above * _ramp(edge["trail_slew"])
    live = (peak > 0) & np.isfinite(half_gate) & (half_gate < gate_peak)
    fwhm = np.where(live, np.maximum(fall - rise, 0.0), 0.0)
    return {"fwhm": fwhm, "peak": peak, "rise": rise, "fall": fall, "gate_peak": gate_peak,
            "step": edge["trail_step"] - edge["lead_step"], "line": time, "nodes": nodes, "pairs": pairs,
            "arcs": arcs, "beyond": np.max(ranges, axis=0), "reach": np.min([_reach(pair) for pair in pairs], axis=0)}


def _plain(value):
    value = np.asarray(value, dtype=float)
    return float(value[0]) if value.shape == (1,) else value


def trace(sizing, corners, vctrl, wiring=None):
    """Each node's edges for one rising edge at in: t50 from in's 50 % crossing and 20 % to 80 % slew, and
    the share of the supply that each NAND and buffer node reaches before its trailing edge turns it back.
    Values are floats for a single corner and arrays over the corners otherwise."""
    shape = pulse(sizing, corners, vctrl, wiring)
    edges = [{"node": node["name"], "edge": node["edge"], "t50": _plain(node["t50"]), "slew": _plain(node["slew"])}
             for node in shape["nodes"]]
    swings = {}
    for pair in shape["pairs"]:
        lead, trail = ("fall", "rise") if pair["falling"] else ("rise", "fall")
        swings[pair["name"]] = _plain(_reach(pair))
        edges.append({"node": pair["name"], "edge": lead, "t50": _plain(pair["lead"]),
                      "slew": _plain(pair["lead_slew"])})
        edges.append({"node": pair["name"], "edge": trail, "t50": _plain(pair["trail"]),
                      "slew": _plain(pair["trail_slew"])})
    return {"edges": edges, "out": {"rise": _plain(shape["rise"]), "fall": _plain(shape["fall"])},
            "fwhm": _plain(shape["fwhm"]), "peak": _plain(shape["peak"]), "step": _plain(shape["step"]),
            "swing": swings, "reach": _plain(shape["reach"]), "beyond": _plain(shape["beyond"])}


def fwhm_spread(sizing, corners, wiring=None, vctrl=VCTRL[0], shape=None):
    """Sigma over mean of the FWHM from mismatch: each stage's edge varies with the gate area of the device
    that drives it, as the characterised inverter does, by a share of its delay and by a share of its input's
    slew. The delay shares vary alone. The slew share comes from the stage's switching threshold, so on a
    buffer stage it moves both edges of the pulse and narrows or widens it by the sum of the two."""
    shape = shape or pulse(sizing, corners, vctrl, wiring)
    variance, thresholds = 0.0, {}
    for delay, slew_in, edge, area, stage in shape["arcs"]:
        variance = variance + (delay * corners.mismatch(edge, area)) ** 2
        thresholds[stage] = thresholds.get(stage, 0.0) + slew_in * corners.slew_mismatch(edge, area)
    variance = variance + sum(share ** 2 for share in thresholds.values())
    fwhm = shape["fwhm"]
    sigma = np.sqrt(variance) * sigma_bound(MISMATCH_SAMPLES)
    return _plain(np.where(fwhm > 0, sigma / np.where(fwhm > 0, fwhm, 1.0), 0.0))


def sigma_bound(samples, confidence=SPREAD_CONFIDENCE):
    """Upper confidence bound of a sigma estimated from this many samples, over the estimate."""
    # scipy.stats takes most of a second to import, which every post script of the pulse bench would pay
    from scipy.stats import chi2
    if samples < 2:
        raise ValueError(f"a sigma from {samples} sample has no bound")
    return math.sqrt((samples - 1) / chi2.ppf(1 - confidence, samples - 1))


def rest_leakage(sizing, corners, level):
    """Supply current with in held at level (0 or 1) and no edge."""
    vdd = corners.vdd
    delay, nand, buffer, driver = sizing["delay"], sizing["nand"], sizing["buffer"], sizing["driver"]
    current = np.zeros(len(corners))
    state = level
    for _ in range(delay["stages"]):
        state = 1 - state
        current = current + (corners.off_current("n", delay["n"], vdd) if state
                             else corners.off_current("p", delay["p"], vdd))
    # nd rests high; the nMOS of the stack whose gate is low holds the whole supply
    current = current + corners.off_current("n", nand["n"], vdd)
    state = 1
    for stage in buffer:
        state = 1 - state
        current = current + (corners.off_current("n", stage["n"], vdd) if state
                             else corners.off_current("p", stage["p"], vdd))
    return current + corners.off_current("n", driver, vdd)


def energy(sizing, corners, vctrl, wiring=None, shape=None):
    """Supply energy over one period holding one pulse, with in high for half of it."""
    vdd = corners.vdd
    shape = shape or pulse(sizing, corners, vctrl, wiring)
    switched = sum(node["load"] for node in shape["nodes"]) + sum(pair["load"] for pair in shape["pairs"])
    drive = vdd * shape["peak"] / LOAD_OHMS * shape["fwhm"] * GAUSSIAN_AREA
    leakage = 0.5 * (rest_leakage(sizing, corners, 0) + rest_leakage(sizing, corners, 1)) * vdd * PERIOD
    return vdd ** 2 * switched + drive + leakage


def idle_current(sizing, corners):
    return np.maximum(rest_leakage(sizing, corners, 0), rest_leakage(sizing, corners, 1))


def figures(sizing, corners, wiring=None, shapes=None):
    """The figures of the limits file that the model predicts, in the units of its rows, as arrays over
    the corners (floats for a single corner)."""
    low, high = shapes or (pulse(sizing, corners, VCTRL[0], wiring), pulse(sizing, corners, VCTRL[1], wiring))
    ratio = np.where(low["fwhm"] > 0, high["fwhm"] / np.where(low["fwhm"] > 0, low["fwhm"], 1.0), 0.0)
    values = {
        "pulse.fwhm0_ps": low["fwhm"] * 1e12,
        "pulse.fwhm1_ps": high["fwhm"] * 1e12,
        "pulse.tuning_ratio": ratio,
        "pulse.peak_mv": np.minimum(low["peak"], high["peak"]) * 1e3,
        "energy.energy_pj": np.maximum(energy(sizing, corners, VCTRL[0], wiring, low),
                                       energy(sizing, corners, VCTRL[1], wiring, high)) * 1e12,
        "idle.idle_ua": idle_current(sizing, corners) * 1e6,
    }
    return {name: _plain(value) for name, value in values.items()}


def least(values):
    """The least value and its corner, from a mapping of corner to value."""
    corner = min(values, key=lambda name: (values[name], name))
    return values[corner], corner


def greatest(values):
    corner = max(values, key=lambda name: (values[name], name))
    return values[corner], corner
