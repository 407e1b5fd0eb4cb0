import pytest

from walledcap.devices.params import ParameterError
from walledcap.draw import new_layout
from walledcap.primitives import caparray
from walledcap.sar import schedule


def dac_table():
    return [(f"{group.lower()}_{side}", side, units) for side in schedule.SIDES for group, units in schedule.UNITS.items()]


def test_dac_table_fills_a_32_by_32_grid():
    """512 units a side: 32 x 32, the rows in blocks p, n, n, p of 8."""
    placement = caparray.plan(dac_table())
    assert (placement.rows, placement.cols) == (32, 32)
    assert [placement.side_of_row(r) for r in (0, 7, 8, 23, 24, 31)] == ["p", "p", "n", "n", "p", "p"]
    assert len(placement.slot) == 1024


def test_every_even_group_is_centred():
    """Each group of an even count has its centroid at the array's centre (15.5, 15.5) exactly;
    the two single units (C9, Cd) of a side share the pair nearest the centre: the centre
    columns and the side's innermost rows (7 and 24 for p, 15 and 16 for n)."""
    placement = caparray.plan(dac_table())
    centre = ((placement.cols - 1) / 2, (placement.rows - 1) / 2)
    for name, group in placement.groups.items():
        centroid = caparray.centroid(placement, name)
        if group.units % 2 == 0:
            assert centroid == centre, name
        else:
            inner = {"p": (7, 24), "n": (15, 16)}[group.side]
            assert abs(centroid[0] - centre[0]) == 0.5 and centroid[1] in inner, (name, centroid)


def test_units_per_group_and_side():
    placement = caparray.plan(dac_table())
    for name, group in placement.groups.items():
        units = placement.units_of(name)
        assert len(units) == group.units
        assert all(placement.side_of_row(r) == group.side for _, r in units)


@pytest.mark.parametrize("table, message", [
    ([("a", "p", 8), ("b", "n", 16)], "equal sides"),
    ([("a", "q", 8), ("b", "n", 8)], "side 'q'"),
    ([("a", "p", 0), ("b", "n", 0)], "at least 1"),
    ([("a", "p", 8), ("a", "n", 8)], "repeat"),
    ([("a", "p", 3), ("b", "n", 3)], "fill no grid"),
    ([("a", "p", 4), ("b", "p", 3), ("c", "n", 7)], "fill no grid"),
])
def test_tables_it_cannot_place_are_refused(table, message):
    with pytest.raises(caparray.PlacementError, match=message):
        caparray.plan(table)


def test_odd_groups_in_twos_are_placed():
    """Just inside the rule: two, and four, odd groups a side share pairs."""
    placement = caparray.plan([("a", "p", 3), ("b", "p", 5), ("c", "n", 3), ("d", "n", 5)])
    assert len(placement.slot) == 16
    four = [("a", "p", 3), ("b", "p", 5), ("c", "p", 7), ("d", "p", 1), ("e", "p", 16), ("f", "n", 32)]
    assert len(caparray.plan(four).slot) == 64


def test_unit_below_the_mim_minimum_is_refused():
    """A unit 1.135 um wide is below MIM.a; nothing is drawn."""
    layout = new_layout()
    with pytest.raises(ParameterError, match="MIM.a"):
        caparray.draw(layout, "arr", 1.135, 2.5, [("a", "p", 8), ("b", "n", 8)])
    assert layout.cells() == 0


def test_pins_of_the_drawn_array():
    """Every group, both top plates and the ring have a pin."""
    layout = new_layout()
    array = caparray.draw(layout, "arr", 2.5, 2.5, [("a_p", "p", 4), ("b_p", "p", 4), ("a_n", "n", 4), ("b_n", "n", 4)])
    assert set(array.pins) == {"a_p", "b_p", "a_n", "b_n", "top_p", "top_n", "vss"}
    assert array.pitch == 4.0
