import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from asaru_pulse import characterise as ch, sizing
from asaru_pulse.pulsegen import characterise as pc, devices, model
from asaru_pulse.spice import corners

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "characterise"
TABLES = ROOT / "data" / "characterisation"
TYPICAL = "tt_27_1v20"
TEMPLATES = ch.environment(CASES)


@pytest.fixture(scope="module")
def typical():
    return corners(ROOT / pc.LIMITS)[TYPICAL]


def table(name):
    return ch.read_table(TABLES / f"{name}.csv", name, pc.TABLES)


def value(name, **fields):
    columns = [column for column in pc.TABLES[name] if column != "value"]
    found = [number for key, number in table(name).items()
             if all(key[columns.index(column)] == word for column, word in fields.items())]
    assert len(found) == 1, f"{name}: {len(found)} rows match {fields}"
    return found[0]


def as_rows(values):
    return [{"quantity": name, "value": repr(number)} for name, number in values.items()]


def simulate(text, names, folder, collect=as_rows):
    run = ch.Run("test", {"name": TYPICAL}, "device", "quantity", text, names, collect)
    rows, _ = ch.simulate(run, folder)
    return {row["quantity"]: float(row["value"]) for row in rows}


def within(measured, expected, factor=1.5):
    return expected / factor <= measured <= expected * factor


# width floor

def bin_(name, wmin, lmin=0.25, lmax=0.5):
    return {"name": name, "lmin": lmin, "lmax": lmax, "wmin": wmin, "wmax": 1000}


@pytest.mark.parametrize("bins", [
    [bin_("a", 1.0), bin_("b", 0.42)],
    [bin_("b", 0.42), bin_("a", 1.0)],
])
def test_width_floor_is_the_least_of_either_order(bins):
    assert ch.width_floor(bins, 0.35)["name"] == "b"


def test_width_floor_ignores_a_bin_that_ends_at_the_length():
    bins = [bin_("short", 0.2, lmin=0.15, lmax=0.35), bin_("long", 0.42, lmin=0.35, lmax=0.5)]
    assert ch.width_floor(bins, 0.35)["name"] == "long"
    assert ch.width_floor(bins, 0.3499)["name"] == "short"


def test_width_floor_without_a_bin_fails():
    with pytest.raises(ch.CharacterisationError, match="no model bin takes L = 2"):
        ch.width_floor([bin_("a", 0.42)], 2.0)


@pytest.mark.parametrize("device, floor, name", [
    (ch.NFET, 0.6, "nmodel.2"),
    (ch.PFET, 0.6, "pmodel.1"),
])
def test_width_floor_read_from_a_library(device, floor, name):
    files = ch.library_files(CASES / "models" / "bins.lib.spice", "tt")
    item = ch.width_floor(ch.model_bins(files, device), 0.35)
    assert (item["name"], item["wmin"]) == (name, pytest.approx(floor))


@pytest.mark.parametrize("section, message", [
    ("garbled", "nmodel.1 has no readable 'wmin'"),
    ("missing", "absent.spice"),
    ("ff", "no section ff"),
])
def test_broken_library_fails(section, message):
    with pytest.raises(ch.CharacterisationError, match=message):
        ch.model_bins(ch.library_files(CASES / "models" / "bins.lib.spice", section), ch.NFET)


def test_device_absent_from_the_library_fails():
    files = ch.library_files(CASES / "models" / "bins.lib.spice", "tt")
    with pytest.raises(ch.CharacterisationError, match="no subcircuit"):
        ch.model_bins(files, ch.HVT)


def test_wrong_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ch.CharacterisationError, match="no model library"):
        ch.models_path()


def test_kit_width_floor_is_the_committed_one():
    files = ch.library_files(ch.models_path(), "tt")
    for device in (ch.NFET, ch.PFET):
        item = ch.width_floor(ch.model_bins(files, device), sizing.L_MIN)
        assert item["wmin"] == pytest.approx(sizing.W_MIN)
        assert value("width_floor", corner=TYPICAL, device=device) == pytest.approx(item["wmin"])


