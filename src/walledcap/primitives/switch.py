"""Switch cells: an nMOS, a pMOS or a transmission gate, and the bottom-plate driver (a pMOS
switch to a reference and an nMOS switch to ground with joined gates and drains).

Each transistor sits in its own guard ring (p+ substrate tie around the nMOS, n+ NWell tie
around the pMOS); the nMOS group is on the left, the pMOS group on the right. Routing:
- a source that is a ring's net (driver) joins its ring on Metal1;
- sources of a switch join on a Metal2 bus below the rings;
- drains join on Metal3 through Via2 on each Metal2 drain strap;
- gates rise on Metal2 over the top of each ring to their pins.
Pins are labelled in the returned cell (the top cell of a signed-off cell).
"""

from dataclasses import dataclass

import klayout.db as kdb

from .. import tech
from ..devices import hvmos
from ..draw import Rect, bbox_um, dbu, pin, rect, snap, via, via1_stack
from . import guardring

# Between a p+ ring and the NWell of the next group: NW.f1 (0.62 um, the thick-oxide value,
# the larger of NW.f and NW.f1) keeps both readings of the rule.
GROUP_GAP = 0.62
WIRE = 0.30          # Metal2/Metal3 wire width (> Mn.a, holds a via with Mn.c1 in its length)


@dataclass
class Group:
    cell: object
    mos: object
    ring: object
    dx: float = 0.0   # where the group's origin sits in the parent

    def at(self, r: Rect) -> Rect:
        return r.moved(self.dx, 0)


def group(layout, name, kind, w, l, ng):
    """One transistor in its guard ring, as a cell."""
    mos = hvmos.draw(layout, kind, w, l, ng)
    ring_kind = "p" if kind == "n" else "n"
    cell = layout.create_cell(guardring.group_name(name, ring_kind))
    cell.insert(kdb.CellInstArray(mos.cell.cell_index(), kdb.Trans()))
    ring = guardring.around(cell, ring_kind)
    return Group(cell, mos, ring)


def _place(top, groups):
    """Place groups left to right, GROUP_GAP between the outermost drawn shapes."""
    x = 0.0
    for g in groups:
        b = bbox_um(g.cell)
        g.dx = snap(x - b.x0)
        top.insert(kdb.CellInstArray(g.cell.cell_index(), kdb.Trans(dbu(g.dx), 0)))
        x = g.dx + b.x1 + GROUP_GAP


def _drains_on_m3(top, groups, y_of=None):
    """Join the drain straps of groups on Metal3; returns the Metal3 bar."""
    ys = [g.at(g.mos.drain).cy for g in groups]
    y = snap(sum(ys) / len(ys)) if y_of is None else y_of
    xs = []
    for g in groups:
        d = g.at(g.mos.drain)
        via(top, "Via2", d.cx, d.cy, "Metal2", "Metal3")
        rect(top, "Metal3", Rect(d.cx - WIRE / 2, min(d.cy, y) - WIRE / 2, d.cx + WIRE / 2, max(d.cy, y) + WIRE / 2))
        xs.append(d.cx)
    return rect(top, "Metal3", Rect(min(xs) - WIRE / 2, y - WIRE / 2, max(xs) + WIRE / 2, y + WIRE / 2))


def _gate_up(top, g, y_pin):
    """Via1 on the gate strap, Metal2 up over the ring to y_pin; returns the Metal2 riser."""
    s = g.at(g.mos.gate)
    v = via1_stack(top, s)
    return rect(top, "Metal2", Rect(v.cx - WIRE / 2, v.y0 - tech.MN_C1, v.cx + WIRE / 2, y_pin))


def _source_to_ring(top, g):
    """Metal1 from the source strap down to the ring's bottom side: the source is the tie's net."""
    s = g.at(g.mos.source)
    ring_bottom = g.at(g.ring.sides[0])
    rect(top, "Metal1", Rect(s.x0, ring_bottom.y1 - 0.01, s.x1, s.y1))


def _source_down(top, g, y_bus):
    """Via1 on the source strap, Metal2 down over the ring to the bus at y_bus."""
    s = g.at(g.mos.source)
    v = via1_stack(top, s)
    rect(top, "Metal2", Rect(v.cx - WIRE / 2, y_bus - WIRE / 2, v.cx + WIRE / 2, v.y1 + tech.MN_C1))
    return v.cx


