"""Guard rings: a closed ring of tie Activ with contacts all round under a closed Metal1 ring,
a p+ substrate tie around nMOS or an n+ NWell tie around pMOS."""

import re
from dataclasses import dataclass

from .. import tech
from ..draw import Rect, bbox_um, pin, rect, snap, snap_up

RING_W = round(tech.CNT_A + 2 * tech.CNT_C, 6)   # Activ and Metal1 ring width: one contact (Cnt.a, Cnt.c)
PITCH = round(tech.CNT_A + tech.CNT_B, 6)         # contact pitch along the ring (Cnt.a + Cnt.b)
KINDS = {"p": "substrate tie (p+ in pSD), around nMOS", "n": "NWell tie (n+ in NWell), around pMOS"}
GROUP_MARK = re.compile(r"__ring_([pn])$")


def group_name(base, ring_kind):
    """Name of a transistor group's cell: the suffix __ring_p or __ring_n marks the group for
    the library's own ring rule (walledcap.rules, ring.guard) with its tie type."""
    if ring_kind not in KINDS:
        raise ValueError(f"guard ring kind {ring_kind!r}: 'p' or 'n'")
    return f"{base}__ring_{ring_kind}"


@dataclass
class Ring:
    kind: str
    inner: Rect      # inner edge of the Activ ring
    outer: Rect      # outer edge of the Activ ring
    sides: list      # the four Metal1 sides, bottom, top, left, right
    well: Rect = None
    implant: Rect = None

    @property
    def metal(self):
        return self.sides[0]


def clear_of(cell, kind):
    """The smallest inner edge a ring of this kind may have around what is drawn in cell: each
    rule's distance to what it surrounds, with ThickGateOx left inside (TGO.b)."""
    need = []

    def add(name, distance):
        extent = bbox_um(cell, name)
        if extent is not None:
            need.append(extent.grown(distance))

    add("Activ", tech.ACT_B)
    add("ThickGateOx", tech.TGO_B)
    add("GatPoly", tech.GAT_D)
    add("Metal1", tech.M1_E)
    if kind == "p":
        # The ring's pSD reaches pSD.c1 past the ring, so the ring stands pSD.j1 + pSD.c1 off
        # the Activ's box. Its pSD then keeps pSD.j1 from the nFET gates and pSD.d from the n+ Activ.
        add("Activ", tech.PSD_J1 + tech.PSD_C1)
    else:
        add("pSD", tech.PSD_D1)
    if not need:
        raise ValueError(f"cell {cell.name} holds nothing to surround")
    box = need[0]
    for extent in need[1:]:
        box = box.union(extent)
    return Rect(-snap_up(-box.x0), -snap_up(-box.y0), snap_up(box.x1), snap_up(box.y1))


def _contacts_along(cell, a0, a1, b0, horizontal):
    """Contacts from a0 to a1 along a ring side (centred, Cnt.b apart); b0 is the contacts'
    lower (horizontal side) or left (vertical side) edge."""
    count = max(1, int((a1 - a0 - tech.CNT_A) // PITCH + 1))
    start = snap((a0 + a1 - (count * PITCH - tech.CNT_B)) / 2)
    for i in range(count):
        a = start + i * PITCH
        edges = (a, b0, a + tech.CNT_A, b0 + tech.CNT_A) if horizontal else (b0, a, b0 + tech.CNT_A, a + tech.CNT_A)
        rect(cell, "Cont", Rect(*edges))


def draw(cell, kind, inner: Rect):
    """Draw a closed ring whose Activ starts at inner; a p ring under pSD (pSD.c1 beyond it), an
    n ring in NWell (NW.e beyond it, and all inside it)."""
    if kind not in KINDS:
        raise ValueError(f"guard ring kind {kind!r}: 'p' ({KINDS['p']}) or 'n' ({KINDS['n']})")
    outer = inner.grown(RING_W)
    parts = {
        "bottom": Rect(outer.x0, outer.y0, outer.x1, inner.y0),
        "top": Rect(outer.x0, inner.y1, outer.x1, outer.y1),
        "left": Rect(outer.x0, outer.y0, inner.x0, outer.y1),
        "right": Rect(inner.x1, outer.y0, outer.x1, outer.y1),
    }
    drawn = []
    enclosure = tech.CNT_C
    for side in ("bottom", "top", "left", "right"):
        part = parts[side]
        rect(cell, "Activ", part)
        rect(cell, "Metal1", part)
        drawn.append(part)
        if side in ("bottom", "top"):
            _contacts_along(cell, part.x0 + enclosure, part.x1 - enclosure, part.y0 + enclosure, horizontal=True)
        else:
            # between the corner contacts of the bottom and top rows
            _contacts_along(cell, inner.y0 + tech.CNT_B - enclosure, inner.y1 - tech.CNT_B + enclosure,
                            part.x0 + enclosure, horizontal=False)
    ring = Ring(kind, inner, outer, drawn)
    if kind == "p":
        ring.implant = outer.grown(tech.PSD_C1)
        for side in ("bottom", "top", "left", "right"):
            part = parts[side]
            rect(cell, "pSD", Rect(max(part.x0 - tech.PSD_C1, ring.implant.x0), max(part.y0 - tech.PSD_C1, ring.implant.y0),
                                   min(part.x1 + tech.PSD_C1, ring.implant.x1), min(part.y1 + tech.PSD_C1, ring.implant.y1)))
    else:
        ring.well = rect(cell, "NWell", outer.grown(tech.NW_E))
    return ring


def around(cell, kind):
    """A closed ring of the given kind around everything already drawn in cell."""
    return draw(cell, kind, clear_of(cell, kind))


def side_pin(cell, name, side: Rect):
    """A Metal1 pin a micron wide at the middle of a ring's side."""
    return pin(cell, "Metal1", name, Rect(side.cx - 0.5, side.y0, side.cx + 0.5, side.y1))
