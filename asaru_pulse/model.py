import math

VCTRL = (0.0, 1.2)
DELAY_COEFFICIENT = 0.7
LOAD_OHMS = 50.0
PERIOD = 1e-6
# a 50 ps edge at in, as the bench drives it, is the ramp of a stage whose delay is half of that
INPUT_EDGE = 25e-12
# a node's full swing, as a straight ramp with the 10 % to 90 % time of an RC edge (2.2 RC), is
# 2.2 / 0.8 RC long, or this many times the step delay 0.7 RC
RAMP = 2.2 / 0.8 / 0.7
GAUSSIAN_AREA = math.sqrt(math.pi / (4 * math.log(2)))


def mobility_ratio(corner, length):
    """mu_n / mu_p from the characterised switching resistances at one L and a 1 um finger."""
    unit = {"w": 1.0, "l": length, "nf": 1}
    return corner.switching_resistance("p", unit) / corner.switching_resistance("n", unit)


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


def _stage(corner, n_device, p_device, load, series=1):
    """Step delays of a stage, and the shares of the driving edges that it adds to them."""
    fall, rise = edge_delays(series * corner.switching_resistance("n", n_device),
                             corner.switching_resistance("p", p_device), load)
    return {"fall": fall, "rise": rise, "fall_gain": corner.slope_gain("n", n_device),
            "rise_gain": corner.slope_gain("p", p_device)}


def inverter_gate(corner, stage):
    return corner.gate_capacitance("n", stage["n"]) + corner.gate_capacitance("p", stage["p"])


def inverter_drain(corner, stage):
    return corner.drain_capacitance("n", stage["n"]) + corner.drain_capacitance("p", stage["p"])


def nodes(sizing, corner, vctrl, wiring=None):
    """Switched nodes in order from in to g, with their loads and step delays."""
    wiring = wiring or {}
    delay, nand, buffer, driver = sizing["delay"], sizing["nand"], sizing["buffer"], sizing["driver"]
    stages = delay["stages"]
    rows = []

    for index in range(1, stages + 1):
        edge = "fall" if index % 2 else "rise"
        following = inverter_gate(corner, delay) if index < stages else inverter_gate(corner, nand)
        name = f"d{index}"
        load = inverter_drain(corner, delay) + corner.cell_load(edge, vctrl) + following + wiring.get(name, 0.0)
        energy_load = load - corner.cell_load(edge, vctrl) + corner.cell_load("rise", vctrl)
        rows.append({"name": name, "load": load, "energy_load": energy_load,
                     **_stage(corner, delay["n"], delay["p"], load)})

    # one nMOS drain on nd, the other on the stack's middle node; the series pair pulls down
    load = (corner.drain_capacitance("n", nand["n"]) + 2 * corner.drain_capacitance("p", nand["p"])
            + inverter_gate(corner, buffer[0]) + wiring.get("nd", 0.0))
    rows.append({"name": "nd", "load": load, "energy_load": load, **_stage(corner, nand["n"], nand["p"], load, 2)})

    for index, stage in enumerate(buffer, start=1):
        last = index == len(buffer)
        name = "g" if last else f"b{index}"
        following = corner.gate_capacitance("n", driver) if last else inverter_gate(corner, buffer[index])
        load = inverter_drain(corner, stage) + following + wiring.get(name, 0.0)
        rows.append({"name": name, "load": load, "energy_load": load, **_stage(corner, stage["n"], stage["p"], load)})
    return rows


def _edge(row, output, driving):
    """Delay of the node's edge in the given direction, after an input edge whose own step delay is given.

    The input's ramp follows from its own step delay, not from the slope it inherited, so the share
    taken from the input does not pile up along the chain."""
    return row[output] + row[f"{output}_gain"] * driving


