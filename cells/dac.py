"""dac: the split main DAC, dac_array with one bottom-plate driver per switched group and side
(architecture, sections 6.1 and 6.4).

Drivers are walledcap.primitives.switch.driver cells, dac_driver's sizes scaled down with the
group (DRIVERS). The p side's 14 drivers stand in a column left of the array, the n side's on
the right; each column has a vss rail (Metal2, over the nMOS rings' left sides) and a vref rail
(Metal2, right of the pMOS rings, a stub to each ring). A driver's output runs on Metal3 to a
Metal4 track of the channel between its column and the array, down to the group's bus below the
array and along it on Metal3. The dummy-weight units' buses (cd_p, cd_n) and the dummy ring go to
vss. The two columns' rails meet on Metal3 above the array.

Ports: dacp dacn vref vss, then ctl_c1a_p .. ctl_c9_p and ctl_c1a_n .. ctl_c9_n (ctl high puts
the group's bottom plate on vss, low on vref; they swing from vss to vdd).
Builds build/gds/dac.gds.
"""

import klayout.db as kdb

from _build import write
from dac_array import build_array
from walledcap import tech
from walledcap.draw import Rect, bbox_um, dbu, new_layout, pin, pin_rects, rect, snap, via_stack
from walledcap.primitives import switch
from walledcap.sar import schedule

# Driver sizes by the group's units: (nMOS w, l, ng), (pMOS w, l, ng); dac_driver is the 128 one.
DRIVERS = {
    128: ((2.0, 0.45, 2), (6.0, 0.40, 4)),
    64: ((1.0, 0.45, 1), (3.0, 0.40, 2)),
    32: ((0.5, 0.45, 1), (1.5, 0.40, 1)),
    16: ((0.3, 0.45, 1), (0.75, 0.40, 1)),
    8: ((0.3, 0.45, 1), (0.4, 0.40, 1)),
    4: ((0.3, 0.45, 1), (0.3, 0.40, 1)),
}
GAP = 2.0            # between stacked drivers (NW.b1 is 1.8 um between NWells of other nets)
TRACK = 0.30         # Metal2..Metal5 wire width
PITCH = 0.70         # channel track pitch
SWITCHED = [g for g in schedule.GROUPS if g != "Cd"]


def driver_size(units):
    """The DRIVERS entry for a group of `units`: the smallest size at or above it."""
    return min(u for u in DRIVERS if u >= units)


