import json
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from asaru_pulse import characterise as pool
from asaru_pulse.gaincell import DECKS, characterise as gc, model, scheme, tables
from asaru_pulse.spice import corners as read_corners

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "gaincell"
LIMITS = ROOT / gc.LIMITS
TABLES = ROOT / "data" / "characterisation"
TYPICAL = "tt_27_1v20"
HOT = "tt_85_1v20"
TEMPLATES = pool.environment(CASES, DECKS)
CELL = model.cell(0.42, 0.35, 0.42, 0.35, 1.2)


def corner(name):
    return read_corners(LIMITS)[name]


@pytest.fixture(scope="module")
def loaded():
    return tables.load([corner(TYPICAL), corner(HOT)], TABLES)


def as_rows(values):
    return [{"quantity": name, "value": repr(number)} for name, number in values.items()]


def simulate(text, names, folder, at=TYPICAL):
    run = pool.Run("test", {"name": at}, "device", "quantity", text, names, as_rows)
    rows, _ = pool.simulate(run, folder)
    return {row["quantity"]: float(row["value"]) for row in rows}


def deck(template, at, **context):
    return pool.deck(template, corner(at), TEMPLATES, **context)


def within(measured, expected, factor):
    return expected / factor <= measured <= expected * factor


# the committed tables

def test_committed_tables_name_their_command_and_cover_every_corner():
    names = set(read_corners(LIMITS))
    for name in gc.TABLES:
        path = TABLES / f"{name}.csv"
        assert path.read_text().startswith("# written by PYTHONPATH=. python3 -m asaru_pulse characterise --limits "
                                           "signoff/edram.limits.toml")
        assert {key[0] for key in pool.read_table(path, name, gc.TABLES)} == names, name


def test_every_transient_states_its_maximum_step():
    typical = corner(TYPICAL)
    runs = gc.plan([typical]) + [gc.column_run(typical, 0.42, 0.35, 0.5)]
    for run in runs:
        assert ".option gmin=1e-12" in run.deck
        for line in run.deck.splitlines():
            words = line.split()
            if words and words[0] == "tran":
                assert len(words) >= 5, f"{run.label}: {line}"


def test_decks_carry_the_drawn_diffusion():
    run = gc.levels_run(corner(TYPICAL))
    drawn = pool.geometry(0.42, 0.35)
    assert f"ad={pool.number(drawn['ad'], 6)} as={pool.number(drawn['as'], 6)}" in run.deck


# second methods, one point each

def test_stored_zero_against_the_write_devices_threshold(loaded, tmp_path):
    # at the end of the write the device is at the edge of conduction, so the zero lies near the word line's low
    # level plus the device's threshold at that bias
    table = loaded[TYPICAL]
    zero = table.level(CELL, 0)
    text = deck("threshold.sp.j2", TYPICAL, vdd=1.2, gate=scheme.WWL_LOW, source=zero, model=scheme.WRITE,
                write=pool.geometry(0.42, 0.35))
    threshold = simulate(text, ["vth"], tmp_path)["vth"]
    print(f"stored zero {zero:.3f} V, word line low plus threshold {scheme.WWL_LOW + threshold:.3f} V")
    assert within(zero - scheme.WWL_LOW, threshold, 1.3)


def test_junction_term_is_gmin_times_the_junction_voltage(loaded):
    table = loaded[TYPICAL]
    (lengths, levels), array = table.leakage[0, "i_junction"]
    vdd = table.vdd
    row = array[list(lengths).index(0.35)]
    checked = 0
    for level, current in zip(levels, row):
        if vdd - level >= 0.2:
            assert current == pytest.approx(pool.GMIN * (vdd - level), rel=0.05), level
            checked += 1
    assert checked >= 20


def test_term_per_micron_against_a_wide_device(loaded, tmp_path):
    # at 85 C the term per micron is resolved; a device of 4 um, ten times the narrow one, checks its scaling
    table = loaded[HOT]
    level = 0.4
    predicted = float(table.leak(model.cell(4.0, 0.35, 0.42, 0.35), 0, [level])[0])
    text = deck("hold.sp.j2", HOT, vdd=1.2, level=level, model=scheme.WRITE, write=pool.geometry(4.0, 0.35))
    simulated = simulate(text, ["i_sn"], tmp_path, HOT)["i_sn"]
    narrow = float(table.leak(model.cell(0.42, 0.35, 0.42, 0.35), 0, [level])[0])
    print(f"hold current at 4 um: {predicted:.4g} A from the split, {simulated:.4g} A simulated; "
          f"{narrow:.4g} A at 0.42 um")
    assert within(predicted, simulated, 1.1)
    assert simulated > 1.5 * narrow


