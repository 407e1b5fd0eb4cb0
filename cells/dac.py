"""dac: the split main DAC, dac_array with one bottom-plate driver for each switched group and
side (cells/driver_sizes.py gives the drivers' sizes). Builds build/gds/dac.gds.
"""

import klayout.db as kdb

from _build import write
from dac_array import build_array
from driver_sizes import DRIVERS, SWITCHED, driver_size
from walledcap.draw import Rect, bbox_um, dbu, new_layout, pin, pin_rects, rect, snap, via_stack
from walledcap.primitives import switch
from walledcap.sar import schedule

GAP = 2.0            # between stacked drivers, NW.b1 1.8 um between NWells of other nets
TRACK = 0.30         # Metal2..Metal5 wire width
PITCH = 0.70         # channel track pitch


def build(layout):
    top = layout.create_cell("dac")
    array = build_array(layout)
    top.insert(kdb.CellInstArray(array.cell.cell_index(), kdb.Trans()))
    array_box = bbox_um(array.cell)
    bus = array.buses
    bus_left = min(r.x0 for r in bus.values())
    bus_right = max(r.x1 for r in bus.values())

    # driver cells, one a size
    cells = {}
    for units, (nmos, pmos) in DRIVERS.items():
        driver, ring_n, ring_p = switch.driver(layout, f"dac_drv_{units}", nmos, pmos, pins=("ctl", "out", "vref", "vss"))
        cells[units] = (driver, ring_n, ring_p, pin_rects(driver))
    widest = max(bbox_um(c[0]).w for c in cells.values())

    # a column of drivers for each side, a channel of Metal4 tracks between it and the array
    rails = {}
    for side in schedule.SIDES:
        names = [f"{g.lower()}_{side}" for g in SWITCHED]
        if side == "p":
            channel_right = bus_left - 1.0
            tracks = [channel_right - k * PITCH for k in range(len(names))]
            column_right = min(tracks) - 1.5
            column_left = column_right - widest
        else:
            channel_left = max(bus_right, array_box.x1) + 1.5
            tracks = [channel_left + k * PITCH for k in range(len(names))]
            column_left = max(tracks) + 1.5
            column_right = column_left + widest
        y = array_box.y1
        vss_x = vref_x = None
        for k, name in enumerate(names):
            units = schedule.UNITS[SWITCHED[k]]
            driver, ring_n, ring_p, pins = cells[driver_size(units)]
            box = bbox_um(driver)
            ring_left = ring_n.at(ring_n.ring.sides[2])
            shift_x = snap(column_left - box.x0)
            shift_y = snap(y - box.y1)
            top.insert(kdb.CellInstArray(driver.cell_index(), kdb.Trans(dbu(shift_x), dbu(shift_y))))
            y = shift_y + box.y0 - GAP
            placed = lambda r: r.moved(shift_x, shift_y)

            # vss rail over the nMOS ring's left side
            left = placed(ring_left)
            vss_x = left.cx if vss_x is None else vss_x
            via_stack(top, vss_x, left.cy, 1, 2)

            # vref rail right of the column, a Metal1 stub from the pMOS ring
            right = placed(ring_p.at(ring_p.ring.sides[3]))
            vref_x = column_right + 1.0 if vref_x is None else vref_x
            rect(top, "Metal1", Rect(right.x0, right.cy - TRACK / 2, vref_x + 0.2, right.cy + TRACK / 2))
            via_stack(top, vref_x, right.cy, 1, 2)

            # ctl port on the driver's Metal2 bar
            ctl = placed(pins["ctl"][1])
            pin(top, "Metal2", f"ctl_{name}", ctl)

            # out on Metal3 to the track, Metal4 down to the bus, Metal3 along it
            out = placed(pins["out"][1])
            track_x = tracks[k]
            start = out.x1 if side == "p" else out.x0
            rect(top, "Metal3", Rect(min(start, track_x) - TRACK / 2, out.cy - TRACK / 2, max(start, track_x) + TRACK / 2, out.cy + TRACK / 2))
            via_stack(top, track_x, out.cy, 3, 4)
            bus_y = bus[name].cy
            rect(top, "Metal4", Rect(track_x - TRACK / 2, bus_y - TRACK / 2, track_x + TRACK / 2, out.cy + TRACK / 2))
            via_stack(top, track_x, bus_y, 3, 4)
            end = bus_left if side == "p" else bus_right
            rect(top, "Metal3", Rect(min(end, track_x) - TRACK / 2, bus_y - TRACK / 2, max(end, track_x) + TRACK / 2, bus_y + TRACK / 2))
        rails[side] = (vss_x, vref_x)

    # rails, their joins above the array, and the vss ties of the cd buses and the dummy ring
    rail_bottom = min(bus[f"cd_{s}"].cy for s in schedule.SIDES) - 1.0
    ring = array.pins["vss"]
    join_y = {"vss": array_box.y1 + 2.0, "vref": array_box.y1 + 3.0}
    for side, (vss_x, vref_x) in rails.items():
        for net, x in (("vss", vss_x), ("vref", vref_x)):
            rect(top, "Metal2", Rect(x - TRACK / 2, rail_bottom, x + TRACK / 2, join_y[net] + TRACK / 2))
            via_stack(top, x, join_y[net], 2, 3)
        dummy_bus = bus[f"cd_{side}"]
        end = dummy_bus.x0 if side == "p" else dummy_bus.x1
        rect(top, "Metal3", Rect(min(end, vss_x) - TRACK / 2, dummy_bus.cy - TRACK / 2, max(end, vss_x) + TRACK / 2, dummy_bus.cy + TRACK / 2))
        via_stack(top, vss_x, dummy_bus.cy, 2, 3)
    for net in ("vss", "vref"):
        rail_xs = [rails[s][0 if net == "vss" else 1] for s in schedule.SIDES]
        rect(top, "Metal3", Rect(min(rail_xs) - TRACK / 2, join_y[net] - TRACK / 2, max(rail_xs) + TRACK / 2, join_y[net] + TRACK / 2))
    left_vss = rails["p"][0]
    rect(top, "Metal5", Rect(left_vss - TRACK / 2, ring.cy - TRACK / 2, ring.x1, ring.cy + TRACK / 2))
    via_stack(top, left_vss, ring.cy, 2, 5)

    # ports
    for net, x in (("vss", rails["p"][0]), ("vref", rails["p"][1])):
        pin(top, "Metal2", net, Rect(x - TRACK / 2, rail_bottom, x + TRACK / 2, rail_bottom + 1.0))
    for net in ("dacp", "dacn"):
        pin(top, "TopMetal2", net, array.pins[net])
    return top, array, rails


if __name__ == "__main__":
    layout = new_layout()
    top, _, _ = build(layout)
    print(write(layout, top, "dac"))
