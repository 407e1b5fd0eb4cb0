"""Switch cells with each transistor in its own guard ring, the nMOS, pMOS and transmission-gate
switches and the bottom-plate driver."""

from dataclasses import dataclass

import klayout.db as kdb

from .. import tech
from ..devices import hvmos
from ..draw import Rect, bbox_um, dbu, pin, rect, snap, via, via1_stack
from . import guardring

# NW.f1 from a p+ ring to the next group's NWell. The thick-oxide value is the larger of NW.f
# and NW.f1, so it meets either reading of the rule.
GROUP_GAP = 0.62
WIRE = 0.30          # Metal2 and Metal3 wire width, above Mn.a, holds a via with Mn.c1 along it


@dataclass
class Group:
    cell: object
    mos: object
    ring: object
    dx: float = 0.0   # where the group's origin sits in the parent

    def at(self, r: Rect) -> Rect:
        return r.moved(self.dx, 0)


def group(layout, name, kind, w, l, ng):
    """One transistor in its guard ring as a cell, a p+ substrate tie round an nMOS and an n+
    NWell tie round a pMOS."""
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
        box = bbox_um(g.cell)
        g.dx = snap(x - box.x0)
        top.insert(kdb.CellInstArray(g.cell.cell_index(), kdb.Trans(dbu(g.dx), 0)))
        x = g.dx + box.x1 + GROUP_GAP


def _drains_on_m3(top, groups, y_of=None):
    """Join the drain straps of groups on Metal3 through a Via2 on each. Returns the Metal3 bar."""
    ys = [g.at(g.mos.drain).cy for g in groups]
    y = snap(sum(ys) / len(ys)) if y_of is None else y_of
    xs = []
    for g in groups:
        drain = g.at(g.mos.drain)
        via(top, "Via2", drain.cx, drain.cy, "Metal2", "Metal3")
        rect(top, "Metal3", Rect(drain.cx - WIRE / 2, min(drain.cy, y) - WIRE / 2,
                                 drain.cx + WIRE / 2, max(drain.cy, y) + WIRE / 2))
        xs.append(drain.cx)
    return rect(top, "Metal3", Rect(min(xs) - WIRE / 2, y - WIRE / 2, max(xs) + WIRE / 2, y + WIRE / 2))


def _gate_up(top, g, y_pin):
    """Via1 on the gate strap and Metal2 up over the ring to y_pin. Returns the Metal2 riser."""
    cut = via1_stack(top, g.at(g.mos.gate))
    return rect(top, "Metal2", Rect(cut.cx - WIRE / 2, cut.y0 - tech.MN_C1, cut.cx + WIRE / 2, y_pin))


def _source_to_ring(top, g):
    """Metal1 from the source strap down into the ring's bottom side, for a source on the tie's net."""
    source = g.at(g.mos.source)
    ring_bottom = g.at(g.ring.sides[0])
    rect(top, "Metal1", Rect(source.x0, ring_bottom.y1 - 0.01, source.x1, source.y1))


def _source_down(top, g, y_bus):
    """Via1 on the source strap and Metal2 down over the ring to the bus at y_bus."""
    cut = via1_stack(top, g.at(g.mos.source))
    rect(top, "Metal2", Rect(cut.cx - WIRE / 2, y_bus - WIRE / 2, cut.cx + WIRE / 2, cut.y1 + tech.MN_C1))
    return cut.cx


def _ring_pin(top, g, name):
    guardring.side_pin(top, name, g.at(g.ring.sides[0]))


def _heights(groups):
    top_y = max(g.at(g.ring.outer).y1 for g in groups)
    bottom_y = min(g.at(g.ring.outer).y0 for g in groups)
    return top_y, bottom_y


