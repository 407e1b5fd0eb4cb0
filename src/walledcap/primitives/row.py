"""Rows of equal transistor units with a dummy finger at each end in one guard ring, and the
tracks and risers that join the units' gates, drains and sources."""

from dataclasses import dataclass, field

import klayout.db as kdb

from .. import tech
from ..devices import hvmos
from ..devices.params import ParameterError
from ..draw import Rect, dbu, pin, rect, snap, via, via1_stack, via_pad, via_stack
from . import guardring

# Activ to Activ between neighbours. The Metal3 risers over the outer columns of two
# neighbours then stand this far apart (Mn.b), and a dummy's rail Metal1 keeps M1.e from the
# tail bar beside it.
UNIT_GAP = 0.40
RISER = 0.30           # riser width, above Mn.a, holds a via with Mn.c1 across it
TRACK = 0.80           # track height, holds two vias along a riser (2 x Vn.a + Vn.b + 2 x Mn.c1)
TRACK_SPACE = 0.40     # between tracks, above Mn.e for tracks wider than 0.39 um
CLEAR = 0.40           # from a row's outermost shape or a ring to the first track
VIA_STEP = round(tech.VN_A + tech.VN_B, 6)    # two vias along a riser, Vn.a + Vn.b apart
TAIL_DROP = 1.00       # tail bar below the source straps, room for two via stacks along a column


def pin_names(pins, default, roles):
    """The cell's pin names, default if pins is None, checked against the roles they name."""
    pins = default if pins is None else pins
    pins = tuple(pins) if isinstance(pins, (list, tuple)) else pins
    if not isinstance(pins, tuple) or len(pins) != len(default):
        raise ParameterError(f"pins = {pins!r}: {roles}")
    if not all(isinstance(p, str) and p.strip() for p in pins) or len(set(pins)) != len(pins):
        raise ParameterError(f"pins = {pins!r}: {len(default)} different non-empty names")
    return pins


def columns(mos):
    """x of a device's source and drain contact columns in its own cell, sources first."""
    half = tech.CNT_F + tech.CNT_A / 2
    xs = ([mos.gates[0].x0 - half]
          + [(a.x1 + b.x0) / 2 for a, b in zip(mos.gates, mos.gates[1:])]
          + [mos.gates[-1].x1 + half])
    return [snap(x) for x in xs[0::2]], [snap(x) for x in xs[1::2]]


@dataclass
class Slot:
    """A unit (label set) or a dummy (label None) placed in the group cell. A flipped row is
    mirrored about the x axis, so its gates face down."""
    mos: object
    label: str
    dx: float
    dy: float
    flipped: bool = False

    def at(self, r: Rect) -> Rect:
        if self.flipped:
            return Rect(r.x0 + self.dx, self.dy - r.y1, r.x1 + self.dx, self.dy - r.y0)
        return r.moved(self.dx, self.dy)

    def y(self, value):
        return snap(self.dy - value) if self.flipped else snap(self.dy + value)

    @property
    def activ(self):
        return self.at(self.mos.activ)


@dataclass
class Row:
    slots: list
    flipped: bool

    @property
    def units(self):
        return self.slots[1:-1]

    @property
    def dummies(self):
        return [self.slots[0], self.slots[-1]]


@dataclass
class Stack:
    """Horizontal tracks, one a net, from the edge nearest the row outward."""
    layer: str
    tracks: dict
    far: float


@dataclass
class Block:
    cell: object                 # top cell
    group: object                # the ring's cell, named by guardring.group_name
    ring: object
    rows: list
    kind: str
    unit: object
    dummy: object
    stacks: dict = field(default_factory=dict)


def gate_top(mos):
    """The highest y of a device's gate strap and poly, in its own cell."""
    return max(mos.gate.y1, mos.poly.y1)


def place(layout, name, kind, w, l, ng, orders, gate_tracks=0):
    """Draw the units of each order (a list of labels a row) with a dummy finger at each end of
    every row, all in one orientation. A second row is flipped, gates down, gate_tracks tracks
    a row above the first. Returns a Block whose group cell holds the devices, the implants
    joined over the gaps and no ring yet."""
    unit = hvmos.draw(layout, kind, w, l, ng, name=f"{name}_unit")
    dummy = hvmos.draw(layout, kind, round(w / ng, 6), l, 1, name=f"{name}_dummy")
    ring_kind = "p" if kind == "n" else "n"
    group = layout.create_cell(guardring.group_name(name, ring_kind))
    top = layout.create_cell(name)
    top.insert(kdb.CellInstArray(group.cell_index(), kdb.Trans()))

    pitch = round(unit.activ.w + UNIT_GAP, 6)
    top_of_gates = gate_top(unit)
    middle = stack_height(gate_tracks)
    rows = []
    for index, order in enumerate(orders):
        # the second row's gates face the first's across both rows' gate tracks
        flipped = index == 1
        dy = snap(2 * top_of_gates + 2 * CLEAR + 2 * middle + TRACK_SPACE) if flipped else 0.0
        slots = [Slot(dummy, None, -round(dummy.activ.w + UNIT_GAP, 6), dy, flipped)]
        slots += [Slot(unit, label, round(i * pitch, 6), dy, flipped) for i, label in enumerate(order)]
        slots.append(Slot(dummy, None, round(len(order) * pitch, 6), dy, flipped))
        for slot in slots:
            trans = kdb.Trans(0, flipped, dbu(slot.dx), dbu(dy))
            group.insert(kdb.CellInstArray(slot.mos.cell.cell_index(), trans))
        rows.append(Row(slots, flipped))

    # one ThickGateOx (and pSD over the pMOS) across the gaps between the units and the rows
    every = [s for row in rows for s in row.slots]
    for field_name, layer_name in (("tgo", "ThickGateOx"), ("psd", "pSD")):
        boxes = [s.at(getattr(s.mos, field_name)) for s in every if getattr(s.mos, field_name) is not None]
        if boxes:
            union = boxes[0]
            for box in boxes[1:]:
                union = union.union(box)
            rect(group, layer_name, union)
    return Block(top, group, None, rows, kind, unit, dummy)


