import math
from pathlib import Path

import numpy as np

from .. import characterise as pool, sizing
from ..spice import SimulationError, corners as read_corners
from . import DECKS, devices, model
from .devices import MISMATCH_N_W, MISMATCH_SAMPLES, TABLES, floored

LIMITS = "signoff/pulsegen.limits.toml"
OUT = "data/characterisation"
RUNS = "build/runs/characterise"
HAND_SIZING = "data/pulsegen-hand.json"

VGS_STEPS = 12
VDS_STEPS = 6
VSB = (0.0, 0.1, 0.2, 0.3, 0.4, 0.6)
CAP_SIDES = (1.0, 2.5, 5.0)

# stage tables: input 20 % to 80 % slew over the stage's R C, and load beyond the stage's own drains
STAGE_X = (0.1, 0.3, 1.0, 3.0, 8.0)
DELAY_X = (0.1, 0.2, 0.4, 1.0, 2.5)
STAGE_LOADS = (3.0, 12.0, 48.0)
INVERTER_WIDTHS = (0.42, 1.0, 4.0)
NAND_WIDTHS = (0.84, 2.0, 5.0)
CELL_INVERTERS = (0.42, 1.0, 2.0)
CELL_SHUNTS = (0.42, 1.0, 2.5)
CELL_LOADS = (3.0, 12.0)
LINE_LOADS = (0.3, 3.0, 15.0)
LINE_INPUT_EDGE = 50e-12
# the front stage of a line carries about the wiring of a delay node beyond the measured stage's gates
LINE_FRONT_FF_PER_UM = 3.0
CELL_VCTRL = (0.0, 1.2)
# where a falling input stops, as a share of vdd
STAGE_FLOORS = (0.0, 0.15, 0.3)
SLEW_SHARE = 0.6
STAGE_START = 100e-12
MISMATCH_LOAD_FF_PER_UM = 12.0
# 0 % to 100 % time of the slow input edge of the mismatch deck
MISMATCH_SLOW_RAMP = 1e-9

TEMPLATES = pool.environment(DECKS)


def deck(template, corner, **context):
    return pool.deck(template, corner, TEMPLATES, **context)


# delay cell shunt

SHUNT_ON_VDS = 0.05


def shunt_geometry(width, kind):
    return {**pool.geometry(width, sizing.SHUNT_L_MIN[kind]), "device": kind}


def shunt_run(corner, kind):
    """On-resistance with the gate at the high vctrl and a small drain voltage, leakage with the gate low and
    the whole supply across the capacitor's side, and the gate's and each junction's charge over a step, of
    the shunt at its least L and every width of the stage tables."""
    vdd = corner["vdd"]
    vctrl = CELL_VCTRL[-1]
    model_name = sizing.SHUNT_DEVICES[kind]
    plan = [{"index": index, "dut": shunt_geometry(width, kind)} for index, width in enumerate(CELL_SHUNTS)]
    text = deck("shunt.sp.j2", corner, model=model_name, vdd=vdd, vctrl=vctrl, on_vds=SHUNT_ON_VDS, points=plan,
                step_start=pool.seconds(pool.STEP_START), step_end=pool.seconds(pool.STEP_END),
                stop=pool.seconds(pool.CHARGE_STOP), max_step="0.2p")
    names = [f"{name}_{point['index']}" for point in plan for name in ("r_on", "i_leak", "q_gate", "q_junction")]

    def collect(values):
        rows = []
        for point in plan:
            k, dut = point["index"], point["dut"]
            # the junction step charges both terminals, so each takes half
            figures = [("r_on", values[f"r_on_{k}"], "ohm", vctrl, SHUNT_ON_VDS),
                       ("i_leak", values[f"i_leak_{k}"], "A", 0.0, vdd),
                       ("c_gate", values[f"q_gate_{k}"] / vctrl * 1e15, "fF", vctrl, 0.0),
                       ("c_junction", values[f"q_junction_{k}"] / vdd / 2 * 1e15, "fF", 0.0, vdd)]
            for quantity, value, unit, vgs, vds in figures:
                rows.append(pool.row(corner, model_name, dut, quantity, value, unit, vgs_v=vgs, vds_v=vds))
        return rows

    return pool.Run("shunt", corner, model_name, "shunt", text, names, collect)