def _solve(function, low, high, count=40):
    """Root of an increasing function by bisection, a fixed number of halvings."""
    if function(low) > 0 or function(high) < 0:
        return None
    for _ in range(count):
        middle = 0.5 * (low + high)
        if function(middle) > 0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def follower_output(corner, driver, gate):
    """Source voltage of the follower with its gate at the given level, into the 50 ohm load."""
    vdd = corner.vdd
    width = driver["w"]

    def balance(out):
        return out / LOAD_OHMS - width * corner.driver_current(gate - out, vdd - out, out)
    return _solve(balance, 0.0, max(gate, 0.0)) or 0.0


def follower_gate(corner, driver, out):
    """Gate level that holds the follower's source at out."""
    vdd = corner.vdd
    width = driver["w"]

    def balance(gate):
        return width * corner.driver_current(gate - out, vdd - out, out) - out / LOAD_OHMS
    return _solve(balance, out, vdd)


def _swing(width, start_step, end_step):
    """Share of the supply that a node reaches in a pulse of the given width between its two ramps."""
    if width <= 0:
        return 0.0
    return min(1.0, 0.5 + width / (RAMP * (start_step + end_step)))


def pulse(sizing, corner, vctrl, wiring=None):
    """FWHM and peak across the load for one rising edge at in."""
    rows = nodes(sizing, corner, vctrl, wiring)
    stages = sizing["delay"]["stages"]

    # the line: in rises, so odd nodes fall
    line, driving = 0.0, INPUT_EDGE
    for index, row in enumerate(rows[:stages]):
        output = "fall" if index % 2 == 0 else "rise"
        line += _edge(row, output, driving)
        driving = row[output]

    # nd falls on in and rises on the last line node; each buffer stage shifts both edges, and a node
    # whose pulse is shorter than its ramps turns back early and hands on a narrower pulse
    vdd = corner.vdd
    nand = rows[stages]
    width = line + _edge(nand, "rise", driving) - _edge(nand, "fall", INPUT_EDGE)
    start_step, end_step = nand["fall"], nand["rise"]
    swing = _swing(width, start_step, end_step)
    falling = True
    for row in rows[stages + 1:]:
        start_output, end_output = ("rise", "fall") if falling else ("fall", "rise")
        width = (width * min(1.0, max(0.0, 2 * swing - 1)) + _edge(row, end_output, end_step)
                 - _edge(row, start_output, start_step))
        start_step, end_step = row[start_output], row[end_output]
        swing = _swing(width, start_step, end_step)
        falling = not falling

    # the driver's gate turns back below vdd when its pulse is shorter than its ramps
    gate = rows[-1]
    ramps = RAMP * (gate["rise"] + gate["fall"])
    gate_peak = vdd * swing
    peak = follower_output(corner, sizing["driver"], gate_peak) if gate_peak > 0 else 0.0
    half_gate = follower_gate(corner, sizing["driver"], peak / 2) if peak > 0 else None
    if half_gate is None or half_gate >= gate_peak:
        fwhm = 0.0
    else:
        fwhm = width - (half_gate / vdd - 0.5) * ramps
    return {"fwhm": max(fwhm, 0.0), "peak": peak, "gate_width": width, "gate_peak": gate_peak, "line": line,
            "nodes": rows}


