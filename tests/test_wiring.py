import json
from pathlib import Path

import pytest

from asaru_pulse import wiring
from asaru_pulse.spice import SimulationError

CASES = Path(__file__).parent / "cases" / "wiring"


def test_coupling_counts_on_both_nets():
    totals = wiring.per_net(CASES / "good.spice")
    assert totals["d1"] == pytest.approx(3e-15)
    assert totals["d2"] == pytest.approx(1.5e-15)
    assert totals["vss"] == pytest.approx(2.5e-15)


@pytest.mark.parametrize("case, message", [("garbled.spice", "unreadable"), ("empty.spice", "no wiring"),
                                           ("absent.spice", "No such file")])
def test_bad_netlist_fails(case, message):
    with pytest.raises(SimulationError, match=message):
        wiring.per_net(CASES / case)


def test_missing_node_takes_the_mean_of_its_kind(tmp_path):
    path = wiring.write(CASES / "good.spice", tmp_path / "wiring.json", "test")
    table = wiring.load(path)
    assert table.get("d1") == pytest.approx(3e-15)
    assert table.get("d5") == pytest.approx(2.25e-15)
    assert table.get("b1") == 0.0
    assert json.loads(path.read_text())["written_by"] == "test"


def test_committed_table_names_its_command():
    document = json.loads((Path(__file__).parent.parent / "data/wiring.json").read_text())
    assert document["written_by"].startswith("PYTHONPATH=. python3 -m asaru_pulse wiring")
    assert all(value > 0 for value in document["wiring_f"].values())
