import copy
import json
import os
import subprocess
from pathlib import Path

import pytest

from asaru_pulse import SizingError, sizing

from asaru_pulse.pulsegen import wiring
from asaru_pulse.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/wiring"
HAND = sizing.load(ROOT / "data/pulsegen-hand.json")
ONE_BUFFER = sizing.load(ROOT / "tests/cases/one_buffer.json")
COMMITTED = ROOT / "data/wiring.json"

# the nm coefficient fitted on a NAND in two fingers reads the single-finger NANDs of these layouts high
NM_MISS = ("nm estimated at {} of its extracted wiring with the table fitted on the default sizing of issue 25, "
           "whose NAND nMOS is drawn in two fingers; these layouts draw it in one")
EXTRACTIONS = ["five_stages", "floor",
               pytest.param("wide_driver", marks=pytest.mark.xfail(strict=False, reason=NM_MISS.format(1.70))),
               pytest.param("wide_cell", marks=pytest.mark.xfail(strict=False, reason=NM_MISS.format(1.59))),
               pytest.param("long_devices", marks=pytest.mark.xfail(strict=False, reason=NM_MISS.format(1.71))),
               pytest.param("large_capacitor", marks=pytest.mark.xfail(
                   strict=False, reason="nm estimated at 1.54 of its extracted 2.51 fF: its strips through the "
                                       "13.6 um n row cost less per micron than the series bar they are fitted with"))]


def coefficients(**changes):
    values = {kind: 1e-16 for kind in wiring.KINDS}
    values["finger"] = 5e-17
    values.update(changes)
    return values


def test_coupling_counts_on_both_nets():
    totals = wiring.per_net(CASES / "good.spice")
    assert totals["d1"] == pytest.approx(3e-15)
    assert totals["d2"] == pytest.approx(1.5e-15)
    assert totals["vss"] == pytest.approx(2.5e-15)
    assert wiring.coupling(CASES / "good.spice", "d2", "d1") == pytest.approx(1e-15)


@pytest.mark.parametrize("case, message", [("garbled.spice", "unreadable"), ("empty.spice", "no wiring"),
                                           ("absent.spice", "No such file")])
def test_bad_netlist_fails(case, message):
    with pytest.raises(SimulationError, match=message):
        wiring.per_net(CASES / case)


def test_delay_node_by_hand():
    # d1 of the hand sizing: inverter drains 0.6 + 1.2, two drain bars of 0.32 and the 1.88 strap;
    # shunt drain 0.84 and its bar 0.32; 0.6 + 0.32 to the shunt; the link over the 2.55 capacitor tail,
    # 2.55 + 0.6 + 0.32; the next gates, 2 x (0.64 + 0.13 - 0.165) + 0.88
    route = (0.6 + 1.2 + 0.32 + 0.32 + 1.88) + (0.84 + 0.32) + (0.6 + 0.32) + (2.55 + 0.6 + 0.32) + 2.09
    assert wiring.routes(HAND)["d1"] == pytest.approx(route)
    assert wiring.estimate(coefficients(), HAND)["d1"] == pytest.approx(route * 1e-16 + (0.6 + 1.2) * 5e-17)


@pytest.mark.parametrize("stages, buffers", [(3, 1), (3, 3), (5, 1), (5, 3)])
def test_every_node_of_each_shape(stages, buffers):
    shape = copy.deepcopy(HAND)
    shape["delay"]["stages"] = stages
    shape["buffer"] = HAND["buffer"][:buffers]
    expected = ({f"d{index}" for index in range(1, stages + 1)} | {f"c{index}" for index in range(1, stages + 1)}
                | {f"b{index}" for index in range(1, buffers)} | {"nd", "nm", "g", "out", "in", "vctrl"})
    estimated = wiring.estimate(coefficients(), shape)
    assert set(estimated) == expected
    assert all(value > 0 for value in estimated.values())


