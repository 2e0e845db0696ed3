from pathlib import Path

import pytest

from asaru_pulse.array import sense
from asaru_pulse.spice import SimulationError

CASES = Path(__file__).resolve().parent / "cases/sense"


@pytest.mark.parametrize("share, inside", [(0.5499, False), (0.5501, True), (0.6999, True), (0.7001, False)])
def test_trip_just_either_side_of_each_edge(share, inside):
    rows, _ = sense.band({"tt_27_1v20": (share * 1.2, 1.2)})
    assert rows[0]["inside"] is inside


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_least_margin_in_either_order(order):
    trips = {"low": (0.56 * 1.08, 1.08), "high": (0.67 * 1.32, 1.32)}
    _, least = sense.band({name: trips[name] for name in order})
    assert least["corner"] == "low"
    assert least["margin"] == pytest.approx(0.01)


@pytest.mark.parametrize("trips", [{}, {"tt": ("0.7", 1.2)}, {"tt": (0.7, float("nan"))}, {"tt": (0.7, 0)},
                                   {"tt": (None, 1.2)}])
def test_missing_or_garbled_trip_fails(trips):
    with pytest.raises(SimulationError):
        sense.band(trips)


def test_typical_trip_inside_the_band(tmp_path):
    trips = sense.trips(CASES / "typical.limits.toml", tmp_path, workers=1)
    rows, _ = sense.band(trips)
    assert [row["corner"] for row in rows] == ["tt_27_1v20"]
    assert rows[0]["share"] == pytest.approx(0.624, abs=0.005)
