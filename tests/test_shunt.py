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
NVT = sizing.SHUNT_DEVICES["nvt"]


@pytest.fixture(scope="module")
def typical():
    return corners(ROOT / pc.LIMITS)[TYPICAL]


def shunt_value(device, width, quantity):
    rows = ch.read_table(TABLES / "shunt.csv", "shunt", pc.TABLES)
    columns = [column for column in pc.TABLES["shunt"] if column != "value"]
    found = [value for key, value in rows.items() if key[0] == TYPICAL and key[1] == device
             and key[columns.index("w_um")] == width and key[columns.index("quantity")] == quantity]
    assert len(found) == 1
    return found[0]


def simulate(text, names, folder):
    run = ch.Run("test", {"name": TYPICAL}, "device", "quantity", text, names,
                 lambda values: [{"quantity": name, "value": repr(number)} for name, number in values.items()])
    rows, _ = ch.simulate(run, folder)
    return {row["quantity"]: float(row["value"]) for row in rows}


def test_every_shunt_device_and_width_at_every_corner():
    rows = ch.read_table(TABLES / "shunt.csv", "shunt", pc.TABLES)
    names = set(corners(ROOT / pc.LIMITS))
    for corner in names:
        for kind, device in sizing.SHUNT_DEVICES.items():
            for width in pc.CELL_SHUNTS:
                found = {key[5] for key in rows if key[0] == corner and key[1] == device
                         and key[2] == ch.field(width) and key[3] == ch.field(sizing.SHUNT_L_MIN[kind])}
                assert found == {"r_on", "i_leak", "c_gate", "c_junction"}, (corner, kind, width)


def test_native_shunt_leaks_where_the_lvt_one_is_off():
    for width in ("0.42", "1", "2.5"):
        assert shunt_value(NVT, width, "i_leak") > 1e5 * shunt_value(sizing.SHUNT_DEVICES["lvt"], width, "i_leak")


# second methods at the typical corner

def test_on_resistance_and_leakage_against_a_discharged_capacitor(typical, tmp_path):
    item = ch.geometry(1.0, sizing.SHUNT_L_MIN["nvt"])
    text = ch.deck("shunt_discharge.sp.j2", typical, TEMPLATES, model=NVT, item=item, vctrl=pc.CELL_VCTRL[-1],
                   vdd=typical["vdd"], on_cap="200e-15", on_level=pc.SHUNT_ON_VDS, off_cap="50e-15",
                   off_start="20e-12", off_time="220e-12", stop="2e-9", max_step="1e-12")
    values = simulate(text, ["r_on", "i_leak"], tmp_path)
    r_on, leak = shunt_value(NVT, "1", "r_on"), shunt_value(NVT, "1", "i_leak")
    print(f"r_on {r_on:.0f} ohm in the table, {values['r_on']:.0f} ohm from the discharge; "
          f"leakage {leak:.4g} A in the table, {values['i_leak']:.4g} A from the discharge")
    assert values["r_on"] == pytest.approx(r_on, rel=0.1)
    assert values["i_leak"] == pytest.approx(leak, rel=0.1)


@pytest.mark.parametrize("quantity", ["c_gate", "c_junction"])
def test_capacitance_against_admittance_at_100_mhz(quantity, typical, tmp_path):
    item = ch.geometry(1.0, sizing.SHUNT_L_MIN["nvt"])
    top = pc.CELL_VCTRL[-1] if quantity == "c_gate" else typical["vdd"]
    biases = [top * k / 12 for k in range(13)]
    if quantity == "c_gate":
        text = ch.deck("admittance.sp.j2", typical, TEMPLATES, model=NVT, item=item, terminal="gate", rest=0,
                       biases=biases)
    else:
        text = ch.deck("junction.sp.j2", typical, TEMPLATES, model=NVT, item=item, biases=biases)
    names = [f"c_{k}" for k in range(len(biases))]
    values = simulate(text, names, tmp_path)
    samples = np.array([values[name] for name in names])
    average = np.mean((samples[1:] + samples[:-1]) / 2) * 1e15
    if quantity == "c_junction":
        average /= 2
    table_value = shunt_value(NVT, "1", quantity)
    print(f"{quantity}: {table_value:.3f} fF by charge, {average:.3f} fF by admittance")
    assert table_value == pytest.approx(average, rel=0.1)


def test_the_tables_of_one_shunt_predict_as_all_tables_do_and_the_other_shunt_fails_plainly(typical):
    native = sizing.load(ROOT / "data/shunt/nvt.json")
    every = model.figures(native, devices.load({TYPICAL: typical}, TABLES)[TYPICAL])
    own = model.figures(native, devices.load({TYPICAL: typical}, TABLES, shunts=("nvt",))[TYPICAL])
    assert own == every
    with pytest.raises(ch.CharacterisationError, match="no table for delay_nvt"):
        model.figures(native, devices.load({TYPICAL: typical}, TABLES, shunts=("lvt",))[TYPICAL])
