import pytest

from asaru_pulse.gaincell import area, model


def test_bounding_box_of_a_minimum_cell_by_hand():
    cell = model.cell(0.42, 0.35, 0.42, 0.35, 3.0)
    # 0.3 + 0.18 + 0.93 + 0.18 + 0.34 + 0.93 + 0.6 + 3.58 + 0.3 wide, 0.48 + 0.13 + 3 + 0.39 + 0.92 high
    assert area.width(cell) == pytest.approx(7.34)
    assert area.height(cell) == pytest.approx(4.92)
    assert area.bounding_box(cell)["area_um2"] == pytest.approx(7.34 * 4.92)


@pytest.mark.parametrize("change", [
    {"write_w": 0.84}, {"write_l": 0.5}, {"read_l": 0.5}, {"cap_side": 3.5},
])
def test_every_size_that_sets_an_extent_grows_the_box(change):
    sizes = {"write_w": 0.42, "write_l": 0.35, "read_w": 0.42, "read_l": 0.35, "cap_side": 3.0}
    base = area.bounding_box(model.cell(**sizes))["area_um2"]
    grown = area.bounding_box(model.cell(**{**sizes, **change}))["area_um2"]
    # a write device narrower than the capacitor sets no extent
    if change == {"write_w": 0.84}:
        assert grown == pytest.approx(base)
    else:
        assert grown > base


@pytest.mark.parametrize("tall", ["write", "read", "cap"])
def test_height_follows_the_tallest_device(tall):
    cell = model.cell(0.42, 0.35, 0.42, 0.35, 0.42)
    cell[tall] = {**cell[tall], "w": 6.0}
    assert area.height(cell) == pytest.approx(0.48 + 0.13 + 6.0 + 0.39 + 0.92)
