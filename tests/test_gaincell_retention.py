import math

import numpy as np
import pytest

from asaru_pulse.gaincell import retention

SPAN = (0.0, 1.4)
C = 50e-15


def constant(value):
    return lambda levels: np.full_like(np.asarray(levels, dtype=float), value)


def conductance(g, toward):
    """Current into the node of a conductance g to a level toward."""
    return lambda levels: g * (toward - np.asarray(levels, dtype=float))


def test_integral_against_a_hand_case():
    # dV/dt = g (1.2 - V) / C from 0.3 V to 0.7 V takes C / g ln(0.9 / 0.5)
    g = 1e-12
    result = retention.hold(0.3, 0.7, True, conductance(g, 1.2), constant(C), SPAN)
    assert result["limiting"]
    assert result["seconds"] == pytest.approx(C / g * math.log(0.9 / 0.5), rel=1e-4)


def test_integral_of_a_falling_level_against_a_hand_case():
    # a constant 2 nA out of 50 fF from 1.2 V to 0.9 V takes 7.5 us
    result = retention.hold(1.2, 0.9, False, constant(-2e-9), constant(C), SPAN)
    assert result["limiting"]
    assert result["seconds"] == pytest.approx(7.5e-6, rel=1e-6)


def test_level_that_keeps_one_sign_to_the_trip_is_limiting():
    result = retention.hold(0.3, 0.7, True, conductance(1e-12, 1.2), constant(C), SPAN)
    assert result["limiting"] and result["settles_v"] is None


def test_level_whose_current_changes_sign_before_the_trip_is_not_limiting():
    # a one pushed above vdd falls toward 1.2 V, where the current into the node changes sign
    result = retention.hold(1.35, 0.9, False, conductance(1e-12, 1.2), constant(C), SPAN)
    assert not result["limiting"]
    assert result["seconds"] == math.inf
    assert result["settles_v"] == pytest.approx(1.2, abs=2e-3)


@pytest.mark.parametrize("toward, settles", [(0.69, 0.69), (0.71, None)])
def test_sign_change_just_before_and_just_past_the_trip(toward, settles):
    result = retention.hold(0.3, 0.7, True, conductance(1e-12, toward), constant(C), SPAN)
    if settles is None:
        assert result["limiting"] and math.isfinite(result["seconds"])
    else:
        assert not result["limiting"]
        assert result["settles_v"] == pytest.approx(settles, abs=2e-3)


def test_current_away_from_the_trip_settles_where_it_changes_sign():
    result = retention.hold(0.5, 0.7, True, conductance(1e-12, 0.2), constant(C), SPAN)
    assert not result["limiting"]
    assert result["settles_v"] == pytest.approx(0.2, abs=2e-3)


def test_current_away_from_the_trip_past_the_table_settles_at_its_edge():
    result = retention.hold(0.5, 0.7, True, constant(-1e-12), constant(C), SPAN)
    assert not result["limiting"]
    assert result["settles_v"] == pytest.approx(SPAN[0])


def test_level_already_past_its_trip_has_no_retention():
    for level, trip, above in ((0.7, 0.6, True), (0.8, 0.9, False)):
        result = retention.hold(level, trip, above, constant(1e-12), constant(C), SPAN)
        assert result == {"limiting": True, "seconds": 0.0, "settles_v": None}


@pytest.mark.parametrize("current, capacitance, message", [
    (constant(float("nan")), constant(C), "leakage"),
    (lambda levels: np.ones(3), constant(C), "leakage"),
    (constant(1e-12), constant(0.0), "capacitance"),
    (constant(1e-12), constant(float("inf")), "capacitance"),
])
def test_garbled_current_or_capacitance_fails(current, capacitance, message):
    with pytest.raises(retention.RetentionError, match=message):
        retention.hold(0.3, 0.7, True, current, capacitance, SPAN)


@pytest.mark.parametrize("level, trip", [(None, 0.7), (0.3, float("nan"))])
def test_missing_level_or_trip_fails(level, trip):
    with pytest.raises(retention.RetentionError, match="not a finite number"):
        retention.hold(level, trip, True, constant(1e-12), constant(C), SPAN)