# delay cell capacitor

def capacitor_run(corner):
    vdd = corner["vdd"]
    plan = [{"index": index, "dut": pool.geometry(side, side)} for index, side in enumerate(CAP_SIDES)]
    text = deck("charge.sp.j2", corner, model=pool.NFET, terminal="gate", rest=0, target=vdd, points=plan,
                step_start=pool.seconds(pool.STEP_START), step_end=pool.seconds(pool.STEP_END),
                stop=pool.seconds(pool.CHARGE_STOP), max_step="0.2p")
    names = [f"{kind}_{point['index']}" for point in plan for kind in ("charge", "settled")]

    def collect(values):
        rows = []
        for point in plan:
            charge = pool.step_charge(values[f"charge_{point['index']}"], values[f"settled_{point['index']}"])
            area = point["dut"]["w"] * point["dut"]["l"]
            rows.append(pool.row(corner, pool.NFET, point["dut"], "c_cap", charge / vdd / area * 1e15, "fF/um2"))
        return rows

    return pool.Run("capacitance", corner, pool.NFET, "c_cap", text, names, collect)


# driver current

def driver_run(corner, hand):
    vdd = corner["vdd"]
    driver = hand["driver"]
    item = pool.geometry(driver["w"], driver["l"], driver["nf"])
    vgs = pool.sweep(pool.steps(vdd, VGS_STEPS, first=0))
    vds = pool.sweep(pool.steps(vdd, VDS_STEPS))
    text = deck("driver.sp.j2", corner, model=pool.NFET, geometry=item, vsb_values=VSB, vgs=vgs, vds=vds)
    count = len(vgs["values"]) * len(vds["values"])
    names = [f"id_{b}_{index}" for b in range(len(VSB)) for index in range(count)]

    def collect(values):
        rows = []
        for b, vsb in enumerate(VSB):
            for j, gate in enumerate(vgs["values"]):
                for i, drain in enumerate(vds["values"]):
                    current = values[f"id_{b}_{j * len(vds['values']) + i}"] / item["w"]
                    rows.append(pool.row(corner, pool.NFET, item, "i_d", current, "A/um", vgs_v=gate, vds_v=drain,
                                         vsb_v=vsb))
        return rows

    return pool.Run("driver_current", corner, pool.NFET, "i_d", text, names, collect)


# stage delay tables

def stage_points(stage):
    """Geometries of one stage table, each with its load beyond the stage's own drains (for a line stage,
    beyond the next stage's gates)."""
    if stage in ("delay", "line"):
        loads = LINE_LOADS if stage == "line" else CELL_LOADS
        grid = [(n, shunt, side, load) for n in CELL_INVERTERS for shunt in CELL_SHUNTS for side in CAP_SIDES
                for load in loads]
    else:
        widths = NAND_WIDTHS if stage == "nand" else INVERTER_WIDTHS
        grid = [(n, 0.0, 0.0, load) for n in widths for load in STAGE_LOADS]
    return [{"n_w_um": n, "shunt_w_um": shunt, "cap_side_um": side, "load_ff_per_um": load}
            for n, shunt, side, load in grid]