@pytest.mark.parametrize("device", [ch.NFET, ch.PFET])
def test_device_at_the_width_floor_simulates_and_one_grid_step_below_does_not(device, typical, tmp_path):
    def floor_deck(width):
        return (f"width floor\n{ch.deck('header.sp.j2', typical)}vd d 0 0.1\nvg g 0 0\n"
                f"Xdut d g 0 0 {device} w={width:.3f} l={sizing.L_MIN}\n"
                ".control\nop\nlet i_d = i(vd)\nprint i_d\n.endc\n.end\n")

    assert math.isfinite(simulate(floor_deck(sizing.W_MIN), ["i_d"], tmp_path / "at")["i_d"])
    with pytest.raises(ch.CharacterisationError, match="deck.sp"):
        simulate(floor_deck(sizing.W_MIN - sizing.GRID), ["i_d"], tmp_path / "below")


# run path

TRIVIAL = "trivial\nvd a 0 1\nrd a 0 1k\n.control\nop\n{lines}\n.endc\n.end\n"


@pytest.mark.parametrize("lines, message", [
    ('echo "t50 = 1.5e-10"', "no value for r_on"),
    ('echo "r_on = nan"', "non-finite"),
    ('echo "r_on = inf"', "non-finite"),
    ('echo "r_on = 1.2.3e3"', "unreadable value"),
])
def test_bad_output_stops_with_the_deck_path(lines, message, tmp_path):
    with pytest.raises(ch.CharacterisationError, match=message) as caught:
        simulate(TRIVIAL.format(lines=lines), ["r_on"], tmp_path / "run")
    assert str(tmp_path / "run" / "deck.sp") in str(caught.value)


def test_empty_log_stops_with_the_deck_path(tmp_path):
    run = ch.Run("test", {"name": TYPICAL}, "device", "quantity", TRIVIAL.format(lines=""), ["r_on"], as_rows)
    with pytest.raises(ch.CharacterisationError, match="empty log") as caught:
        ch.simulate(run, tmp_path / "run", simulator=("true",))
    assert str(tmp_path / "run" / "deck.sp") in str(caught.value)


def test_failed_measurement_stops_with_the_deck_path(tmp_path):
    lines = "tran 1n 10n 0 1n\nmeas tran never when v(a)=5 rise=1\nlet r_on = never\nprint r_on"
    with pytest.raises(ch.CharacterisationError) as caught:
        simulate(TRIVIAL.format(lines=lines), ["r_on"], tmp_path / "run")
    assert str(tmp_path / "run" / "deck.sp") in str(caught.value)


def test_non_finite_derived_value_stops_with_the_deck_path(tmp_path):
    def collect(values):
        return [{"quantity": "r_on", "value": f"{1 / values['r_on'] * math.inf}"}]

    with pytest.raises(ch.CharacterisationError, match="non-finite r_on") as caught:
        simulate(TRIVIAL.format(lines='echo "r_on = 2"'), ["r_on"], tmp_path / "run", collect)
    assert "deck.sp" in str(caught.value)


def trivial_run(quantity, lines):
    return ch.Run("test", {"name": TYPICAL}, "device", quantity, TRIVIAL.format(lines=lines), ["r_on"], as_rows)


def test_pool_reports_each_run_as_it_completes(tmp_path):
    reported = []
    runs = [trivial_run(f"r{k}", f'echo "r_on = {k + 1}"') for k in range(3)]
    rows = ch.execute(runs, 2, tmp_path, report=lambda done, total, run, elapsed: reported.append((done, total)))
    assert sorted(reported) == [(1, 3), (2, 3), (3, 3)]
    assert [float(row["value"]) for _, row in rows] == [1.0, 2.0, 3.0]


def test_pool_stops_on_a_failed_run(tmp_path):
    runs = [trivial_run("good", 'echo "r_on = 2"'), trivial_run("bad", ""), trivial_run("later", 'echo "r_on = 3"')]
    with pytest.raises(ch.CharacterisationError, match="no value for r_on") as caught:
        ch.execute(runs, 1, tmp_path, report=lambda *arguments: None)
    assert str(tmp_path / TYPICAL / "test-bad-device" / "deck.sp") in str(caught.value)


def test_every_transient_states_its_maximum_step(typical, committed):
    runs = pc.plan([typical], sizing.load(ROOT / pc.HAND_SIZING)) + pc.stage_plan([typical], {TYPICAL: committed})
    for run in runs:
        for line in run.deck.splitlines():
            words = line.split()
            if words and words[0] == "tran":
                assert len(words) >= 5, f"{run.label}: {line}"


