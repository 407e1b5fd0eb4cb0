"""Boxes, vias, labels and pins in um on klayout.db. Every coordinate is snapped to the kit's
5 nm grid before it becomes a database unit, so no drawing lands off grid."""

import math

import klayout.db as kdb

from . import tech


def snap(value: float) -> float:
    """A value in um, rounded to the 5 nm manufacturing grid."""
    return round(round(value / tech.GRID) * tech.GRID, 6)


def snap_up(value: float) -> float:
    """A value in um, rounded up to the 5 nm grid, for a length that must not shrink."""
    return round(math.ceil(round(value / tech.GRID, 6)) * tech.GRID, 6)


def dbu(value: float) -> int:
    return int(round(snap(value) / tech.DBU))


class Rect:
    """An axis-parallel rectangle in um."""

    __slots__ = ("x0", "y0", "x1", "y1")

    def __init__(self, x0, y0, x1, y1):
        self.x0, self.x1 = sorted((snap(x0), snap(x1)))
        self.y0, self.y1 = sorted((snap(y0), snap(y1)))

    @property
    def w(self):
        return round(self.x1 - self.x0, 6)

    @property
    def h(self):
        return round(self.y1 - self.y0, 6)

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    @classmethod
    def centred(cls, cx, cy, w, h):
        """A w x h rectangle about (cx, cy), its corner snapped and its size kept."""
        x0, y0 = snap(cx - w / 2), snap(cy - h / 2)
        return cls(x0, y0, x0 + snap_up(w), y0 + snap_up(h))

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))

    def box(self):
        return kdb.Box(dbu(self.x0), dbu(self.y0), dbu(self.x1), dbu(self.y1))

    def __repr__(self):
        return f"Rect({self.x0}, {self.y0}, {self.x1}, {self.y1})"


def rect(cell, name, r: Rect, datatype=None):
    """Draw r on the named SG13G2 layer (drawing datatype unless given)."""
    cell.shapes(tech.layer(cell.layout(), name, datatype)).insert(r.box())
    return r


def centred_count(span, size, space):
    """How many squares of size at pitch size + space fit in span (at least 0)."""
    if span < size - 1e-9:
        return 0
    return int(math.floor((span - size) / (size + space) + 1e-9)) + 1


def square_row(cell, name, area: Rect, size, space, enclosure):
    """Fill area, less enclosure on each side, with a centred grid of size x size squares at
    the given space. Returns the squares drawn, none when they do not fit."""
    inner = area.grown(-enclosure)
    nx = centred_count(inner.w, size, space)
    ny = centred_count(inner.h, size, space)
    squares = []
    if nx == 0 or ny == 0:
        return squares
    pitch = size + space
    x_start = snap(inner.cx - (nx * size + (nx - 1) * space) / 2)
    y_start = snap(inner.cy - (ny * size + (ny - 1) * space) / 2)
    for i in range(nx):
        for j in range(ny):
            x0, y0 = x_start + i * pitch, y_start + j * pitch
            squares.append(rect(cell, name, Rect(x0, y0, x0 + size, y0 + size)))
    return squares


def via(cell, name, cx, cy, below=None, above=None):
    """One via square of the kit's size centred at (cx, cy) on layer `name` (Via1..Via4), with
    pads on the metals named below and above at the endcap enclosure (V1.c1, Mn.c1, Vn.c1) on
    every side. Returns the via's Rect."""
    half = (tech.V1_A if name == "Via1" else tech.VN_A) / 2
    cut = Rect(cx - half, cy - half, cx + half, cy + half)
    rect(cell, name, cut)
    for metal in (below, above):
        if metal:
            rect(cell, metal, cut.grown(tech.V1_C1 if metal == "Metal1" else tech.MN_C1))
    return cut


def via_stack(cell, x, y, lower, upper):
    """Vias from Metal`lower` up to Metal`upper` (1..5) at (x, y) with a pad on every metal,
    each pad grown to the metal's least area (M1.d, Mn.d) where it stands alone."""
    for level in range(lower, upper):
        cut = via(cell, f"Via{level}", x, y)
        for metal in (level, level + 1):
            rect(cell, f"Metal{metal}", via_pad(cut, metal))


def via_pad(cut, metal):
    """The pad of Metal`metal` on a via cut, V1.c1 or Mn.c1 round it and grown upward and
    downward to the metal's least area (M1.d, Mn.d)."""
    pad = cut.grown(tech.V1_C1 if metal == 1 else tech.VN_C1)
    least = tech.M1_D if metal == 1 else tech.MN_D
    grow = max(0.0, least / pad.w - pad.h) / 2
    # half a grid step more, so that snap() never rounds the pad below its least area.
    return pad.grown(0, snap(grow + 0.0025))


def via1_stack(cell, at: Rect):
    """One Via1 centred in at, with Metal1 and Metal2 pads that meet V1.c1 and Mn.c1 on every side."""
    return via(cell, "Via1", at.cx, at.cy, "Metal1", "Metal2")


def pin(cell, metal, name, r: Rect):
    """A port on a metal. The pin shape (datatype 2) gets its label, and the net's text label
    (datatype 25) that the kit's LVS deck reads goes at the same point, the centre of r."""
    layout = cell.layout()
    rect(cell, metal, r, tech.PIN_DATATYPE)
    where = kdb.Trans(dbu(r.cx), dbu(r.cy))
    cell.shapes(tech.layer(layout, metal, tech.PIN_DATATYPE)).insert(kdb.Text(name, where))
    cell.shapes(tech.layer(layout, metal, tech.TEXT_DATATYPE)).insert(kdb.Text(name, where))
    return r


def pin_rects(cell):
    """{label: (metal, Rect)} of the pins that pin() drew in cell itself, each pin shape
    (datatype 2) with the label inside it, on every metal of the kit."""
    layout = cell.layout()
    found = {}
    for name, (number, _) in tech.LAYERS.items():
        index = layout.find_layer(number, tech.PIN_DATATYPE)
        if index is None:
            continue
        boxes = [shape.dbbox() for shape in cell.shapes(index).each() if shape.is_box()]
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            at = shape.dtext.trans.disp
            for box in boxes:
                if box.contains(kdb.DPoint(at.x, at.y)):
                    found[shape.dtext.string] = (name, Rect(box.left, box.bottom, box.right, box.top))
    return found


def bbox_um(cell, name=None):
    """Bounding box of a cell, or of one of its layers, as a Rect (None if empty)."""
    if name is None:
        box = cell.dbbox()
    else:
        box = cell.dbbox_per_layer(tech.layer(cell.layout(), name))
    if box.empty():
        return None
    return Rect(box.left, box.bottom, box.right, box.top)


def new_layout():
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    return layout