def stack_height(count):
    return round(count * TRACK + max(0, count - 1) * TRACK_SPACE, 6) if count else 0.0


def ring(block):
    block.ring = guardring.around(block.group, "p" if block.kind == "n" else "n")
    return block.ring


def stack(cell, layer, nets, near, direction, x0, x1):
    """Tracks of the nets on layer from y = near outward (direction +1 up, -1 down), each
    from x0 to x1."""
    tracks = {}
    y = near
    for net in nets:
        track = Rect(x0, y, x1, y + direction * TRACK)
        rect(cell, layer, track)
        tracks[net] = track
        y = snap(y + direction * (TRACK + TRACK_SPACE))
    far = snap(near + direction * stack_height(len(nets)))
    return Stack(layer, tracks, far)


def crossing(cell, x, track):
    """Two Via2 along a riser where it crosses its own net's track."""
    for offset in (-VIA_STEP / 2, VIA_STEP / 2):
        via(cell, "Via2", x, snap(track.cy + offset), "Metal2", "Metal3")


def riser(cell, layer, x, start, stack, net):
    """A vertical wire at x from y = start across the whole stack, with vias on net's track only."""
    r = rect(cell, layer, Rect(x - RISER / 2, start, x + RISER / 2, stack.far))
    if net is not None:
        crossing(cell, x, stack.tracks[net])
    return r


def gate_riser(cell, slot, stack, net):
    """Via1 on the unit's gate strap and a Metal2 riser from it across the stack."""
    cut = via1_stack(cell, slot.at(slot.mos.gate))
    start = cut.y0 - tech.MN_C1 if not slot.flipped else cut.y1 + tech.MN_C1
    return riser(cell, "Metal2", cut.cx, start, stack, net)


def drain_risers(cell, slot, stack, net):
    """Via2 on the drain strap over each drain column and a Metal3 riser from it across the stack."""
    _, drains = columns(slot.mos)
    y = slot.at(slot.mos.drain).cy
    made = []
    for x in drains:
        cut = via(cell, "Via2", x + slot.dx, y, "Metal2", "Metal3")
        start = cut.y1 + tech.MN_C1 if not slot.flipped else cut.y0 - tech.MN_C1
        made.append(riser(cell, "Metal3", cut.cx, start, stack, net))
    return made


def tail_bar(cell, row):
    """Metal1 joining the source straps of a row's units, TAIL_DROP deep beyond them."""
    first, last = row.units[0], row.units[-1]
    source = first.mos.source
    sources, _ = columns(first.mos)
    pad = tech.V1_A / 2 + tech.V1_C1
    x0, x1 = min(source.x0, sources[0] - pad), max(source.x1, sources[-1] + pad)
    bar = Rect(x0 + first.dx, first.y(source.y1), x1 + last.dx, first.y(source.y0 - TAIL_DROP))
    return rect(cell, "Metal1", bar)


def source_risers(cell, slot, stack, net):
    """Two Via1-Via2 stacks over each source column in the tail bar, and a Metal3 riser across the stack."""
    sources, _ = columns(slot.mos)
    pad = via_pad(Rect.centred(0, 0, tech.VN_A, tech.VN_A), 3).y1      # half of via_stack's Metal2 and Metal3 pads
    near = slot.mos.source.y0 - pad
    made = []
    for x in sources:
        ys = [slot.y(near), slot.y(near - VIA_STEP)]
        for y in ys:
            via_stack(cell, x + slot.dx, y, 1, 3)
        start = max(ys) + pad if not slot.flipped else min(ys) - pad
        made.append(riser(cell, "Metal3", x + slot.dx, start, stack, net))
    return made


def tie_dummy(cell, slot, ring, to_source_side=True):
    """A dummy's gate, source and drain to the ring: the gate strap out to the ring's nearer
    side, the drain column down to the source strap, the source strap into the ring's side
    beyond it."""
    mos = slot.mos
    gate = slot.at(mos.gate)
    left = slot.activ.cx < ring.inner.cx
    if left:
        rect(cell, "Metal1", Rect(ring.inner.x0 - tech.M1_A, gate.y0, gate.x1, gate.y1))
    else:
        rect(cell, "Metal1", Rect(gate.x0, gate.y0, ring.inner.x1 + tech.M1_A, gate.y1))
    _, drains = columns(mos)
    strip = hvmos.STRIP_W / 2
    for x in drains:
        rect(cell, "Metal1", slot.at(Rect(x - strip, mos.source.y0, x + strip, mos.activ.cy)))
    if to_source_side:
        source = slot.at(mos.source)
        if slot.flipped:
            rect(cell, "Metal1", Rect(source.x0, source.y0, source.x1, ring.inner.y1 + tech.M1_A))
        else:
            rect(cell, "Metal1", Rect(source.x0, ring.inner.y0 - tech.M1_A, source.x1, source.y1))


def track_pin(cell, name, track, layer):
    """A pin a micron long at the centre of a track."""
    return pin(cell, layer, name, Rect(track.cx - 0.5, track.y0, track.cx + 0.5, track.y1))


def ring_pin(cell, name, ring):
    return guardring.side_pin(cell, name, ring.sides[0])
