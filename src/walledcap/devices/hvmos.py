"""The library's own drawing of the kit's thick-oxide MOSFETs, sg13_hv_nmos and sg13_hv_pmos."""

from dataclasses import dataclass, field

from .. import tech
from ..draw import Rect, rect, snap, snap_up, new_layout
from .params import ParameterError, at_least, count, length_um

MODELS = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}
MIN_L = {"n": (tech.GAT_A3, "Gat.a3"), "p": (tech.GAT_A4, "Gat.a4")}
MIN_FINGER_W = round(tech.CNT_A + 2 * tech.CNT_C, 6)      # one contact a finger, Cnt.a + 2 x Cnt.c
SD_END = round(tech.CNT_C + tech.CNT_A + tech.CNT_F, 6)     # outer source/drain column, Activ edge to gate
SD_INNER = round(2 * tech.CNT_F + tech.CNT_A, 6)            # inner column, gate to gate
STRIP_W = round(tech.V1_A + 2 * tech.V1_C, 6)               # Metal1 strip over a column, holds a Via1
STRAP_H = 0.30                                              # source strap height, holds a Via1 with V1.c1


@dataclass
class Mos:
    """A drawn device, its cell and the shapes that a caller routes to (in the cell's um)."""
    cell: object
    kind: str
    model: str
    w: float
    l: float
    ng: int
    source: Rect = None      # Metal1 strap joining the sources
    drain: Rect = None       # Metal2 strap joining the drains
    gate: Rect = None        # Metal1 strap over the gate contacts
    activ: Rect = None
    tgo: Rect = None
    well: Rect = None        # NWell (pFET only)
    psd: Rect = None         # pSD (pFET only)
    poly: Rect = None        # extent of all GatPoly
    gates: list = field(default_factory=list)   # GatPoly over Activ, one Rect a finger


def check(kind, w, l, ng):
    """Validated (kind, w, l, ng, finger width). A value that breaks a rule raises
    ParameterError naming the rule."""
    if kind not in MODELS:
        raise ParameterError(f"kind = {kind!r}: 'n' (sg13_hv_nmos) or 'p' (sg13_hv_pmos)")
    w = length_um("w", w)
    l = length_um("l", l)
    ng = count("ng", ng)
    minimum, rule = MIN_L[kind]
    at_least("l", l, minimum, rule)
    finger_width = round(w / ng, 6)
    if abs(finger_width / tech.GRID - round(finger_width / tech.GRID)) > 1e-6:
        raise ParameterError(f"w/ng = {w}/{ng} um is off the 5 nm grid (SG13G2 Layout Rules, section 3.1)")
    at_least("w/ng", finger_width, MIN_FINGER_W, "one contact a finger: Cnt.a + 2 x Cnt.c")
    return kind, w, l, ng, finger_width


