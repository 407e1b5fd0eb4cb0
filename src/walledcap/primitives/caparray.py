"""Common-centroid array of unit cap_cmim with a ring of dummy units (architecture, section 5).

Placement. Both sides of a differential array share one grid of R rows x C columns (R a
multiple of 4, C even). The rows fall in four blocks of R/4: p, n, n, p from the bottom, so each
side is symmetric under a half turn about the array's centre and the two top plates meet at two
block edges only (their coupling, 2 C_pn on d, shrinks the differential steps but not the lifts). Every unit slot of a side is paired
with its image under that half turn; a group takes whole pairs, so each group's centroid is the
array's centre. Pairs are handed out from the centre outwards (columns first, then rows), the
smallest groups first. Groups with an odd count share one pair two by two (a unit each at the
two slots of the pair nearest the centre). Sides of unequal size, or a size with no such grid
(which takes every side with an odd number of odd groups), are refused.

Ring. One ring of dummy units surrounds the grid. Their bottom plates join in a Metal5 ring,
their top plates in a TopMetal1 ring, and the two rings meet through TopVia1 outside a corner:
every dummy is tied to the ring's net, none floats.

Wiring. Top plates: a TopVia2 on each unit's TopMetal1 plate, a TopMetal2 strip along each row,
the p rows joined by a TopMetal2 spine left of the ring, the n rows by one on the right.
Bottom plates: where one group of a side fills a column, its units drop through Via4 onto a
Metal4 track of that column (p track left of the centre line, n right); elsewhere a unit drops
to a Metal4 stub and Via3 onto a Metal3 track of its row, which runs out to a Metal4 collector
of the group beside the ring (p left, n right). Every column track and collector ends on the
group's Metal3 bus below the ring, whose left end is the group's pin.
"""

from dataclasses import dataclass, field

import klayout.db as kdb

from .. import tech
from ..devices import mim
from ..draw import Rect, dbu, pin, rect, snap, snap_up, via

SIDES = ("p", "n")
BLOCKS = ("p", "n", "n", "p")     # row blocks of R/4 rows each, from the bottom
TRACK_W = 0.30           # Metal3/Metal4 track width (>= Mn.a; holds a Via with Vn.c on its sides)
TRACK_PITCH = 0.70       # track width + space, > Mn.b (wide tracks never exceed 0.39 um, Mn.e)
COLUMN_TRACK_DX = 1.0    # Metal4 column track of the p side at -1.0 um from the unit centre, n at +1.0
ROW_TRACK_SLOTS = (-1.4, -0.7, 0.0, 0.7, 1.4)   # Metal3 row tracks about the row centre


class PlacementError(ValueError):
    pass


@dataclass(frozen=True)
class Group:
    name: str
    side: str
    units: int


@dataclass
class Placement:
    rows: int
    cols: int
    slot: dict            # (col, row) -> group name
    groups: dict          # name -> Group

    def side_of_row(self, r):
        return side_of_row(r, self.rows)

    def units_of(self, name):
        return [s for s, g in self.slot.items() if g == name]


