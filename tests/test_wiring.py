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

EXTRACTIONS = ["five_stages", "wide_driver", "wide_cell", "floor", "long_devices",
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
    path = wiring.write(CASES / "one_buffer.spice", ROOT / "tests/cases/one_buffer.json", tmp_path / "wiring.json",
                        "test")
    loaded = wiring.load(path)
    assert set(loaded) == {*wiring.KINDS, "finger"}
    assert json.loads(path.read_text())["written_by"] == "test"


@pytest.mark.parametrize("change, message", [
    (lambda document: document["f_per_um"].pop("vctrl"), "exactly the kinds"),
    (lambda document: document["f_per_um"].update(delay=0.0), "delay: expected a positive number"),
    (lambda document: document["f_per_um"].update(g="wide"), "g: expected a positive number"),
    (lambda document: document.pop("finger_f_per_um"), "no wiring coefficients"),
    (lambda document: document.pop("written_by"), "no wiring coefficients"),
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
    scaled = {kind: value * factor for kind, value in wiring.load(COMMITTED).items()}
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