def test_decks_carry_the_drawn_diffusion(typical):
    run = ch.off_current_run(typical, ch.NFET)
    drawn = sizing.diffusion({"w": 0.42, "l": 0.35, "nf": 1})
    assert f"ad_dut={ch.number(drawn['ad'], 6)} as_dut={ch.number(drawn['as'], 6)}" in run.deck
    assert f"pd_dut={ch.number(drawn['pd'])} ps_dut={ch.number(drawn['ps'])}" in run.deck


# corners

def test_corner_not_in_the_limits_file_fails(tmp_path):
    with pytest.raises(ch.CharacterisationError, match="corner tt_27_1v21 is not in the limits file"):
        pc.characterise(ROOT / pc.LIMITS, ["tt_27_1v21"], out=tmp_path / "out", runs=tmp_path / "runs")
    assert not (tmp_path / "out").exists()


def test_limits_file_without_corners_fails(tmp_path):
    with pytest.raises(ch.CharacterisationError, match="no corners"):
        pc.characterise(CASES / "nocorners.limits.toml", out=tmp_path / "out", runs=tmp_path / "runs")


def test_command_line_refuses_an_unknown_corner(tmp_path):
    result = subprocess.run(["python3", "-m", "asaru_pulse", "characterise", "--corners", "tt_27_1v21", "--out",
                             str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "PYTHONPATH": "."})
    assert result.returncode == 1
    assert "tt_27_1v21 is not in the limits file" in result.stderr


# tables and their comparison

def write(folder, rows):
    names = [{"name": name} for name in (TYPICAL, "ss_85_1v08")]
    return ch.write_tables([("width_floor", row) for row in rows], names, folder, "make characterise-check")


def floor_row(number, device=ch.NFET):
    return {"corner": TYPICAL, "device": device, "l_um": "0.35", "quantity": "w_floor", "model_bin": "n.1",
            "value": f"{number:.6g}", "unit": "um"}


def comparison(tmp_path, old, new):
    write(tmp_path / "old", old)
    write(tmp_path / "new", new)
    return ch.compare(tmp_path / "new", tmp_path / "old", {TYPICAL})


@pytest.mark.parametrize("old, new, passes", [
    (100.0, 100.99, True),
    (100.0, 101.01, False),
    (100.0, 99.01, True),
    (100.0, 98.99, False),
    (101.01, 100.0, True),
    (102.0, 100.0, False),
])
def test_comparison_tolerance_in_both_directions(tmp_path, old, new, passes):
    assert (comparison(tmp_path, [floor_row(old)], [floor_row(new)]) == []) is passes


def test_comparison_finds_rows_missing_on_either_side(tmp_path):
    problems = comparison(tmp_path, [floor_row(1.0), floor_row(2.0, ch.PFET)], [floor_row(1.0)])
    assert len(problems) == 1 and "missing from the new table" in problems[0]
    problems = comparison(tmp_path, [floor_row(1.0)], [floor_row(1.0), floor_row(2.0, ch.PFET)])
    assert len(problems) == 1 and "missing from" in problems[0] and "old" in problems[0]


def test_comparison_of_other_corners_ignores_them(tmp_path):
    other = {**floor_row(5.0), "corner": "ss_85_1v08"}
    assert comparison(tmp_path, [floor_row(1.0), other], [floor_row(1.0)]) == []


def test_check_passes_within_the_tolerance_and_names_a_row_beyond_it(tmp_path):
    tables = {"width_floor": ch.TABLES["width_floor"]}
    write(tmp_path / "old", [floor_row(100.0)])
    write(tmp_path / "new", [floor_row(100.99)])
    ch.check(tmp_path / "new", tmp_path / "old", [{"name": TYPICAL}], tables)
    write(tmp_path / "new", [floor_row(101.01)])
    with pytest.raises(ch.CharacterisationError, match=r"1 rows are missing or differ .* by more than 1%:\n"
                                                       r"width_floor: .*101\.01 against 100"):
        ch.check(tmp_path / "new", tmp_path / "old", [{"name": TYPICAL}], tables)