def test_longer_line_gives_longer_in_and_vctrl():
    five = copy.deepcopy(HAND)
    five["delay"]["stages"] = 5
    three, longer = wiring.routes(HAND), wiring.routes(five)
    assert longer["in"] > three["in"] and longer["vctrl"] > three["vctrl"]


def test_wider_driver_loads_g_and_out():
    wide = copy.deepcopy(HAND)
    wide["driver"].update(w=160.0, nf=32)
    narrow, wider = wiring.estimate(coefficients(), HAND), wiring.estimate(coefficients(), wide)
    assert wider["g"] > narrow["g"] and wider["out"] > narrow["out"]


def test_unknown_node_fails():
    with pytest.raises(SimulationError, match="no kind"):
        wiring.kind_of("x7")
    assert wiring.kind_of("d12") == "delay" and wiring.kind_of("g") == "g"


def test_sizing_without_a_driver_fails():
    broken = copy.deepcopy(HAND)
    del broken["driver"]
    with pytest.raises(SizingError, match="no wiring estimate"):
        wiring.estimate(coefficients(), broken)


def test_fit_gives_back_each_kind_and_stands_in_for_buffers():
    table = wiring.fit(CASES / "one_buffer.spice", ONE_BUFFER)
    finger = 2 * 1e-15 / ONE_BUFFER["driver"]["w"]
    assert table["finger_f_per_um"] == pytest.approx(finger, rel=1e-3)
    assert table["stand_in"] == {"buffer": "nd"}
    assert table["f_per_um"]["buffer"] == table["f_per_um"]["nd"]

    estimated = wiring.estimate({**table["f_per_um"], "finger": table["finger_f_per_um"]}, ONE_BUFFER)
    for kind in ("delay", "capacitor", "g", "out"):
        nodes = [node for node in estimated if wiring.kind_of(node) == kind]
        extracted = sum(3e-15 if node in ("g", "out") else 2e-15 for node in nodes)
        assert sum(estimated[node] for node in nodes) == pytest.approx(extracted, rel=1e-3)


def test_fit_of_another_sizing_fails():
    with pytest.raises(SimulationError, match="do not match the sizing"):
        wiring.fit(CASES / "one_buffer.spice", HAND)


def test_fit_without_driver_coupling_fails(tmp_path):
    netlist = tmp_path / "uncoupled.spice"
    netlist.write_text((CASES / "one_buffer.spice").read_text().replace("g__a_9t1 out__label2xt0", "g__a_9t1 vss"))
    with pytest.raises(SimulationError, match="no coupling between g and out"):
        wiring.fit(netlist, ONE_BUFFER)


def test_fit_with_nothing_left_for_a_kind_fails(tmp_path):
    netlist = tmp_path / "bare.spice"
    netlist.write_text((CASES / "one_buffer.spice").read_text().replace("nd__a_6t0 vss 2e-15", "nd__a_6t0 vss 1e-18"))
    with pytest.raises(SimulationError, match="the nd nodes leave"):
        wiring.fit(netlist, ONE_BUFFER)


def test_written_table_loads(tmp_path):
    netlist = tmp_path / "one_buffer_rc.spice"
    capacitors = [line for line in (CASES / "one_buffer.spice").read_text().splitlines() if line.startswith("C")]
    lines = resistive_netlist(ONE_BUFFER).splitlines()
    netlist.write_text("\n".join(lines[:-1] + capacitors + lines[-1:]) + "\n")
    path = wiring.write(netlist, ROOT / "tests/cases/one_buffer.json", tmp_path / "wiring.json", "test")
    loaded = wiring.load(path)
    assert set(loaded) == {*wiring.KINDS, "finger", "resistance"}
    assert loaded["resistance"]["gate_ohm_per_square"] == pytest.approx(40.0, rel=2e-3)
    assert json.loads(path.read_text())["written_by"] == "test"