def stage_devices(stage, point, shunt="lvt"):
    """The devices of a characterised stage: the pMOS at PARTNER_RATIO times the nMOS, as equation (1)
    gives it, and a NAND's pMOS at half of that, since its series nMOS pair is twice an inverter's. A delay
    cell's shunt is the given device at its least L."""
    n_width = point["n_w_um"]
    share = 0.5 if stage == "nand" else 1.0
    p_width = round(n_width * pool.PARTNER_RATIO * share / sizing.GRID) * sizing.GRID
    parts = {"n": pool.geometry(n_width, sizing.L_MIN), "p": pool.geometry(max(sizing.W_MIN, p_width), sizing.L_MIN)}
    if stage in ("delay", "line"):
        parts["shunt"] = pool.geometry(point["shunt_w_um"], sizing.L_MIN) if shunt == "lvt" else \
            shunt_geometry(point["shunt_w_um"], shunt)
        parts["cap"] = pool.geometry(point["cap_side_um"], point["cap_side_um"])
    return parts


def stage_run(corner, stage, edge, vctrl, corners, floor=0.0, shunt="lvt"):
    """t50 and output slew of a stage driven by straight ramps, normalised by the stage's own R C so that
    the table holds for other sizes; a falling input ramps down to floor times vdd. A delay stage's falling
    output also gives the level where it dwells. corners holds this corner's device tables from the first
    phase."""
    vdd = corner["vdd"]
    falling = edge == "fall"
    line = stage == "line"
    dwell = stage in ("delay", "line") and falling
    copies = []
    plan = []
    for point in stage_points(stage):
        parts = stage_devices(stage, point, shunt)
        extra = point["load_ff_per_um"] * point["n_w_um"] * 1e-15
        load = extra + (float(model.inverter_gate(corners, parts)[0]) if line else 0.0)
        resistance, plain, total = (float(value[0]) for value in
                                    model.stage_rc(corners, "delay" if line else stage, edge, vctrl, parts, load))
        # a line stage's front is driven by the edge that the bench gives in
        for x in ((0.0,) if line else DELAY_X if stage == "delay" else STAGE_X):
            index = len(copies)
            ramp = LINE_INPUT_EDGE if line else x * resistance * plain / SLEW_SHARE
            front = LINE_FRONT_FF_PER_UM * point["n_w_um"]
            copies.append({"name": f"k{index}", "index": index, "begin": pool.seconds(STAGE_START),
                           "end": pool.seconds(STAGE_START + ramp), "load_ff": load * 1e15, "extra_ff": front, **parts})
            plan.append({**point, "x": x, "rc": resistance * total, "ramp": ramp, "index": index})
    stop = STAGE_START + max(item["ramp"] for item in plan) + (24 if line else 12) * max(item["rc"] for item in plan)
    driven = "by an identical stage" if line else "by ramps"
    behind = "" if shunt == "lvt" else f", {shunt} shunt"
    rising_input = falling != line
    text = deck("stage.sp.j2", corner, title=f"{stage} stage, {edge} output, vctrl {vctrl} V{behind}, driven {driven}",
                kind=stage, vdd=vdd, vctrl=vctrl, copies=copies, ramp_on="bottom" if edge == "rise" else "top",
                start=0 if rising_input else vdd, target=vdd if rising_input else floor * vdd,
                n_model=pool.NFET, p_model=pool.PFET, shunt_model=sizing.SHUNT_DEVICES[shunt],
                half=vdd / 2, edge=edge, dwell=dwell, step="1p", stop=pool.seconds(stop), max_step="20p")
    names = [f"{kind}_{item['index']}" for item in plan for kind in ("t50", "slew", *(("dwell",) if dwell else ()))]

    def collect(values):
        rows = []
        for item in plan:
            conditions = {"stage": stage, "edge": edge, "vctrl_v": vctrl, **{key: item[key] for key in
                          ("n_w_um", "shunt_w_um", "cap_side_um", "load_ff_per_um", "x")}, "floor": floor}
            excess = values[f"t50_{item['index']}"] / item["rc"] - pool.DELAY_FACTOR
            slew = values[f"slew_{item['index']}"] / item["rc"]
            rows.append(stage_row(corner, "excess", excess, conditions))
            rows.append(stage_row(corner, "slew", slew, conditions))
            if dwell:
                rows.append(stage_row(corner, "dwell", values[f"dwell_{item['index']}"] / vdd, conditions))
        return rows

    return pool.Run(devices.SHUNT_TABLES[shunt], corner, stage, f"{edge}-{pool.number(vctrl)}-{pool.number(floor)}",
                    text, names, collect)


