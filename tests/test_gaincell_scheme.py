import pytest

from asaru_pulse.gaincell import scheme


def corner(name, vdd):
    return {"name": name, "vdd": vdd}


def test_gate_to_well_at_the_rating_holds():
    result = scheme.gate_to_well([corner("a", 1.35)], low=-0.6, rating=1.95)
    assert result["volts"] == pytest.approx(1.95)
    assert result["margin"] == pytest.approx(0.0)


def test_gate_to_well_just_past_the_rating_fails():
    with pytest.raises(scheme.RatingError, match="exceeds the 1.95 V rating"):
        scheme.gate_to_well([corner("a", 1.351)], low=-0.6, rating=1.95)


@pytest.mark.parametrize("corners", [
    [corner("low", 1.08), corner("high", 1.32)],
    [corner("high", 1.32), corner("low", 1.08)],
])
def test_gate_to_well_is_taken_at_the_highest_vdd_in_either_order(corners):
    result = scheme.gate_to_well(corners, low=-0.6)
    assert result["corner"] == "high"
    assert result["volts"] == pytest.approx(1.92)


def test_project_levels_hold_at_every_corner_of_the_limits_file():
    from asaru_pulse.spice import corners
    result = scheme.gate_to_well(list(corners("signoff/edram.limits.toml").values()))
    assert result["volts"] == pytest.approx(1.32 - scheme.WWL_LOW)
    assert result["margin"] >= 0


@pytest.mark.parametrize("corners, message", [
    ([], "no corners"),
    ([{"name": "a"}], "no name or vdd"),
    ([corner("a", "1.2")], "is not a number"),
    ([corner("a", float("nan"))], "is not a number"),
])
def test_gate_to_well_without_a_readable_vdd_fails(corners, message):
    with pytest.raises(scheme.RatingError, match=message):
        scheme.gate_to_well(corners)


def test_gate_to_well_with_a_garbled_low_level_fails():
    with pytest.raises(scheme.RatingError, match="low level"):
        scheme.gate_to_well([corner("a", 1.2)], low=None)