def _ring_pin(top, g, name):
    side = g.at(g.ring.sides[0])
    pin(top, "Metal1", name, Rect(side.cx - 0.5, side.y0, side.cx + 0.5, side.y1))


def _heights(groups):
    top_y = max(g.at(g.ring.outer).y1 for g in groups)
    bottom_y = min(g.at(g.ring.outer).y0 for g in groups)
    return top_y, bottom_y


def transmission_gate(layout, name, n, p, pins=("a", "b", "g", "gb", "vdd", "vss")):
    """nMOS n = (w, l, ng) and pMOS p = (w, l, ng) in parallel between a and b; g drives the
    nMOS gate, gb the pMOS gate; vss ties the nMOS ring (substrate), vdd the pMOS ring (NWell)."""
    a, b, g_n, g_p, vdd, vss = pins
    top = layout.create_cell(name)
    gn = group(layout, f"{name}_n", "n", *n)
    gp = group(layout, f"{name}_p", "p", *p)
    _place(top, [gn, gp])
    top_y, bottom_y = _heights([gn, gp])
    y_bus = snap(bottom_y - 1.0)
    xs = [_source_down(top, g, y_bus) for g in (gn, gp)]
    bus = rect(top, "Metal2", Rect(min(xs) - WIRE / 2, y_bus - WIRE / 2, max(xs) + WIRE / 2, y_bus + WIRE / 2))
    pin(top, "Metal2", a, bus)
    out = _drains_on_m3(top, [gn, gp])
    pin(top, "Metal3", b, out)
    y_pin = snap(top_y + 1.0)
    for g, label in ((gn, g_n), (gp, g_p)):
        riser = _gate_up(top, g, y_pin)
        pin(top, "Metal2", label, Rect(riser.x0, y_pin - WIRE, riser.x1, y_pin))
    _ring_pin(top, gn, vss)
    _ring_pin(top, gp, vdd)
    return top, gn, gp


def single(layout, name, kind, dev, pins=("a", "b", "g", "tie")):
    """One nMOS (kind 'n') or pMOS (kind 'p') switch between a and b, gate g, ring tie."""
    a, b, g_name, tie = pins
    top = layout.create_cell(name)
    g = group(layout, f"{name}_{kind}", kind, *dev)
    _place(top, [g])
    top_y, bottom_y = _heights([g])
    y_bus = snap(bottom_y - 1.0)
    x = _source_down(top, g, y_bus)
    pin(top, "Metal2", a, rect(top, "Metal2", Rect(x - WIRE / 2, y_bus - WIRE / 2, x + WIRE / 2, y_bus + WIRE / 2)))
    d = g.at(g.mos.drain)
    via(top, "Via2", d.cx, d.cy, "Metal2", "Metal3")
    pin(top, "Metal3", b, rect(top, "Metal3", Rect(d.x0, d.cy - WIRE / 2, d.x1, d.cy + WIRE / 2)))
    riser = _gate_up(top, g, snap(top_y + 1.0))
    pin(top, "Metal2", g_name, Rect(riser.x0, riser.y1 - WIRE, riser.x1, riser.y1))
    _ring_pin(top, g, tie)
    return top, g


def driver(layout, name, n, p, pins=("ctl", "out", "vref", "vss")):
    """Bottom-plate driver: pMOS p = (w, l, ng) from vref to out, nMOS n from out to vss, gates
    joined at ctl. The pMOS's NWell ring is tied to vref, the nMOS's substrate ring to vss."""
    ctl, out, vref, vss = pins
    top = layout.create_cell(name)
    gn = group(layout, f"{name}_n", "n", *n)
    gp = group(layout, f"{name}_p", "p", *p)
    _place(top, [gn, gp])
    for g in (gn, gp):
        _source_to_ring(top, g)
    pin(top, "Metal3", out, _drains_on_m3(top, [gn, gp]))
    top_y, _ = _heights([gn, gp])
    y_bar = snap(top_y + 1.0)
    xs = []
    for g in (gn, gp):
        riser = _gate_up(top, g, y_bar + WIRE / 2)
        xs.append(riser.cx)
    bar = rect(top, "Metal2", Rect(min(xs) - WIRE / 2, y_bar - WIRE / 2, max(xs) + WIRE / 2, y_bar + WIRE / 2))
    pin(top, "Metal2", ctl, bar)
    _ring_pin(top, gn, vss)
    _ring_pin(top, gp, vref)
    return top, gn, gp
