"""Common-centroid array of unit cap_cmim, both sides of a differential DAC in one grid, with a
ring of dummy units tied to one net."""

from dataclasses import dataclass, field

import klayout.db as kdb

from .. import tech
from ..devices import mim
from ..draw import Rect, dbu, pin, rect, snap_up, via

SIDES = ("p", "n")
BLOCKS = ("p", "n", "n", "p")     # row blocks of R/4 rows each, from the bottom
UNIT_MARK = "__unit"     # ends the unit cell's name; marks its placing cell as an array for ring.dummy
TRACK_WIDTH = 0.30       # Metal3 and Metal4 tracks, Mn.a, wide enough for a via with Vn.c on its sides
TRACK_PITCH = 0.70       # track width and space, Mn.b (a track never exceeds the 0.39 um of Mn.e)
COLUMN_TRACK_OFFSET = 1.0    # Metal4 column track left of the unit centre on the p side, right on n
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
    """Place a group table [(name, side, units), ...]; returns a Placement.

    The rows fall in four blocks, p, n, n, p from the bottom, so each side maps onto itself
    under a half turn about the centre. A group takes whole pairs of slots that the half turn
    swaps, handed out from the centre outwards, smallest groups first; odd groups share a pair
    two by two. Unequal sides and a side count that fills no such grid are refused; a side with
    an odd number of odd groups is one."""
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

        # pairs by their left slot, centre outwards
        left_slots = [(c, r) for c in range(cols // 2) for r in range(rows) if side_of_row(r, rows) == side]
        left_slots.sort(key=lambda position: (cols // 2 - 1 - position[0], abs(2 * position[1] - (rows - 1)), position[1]))
        pairs = iter(left_slots)

        # odd groups two by two
        for a, b in zip(odd[0::2], odd[1::2]):
            c, r = next(pairs)
            slot[(c, r)] = a.name
            slot[(cols - 1 - c, rows - 1 - r)] = b.name

        # even groups, smallest first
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


def unit_name(array_name):
    """Name of an array's unit cell, which carries the mark of walledcap.rules."""
    return f"{array_name}{UNIT_MARK}"


def _dummy_ring(cell, place, centre, rows, cols, half_metal5, half_topmetal1, net):
    """Dummy units on every position of the outermost ring, their Metal5 plates joined into a
    Metal5 ring and their TopMetal1 plates into a TopMetal1 ring, the two rings tied through
    TopVia1 left of the lower-left dummy; returns the ring's pin."""
    x_low, y_low = centre(0, 0)
    x_high, y_high = centre(cols + 1, rows + 1)
    for i in range(cols + 2):
        for j in (0, rows + 1):
            place(i, j)
    for j in range(1, rows + 1):
        for i in (0, cols + 1):
            place(i, j)

    # one strip a side on each plate layer
    for start, end in (((x_low, y_low), (x_high, y_low)), ((x_low, y_high), (x_high, y_high)),
                       ((x_low, y_low), (x_low, y_high)), ((x_high, y_low), (x_high, y_high))):
        rect(cell, "Metal5", Rect(start[0] - half_metal5, start[1] - half_metal5, end[0] + half_metal5, end[1] + half_metal5))
        rect(cell, "TopMetal1", Rect(start[0] - half_topmetal1, start[1] - half_topmetal1,
                                     end[0] + half_topmetal1, end[1] + half_topmetal1))

    # tie through TopVia1
    via_x0 = x_low - half_metal5 - 1.0 - tech.TV1_A
    tie_via = rect(cell, "TopVia1", Rect(via_x0, y_low - tech.TV1_A / 2, via_x0 + tech.TV1_A, y_low + tech.TV1_A / 2))
    rect(cell, "TopMetal1", Rect(tie_via.x0 - tech.TV1_D, y_low - half_topmetal1, x_low, y_low + half_topmetal1))  # TV1.d
    metal5_pad = rect(cell, "Metal5", Rect(tie_via.x0 - tech.TV1_D, y_low - half_metal5, x_low, y_low + half_metal5))  # TV1.c
    return pin(cell, "Metal5", net, Rect(metal5_pad.x0, metal5_pad.y0, metal5_pad.x0 + 0.6, metal5_pad.y1))


def draw(layout, name, w, l, groups, top_names=None, ring_net="vss"):
    """Draw a cap_array of w x l um units for the group table; returns a CapArray.
    top_names: {'p': net, 'n': net} of the two top plates; ring_net: the dummy ring's net."""
    mim.check(w, l)
    placement = plan(groups)
    top_names = top_names or {"p": "top_p", "n": "top_n"}
    unit = mim.draw(layout, w, l, name=unit_name(name))
    pitch = pitch_for(unit)
    cell = layout.create_cell(name)
    rows, cols = placement.rows, placement.cols
    unit_x, unit_y = unit.mim.cx, unit.mim.cy

    def centre(i, j):
        """Centre of grid position (i, j); active slots are i = c + 1, j = r + 1."""
        return i * pitch, j * pitch

    def place(i, j):
        x, y = centre(i, j)
        cell.insert(kdb.CellInstArray(unit.cell.cell_index(), kdb.Trans(dbu(x - unit_x), dbu(y - unit_y))))

    half_metal5 = unit.bottom.w / 2
    half_topmetal1 = unit.top.w / 2

    # dummy ring
    x_low, y_low = centre(0, 0)
    x_high, y_high = centre(cols + 1, rows + 1)
    pins = {ring_net: _dummy_ring(cell, place, centre, rows, cols, half_metal5, half_topmetal1, ring_net)}
    ring_outer = Rect(x_low - half_metal5, y_low - half_metal5, x_high + half_metal5, y_high + half_metal5)

    # top plates: TopVia2 on each unit, a TopMetal2 strip a row, a spine a side
    half_topvia2 = tech.TV2_A / 2
    half_strip = tech.TM2_A / 2
    spine = {"p": Rect(ring_outer.x0 - 1.0 - tech.TM2_A, y_low + pitch - half_strip, ring_outer.x0 - 1.0, y_high - pitch + half_strip),
             "n": Rect(ring_outer.x1 + 1.0, y_low + pitch - half_strip, ring_outer.x1 + 1.0 + tech.TM2_A, y_high - pitch + half_strip)}
    for side in SIDES:
        rect(cell, "TopMetal2", spine[side])
    for r in range(rows):
        side = placement.side_of_row(r)
        _, y = centre(0, r + 1)
        xs = []
        for c in range(cols):
            x, _ = centre(c + 1, r + 1)
            place(c + 1, r + 1)
            rect(cell, "TopVia2", Rect(x - half_topvia2, y - half_topvia2, x + half_topvia2, y + half_topvia2))
            xs.append(x)
        x0 = spine["p"].x0 if side == "p" else min(xs) - half_topvia2 - tech.TV2_D
        x1 = spine["n"].x1 if side == "n" else max(xs) + half_topvia2 + tech.TV2_D
        rect(cell, "TopMetal2", Rect(x0, y - half_strip, x1, y + half_strip))

    # bottom plates: a Metal4 column track where one group fills a side's column, else Metal3
    # row tracks out to a Metal4 collector beside the ring; each ends on its group's Metal3 bus
    group_order = list(placement.groups)
    bus_top = ring_outer.y0 - 1.5
    bus_y = {g: bus_top - k * TRACK_PITCH for k, g in enumerate(group_order)}
    collectors = {s: [] for s in SIDES}
    verticals = []                      # (group, x, y_top): Metal4 down to the group's bus
    row_tracks = {}                     # (row, group) -> (y, xs of its units)

    # column tracks
    for c in range(cols):
        for side in SIDES:
            units = [(c, r) for r in range(rows) if placement.side_of_row(r) == side]
            owners = {placement.slot[u] for u in units}
            x, _ = centre(c + 1, 0)
            if len(owners) == 1:
                g = owners.pop()
                track_x = x + (-COLUMN_TRACK_OFFSET if side == "p" else COLUMN_TRACK_OFFSET)
                for (_, r) in units:
                    _, y = centre(0, r + 1)
                    via(cell, "Via4", track_x, y, "Metal4")
                verticals.append((g, track_x, max(centre(0, r + 1)[1] for _, r in units)))
            else:
                for (_, r) in units:
                    row_tracks.setdefault((r, placement.slot[(c, r)]), []).append(x)

    # row tracks and their stubs
    for r in range(rows):
        names = sorted({g for (row, g) in row_tracks if row == r}, key=group_order.index)
        if len(names) > len(ROW_TRACK_SLOTS):
            raise PlacementError(f"row {r}: {len(names)} groups need row tracks, at most {len(ROW_TRACK_SLOTS)} fit")
        _, y = centre(0, r + 1)
        for k, g in enumerate(names):
            side = placement.groups[g].side
            if g not in collectors[side]:
                collectors[side].append(g)
            track_y = y + ROW_TRACK_SLOTS[k]
            for x in row_tracks[(r, g)]:
                via(cell, "Via4", x, y, "Metal4")
                low, high = min(y, track_y) - TRACK_WIDTH / 2, max(y, track_y) + TRACK_WIDTH / 2
                high = max(high, low + snap_up(tech.MN_D / TRACK_WIDTH))        # Mn.d
                rect(cell, "Metal4", Rect(x - TRACK_WIDTH / 2, low, x + TRACK_WIDTH / 2, high))
                via(cell, "Via3", x, track_y)
            row_tracks[(r, g)] = (track_y, row_tracks[(r, g)])

    # collectors
    collector_x = {}
    for side in SIDES:
        for k, g in enumerate(collectors[side]):
            if side == "p":
                collector_x[g] = spine["p"].x0 - 1.0 - k * TRACK_PITCH
            else:
                collector_x[g] = spine["n"].x1 + 1.0 + k * TRACK_PITCH
    for (r, g), (track_y, xs) in row_tracks.items():
        x = collector_x[g]
        rect(cell, "Metal3", Rect(min(xs + [x]) - TRACK_WIDTH / 2, track_y - TRACK_WIDTH / 2,
                                  max(xs + [x]) + TRACK_WIDTH / 2, track_y + TRACK_WIDTH / 2))
        via(cell, "Via3", x, track_y)
    for g, x in collector_x.items():
        top_y = max(track_y for (_, group), (track_y, _) in row_tracks.items() if group == g)
        verticals.append((g, x, top_y))

    # buses and pins
    bus_x0 = min(x for _, x, _ in verticals) - 1.0
    bus_x1 = max(x for _, x, _ in verticals) + TRACK_WIDTH
    for g, x, y_top in verticals:
        y = bus_y[g]
        rect(cell, "Metal4", Rect(x - TRACK_WIDTH / 2, y - TRACK_WIDTH / 2, x + TRACK_WIDTH / 2, y_top + TRACK_WIDTH / 2))
        via(cell, "Via3", x, y)
    buses = {}
    for g, y in bus_y.items():
        buses[g] = rect(cell, "Metal3", Rect(bus_x0, y - TRACK_WIDTH / 2, bus_x1, y + TRACK_WIDTH / 2))
        pins[g] = pin(cell, "Metal3", g, Rect(bus_x0, y - TRACK_WIDTH / 2, bus_x0 + 0.6, y + TRACK_WIDTH / 2))
    for side in SIDES:
        spine_rect = spine[side]
        pins[top_names[side]] = pin(cell, "TopMetal2", top_names[side],
                                    Rect(spine_rect.x0, spine_rect.cy - 1.0, spine_rect.x1, spine_rect.cy + 1.0))
    return CapArray(cell, placement, pitch, unit, pins, buses)