def stage_row(corner, quantity, value, conditions):
    return {"corner": corner["name"], **{key: pool.field(word) for key, word in conditions.items()},
            "quantity": quantity, "value": f"{value:.6g}", "unit": ""}


def mismatch_run(corner):
    """Spread of the t50 of one inverter over samples of the kit's mismatch, each copy in the deck being a
    sample, on a fast input edge and on a slow one. The fast edge gives the spread over the mean; the slow one
    adds the spread of the switching threshold, which moves t50 by the input's slew. The sizing model scales
    both to other devices by the square root of the gate area."""
    vdd = corner["vdd"]
    n = pool.geometry(MISMATCH_N_W, sizing.L_MIN)
    p = pool.geometry(MISMATCH_N_W * pool.PARTNER_RATIO, sizing.L_MIN)
    text = deck("mismatch.sp.j2", corner, mismatch=True, samples=MISMATCH_SAMPLES, vdd=vdd, half=vdd / 2, n=n, p=p,
                n_model=pool.NFET, p_model=pool.PFET, load_ff=MISMATCH_LOAD_FF_PER_UM, begin="100p", end="150p",
                back="2100p", back_end="2150p", slow_end=pool.seconds(100e-12 + MISMATCH_SLOW_RAMP),
                slow_back="2100p", slow_back_end=pool.seconds(2100e-12 + MISMATCH_SLOW_RAMP), stop="4n", max_step="2p")
    names = [f"{prefix}{edge}_{index}" for index in range(MISMATCH_SAMPLES) for prefix in ("", "slow_")
             for edge in ("fall", "rise")]

    def collect(values):
        rows = []
        conditions = {"stage": "inverter", "n_w_um": n["w"], "l_um": n["l"],
                      "load_ff_per_um": MISMATCH_LOAD_FF_PER_UM, "samples": MISMATCH_SAMPLES}

        def add(edge, quantity, value, unit):
            rows.append({"corner": corner["name"], **{key: pool.field(word) for key, word in
                                                      {**conditions, "edge": edge}.items()},
                         "quantity": quantity, "value": f"{value:.6g}", "unit": unit})

        for edge in ("fall", "rise"):
            fast = np.array([values[f"{edge}_{index}"] for index in range(MISMATCH_SAMPLES)])
            slow = np.array([values[f"slow_{edge}_{index}"] for index in range(MISMATCH_SAMPLES)])
            add(edge, "t50_mean", fast.mean(), "s")
            add(edge, "t50_sigma", fast.std(ddof=1) / fast.mean(), "1")
            add(edge, "slew_sigma", slew_sigma(fast.std(ddof=1), slow.std(ddof=1)), "1")
        return rows

    return pool.Run("mismatch", corner, "inverter", "t50_sigma", text, names, collect)


def slew_sigma(fast, slow, slew=MISMATCH_SLOW_RAMP * 0.6):
    """Sigma of t50 per second of input 20 % to 80 % slew that the slow edge adds to the fast edge's sigma."""
    if not (np.isfinite(fast) and np.isfinite(slow)) or fast < 0 or slow < 0:
        raise pool.CharacterisationError(f"mismatch: t50 sigmas of {fast} s and {slow} s")
    return math.sqrt(max(slow ** 2 - fast ** 2, 0.0)) / slew


