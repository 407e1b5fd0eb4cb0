"""Routing of a cell's nets on Metal4 and Metal5. Each net has one horizontal Metal5 track in a
channel, and each terminal a via stack up to a Metal4 vertical of its own that meets the track.
A via stack stands where its pads keep the wide-line space from every other shape."""

from dataclasses import dataclass, field

import klayout.db as kdb

from . import tech
from .draw import Rect, pin, rect, snap, via, via_pad

WIRE = 0.30           # Metal4 vertical and Metal5 track width, holds a via with Mn.c1 across it
TRACK_PITCH = 0.60    # between Metal5 track centres, WIRE + Mn.b with room to spare
TRACK_END = 0.50      # Metal5 track beyond its outermost vertical, keeps Mn.d on a one-vertical track
STEP = 0.05           # between the places tried along a terminal
PAD_END = 0.25        # Metal4 beyond a via, covers via_pad's Metal4 pad

# the wide-line spaces (M1.e, Mn.e) hold for every pad, whatever the neighbour's width
SPACE = {1: tech.M1_E, 2: tech.MN_E, 3: tech.MN_E, 4: tech.MN_E}
VIA_SIZE = {1: tech.V1_A, 2: tech.VN_A, 3: tech.VN_A}


class RouteError(Exception):
    """A terminal with no free place for its via stack, or a net with no track."""


@dataclass
class Terminal:
    net: str
    level: int            # metal of the shapes, 1..3
    shapes: list          # Rects in the cell's um, any of which may take the via stack
    name: str
    at: tuple = None      # (x, y) of the via stack once routed
    twin: tuple = None    # (key, axis x) shared with the terminal it mirrors


@dataclass
class Routed:
    terminals: list
    tracks: dict          # net: Metal5 track Rect
    verticals: list = field(default_factory=list)


def _region(cell, level):
    index = tech.layer(cell.layout(), f"Metal{level}")
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def _box(r: Rect):
    return kdb.Region(r.box())


def pads(x, y, level):
    """{metal: [Rect]} of the pads of a via stack from Metal`level` up to Metal4 at (x, y). The
    pad on the terminal's own metal is the via's endcap enclosure (V1.c1, Mn.c1) alone, kept
    inside the terminal, so that it makes no notch with it. Each pad above is grown to the
    metal's least area."""
    out = {}
    for lower in range(level, 4):
        size = VIA_SIZE[lower]
        cut = Rect.centred(x, y, size, size)
        if lower == level:
            out[lower] = [cut.grown(tech.V1_C1 if lower == 1 else tech.MN_C1)]
        out.setdefault(lower + 1, []).append(via_pad(cut, lower + 1))
    return out


def stack(cell, x, y, level):
    """Draw the via stack whose pads pads() gives."""
    for lower in range(level, 4):
        size = VIA_SIZE[lower]
        rect(cell, f"Via{lower}", Rect.centred(x, y, size, size))
    for metal, shapes in pads(x, y, level).items():
        for shape in shapes:
            rect(cell, f"Metal{metal}", shape)


def places(shape: Rect, margin):
    """Points along the centre line of a shape, from its middle outward, STEP apart."""
    horizontal = shape.w >= shape.h
    length = shape.w if horizontal else shape.h
    half = (length - 2 * margin) / 2
    if half < 0:
        return []
    middle = shape.cx if horizontal else shape.cy
    count = int(half / STEP + 1e-9)
    offsets = [0.0]
    for i in range(1, count + 1):
        offsets += [i * STEP, -i * STEP]
    if horizontal:
        return [(snap(middle + d), snap(shape.cy)) for d in offsets]
    return [(snap(shape.cx), snap(middle + d)) for d in offsets]


def _twins_together(order, twins):
    """order with each twin moved up to follow the first of its pair."""
    out, seen = [], set()
    for terminal in order:
        for t in [terminal] + (twins[terminal.twin[0]] if terminal.twin else []):
            if id(t) not in seen:
                seen.add(id(t))
                out.append(t)
    return out


