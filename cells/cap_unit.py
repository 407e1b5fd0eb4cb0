"""cap_unit, the DAC's unit capacitor, one cap_cmim."""

import klayout.db as kdb

from _build import write
from walledcap.devices import mim
from walledcap.draw import Rect, new_layout, pin

# the area is set by the top-plate load, not by matching. 512 units a side make 5.0 pF, which
# keeps alpha at 5.0 / 5.1 = 0.98 by hand against about 100 fF on each top plate (Design
# review of the plan, finding 1).
W = L = 2.5   # um, MIM plate


def build(layout):
    top = layout.create_cell("cap_unit")
    cap = mim.draw(layout, W, L)
    top.insert(kdb.CellInstArray(cap.cell.cell_index(), kdb.Trans()))
    pin(top, "TopMetal1", "top", cap.top)
    bottom = cap.bottom
    pin(top, "Metal5", "bot", Rect(bottom.x0, bottom.y0, bottom.x1, bottom.y0 + 0.4))
    return top


if __name__ == "__main__":
    layout = new_layout()
    print(write(layout, build(layout), "cap_unit"))