def stage_plan(corners_rows, device_corners, shunts=("lvt",)):
    runs = []
    for corner in corners_rows:
        one = device_corners[corner["name"]]
        for shunt in shunts:
            if shunt == "lvt":
                continue
            for stage, vctrl, edge in [(stage, vctrl, edge) for vctrl in CELL_VCTRL for stage, edge in
                                       (("delay", "fall"), ("line", "rise"), ("line", "fall"))]:
                runs.append(stage_run(corner, stage, edge, vctrl, one, shunt=shunt))
        if "lvt" not in shunts:
            continue
        for stage, vctrl, edge in [(stage, vctrl, edge) for vctrl in CELL_VCTRL for stage, edge in
                                   (("delay", "fall"), ("line", "rise"), ("line", "fall"))] + [
                (stage, 0.0, edge) for stage in ("inverter", "nand") for edge in ("rise", "fall")]:
            floors = STAGE_FLOORS if floored(stage, edge, vctrl) else (0.0,)
            runs += [stage_run(corner, stage, edge, vctrl, one, floor) for floor in floors]
    return runs


def plan(corners, hand):
    # the long decks go first, so that the pool ends on short ones
    kinds = [
        lambda corner: [pool.switching_run(corner, device) for device in (pool.NFET, pool.PFET)],
        lambda corner: [pool.charge_run(corner, device, terminal) for device in (pool.NFET, pool.PFET)
                        for terminal in ("gate", "drain")],
        lambda corner: [pool.off_current_run(corner, device) for device in (pool.NFET, pool.PFET)],
        lambda corner: [driver_run(corner, hand), pool.hvt_run(corner), capacitor_run(corner), mismatch_run(corner)],
        lambda corner: [shunt_run(corner, kind) for kind in sizing.SHUNT_DEVICES],
    ]
    return [run for kind in kinds for corner in corners for run in kind(corner)]


def characterise(limits=LIMITS, corner_names=None, workers=2, out=OUT, reference=None, runs=RUNS,
                 simulator=("ngspice",), command="python3 -m asaru_pulse characterise", report=pool.progress,
                 tables=None):
    """Every table, or only the named ones of the first phase, whose decks need no other table."""
    try:
        table = read_corners(limits)
    except SimulationError as error:
        raise pool.CharacterisationError(str(error)) from None
    chosen = pool.select(table, corner_names)
    named = chosen_tables(tables)
    hand = sizing.load(HAND_SIZING)
    rows = pool.execute([run for run in plan(chosen, hand) if run.table in named], workers, runs, simulator, report)

    shunts = [shunt for shunt, name in devices.SHUNT_TABLES.items() if name in named]
    if shunts:
        # the stage tables are normalised by each stage's R C, taken from the device tables just made, or for
        # the native shunt's tables alone from the committed ones
        held = {}
        for name in devices.DEVICE_TABLES:
            if name in devices.SHUNT_TABLES.values():
                continue
            if name in named:
                held[name] = pool.keyed((item for table_name, item in rows if table_name == name), name, TABLES)
            else:
                held[name] = pool.read_table(Path(OUT) / f"{name}.csv", name, TABLES)
        device_corners = {corner["name"]: devices.load_tables({corner["name"]: corner}, held) for corner in chosen}
        rows += pool.execute(stage_plan(chosen, device_corners, shunts), workers, runs, simulator, report)
    if "width_floor" in named:
        rows += [("width_floor", item) for item in pool.floor_rows(chosen)]
    written_tables = {name: columns for name, columns in TABLES.items() if name in named}
    written = pool.write_tables(rows, chosen, out, command, written_tables)
    if reference is not None:
        pool.check(out, reference, chosen, written_tables)
    return written


def chosen_tables(tables):
    if not tables:
        return set(TABLES)
    unknown = sorted(set(tables) - set(TABLES))
    if unknown:
        raise pool.CharacterisationError(f"no table named {', '.join(unknown)}; the tables are {', '.join(TABLES)}")
    if "stage_delay" in tables:
        raise pool.CharacterisationError("stage_delay is made from every device table: characterise all tables")
    return set(tables)