def transmission_gate(layout, name, n, p, pins=("a", "b", "g", "gb", "vdd", "vss")):
    """nMOS n = (w, l, ng) and pMOS p = (w, l, ng) in parallel between a and b, the nMOS on
    the left. g drives the nMOS gate and gb the pMOS gate. vss ties the nMOS ring (substrate)
    and vdd the pMOS ring (NWell)."""
    a, b, gate_n, gate_p, vdd, vss = pins
    top = layout.create_cell(name)
    n_group = group(layout, f"{name}_n", "n", *n)
    p_group = group(layout, f"{name}_p", "p", *p)
    _place(top, [n_group, p_group])
    top_y, bottom_y = _heights([n_group, p_group])

    # sources on a Metal2 bus below the rings
    y_bus = snap(bottom_y - 1.0)
    xs = [_source_down(top, g, y_bus) for g in (n_group, p_group)]
    bus = rect(top, "Metal2", Rect(min(xs) - WIRE / 2, y_bus - WIRE / 2, max(xs) + WIRE / 2, y_bus + WIRE / 2))
    pin(top, "Metal2", a, bus)

    # drains on Metal3
    out = _drains_on_m3(top, [n_group, p_group])
    pin(top, "Metal3", b, out)

    # gates up over the rings
    y_pin = snap(top_y + 1.0)
    for g, label in ((n_group, gate_n), (p_group, gate_p)):
        riser = _gate_up(top, g, y_pin)
        pin(top, "Metal2", label, Rect(riser.x0, y_pin - WIRE, riser.x1, y_pin))

    _ring_pin(top, n_group, vss)
    _ring_pin(top, p_group, vdd)
    return top, n_group, p_group


def single(layout, name, kind, dev, pins=("a", "b", "g", "tie")):
    """One nMOS (kind 'n') or pMOS (kind 'p') switch between a and b, gate g, ring tie."""
    a, b, gate, tie = pins
    top = layout.create_cell(name)
    g = group(layout, f"{name}_{kind}", kind, *dev)
    _place(top, [g])
    top_y, bottom_y = _heights([g])
    y_bus = snap(bottom_y - 1.0)
    x = _source_down(top, g, y_bus)
    pin(top, "Metal2", a, rect(top, "Metal2", Rect(x - WIRE / 2, y_bus - WIRE / 2, x + WIRE / 2, y_bus + WIRE / 2)))
    drain = g.at(g.mos.drain)
    via(top, "Via2", drain.cx, drain.cy, "Metal2", "Metal3")
    pin(top, "Metal3", b, rect(top, "Metal3", Rect(drain.x0, drain.cy - WIRE / 2, drain.x1, drain.cy + WIRE / 2)))
    riser = _gate_up(top, g, snap(top_y + 1.0))
    pin(top, "Metal2", gate, Rect(riser.x0, riser.y1 - WIRE, riser.x1, riser.y1))
    _ring_pin(top, g, tie)
    return top, g


def driver(layout, name, n, p, pins=("ctl", "out", "vref", "vss")):
    """Bottom-plate driver, pMOS p = (w, l, ng) from vref to out and nMOS n from out to vss
    with their gates joined at ctl. The pMOS's NWell ring is tied to vref and the nMOS's
    substrate ring to vss."""
    ctl, out, vref, vss = pins
    top = layout.create_cell(name)
    n_group = group(layout, f"{name}_n", "n", *n)
    p_group = group(layout, f"{name}_p", "p", *p)
    _place(top, [n_group, p_group])

    # sources into their rings, drains on Metal3
    for g in (n_group, p_group):
        _source_to_ring(top, g)
    pin(top, "Metal3", out, _drains_on_m3(top, [n_group, p_group]))

    # gates joined on a Metal2 bar above the rings
    top_y, _ = _heights([n_group, p_group])
    y_bar = snap(top_y + 1.0)
    xs = []
    for g in (n_group, p_group):
        riser = _gate_up(top, g, y_bar + WIRE / 2)
        xs.append(riser.cx)
    bar = rect(top, "Metal2", Rect(min(xs) - WIRE / 2, y_bar - WIRE / 2, max(xs) + WIRE / 2, y_bar + WIRE / 2))
    pin(top, "Metal2", ctl, bar)

    _ring_pin(top, n_group, vss)
    _ring_pin(top, p_group, vref)
    return top, n_group, p_group