class Router:
    def __init__(self, cell, apart=None):
        """apart {net: um} keeps the Metal4 of each such net that far from every other net's.
        Those nets are routed first, so that they take the middle of their terminals."""
        self.cell = cell
        self.terminals = []
        self.apart = dict(apart or {})

    def add(self, net, level, shapes, name, twin=None):
        """twin (key, axis x) pairs this terminal with the other one of that key. The second of
        the two to be routed tries the mirror of the first's place about the axis before any other."""
        if level not in VIA_SIZE:
            raise RouteError(f"{name}: terminal on Metal{level}, the router starts on Metal1 to Metal3")
        self.terminals.append(Terminal(net, level, list(shapes), name, twin=twin))

    def run(self, track_y, widths=None):
        """Route every terminal to the track of its net at y = track_y[net], WIRE wide or as
        widths gives. Returns a Routed."""
        widths = widths or {}
        missing = sorted({t.net for t in self.terminals} - set(track_y))
        if missing:
            raise RouteError(f"no track for the nets {', '.join(missing)}")
        metals = {level: _region(self.cell, level) for level in (1, 2, 3, 4)}
        self.by_net = {}
        verticals = []

        # nets kept apart first, then terminals with the least room, each twin after its first
        order = sorted(self.terminals, key=lambda t: (t.net not in self.apart, sum(max(s.w, s.h) for s in t.shapes),
                                                      t.name))
        twins = {}
        for terminal in order:
            if terminal.twin:
                twins.setdefault(terminal.twin[0], []).append(terminal)
        for terminal in _twins_together(order, twins):
            prefer = None
            if terminal.twin:
                first = [t for t in twins[terminal.twin[0]] if t is not terminal and t.at is not None]
                if first:
                    prefer = snap(2 * terminal.twin[1] - first[0].at[0])
            placed = self._place(terminal, metals, track_y[terminal.net], prefer)
            if placed is None:
                raise RouteError(f"{terminal.name} (net {terminal.net}): no free place for a via stack "
                                 f"on its Metal{terminal.level}")
            x, y, drawn = placed
            terminal.at = (x, y)
            for metal, shapes in drawn.items():
                for shape in shapes:
                    metals[metal].insert(shape.box())
            self.by_net.setdefault(terminal.net, kdb.Region()).insert(drawn[4][-1].box())
            verticals.append(drawn[4][-1])

        tracks = {}
        for net in sorted({t.net for t in self.terminals}):
            xs = [t.at[0] for t in self.terminals if t.net == net]
            y, width = track_y[net], widths.get(net, WIRE)
            tracks[net] = Rect(min(xs) - TRACK_END, y - width / 2, max(xs) + TRACK_END, y + width / 2)
        self._draw(tracks)
        return Routed(self.terminals, tracks, verticals)

    def _place(self, terminal, metals, y_track, prefer=None):
        own_region = kdb.Region()
        for shape in terminal.shapes:
            own_region.insert(shape.box())
        own = metals[terminal.level].interacting(own_region)
        others = {terminal.level: metals[terminal.level] - own}
        for level in range(terminal.level + 1, 5):
            others[level] = metals[level]
        enclosed = VIA_SIZE[terminal.level] + 2 * (tech.V1_C1 if terminal.level == 1 else tech.MN_C1)
        for shape in terminal.shapes:
            if min(shape.w, shape.h) < enclosed - 1e-9:
                continue
            spots = places(shape, enclosed / 2)
            if prefer is not None:
                spots = [(prefer, y) for _, y in spots[:1] if any(abs(x - prefer) < 1e-6 for x, _ in spots)] + spots
            for x, y in spots:
                drawn = pads(x, y, terminal.level)
                drawn[4] = [Rect(x - WIRE / 2, min(y, y_track) - PAD_END, x + WIRE / 2, max(y, y_track) + PAD_END)]
                if all((others[level] & _box(r.grown(SPACE[level]))).is_empty()
                       for level, shapes in drawn.items() for r in shapes) and self._apart(terminal.net, drawn[4][0]):
                    return x, y, drawn
        return None

    def _apart(self, net, vertical):
        for other, region in self.by_net.items():
            distance = max(self.apart.get(net, 0.0), self.apart.get(other, 0.0))
            if other != net and distance and not (region & _box(vertical.grown(distance))).is_empty():
                return False
        return True

    def _draw(self, tracks):
        cell = self.cell
        for terminal in self.terminals:
            x, y = terminal.at
            stack(cell, x, y, terminal.level)
            y_track = tracks[terminal.net].cy
            rect(cell, "Metal4", Rect(x - WIRE / 2, min(y, y_track) - PAD_END, x + WIRE / 2, max(y, y_track) + PAD_END))
            via(cell, "Via4", x, y_track, "Metal4", "Metal5")
        for track in tracks.values():
            rect(cell, "Metal5", track)


def track_pin(cell, name, track: Rect):
    """A Metal5 pin a micron long at the middle of a track."""
    return pin(cell, "Metal5", name, Rect(track.cx - 0.5, track.y0, track.cx + 0.5, track.y1))