@pytest.mark.parametrize("text, message", [
    ("# x\ncorner,device,l_um,quantity,model_bin,value,unit\ntt_27_1v20,n,0.35,w_floor,n.1,abc,um\n", "unreadable"),
    ("# x\ncorner,device,l_um,quantity,model_bin,value,unit\ntt_27_1v20,n,0.35,w_floor,n.1,nan,um\n", "non-finite"),
    ("# x\ncorner,device,l_um,quantity,model_bin,value,unit\ntt_27_1v20,n,0.35,w_floor,n.1,0.42\n", "cells"),
    ("# x\ncorner,device,value\ntt_27_1v20,n,0.42\n", "columns"),
    ("", "columns"),
])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "width_floor.csv"
    path.write_text(text)
    with pytest.raises(ch.CharacterisationError, match=message):
        ch.read_table(path, "width_floor")


def test_missing_table_fails(tmp_path):
    with pytest.raises(ch.CharacterisationError, match="No such file"):
        ch.read_table(tmp_path / "width_floor.csv", "width_floor")


def test_committed_tables_name_their_command_and_cover_every_corner():
    names = set(corners(ROOT / pc.LIMITS))
    for name in pc.TABLES:
        path = TABLES / f"{name}.csv"
        assert path.read_text().startswith("# written by PYTHONPATH=. python3 -m asaru_pulse characterise")
        assert {key[0] for key in table(name)} == names, name


# derived values

@pytest.mark.parametrize("widths, currents", [((0.42, 4.0), (1.3e-12, 2.0e-12)), ((4.0, 0.42), (2.0e-12, 1.3e-12))])
def test_leakage_split_in_either_order(widths, currents):
    channel, junction = ch.split_leakage(widths, currents)
    assert channel == pytest.approx(0.7e-12 / 3.58)
    assert junction == pytest.approx(1.3e-12 - 0.42 * 0.7e-12 / 3.58)


def test_leakage_split_needs_two_widths():
    with pytest.raises(ch.CharacterisationError, match="two different widths"):
        ch.split_leakage((1.0, 1.0), (1e-12, 2e-12))


def test_step_charge_removes_the_leakage():
    assert ch.step_charge(-1.0e-15, 0.0) == pytest.approx(1.0e-15)
    assert ch.step_charge(-1.0e-15, -1e-6) == pytest.approx(1.0e-15 - 1e-6 * 50e-12)


# second methods at the typical corner

@pytest.mark.parametrize("device", [ch.NFET, ch.PFET])
def test_switching_resistance_against_the_average_of_vds_over_id(device, typical, tmp_path):
    vdd = typical["vdd"]
    item = ch.geometry(1.0, 0.35)
    vds = ch.sweep(ch.steps(vdd, 24, first=12))
    text = ch.deck("resistance.sp.j2", typical, TEMPLATES, model=device, item=item, vds=vds,
                   rail=0 if device == ch.NFET else vdd, gate=vdd if device == ch.NFET else 0)
    names = [f"id_{k}" for k in range(len(vds["values"]))]
    currents = simulate(text, names, tmp_path)
    average = np.mean([v / currents[name] for v, name in zip(vds["values"], names)]) * item["w"]
    table_value = value("switching_resistance", corner=TYPICAL, device=device, w_um="1", l_um="0.35",
                        quantity="r_switch")
    print(f"{device}: r_switch {table_value:.0f} ohm um, average vds/id {average:.0f} ohm um")
    assert within(table_value, average)


@pytest.mark.parametrize("device", [ch.NFET, ch.PFET])
@pytest.mark.parametrize("terminal", ["gate", "drain"])
def test_capacitance_against_admittance_at_100_mhz(device, terminal, typical, tmp_path):
    vdd = typical["vdd"]
    item = ch.geometry(1.0, 0.35)
    rest = 0 if device == ch.NFET else vdd
    biases = [rest + (vdd - 2 * rest) * k / 12 for k in range(13)]
    text = ch.deck("admittance.sp.j2", typical, TEMPLATES, model=device, item=item, terminal=terminal,
                   rest=rest, biases=biases)
    names = [f"c_{k}" for k in range(len(biases))]
    values = simulate(text, names, tmp_path)
    samples = np.array([values[name] for name in names])
    capacitance = np.mean((samples[1:] + samples[:-1]) / 2) / item["w"] * 1e15
    table_value = value("capacitance", corner=TYPICAL, device=device, w_um="1", l_um="0.35", quantity=f"c_{terminal}")
    print(f"{device} c_{terminal}: charge {table_value:.3f} fF/um, admittance {capacitance:.3f} fF/um")
    assert within(table_value, capacitance, 1.1)