@pytest.mark.parametrize("change, message", [
    (lambda document: document["f_per_um"].pop("vctrl"), "exactly the kinds"),
    (lambda document: document["f_per_um"].update(delay=0.0), "delay: expected a positive number"),
    (lambda document: document["f_per_um"].update(g="wide"), "g: expected a positive number"),
    (lambda document: document.pop("finger_f_per_um"), "no wiring coefficients"),
    (lambda document: document.pop("written_by"), "no wiring coefficients"),
    (lambda document: document.pop("resistance"), "no resistance coefficients"),
    (lambda document: document["resistance"].pop("gate_ohm_per_square"), "no resistance coefficients"),
    (lambda document: document["resistance"].update(gate_ohm_per_square=0.0), "gate_ohm_per_square"),
    (lambda document: document["resistance"]["rail_ohm_um"].pop("p"), "rail_ohm_um must give"),
    (lambda document: document["resistance"]["node_ohm_um"].update(n=-1.0), "node_ohm_um.n"),
])
def test_bad_table_fails(change, message, tmp_path):
    document = json.loads(COMMITTED.read_text())
    change(document)
    path = tmp_path / "wiring.json"
    path.write_text(json.dumps(document))
    with pytest.raises(SimulationError, match=message):
        wiring.load(path)


@pytest.mark.parametrize("text, message", [(None, "No such file"), ("{\"f_per_um\": ", "no wiring coefficients")])
def test_missing_or_garbled_table_fails(text, message, tmp_path):
    path = tmp_path / "wiring.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SimulationError, match=message):
        wiring.load(path)


def test_worst_node_either_way_in_both_orders():
    assert wiring.worst({"d1": 1.3, "g": 0.7}) == ("g", 0.7)
    assert wiring.worst({"g": 0.7, "d1": 1.3}) == ("g", 0.7)
    assert wiring.worst({"d1": 1.5, "g": 0.7}) == ("d1", 1.5)
    assert wiring.worst({"g": 0.7, "d1": 1.5}) == ("d1", 1.5)


def test_ratios_need_every_node():
    totals = {node: 1e-15 for node in wiring.routes(HAND)}
    del totals["g"]
    with pytest.raises(SimulationError, match="no extracted wiring for g"):
        wiring.ratios(coefficients(), HAND, totals)
    totals["g"] = 0.0
    with pytest.raises(SimulationError, match="extracted wiring of g"):
        wiring.ratios(coefficients(), HAND, totals)


def fixture(name):
    return CASES / f"{name}.json"


@pytest.mark.parametrize("name", EXTRACTIONS)
def test_estimate_holds_against_other_layouts(name):
    result = wiring.check(wiring.load(COMMITTED), fixture(name), ROOT)
    assert result["holds"], f"{name}: {result['node']} at {result['ratio']:.2f}, all nodes at {result['total']:.2f}"


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("name", ["five_stages", "wide_driver", "wide_cell"])
def test_comparison_catches_a_factor_of_two(factor, name):
    scaled = {kind: value * factor for kind, value in wiring.load(COMMITTED).items() if kind != "resistance"}
    result = wiring.check(scaled, fixture(name), ROOT)
    assert not result["holds"]
    assert not wiring.within(result["total"], wiring.TOTAL_LIMIT)


def test_limits_just_past():
    assert wiring.within(1.49, wiring.NODE_LIMIT) and not wiring.within(1.51, wiring.NODE_LIMIT)
    assert wiring.within(1 / 1.49, wiring.NODE_LIMIT) and not wiring.within(1 / 1.51, wiring.NODE_LIMIT)
    assert wiring.within(1.14, wiring.TOTAL_LIMIT) and not wiring.within(1.16, wiring.TOTAL_LIMIT)


@pytest.mark.parametrize("text, message", [(None, "No such file"), ("{\"sizing\": ", "no per-net wiring"),
                                           ("{\"written_by\": \"test\"}", "no per-net wiring")])
def test_missing_or_garbled_fixture_fails(text, message, tmp_path):
    path = tmp_path / "case.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SimulationError, match=message):
        wiring.check(coefficients(), path, ROOT)


