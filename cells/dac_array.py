"""dac_array, the split DAC's capacitors of cap_unit, both sides in one common-centroid grid
with a ring of dummy units."""

from _build import write
from cap_unit import L, W
from walledcap.draw import new_layout
from walledcap.primitives import caparray
from walledcap.sar import schedule


def groups():
    """The group table, (pin name, side, units) for every group of walledcap.sar.schedule."""
    return [(f"{group.lower()}_{side}", side, units)
            for side in schedule.SIDES for group, units in schedule.UNITS.items()]


def build_array(layout):
    """The array as a CapArray, this cell's layout, which the cell dac places whole."""
    return caparray.draw(layout, "dac_array", W, L, groups(), top_names={"p": "dacp", "n": "dacn"})


def build(layout):
    return build_array(layout).cell


if __name__ == "__main__":
    layout = new_layout()
    print(write(layout, build(layout), "dac_array"))