def test_capacitance_against_a_constant_current_charge(loaded, tmp_path):
    # 10 nA into the node at hold bias takes the integral of C over I from 0.3 V to 0.8 V; the leakage is
    # four orders below it
    table = loaded[TYPICAL]
    current, low, high = 10e-9, 0.3, 0.8
    levels = np.linspace(low, high, 201)
    capacitance = table.capacitance_at(CELL, 0, levels)
    predicted = float(np.sum((capacitance[1:] + capacitance[:-1]) / 2 * np.diff(levels)) / current)
    text = deck("charging.sp.j2", TYPICAL, vdd=1.2, current=f"{current:g}", start=0.2, low=low, high=high,
                write_model=scheme.WRITE, read_model=scheme.READ, stop="20u", max_step="5n",
                **{role: pool.geometry(CELL[role]["w"], CELL[role]["l"]) for role in ("write", "read", "cap")})
    simulated = simulate(text, ["charge_time"], tmp_path)["charge_time"]
    print(f"0.3 V to 0.8 V at 10 nA: {predicted * 1e9:.1f} ns from the tables, {simulated * 1e9:.1f} ns simulated")
    assert within(predicted, simulated, 1.1)


def test_read_current_against_the_discharge_of_a_large_capacitor(loaded, tmp_path):
    table = loaded[TYPICAL]
    gate, load, drop = 1.2, 1000.0, 0.05
    current = float(table.read_current(CELL, [gate])[0])
    text = deck("discharge.sp.j2", TYPICAL, vdd=1.2, rwl_low=scheme.RWL_LOW, gate=gate, model=scheme.READ,
                read=pool.geometry(0.42, 0.35), load_ff=load, drop=drop, stop="20n", max_step="10p")
    simulated = simulate(text, ["t_drop"], tmp_path)["t_drop"]
    predicted = load * 1e-15 * drop / current
    print(f"read current at a {gate} V gate: {current * 1e6:.2f} uA; 50 mV on 1 pF in {predicted * 1e9:.2f} ns "
          f"by hand, {simulated * 1e9:.2f} ns simulated")
    assert within(predicted, simulated, 1.1)


def test_zero_trip_against_the_current_that_drains_the_bit_line_in_the_window(loaded):
    # at the trip the zero's read current takes the bit line from vdd to the band's high edge in the latest time
    table = loaded[TYPICAL]
    vdd = table.vdd
    trip = model.trips(table, CELL)[0] - (table.level(CELL, 0) - table.level(CELL, 0, "read"))
    drain = pool.read_table(ROOT / "data/characterisation/capacitance.csv", "capacitance")
    per_um = next(value for key, value in drain.items() if key[:6] == (TYPICAL, pool.NFET, "0.42", "0.35", "1",
                                                                         "c_drain"))
    bitline = (scheme.BITLINE_FF + scheme.ROWS * per_um * 0.42) * 1e-15
    needed = bitline * (1 - scheme.SENSE_HIGH) * vdd / scheme.LATE
    current = float(table.read_current(CELL, [trip])[0])
    print(f"zero trip {trip:.3f} V: read current {current * 1e9:.3f} nA, {needed * 1e9:.3f} nA drains the bit "
          "line to the band's high edge in the latest time")
    assert within(current, needed, 2.0)


# the sized cell's retention against ngspice

def test_retention_of_the_sized_cell_against_ngspice(tmp_path):
    out = tmp_path / "sizing.json"
    result = subprocess.run(["python3", "-m", "asaru_pulse", "size", str(gc.LIMITS), "--out", str(out)], cwd=ROOT,
                            capture_output=True, text=True, env={**os.environ, "PYTHONPATH": "."})
    assert result.returncode == 0, result.stderr
    assert "pattern                not modelled, judged by sign-off only" in result.stdout
    assert "retention_prediction   not modelled, judged by sign-off only" in result.stdout
    sized = json.loads(out.read_text())
    figures = sized["predicted"][HOT]
    assert figures["limiting"] == "zero"
    predicted = figures["zero_retention_us"] * 1e-6
    trip = figures["zero_trip_v"]
    rise = 1.2e-9 + scheme.WRITE_TIME
    text = deck("retention.sp.j2", HOT, vdd=1.2, wwl_low=scheme.WWL_LOW, rise=gc.seconds(rise),
                risen=gc.seconds(rise + gc.EDGE), turn=gc.seconds(rise + 20e-9), turned=gc.seconds(rise + 20.2e-9),
                hold_at=gc.seconds(rise + gc.EDGE + gc.HOLD_AFTER), trip=trip, stop=f"{3 * predicted:g}",
                max_step="1u", write_model=scheme.WRITE, read_model=scheme.READ,
                sizing={role: pool.geometry(sized[role]["w"], sized[role]["l"]) if sized[role] else None
                        for role in ("write", "read", "cap")})
    values = simulate(text, ["retention_s", "stored"], tmp_path / "run", HOT)
    error = abs(predicted - values["retention_s"]) / values["retention_s"] * 100
    print(f"{HOT}: stored zero {figures['zero_v']:.3f} V in the tables, {values['stored']:.3f} V simulated; "
          f"retention to {trip:.3f} V {predicted * 1e6:.1f} us predicted, {values['retention_s'] * 1e6:.1f} us "
          f"simulated, {error:.1f} %")
    assert error <= 25


def test_size_without_tables_fails(tmp_path):
    result = subprocess.run(["python3", "-m", "asaru_pulse", "size", str(gc.LIMITS), "--tables", str(tmp_path),
                             "--out", str(tmp_path / "sizing.json")], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "PYTHONPATH": "."})
    assert result.returncode == 1
    assert "gaincell_levels.csv" in result.stderr
    assert not (tmp_path / "sizing.json").exists()
