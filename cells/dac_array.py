"""dac_array: the split main DAC's capacitor array, both sides in one common-centroid grid with
a ring of dummy units (architecture, section 6.1).

Per side: C1..C9 = 256, 128, 64, 32, 16, 8, 4, 2, 1 units, C1..C5 split in halves a and b, and
one dummy-weight unit Cd: 512 units, the unit of cap_unit (2.5 um x 2.5 um MIM). Ports: the top
plates dacp, dacn; the bottom plate of each group, c1a_p .. cd_p and c1a_n .. cd_n; vss, the
dummy ring's plates. Builds build/gds/dac_array.gds.
"""

from _build import write
from cap_unit import L, W
from walledcap.draw import new_layout
from walledcap.primitives import caparray
from walledcap.sar import schedule


def groups():
    """The group table: (pin name, side, units) for every group of walledcap.sar.schedule."""
    return [(f"{g.lower()}_{side}", side, units) for side in schedule.SIDES for g, units in schedule.UNITS.items()]


def build_array(layout):
    """The array (a CapArray): this cell's layout, placed whole in the cell dac."""
    return caparray.draw(layout, "dac_array", W, L, groups(), top_names={"p": "dacp", "n": "dacn"})


def build(layout):
    return build_array(layout).cell


if __name__ == "__main__":
    layout = new_layout()
    print(write(layout, build(layout), "dac_array"))