def _contact_column(cell, cx, y0, y1):
    """A column of contacts centred at cx between y0 and y1 (Cnt.a, Cnt.b). Returns its (bottom, top)."""
    span = y1 - y0
    n = max(1, int((span - tech.CNT_A) // (tech.CNT_A + tech.CNT_B) + 1))
    height = n * tech.CNT_A + (n - 1) * tech.CNT_B
    start = snap((y0 + y1 - height) / 2)
    half = tech.CNT_A / 2
    for i in range(n):
        bottom = start + i * (tech.CNT_A + tech.CNT_B)
        rect(cell, "Cont", Rect(cx - half, bottom, cx + half, bottom + tech.CNT_A))
    return start, round(start + height, 6)


def draw(layout, kind, w, l, ng=1, name=None):
    """Draw one device into a new cell of layout, the Activ's lower-left corner at (0, 0).
    Returns a Mos."""
    kind, w, l, ng, finger_width = check(kind, w, l, ng)
    model = MODELS[kind]
    if name is None:
        name = f"{model}_w{w:g}_l{l:g}_ng{ng}".replace(".", "p")
    cell = layout.create_cell(name)
    length = round(2 * SD_END + ng * l + (ng - 1) * SD_INNER, 6)
    activ = rect(cell, "Activ", Rect(0, 0, length, finger_width))

    # gate fingers and column centres
    gates, centres = [], [tech.CNT_C + tech.CNT_A / 2]
    x = SD_END
    for i in range(ng):
        gates.append(Rect(x, 0, x + l, finger_width))
        x = round(x + l, 6)
        if i < ng - 1:
            centres.append(x + tech.CNT_F + tech.CNT_A / 2)
            x = round(x + SD_INNER, 6)
    centres.append(length - tech.CNT_C - tech.CNT_A / 2)

    # contact columns and Metal1 strips
    via_half = tech.V1_A / 2
    via_y0, via_y1 = snap(finger_width / 2 - via_half), snap(finger_width / 2 - via_half) + tech.V1_A
    strips = []
    for j, cx in enumerate(centres):
        bottom, top = _contact_column(cell, cx, tech.CNT_C, finger_width - tech.CNT_C)
        y0, y1 = bottom - tech.M1_C1, top + tech.M1_C1
        is_drain = j % 2 == 1
        if is_drain:
            y0, y1 = min(y0, via_y0 - tech.V1_C1), max(y1, via_y1 + tech.V1_C1)
            rect(cell, "Via1", Rect(cx - via_half, via_y0, cx + via_half, via_y1))
        short = snap_up(tech.M1_D / STRIP_W) - (y1 - y0)     # M1.d on a narrow finger
        if short > 0:
            y0, y1 = y0 - snap_up(short / 2), y1 + snap_up(short / 2)
        strips.append((is_drain, Rect(cx - STRIP_W / 2, y0, cx + STRIP_W / 2, y1)))
    top_of_strips = max(r.y1 for _, r in strips)
    bottom_of_drains = min(r.y0 for is_drain, r in strips if is_drain)

    # the source strap sits below the Activ, M1.b from the drain strips and low enough that the
    # Metal2 pad of a Via1 on it keeps Mn.b from the drain strap.
    drain_m2_y0 = via_y0 - tech.MN_C1
    pad_overhang = (tech.V1_A + 2 * tech.MN_C1 - STRAP_H) / 2
    strap_y1 = round(min(bottom_of_drains - tech.M1_B, drain_m2_y0 - tech.MN_B - pad_overhang), 6)
    source = rect(cell, "Metal1", Rect(strips[0][1].x0, strap_y1 - STRAP_H, strips[-1][1].x1, strap_y1))
    for is_drain, r in strips:
        rect(cell, "Metal1", r if is_drain else Rect(r.x0, strap_y1 - STRAP_H, r.x1, r.y1))

    # drain strap on Metal2
    drain_x = [centres[j] for j in range(1, len(centres), 2)]
    drain_x0, drain_x1 = min(drain_x) - via_half - tech.MN_C1, max(drain_x) + via_half + tech.MN_C1
    drain_height = tech.V1_A + 2 * tech.MN_C1
    grow = max(0.0, snap_up(tech.MN_D / drain_height) - (drain_x1 - drain_x0)) / 2
    drain = rect(cell, "Metal2", Rect(drain_x0 - snap_up(grow), via_y0 - tech.MN_C1,
                                      drain_x1 + snap_up(grow), via_y1 + tech.MN_C1))

    # the gate strap's Metal1 sits M1.b above the column strips and holds a Via1 pad
    # (V1.a + 2 x V1.c1) whose Metal2 keeps Mn.b from the drain strap.
    gate_y0 = max(top_of_strips + tech.M1_B, finger_width + tech.CNT_E - tech.M1_C1, drain.y1 + tech.MN_B)
    contact_y0 = round(gate_y0 + tech.M1_C1, 6)
    contact_y1 = round(contact_y0 + tech.CNT_A, 6)
    poly_strap = Rect(gates[0].x0, contact_y0 - tech.CNT_D, gates[-1].x1, contact_y1 + tech.CNT_D)
    rect(cell, "GatPoly", poly_strap)
    for finger in gates:
        rect(cell, "GatPoly", Rect(finger.x0, -tech.GAT_C, finger.x1, poly_strap.y0))
    span0, span1 = poly_strap.x0 + tech.CNT_D, poly_strap.x1 - tech.CNT_D
    contacts = max(1, int((span1 - span0 - tech.CNT_A) // (tech.CNT_A + tech.CNT_B) + 1))
    row = contacts * tech.CNT_A + (contacts - 1) * tech.CNT_B
    row_x0 = snap((span0 + span1 - row) / 2)
    for i in range(contacts):
        x0 = row_x0 + i * (tech.CNT_A + tech.CNT_B)
        rect(cell, "Cont", Rect(x0, contact_y0, x0 + tech.CNT_A, contact_y1))
    gate_y1 = max(contact_y1 + tech.M1_C1, gate_y0 + tech.V1_A + 2 * tech.V1_C1)
    gate_height = round(gate_y1 - gate_y0, 6)
    gate_length = max(row + 2 * tech.M1_C1, poly_strap.w, snap_up(tech.M1_D / gate_height))
    centred = Rect.centred(poly_strap.cx, 0, gate_length, 1)
    gate = rect(cell, "Metal1", Rect(centred.x0, gate_y0, centred.x1, gate_y1))
    poly = Rect(poly_strap.x0, -tech.GAT_C, poly_strap.x1, poly_strap.y1)

    # the thick-oxide marker covers the whole Activ with its gates (TGO.a, TGO.c), since a
    # marker edge across a device fails the kit's DRC and a device outside it is thin-oxide to LVS.
    tgo = rect(cell, "ThickGateOx", activ.grown(max(tech.TGO_A, tech.TGO_C)))
    mos = Mos(cell, kind, model, w, l, ng, source, drain, gate, activ, tgo, poly=poly, gates=gates)

    # pSD and NWell of the pFET
    if kind == "p":
        psd = activ.grown(tech.PSD_I1)
        mos.psd = rect(cell, "pSD", psd.union(Rect(psd.x0, psd.y0, psd.x1, poly.y1)))
        mos.well = rect(cell, "NWell", activ.grown(tech.NW_C1))
    return mos


def standalone(kind, w, l, ng=1):
    """A new layout that holds just this device, as (layout, Mos)."""
    layout = new_layout()
    return layout, draw(layout, kind, w, l, ng)