def test_committed_tables_name_their_command():
    document = json.loads(COMMITTED.read_text())
    assert document["written_by"].startswith("PYTHONPATH=. python3 -m asaru_pulse wiring")
    for path in CASES.glob("*.json"):
        fixture = json.loads(path.read_text())
        assert fixture["written_by"].startswith("PYTHONPATH=. python3 -m asaru_pulse wiring")
        assert "--totals" in fixture["written_by"]


def run_check(*fixtures):
    return subprocess.run(["python3", "-m", "asaru_pulse", "wiring-check", *fixtures], cwd=ROOT, capture_output=True,
                          text=True, env={**os.environ, "PYTHONPATH": "."})


def test_check_command_fails_outside_the_limits():
    assert run_check("tests/cases/wiring/five_stages.json").returncode == 0
    result = run_check("tests/cases/wiring/five_stages.json", "tests/cases/wiring/large_capacitor.json")
    assert result.returncode == 1
    assert "large_capacitor" in result.stdout and "outside" in result.stdout


def test_totals_of_another_sizing_fail(tmp_path):
    with pytest.raises(SimulationError, match="do not match the sizing"):
        wiring.write_totals(CASES / "one_buffer.spice", ROOT / "data/pulsegen-hand.json", tmp_path / "case.json", "test")
    assert not (tmp_path / "case.json").exists()


RESISTANCE = {"rail_ohm_um": {"n": 150.0, "p": 400.0}, "node_ohm_um": {"n": 250.0, "p": 600.0},
              "driver_ohm_um": {"drain": 180.0, "source": 160.0}, "gate_ohm_per_square": 40.0,
              "route_ohm_per_um": 1.0}


def resistive_netlist(case, values=RESISTANCE):
    """An extraction in miniature whose resistance follows the estimate's own form exactly."""
    lengths = wiring.routes(case)
    rows = sizing.devices(case)
    lines = ["* test netlist in the form of a resistive extraction", ".subckt pulsegen in vctrl out vdd vss"]
    count = 0

    def resistor(first, second, ohms):
        nonlocal count
        lines.append(f"Rw{count} {first} {second} {ohms:.9g}")
        count += 1

    for net, length in lengths.items():
        if net != "out":
            resistor(net, f"{net}__far", values["route_ohm_per_um"] * length)
    for row in rows:
        kind = "n" if row["model"].endswith("nfet_01v8_lvt") else "p"
        finger = row["w"] / row["nf"]
        for index in range(row["nf"]):
            pins = {}
            for role in ("d", "s", "g"):
                net = row[role]
                pins[role] = f"{net}__{row['name']}t{role}{index}"
                if role == "g":
                    ohms = values["gate_ohm_per_square"] * finger / row["l"]
                    resistor(f"{net}__far" if net in lengths and net != "out" else net, pins[role], ohms)
                elif row["name"] == "mdrv":
                    part = "drain" if net == "vdd" else "source"
                    resistor(net, pins[role], values["driver_ohm_um"][part] / finger)
                elif net in ("vdd", "vss", "out"):
                    resistor(net, pins[role], values["rail_ohm_um"][kind] / finger)
                else:
                    resistor(net, pins[role], values["node_ohm_um"][kind] / finger)
            lines.append(f"X{count} {pins['d']} {pins['g']} {pins['s']} {row['b']} {row['model']} w={finger:.4g} "
                         f"l={row['l']:.4g}")
    return "\n".join(lines + [".ends"]) + "\n"


def test_effective_resistance_by_hand():
    network = [("a", "b", 100.0), ("b", "c", 100.0), ("a", "c", 200.0), ("c", "d", 50.0)]
    # 200 ohm in parallel with 200 ohm, then 50 ohm
    assert wiring.effective(network, {"a"}, {"d"}) == pytest.approx(150.0, rel=1e-9)
    assert wiring.effective(network, {"a", "c"}, {"d"}) == pytest.approx(50.0, rel=1e-9)