@pytest.mark.parametrize("device", [ch.NFET, ch.PFET])
def test_off_current_scales_with_width_by_hand(device, typical):
    vds = ch.field(typical["vdd"])
    junction = ch.GMIN * typical["vdd"]
    narrow = value("off_current", corner=TYPICAL, device=device, w_um="1", l_um="0.35", vds_v=vds)
    wide = value("off_current", corner=TYPICAL, device=device, w_um="2", l_um="0.35", vds_v=vds)
    expected = 2 * (narrow - junction) + junction
    print(f"{device}: {wide:.4g} A at 2 um, {expected:.4g} A by hand from 1 um")
    assert within(wide, expected)


def interpolate(grid, axes, point):
    """Multilinear interpolation of a table on a rectangular grid."""
    result = grid
    for axis, x in zip(axes, point):
        k = int(np.clip(np.searchsorted(axis, x) - 1, 0, len(axis) - 2))
        t = (x - axis[k]) / (axis[k + 1] - axis[k])
        result = result[k] * (1 - t) + result[k + 1] * t
    return result


def test_driver_current_against_a_follower_into_50_ohm(typical, tmp_path):
    vdd = typical["vdd"]
    rows = {key: number for key, number in table("driver_current").items() if key[0] == TYPICAL}
    columns = pc.TABLES["driver_current"]
    first = next(iter(rows))
    item = ch.geometry(float(first[2]), float(first[3]), int(first[4]))
    axes = [sorted({float(key[columns.index(name)]) for key in rows}) for name in ("vsb_v", "vgs_v", "vds_v")]
    grid = np.zeros([len(axis) for axis in axes])
    for key, number in rows.items():
        index = [axis.index(float(key[columns.index(name)])) for axis, name in zip(axes, ("vsb_v", "vgs_v", "vds_v"))]
        grid[tuple(index)] = number
    assert np.count_nonzero(grid) == grid.size

    low, high = 0.0, axes[0][-1]
    for _ in range(60):
        vout = (low + high) / 2
        current = interpolate(grid, axes, (vout, vdd - vout, vdd - vout)) * item["w"]
        low, high = (vout, high) if current > vout / 50 else (low, vout)
    text = ch.deck("follower.sp.j2", typical, TEMPLATES, model=ch.NFET, item=item, vdd=vdd)
    simulated = simulate(text, ["vout"], tmp_path)["vout"]
    print(f"follower: {vout * 1e3:.1f} mV from the table, {simulated * 1e3:.1f} mV simulated")
    assert within(vout, simulated, 1.1)


@pytest.fixture(scope="module")
def committed(typical):
    return devices.load({TYPICAL: typical}, TABLES)


@pytest.mark.parametrize("kind, stages, vctrl, shunt", [
    ("inverter", 1, 0.0, "lvt"), ("inverter", 2, 0.0, "lvt"), ("delay", 2, 1.2, "lvt"), ("delay", 3, 1.2, "lvt"),
    ("delay", 3, 0.0, "lvt"), ("delay", 3, 1.2, "nvt"), ("delay", 3, 0.0, "nvt")])
