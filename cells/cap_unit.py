"""cap_unit: the DAC's unit capacitor Cu, one cap_cmim (architecture, section 6.1).

MIM 2.5 um x 2.5 um = 6.25 um2, inside the plan's 4 to 9 um2. From the kit's model (cmim_core,
typical corner): Cu = 1.5 fF/um2 x 6.25 um2 + 0.04 fF/um x 10 um = 9.375 + 0.400 = 9.775 fF,
of which the fringe is 4.1 %. 512 units a side give 5.0 pF, so the 100 fF top-plate load of
the design review (finding 1) leaves alpha = 5.0 / 5.1 = 0.980, inside the 0.97 budget.
Ports top (TopMetal1, the MIM's PLUS) and bot (Metal5).
Builds build/gds/cap_unit.gds.
"""

import klayout.db as kdb

from _build import write
from walledcap.devices import mim
from walledcap.draw import Rect, new_layout, pin

W = L = 2.5   # um, MIM plate


def build(layout):
    top = layout.create_cell("cap_unit")
    cap = mim.draw(layout, W, L)
    top.insert(kdb.CellInstArray(cap.cell.cell_index(), kdb.Trans()))
    pin(top, "TopMetal1", "top", cap.top)
    b = cap.bottom
    pin(top, "Metal5", "bot", Rect(b.x0, b.y0, b.x1, b.y0 + 0.4))
    return top


if __name__ == "__main__":
    layout = new_layout()
    print(write(layout, build(layout), "cap_unit"))