def trace(sizing, corner, vctrl, wiring=None):
    """Each node's edges for one rising edge at in: t50 from in's 50 % crossing and 20 % to 80 % slew."""
    shape = pulse(sizing, corner, vctrl, wiring)
    rows = shape["nodes"]
    stages = sizing["delay"]["stages"]
    edges = []

    time, driving = 0.0, INPUT_EDGE
    for index, row in enumerate(rows[:stages]):
        output = "fall" if index % 2 == 0 else "rise"
        time += _edge(row, output, driving)
        driving = row[output]
        edges.append({"node": row["name"], "edge": output, "t50": time, "slew": 0.6 * RAMP * row[output]})

    nand = rows[stages]
    lead = _edge(nand, "fall", INPUT_EDGE)
    trail = time + _edge(nand, "rise", driving)
    lead_step, trail_step = nand["fall"], nand["rise"]
    edges.append({"node": "nd", "edge": "fall", "t50": lead, "slew": 0.6 * RAMP * lead_step})
    edges.append({"node": "nd", "edge": "rise", "t50": trail, "slew": 0.6 * RAMP * trail_step})
    falling = True
    for row in rows[stages + 1:]:
        lead_output, trail_output = ("rise", "fall") if falling else ("fall", "rise")
        lead += _edge(row, lead_output, lead_step)
        trail += _edge(row, trail_output, trail_step)
        lead_step, trail_step = row[lead_output], row[trail_output]
        edges.append({"node": row["name"], "edge": lead_output, "t50": lead, "slew": 0.6 * RAMP * lead_step})
        edges.append({"node": row["name"], "edge": trail_output, "t50": trail, "slew": 0.6 * RAMP * trail_step})
        falling = not falling

    middle = 0.5 * (lead + trail)
    out = {"rise": middle - shape["fwhm"] / 2, "fall": middle + shape["fwhm"] / 2}
    return {"edges": edges, "out": out, "fwhm": shape["fwhm"], "peak": shape["peak"]}


def rest_leakage(sizing, corner, level):
    """Supply current with in held at level (0 or 1) and no edge."""
    vdd = corner.vdd
    delay, nand, buffer, driver = sizing["delay"], sizing["nand"], sizing["buffer"], sizing["driver"]
    current = 0.0
    state = level
    for _ in range(delay["stages"]):
        state = 1 - state
        current += corner.off_current("n", delay["n"], vdd) if state else corner.off_current("p", delay["p"], vdd)
    # nd rests high; the nMOS of the stack whose gate is low holds the whole supply
    current += corner.off_current("n", nand["n"], vdd)
    state = 1
    for stage in buffer:
        state = 1 - state
        current += corner.off_current("n", stage["n"], vdd) if state else corner.off_current("p", stage["p"], vdd)
    current += corner.off_current("n", driver, vdd)
    return current


def energy(sizing, corner, vctrl, wiring=None, shape=None):
    """Supply energy over one period holding one pulse, with in high for half of it."""
    vdd = corner.vdd
    shape = shape or pulse(sizing, corner, vctrl, wiring)
    switching = vdd ** 2 * sum(row["energy_load"] for row in shape["nodes"])
    drive = vdd * shape["peak"] / LOAD_OHMS * shape["fwhm"] * GAUSSIAN_AREA
    leakage = 0.5 * (rest_leakage(sizing, corner, 0) + rest_leakage(sizing, corner, 1)) * vdd * PERIOD
    return switching + drive + leakage


def idle_current(sizing, corner):
    return max(rest_leakage(sizing, corner, 0), rest_leakage(sizing, corner, 1))


def figures(sizing, corner, wiring=None):
    """The figures of the limits file that the model predicts, in the units of its rows."""
    low = pulse(sizing, corner, VCTRL[0], wiring)
    high = pulse(sizing, corner, VCTRL[1], wiring)
    return {
        "pulse.fwhm0_ps": low["fwhm"] * 1e12,
        "pulse.fwhm1_ps": high["fwhm"] * 1e12,
        "pulse.tuning_ratio": high["fwhm"] / low["fwhm"] if low["fwhm"] > 0 else 0.0,
        "pulse.peak_mv": min(low["peak"], high["peak"]) * 1e3,
        "energy.energy_pj": max(energy(sizing, corner, VCTRL[0], wiring, low),
                                energy(sizing, corner, VCTRL[1], wiring, high)) * 1e12,
        "idle.idle_ua": idle_current(sizing, corner) * 1e6,
    }


def least(values):
    """The least value and its corner, from a mapping of corner to value."""
    corner = min(values, key=lambda name: (values[name], name))
    return values[corner], corner


def greatest(values):
    corner = max(values, key=lambda name: (values[name], name))
    return values[corner], corner