def side_of_row(r, rows):
    """The side that row r of a grid of `rows` rows belongs to."""
    return BLOCKS[4 * r // rows]


def _grid(per_side):
    """(rows, cols) with rows a multiple of 4, cols even, rows x cols = 2 x per_side, nearest square."""
    best = None
    for rows in range(4, 2 * per_side + 1, 4):
        if (2 * per_side) % rows:
            continue
        cols = 2 * per_side // rows
        if cols % 2:
            continue
        key = abs(rows - cols)
        if best is None or key < best[0]:
            best = (key, rows, cols)
    if best is None:
        raise PlacementError(f"{per_side} units a side fill no grid of rows (a multiple of 4) x even columns")
    return best[1], best[2]


def plan(groups):
    """Place a group table [(name, side, units), ...]; returns a Placement."""
    table = [g if isinstance(g, Group) else Group(*g) for g in groups]
    names = [g.name for g in table]
    if len(set(names)) != len(names):
        raise PlacementError("group names repeat")
    for g in table:
        if g.side not in SIDES:
            raise PlacementError(f"group {g.name}: side {g.side!r} is not 'p' or 'n'")
        if not isinstance(g.units, int) or isinstance(g.units, bool) or g.units < 1:
            raise PlacementError(f"group {g.name}: units {g.units!r} must be a whole count of at least 1")
    totals = {s: sum(g.units for g in table if g.side == s) for s in SIDES}
    if totals["p"] != totals["n"] or totals["p"] == 0:
        raise PlacementError(f"sides hold {totals['p']} and {totals['n']} units: a differential array needs equal sides")
    rows, cols = _grid(totals["p"])
    slot = {}
    for side in SIDES:
        mine = [g for g in table if g.side == side]
        odd = [g for g in mine if g.units % 2]      # an even number: the side's total is even (grid)
        # Pair representatives in the left half, ordered from the centre outwards.
        reps = [(c, r) for c in range(cols // 2) for r in range(rows) if side_of_row(r, rows) == side]
        reps.sort(key=lambda cr: (cols // 2 - 1 - cr[0], abs(2 * cr[1] - (rows - 1)), cr[1]))
        pairs = iter(reps)
        # Odd groups two by two: one unit each at the two slots of a shared pair.
        for a, b in zip(odd[0::2], odd[1::2]):
            c, r = next(pairs)
            slot[(c, r)] = a.name
            slot[(cols - 1 - c, rows - 1 - r)] = b.name
        for g in sorted(mine, key=lambda g: (g.units, mine.index(g))):
            for _ in range(g.units // 2):
                c, r = next(pairs)
                slot[(c, r)] = slot[(cols - 1 - c, rows - 1 - r)] = g.name
    return Placement(rows, cols, slot, {g.name: g for g in table})


def centroid(placement, name):
    """Centroid (col, row) of a group's units, in slot units."""
    units = placement.units_of(name)
    return (sum(c for c, _ in units) / len(units), sum(r for _, r in units) / len(units))


@dataclass
class CapArray:
    cell: object
    placement: Placement
    pitch: float
    unit: object
    pins: dict = field(default_factory=dict)     # net -> Rect of its pin
    buses: dict = field(default_factory=dict)    # group -> Rect of its Metal3 bus below the ring


def pitch_for(unit):
    """Unit pitch: Metal5 plates Mn.e apart, TopMetal2 strips TM2.a wide and TM2.b apart,
    TopMetal1 plates TM1.b apart."""
    return snap_up(max(unit.bottom.w + tech.MN_E, tech.TM2_A + tech.TM2_B, unit.top.w + tech.TM1_B))


def _dummy_ring(cell, place, centre, rows, cols, half_m5, half_tm1, net):
    """Dummy units on every position of the outermost ring; their Metal5 plates joined along
    each side into a Metal5 ring and their TopMetal1 plates into a TopMetal1 ring; the two
    rings tied through TopVia1 on pads left of the lower-left dummy; returns the pin on the
    Metal5 pad."""
    x_lo, y_lo = centre(0, 0)
    x_hi, y_hi = centre(cols + 1, rows + 1)
    for i in range(cols + 2):
        for j in (0, rows + 1):
            place(i, j)
    for j in range(1, rows + 1):
        for i in (0, cols + 1):
            place(i, j)
    for lo, hi in (((x_lo, y_lo), (x_hi, y_lo)), ((x_lo, y_hi), (x_hi, y_hi)),
                   ((x_lo, y_lo), (x_lo, y_hi)), ((x_hi, y_lo), (x_hi, y_hi))):
        rect(cell, "Metal5", Rect(lo[0] - half_m5, lo[1] - half_m5, hi[0] + half_m5, hi[1] + half_m5))
        rect(cell, "TopMetal1", Rect(lo[0] - half_tm1, lo[1] - half_tm1, hi[0] + half_tm1, hi[1] + half_tm1))
    via_x0 = x_lo - half_m5 - 1.0 - tech.TV1_A
    tv = rect(cell, "TopVia1", Rect(via_x0, y_lo - tech.TV1_A / 2, via_x0 + tech.TV1_A, y_lo + tech.TV1_A / 2))
    rect(cell, "TopMetal1", Rect(tv.x0 - tech.TV1_D, y_lo - half_tm1, x_lo, y_lo + half_tm1))     # TV1.d
    m5_pad = rect(cell, "Metal5", Rect(tv.x0 - tech.TV1_D, y_lo - half_m5, x_lo, y_lo + half_m5))  # > TV1.c
    return pin(cell, "Metal5", net, Rect(m5_pad.x0, m5_pad.y0, m5_pad.x0 + 0.6, m5_pad.y1))


def draw(layout, name, w, l, groups, top_names=None, ring_net="vss"):
    """Draw a cap_array of w x l um units for the group table; returns a CapArray.
    top_names: {'p': net, 'n': net} of the two top plates; ring_net: the dummy ring's net."""
    mim.check(w, l)
    placement = plan(groups)
    top_names = top_names or {"p": "top_p", "n": "top_n"}
    unit = mim.draw(layout, w, l, name=f"{name}_unit")
    pitch = pitch_for(unit)
    cell = layout.create_cell(name)
    rows, cols = placement.rows, placement.cols
    ucx, ucy = unit.mim.cx, unit.mim.cy

    def centre(i, j):
        """Centre of grid position (i, j); active slots are i = c + 1, j = r + 1."""
        return i * pitch, j * pitch

    def place(i, j):
        x, y = centre(i, j)
        cell.insert(kdb.CellInstArray(unit.cell.cell_index(), kdb.Trans(dbu(x - ucx), dbu(y - ucy))))

    half_m5 = unit.bottom.w / 2
    half_tm1 = unit.top.w / 2

    # Dummy ring: units all round, their Metal5 and TopMetal1 joined along each side.
    x_lo, y_lo = centre(0, 0)
    x_hi, y_hi = centre(cols + 1, rows + 1)
    pins = {ring_net: _dummy_ring(cell, place, centre, rows, cols, half_m5, half_tm1, ring_net)}
    ring_outer = Rect(x_lo - half_m5, y_lo - half_m5, x_hi + half_m5, y_hi + half_m5)

    # Active units and their top plates.
    tv2_half = tech.TV2_A / 2
    strip_half = tech.TM2_A / 2
    spine = {"p": Rect(ring_outer.x0 - 1.0 - tech.TM2_A, y_lo + pitch - strip_half, ring_outer.x0 - 1.0, y_hi - pitch + strip_half),
             "n": Rect(ring_outer.x1 + 1.0, y_lo + pitch - strip_half, ring_outer.x1 + 1.0 + tech.TM2_A, y_hi - pitch + strip_half)}
    for side in SIDES:
        rect(cell, "TopMetal2", spine[side])
    for r in range(rows):
        side = placement.side_of_row(r)
        _, y = centre(0, r + 1)
        xs = []
        for c in range(cols):
            x, _ = centre(c + 1, r + 1)
            place(c + 1, r + 1)
            rect(cell, "TopVia2", Rect(x - tv2_half, y - tv2_half, x + tv2_half, y + tv2_half))
            xs.append(x)
        x0 = spine["p"].x0 if side == "p" else min(xs) - tv2_half - tech.TV2_D
        x1 = spine["n"].x1 if side == "n" else max(xs) + tv2_half + tech.TV2_D
        rect(cell, "TopMetal2", Rect(x0, y - strip_half, x1, y + strip_half))

    # Bottom plates.
    group_order = list(placement.groups)
    y_band = ring_outer.y0 - 1.5
    bus_y = {g: y_band - k * TRACK_PITCH for k, g in enumerate(group_order)}
    coll_names = {s: [] for s in SIDES}
    verticals = []                      # (group, x, y_top): Metal4 down to the group's bus
    row_tracks = {}                     # (row, group) -> (y, xs of its units)
    for c in range(cols):
        for side in SIDES:
            units = [(c, r) for r in range(rows) if placement.side_of_row(r) == side]
            owners = {placement.slot[u] for u in units}
            x, _ = centre(c + 1, 0)
            if len(owners) == 1:
                g = owners.pop()
                tx = x + (-COLUMN_TRACK_DX if side == "p" else COLUMN_TRACK_DX)
                for (_, r) in units:
                    _, y = centre(0, r + 1)
                    via(cell, "Via4", tx, y, "Metal4")
                verticals.append((g, tx, max(centre(0, r + 1)[1] for _, r in units)))
            else:
                for (_, r) in units:
                    row_tracks.setdefault((r, placement.slot[(c, r)]), []).append(x)
    for r in range(rows):
        names = sorted({g for (rr, g) in row_tracks if rr == r}, key=group_order.index)
        if len(names) > len(ROW_TRACK_SLOTS):
            raise PlacementError(f"row {r}: {len(names)} groups need row tracks, at most {len(ROW_TRACK_SLOTS)} fit")
        _, y = centre(0, r + 1)
        for k, g in enumerate(names):
            side = placement.groups[g].side
            if g not in coll_names[side]:
                coll_names[side].append(g)
            ty = y + ROW_TRACK_SLOTS[k]
            for x in row_tracks[(r, g)]:
                via(cell, "Via4", x, y, "Metal4")
                lo, hi = min(y, ty) - TRACK_W / 2, max(y, ty) + TRACK_W / 2
                hi = max(hi, lo + snap_up(tech.MN_D / TRACK_W))        # Mn.d on a stub in place
                rect(cell, "Metal4", Rect(x - TRACK_W / 2, lo, x + TRACK_W / 2, hi))
                via(cell, "Via3", x, ty)
            row_tracks[(r, g)] = (ty, row_tracks[(r, g)])
    coll_x = {}
    for side in SIDES:
        for k, g in enumerate(coll_names[side]):
            if side == "p":
                coll_x[g] = spine["p"].x0 - 1.0 - k * TRACK_PITCH
            else:
                coll_x[g] = spine["n"].x1 + 1.0 + k * TRACK_PITCH
    for (r, g), (ty, xs) in row_tracks.items():
        cx = coll_x[g]
        rect(cell, "Metal3", Rect(min(xs + [cx]) - TRACK_W / 2, ty - TRACK_W / 2, max(xs + [cx]) + TRACK_W / 2, ty + TRACK_W / 2))
        via(cell, "Via3", cx, ty)
    for g, cx in coll_x.items():
        top_y = max(ty for (r, gg), (ty, _) in row_tracks.items() if gg == g)
        verticals.append((g, cx, top_y))
    bus_x0 = min(x for _, x, _ in verticals) - 1.0
    bus_x1 = max(x for _, x, _ in verticals) + TRACK_W
    for g, x, y_top in verticals:
        by = bus_y[g]
        rect(cell, "Metal4", Rect(x - TRACK_W / 2, by - TRACK_W / 2, x + TRACK_W / 2, y_top + TRACK_W / 2))
        via(cell, "Via3", x, by)
    buses = {}
    for g, by in bus_y.items():
        buses[g] = rect(cell, "Metal3", Rect(bus_x0, by - TRACK_W / 2, bus_x1, by + TRACK_W / 2))
        pins[g] = pin(cell, "Metal3", g, Rect(bus_x0, by - TRACK_W / 2, bus_x0 + 0.6, by + TRACK_W / 2))
    for side in SIDES:
        s = spine[side]
        pins[top_names[side]] = pin(cell, "TopMetal2", top_names[side], Rect(s.x0, s.cy - 1.0, s.x1, s.cy + 1.0))
    return CapArray(cell, placement, pitch, unit, pins, buses)
