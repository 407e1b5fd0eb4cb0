"""The library's own drawing of the kit's MIM capacitor, cap_cmim."""

from dataclasses import dataclass

from .. import tech
from ..draw import Rect, new_layout, rect, snap, snap_up
from .params import ParameterError, at_least, length_um

MODEL = "cap_cmim"
CAP_AREA_FF_UM2 = 1.5      # cmim_core CJ at the typical corner (capacitors_mod.lib, cornerCAP.lib)
CAP_PERIM_FF_UM = 0.040    # cmim_core CJSW


@dataclass
class Mim:
    cell: object
    w: float
    l: float
    mim: Rect
    bottom: Rect     # Metal5, the device's second terminal (MINUS)
    top: Rect        # TopMetal1, the first terminal (PLUS)


def check(w, l):
    w = length_um("w", w)
    l = length_um("l", l)
    at_least("w", w, tech.MIM_A, "MIM.a")
    at_least("l", l, tech.MIM_A, "MIM.a")
    if w * l < tech.MIM_F - 1e-9:
        raise ParameterError(f"w x l = {w * l:.4f} um2 is below {tech.MIM_F} um2 (MIM.f)")
    if w * l > tech.MIM_G + 1e-9:
        raise ParameterError(f"w x l = {w * l:.1f} um2 is above {tech.MIM_G} um2 (MIM.g)")
    return w, l


def capacitance_ff(w, l):
    """The kit model's capacitance of one w x l cap_cmim at the typical corner in fF, area
    and perimeter terms of cmim_core."""
    return CAP_AREA_FF_UM2 * w * l + CAP_PERIM_FF_UM * 2 * (w + l)


def _vmim_grid(cell, mim: Rect):
    """Centred Vmim squares, MIM.d inside the MIM, TV1.a size, TV1.b space."""
    inner = mim.grown(-tech.MIM_D)
    pitch = tech.TV1_A + tech.TV1_B
    nx = max(1, int((inner.w - tech.TV1_A) // pitch + 1))
    ny = max(1, int((inner.h - tech.TV1_A) // pitch + 1))
    x0 = snap(inner.cx - (nx * pitch - tech.TV1_B) / 2)
    y0 = snap(inner.cy - (ny * pitch - tech.TV1_B) / 2)
    squares = []
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * pitch, y0 + j * pitch
            squares.append(rect(cell, "Vmim", Rect(x, y, x + tech.TV1_A, y + tech.TV1_A)))
    return squares


def draw(layout, w, l, name=None):
    """Draw one cap_cmim with a w x l um MIM plate into a new cell. Returns a Mim."""
    w, l = check(w, l)
    if name is None:
        name = f"cap_cmim_w{w:g}_l{l:g}".replace(".", "p")
    cell = layout.create_cell(name)
    mim = rect(cell, "MIM", Rect(0, 0, w, l))
    bottom = rect(cell, "Metal5", mim.grown(tech.MIM_C))
    vias = _vmim_grid(cell, mim)
    # the top plate starts from the drawn Vmim (TV1.d around them) and grows evenly to TM1.a,
    # so that it never falls short of the squares by a grid step.
    cover = Rect(min(v.x0 for v in vias), min(v.y0 for v in vias),
                 max(v.x1 for v in vias), max(v.y1 for v in vias)).grown(tech.TV1_D)
    grow_x = snap_up(max(0.0, tech.TM1_A - cover.w) / 2)
    grow_y = snap_up(max(0.0, tech.TM1_A - cover.h) / 2)
    top = rect(cell, "TopMetal1", cover.grown(grow_x, grow_y))
    return Mim(cell, w, l, mim, bottom, top)


def standalone(w, l):
    layout = new_layout()
    return layout, draw(layout, w, l)