def test_stage_table_against_a_line_of_stages(kind, stages, vctrl, shunt, typical, committed, tmp_path):
    # the tables are made one stage at a time; here a line of stages behind a front stage driven by in's edge
    # is simulated and the model chains the tables over it as it does over the delay line
    vdd = typical["vdd"]
    point = {"n_w_um": 0.6, "shunt_w_um": 0.84, "cap_side_um": 2.5, "load_ff_per_um": 8.0}
    parts = pc.stage_devices(kind, point, shunt)
    extra, load = 1.5, point["load_ff_per_um"] * point["n_w_um"]
    text = ch.deck("line.sp.j2", typical, TEMPLATES, kind=kind, stages=stages, vctrl=vctrl, vdd=vdd, parts=parts,
                   extra_ff=extra, load_ff=load, half=vdd / 2, n_model=ch.NFET, p_model=ch.PFET,
                   shunt_model=sizing.SHUNT_DEVICES[shunt])
    simulated = simulate(text, ["t50"], tmp_path)["t50"]

    slew, dwell, edge = model.INPUT_SLEW, 0.0, "rise"
    for index in range(stages + 1):
        edge = "fall" if edge == "rise" else "rise"
        last = index == stages
        node = load * 1e-15 if last else model.inverter_gate(committed, parts) + extra * 1e-15
        table = kind if kind == "inverter" else "delay" if index == 0 else "line"
        step, excess, slew, dwell = model.arc(committed, table, edge, vctrl, parts, node, slew, dwell)
    predicted = float((step + excess)[0])
    print(f"{kind}, {stages} stages behind the front, {shunt} shunt, vctrl {vctrl} V: t50 of the last {predicted * 1e12:.1f} ps "
          f"from the tables, {simulated * 1e12:.1f} ps simulated")
    assert within(predicted, simulated, 1.2)


def test_capacitor_against_admittance_at_100_mhz(typical, tmp_path):
    vdd = typical["vdd"]
    item = ch.geometry(2.5, 2.5)
    biases = [vdd * k / 12 for k in range(13)]
    text = ch.deck("admittance.sp.j2", typical, TEMPLATES, model=ch.NFET, item=item, terminal="gate", rest=0,
                   biases=biases)
    names = [f"c_{k}" for k in range(len(biases))]
    values = simulate(text, names, tmp_path)
    samples = np.array([values[name] for name in names])
    capacitance = np.mean((samples[1:] + samples[:-1]) / 2) / (item["w"] * item["l"]) * 1e15
    table_value = value("capacitance", corner=TYPICAL, device=ch.NFET, w_um="2.5", l_um="2.5", quantity="c_cap")
    print(f"capacitor 2.5 um x 2.5 um: charge {table_value:.3f} fF/um2, admittance {capacitance:.3f} fF/um2")
    assert within(table_value, capacitance, 1.1)