def test_effective_resistance_of_an_open_fails():
    with pytest.raises(SimulationError, match="no resistor reaches|not connected"):
        wiring.effective([("a", "b", 1.0), ("c", "d", 1.0)], {"a"}, {"d"})


def test_fit_gives_back_the_resistance(tmp_path):
    netlist = tmp_path / "rc.spice"
    netlist.write_text(resistive_netlist(HAND))
    table = wiring.fit_resistance(netlist, HAND)
    for key in ("rail_ohm_um", "node_ohm_um", "driver_ohm_um"):
        for part, value in RESISTANCE[key].items():
            assert table[key][part] == pytest.approx(value, rel=2e-3), (key, part)
    assert table["gate_ohm_per_square"] == pytest.approx(40.0, rel=2e-3)
    assert table["route_ohm_per_um"] == pytest.approx(1.0, rel=2e-2)
    assert table["fit_worst"] < 0.01


def test_fit_sees_a_doubled_terminal(tmp_path):
    doubled = {**RESISTANCE, "node_ohm_um": {"n": 500.0, "p": 600.0}}
    netlist = tmp_path / "rc.spice"
    netlist.write_text(resistive_netlist(HAND, doubled))
    table = wiring.fit_resistance(netlist, HAND)
    assert table["node_ohm_um"]["n"] == pytest.approx(500.0, rel=2e-2)
    assert table["node_ohm_um"]["p"] == pytest.approx(600.0, rel=2e-2)


@pytest.mark.parametrize("change, message", [
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("R")), "no resistor"),
    (lambda text: text.replace("Rw3 ", "Rw3 broken ", 1), "unreadable resistor"),
    (lambda text: text.replace("sky130_fd_pr__pfet_01v8_lvt w=", "sky130_fd_pr__pfet_01v8_lvt x=", 1),
     "unreadable device"),
])
def test_garbled_resistive_netlist_fails(change, message, tmp_path):
    netlist = tmp_path / "rc.spice"
    netlist.write_text(change(resistive_netlist(HAND)))
    with pytest.raises(SimulationError, match=message):
        wiring.fit_resistance(netlist, HAND)


def test_fit_of_another_sizing_fails_on_resistance(tmp_path):
    netlist = tmp_path / "rc.spice"
    netlist.write_text(resistive_netlist(HAND))
    with pytest.raises(SimulationError, match="not in the sizing|no device"):
        wiring.fit_resistance(netlist, ONE_BUFFER)


def test_resistance_of_a_device_by_hand():
    series = wiring.resistances(RESISTANCE, HAND)
    driver = HAND["driver"]
    assert series["devices"]["mdrv"]["s"] == pytest.approx(160.0 / driver["w"])
    assert series["devices"]["mdrv"]["d"] == pytest.approx(180.0 / driver["w"])
    finger = driver["w"] / driver["nf"]
    assert series["devices"]["mdrv"]["g"] == pytest.approx(40.0 * finger / driver["l"] / driver["nf"])
    nand = HAND["nand"]["p"]
    assert series["devices"]["mpa"]["s"] == pytest.approx(400.0 / nand["w"])
    assert series["devices"]["mpa"]["d"] == pytest.approx(600.0 / nand["w"])
    assert series["routes"]["g"] == pytest.approx(wiring.routes(HAND)["g"])
    assert "out" not in series["routes"]


def test_gate_fit_against_the_poly_sheet():
    # a driver finger of 4.93 um at L = 0.35 um, contacted at one end: the extraction's gate terminal sits at
    # the finger's middle, so half its squares of the kit's 48.2 ohm/sq poly and one poly contact of 152 ohm
    # shared by the two cuts of its pad
    squares = 4.93 / 0.35
    by_hand = 48.2 * squares / 2 + 152.0 / 2
    fitted = wiring.load(COMMITTED)["resistance"]["gate_ohm_per_square"] * squares
    assert 0.67 < fitted / by_hand < 1.5, (fitted, by_hand)