def build(layout):
    top = layout.create_cell("dac")
    arr = build_array(layout)
    top.insert(kdb.CellInstArray(arr.cell.cell_index(), kdb.Trans()))
    abox = bbox_um(arr.cell)
    bus = arr.buses
    bus_x0 = min(r.x0 for r in bus.values())
    bus_right = max(r.x1 for r in bus.values())

    # Driver cells, one a size.
    cells = {}
    for units in DRIVERS:
        n, p = DRIVERS[units]
        d, gn, gp = switch.driver(layout, f"dac_drv_{units}", n, p, pins=("ctl", "out", "vref", "vss"))
        cells[units] = (d, gn, gp, pin_rects(d))
    widest = max(bbox_um(c[0]).w for c in cells.values())

    rails = {}
    for side in schedule.SIDES:
        names = [f"{g.lower()}_{side}" for g in SWITCHED]
        n_tracks = len(names)
        if side == "p":
            chan_x1 = bus_x0 - 1.0                       # rightmost channel track
            tracks = [chan_x1 - k * PITCH for k in range(n_tracks)]
            col_x1 = min(tracks) - 1.5                   # drivers' right edge
            col_x0 = col_x1 - widest
        else:
            chan_x0 = max(bus_right, abox.x1) + 1.5
            tracks = [chan_x0 + k * PITCH for k in range(n_tracks)]
            col_x0 = max(tracks) + 1.5
            col_x1 = col_x0 + widest
        y = abox.y1
        vss_x = vref_x = None
        for k, name in enumerate(names):
            units = schedule.UNITS[SWITCHED[k]]
            d, gn, gp, pins = cells[driver_size(units)]
            b = bbox_um(d)
            ring_left = gn.at(gn.ring.sides[2])
            dx = snap(col_x0 - b.x0)
            dy = snap(y - b.y1)
            top.insert(kdb.CellInstArray(d.cell_index(), kdb.Trans(dbu(dx), dbu(dy))))
            y = dy + b.y0 - GAP
            at = lambda r: r.moved(dx, dy)
            # vss: Via1 on the nMOS ring's left side; the rail runs over it.
            left = at(ring_left)
            vss_x = left.cx if vss_x is None else vss_x
            via_stack(top, vss_x, left.cy, 1, 2)
            # vref: a Metal1 stub from the pMOS ring's right side to the rail right of the column.
            right = at(gp.at(gp.ring.sides[3]))
            vref_x = col_x1 + 1.0 if vref_x is None else vref_x
            rect(top, "Metal1", Rect(right.x0, right.cy - TRACK / 2, vref_x + 0.2, right.cy + TRACK / 2))
            via_stack(top, vref_x, right.cy, 1, 2)
            # ctl: the driver's Metal2 bar is the port.
            ctl = at(pins["ctl"][1])
            pin(top, "Metal2", f"ctl_{name}", ctl)
            # out: Metal3 to the channel track, Metal4 down to the bus, Metal3 along it.
            out = at(pins["out"][1])
            tx = tracks[k]
            start = out.x1 if side == "p" else out.x0
            rect(top, "Metal3", Rect(min(start, tx) - TRACK / 2, out.cy - TRACK / 2, max(start, tx) + TRACK / 2, out.cy + TRACK / 2))
            via_stack(top, tx, out.cy, 3, 4)
            by = bus[name].cy
            rect(top, "Metal4", Rect(tx - TRACK / 2, by - TRACK / 2, tx + TRACK / 2, out.cy + TRACK / 2))
            via_stack(top, tx, by, 3, 4)
            end = bus_x0 if side == "p" else bus_right
            rect(top, "Metal3", Rect(min(end, tx) - TRACK / 2, by - TRACK / 2, max(end, tx) + TRACK / 2, by + TRACK / 2))
        rails[side] = (vss_x, vref_x)

    # Rails, their joins above the array, and the vss ties: cd buses and the dummy ring.
    y_low = min(bus[f"cd_{s}"].cy for s in schedule.SIDES) - 1.0
    ring = arr.pins["vss"]
    y_join = {"vss": abox.y1 + 2.0, "vref": abox.y1 + 3.0}
    for side, (vss_x, vref_x) in rails.items():
        for net, x in (("vss", vss_x), ("vref", vref_x)):
            rect(top, "Metal2", Rect(x - TRACK / 2, y_low, x + TRACK / 2, y_join[net] + TRACK / 2))
            via_stack(top, x, y_join[net], 2, 3)
        cd = bus[f"cd_{side}"]
        end = cd.x0 if side == "p" else cd.x1
        rect(top, "Metal3", Rect(min(end, vss_x) - TRACK / 2, cd.cy - TRACK / 2, max(end, vss_x) + TRACK / 2, cd.cy + TRACK / 2))
        via_stack(top, vss_x, cd.cy, 2, 3)
    for net in ("vss", "vref"):
        xs = [rails[s][0 if net == "vss" else 1] for s in schedule.SIDES]
        rect(top, "Metal3", Rect(min(xs) - TRACK / 2, y_join[net] - TRACK / 2, max(xs) + TRACK / 2, y_join[net] + TRACK / 2))
    left_vss = rails["p"][0]
    rect(top, "Metal5", Rect(left_vss - TRACK / 2, ring.cy - TRACK / 2, ring.x1, ring.cy + TRACK / 2))
    via_stack(top, left_vss, ring.cy, 2, 5)
    for net, x in (("vss", rails["p"][0]), ("vref", rails["p"][1])):
        pin(top, "Metal2", net, Rect(x - TRACK / 2, y_low, x + TRACK / 2, y_low + 1.0))
    for side, net in (("p", "dacp"), ("n", "dacn")):
        pin(top, "TopMetal2", net, arr.pins[net])
    return top, arr, rails


if __name__ == "__main__":
    layout = new_layout()
    top, _, _ = build(layout)
    print(write(layout, top, "dac"))