def threshold_estimate(typical, folder, ramp=50e-12):
    """t50 and its sigma by hand on each edge of the mismatch deck's inverter: the sigma of vth from the kit's
    mismatch coefficient over the square root of the gate area, times the t50 change that a gate offset of the
    same size gives, on an input edge of the given 0 % to 100 % time."""
    vdd = typical["vdd"]
    n = ch.geometry(devices.MISMATCH_N_W, sizing.L_MIN)
    p = ch.geometry(devices.MISMATCH_N_W * ch.PARTNER_RATIO, sizing.L_MIN)
    text = (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/continuous/models_global.spice").read_text()
    sigma = {}
    for model_name, device in ((ch.NFET, n), (ch.PFET, p)):
        found = re.search(rf"sw_mm_vth0_{model_name}\s*=\s*([0-9.eE+-]+)", text)
        assert found, model_name
        sigma[model_name] = float(found.group(1)) / math.sqrt(device["w"] * device["l"])
    offset = 0.01
    deck = ch.deck("offset.sp.j2", typical, TEMPLATES, n=n, p=p, vdd=vdd, half=vdd / 2, ramp=ramp,
                   load_ff=pc.MISMATCH_LOAD_FF_PER_UM * n["w"], offset=offset, n_model=ch.NFET, p_model=ch.PFET)
    values = simulate(deck, ["fall_0", "fall_n", "fall_p", "rise_0", "rise_n", "rise_p"], folder)
    result = {}
    for edge in ("fall", "rise"):
        slope_n = (values[f"{edge}_n"] - values[f"{edge}_0"]) / offset
        slope_p = (values[f"{edge}_p"] - values[f"{edge}_0"]) / offset
        result[edge] = (values[f"{edge}_0"], math.hypot(slope_n * sigma[ch.NFET], slope_p * sigma[ch.PFET]))
    return result


# listed miss: on the rising edge the 40 samples give 0.0156 and the hand estimate 0.0246, a factor of 1.58
@pytest.mark.parametrize("edge", ["fall", pytest.param("rise", marks=pytest.mark.xfail(
    reason="rising edge: sigma over mean 0.0156 from the samples against 0.0246 by hand", strict=True))])
def test_mismatch_against_the_threshold_sensitivity_and_the_kits_sigma(edge, typical, tmp_path):
    t50, sigma = threshold_estimate(typical, tmp_path)[edge]
    hand = sigma / t50
    table_value = value("mismatch", corner=TYPICAL, edge=edge, quantity="t50_sigma")
    print(f"{edge}: t50 sigma over mean {table_value:.4f} from {devices.MISMATCH_SAMPLES} samples, {hand:.4f} by hand")
    assert within(table_value, hand, 1.5)


# listed miss: on the rising edge the 40 samples give 0.0099 and the hand estimate 0.0161, a factor of 1.63, as the
# fast edge's rising sigma misses above
@pytest.mark.parametrize("edge", ["fall", pytest.param("rise", marks=pytest.mark.xfail(
    reason="rising edge: 0.0099 per second of slew from the samples against 0.0161 by hand", strict=True))])
def test_slew_mismatch_against_the_threshold_sensitivity_on_both_edges(edge, typical, tmp_path):
    # the same hand estimate on the fast and the slow input edge of the mismatch deck; what the slow edge adds,
    # per second of its 20 % to 80 % slew
    _, fast = threshold_estimate(typical, tmp_path / "fast")[edge]
    _, slow = threshold_estimate(typical, tmp_path / "slow", pc.MISMATCH_SLOW_RAMP)[edge]
    hand = pc.slew_sigma(fast, slow)
    table_value = value("mismatch", corner=TYPICAL, edge=edge, quantity="slew_sigma")
    print(f"{edge}: t50 sigma per second of slew {table_value:.4f} from {devices.MISMATCH_SAMPLES} samples, "
          f"{hand:.4f} by hand")
    assert within(table_value, hand, 1.5)


def test_slew_sigma_is_what_the_slow_edge_adds():
    assert pc.slew_sigma(3e-12, 5e-12) == pytest.approx(4e-12 / (0.6 * pc.MISMATCH_SLOW_RAMP))
    assert pc.slew_sigma(5e-12, 3e-12) == 0.0
    with pytest.raises(ch.CharacterisationError):
        pc.slew_sigma(float("nan"), 5e-12)


def test_hvt_leakage_is_gmin_times_the_junction_voltage():
    rows = {key: number for key, number in table("hvt_leakage").items() if key[0] == TYPICAL}
    columns = pc.TABLES["hvt_leakage"]
    junctions = {float(key[columns.index("vds_v")]): number for key, number in rows.items()
                 if key[columns.index("quantity")] == "i_junction"}
    assert len(junctions) == ch.HVT_STEPS
    for vds, junction in junctions.items():
        assert junction == pytest.approx(ch.GMIN * vds, rel=0.05)
    narrow = value("hvt_leakage", corner=TYPICAL, w_um="0.42", quantity="i_off", vds_v="1.2")
    wide = value("hvt_leakage", corner=TYPICAL, w_um="4", quantity="i_off", vds_v="1.2")
    print(f"hvt at 1.2 V: {narrow:.4g} A at 0.42 um, {wide:.4g} A at 4 um, gmin x vds {ch.GMIN * 1.2:.4g} A")
    assert wide == pytest.approx(narrow, rel=0.05)


def test_a_table_read_for_some_corners_holds_exactly_their_rows():
    every = table("capacitance")
    some = ch.read_table(TABLES / "capacitance.csv", "capacitance", pc.TABLES, {TYPICAL, "ss_85_1v08"})
    assert some == {key: value for key, value in every.items() if key[0] in (TYPICAL, "ss_85_1v08")}
    with pytest.raises(ch.CharacterisationError, match="picked by corner"):
        ch.read_table(TABLES / "capacitance.csv", "capacitance", {"capacitance": ["device", "corner"]}, {TYPICAL})


def test_one_corner_read_alone_predicts_as_it_does_among_all(typical):
    hand = sizing.load(ROOT / pc.HAND_SIZING)
    alone = devices.load({TYPICAL: typical}, TABLES)[TYPICAL]
    among = devices.load(corners(ROOT / pc.LIMITS), TABLES)[TYPICAL]
    assert model.figures(hand, alone) == model.figures(hand, among)
