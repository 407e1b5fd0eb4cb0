"""comparator, the SAR core's comparator. Every pair, mirror and single transistor stands in its
own guard ring, the nMOS groups in one row and the pMOS groups in another, with the routing
channel between them. The two halves of each differential path mirror each other about the axis
of their zone. Every size and net comes from the tables of cells/comparator_sizes.py."""

from dataclasses import dataclass

import klayout.db as kdb

import comparator_sizes as sizes
from _build import write
from walledcap import route, tech
from walledcap.devices import hvmos
from walledcap.draw import Rect, bbox_um, dbu, new_layout, rect, snap, via, via1_stack
from walledcap.primitives import diff_pair, guardring, mirror, row
from walledcap.primitives.switch import GROUP_GAP, WIRE

NAME = "comparator"
ROW_CLEAR = 1.0       # from a row's outermost shape to the nearest track
RAIL_WIDTH = 1.0      # Metal5 rails, wider than Mn.e's 0.39 um and kept ROW_CLEAR from the rows
INPUT_APART = 1.0     # Metal4 of inp and inn from any other net's, for less input capacitance
BAR_STEP = 0.80       # drain bar to source bar, 0.5 um clear: the source's Metal3 via pad with Mn.e beside it

# Zones left to right, each with its nMOS and its pMOS groups left to right, both rows centred
# on the zone's axis. The p-side twin of each differential net stands left of its zone's axis and
# the n-side twin, drawn reflected, right of it, so that the twins' wires have equal lengths and
# like neighbours. Each zone's crossed twins (the fold mirrors, the latch's cross pair) sit so
# that a net keeps one side of the axis in every zone it reaches.
ZONES = (
    (("bias_feed_p", "bias_tail_n", "enable_n", "enable_inverter_n"), ("enable_p", "enable_inverter_p", "bias_tail_p")),
    (("input_n",), ("fold_n", "fold_p")),
    (("load",), ("input_p",)),
    (("output_n_p", "output_first_n_p", "reset_latch_p", "reset_drain_p", "latch_cross_n", "reset_drain_n",
      "reset_latch_n", "output_first_n_n", "output_n_n"),
     ("output_p_p", "output_first_p_p", "latch_cross_p_p", "latch_input", "latch_cross_p_n", "output_first_p_n",
      "output_p_n")),
    (("clock_inverter_n",), ("latch_tail", "clock_inverter_p")),
)
REFLECTED = ("fold_p", "reset_drain_n", "reset_latch_n", "output_first_n_n", "output_n_n", "latch_cross_p_n",
             "output_first_p_n", "output_p_n")

TWIN = {"fold_p": "fold_n", "reset_drain_n": "reset_drain_p", "reset_latch_n": "reset_latch_p",
        "output_first_n_n": "output_first_n_p", "output_n_n": "output_n_p", "latch_cross_p_n": "latch_cross_p_p",
        "output_first_p_n": "output_first_p_p", "output_p_n": "output_p_p"}
TWIN.update({left: right for right, left in TWIN.items()})

# nets that a centred pair takes left of its axis, and their twins right of it
LEFT = ("inp", "fold_n", "preamp_p", "drain_p", "latch_p", "inverted_p", "outp")
RIGHT = ("inn", "fold_p", "preamp_n", "drain_n", "latch_n", "inverted_n", "outn")
AXIS_CLEAR = 0.50     # a pair's via stacks from its axis, keeps the twins' tracks apart

# Metal5 tracks from the nMOS row up, the inputs farthest from the clocks. Each twin pair of
# tracks has a vss shield on either side, so that both twins see the same neighbours. A net that
# is not listed takes a track in the middle. The rails run outside the rows, vss below the nMOS
# row and vdd above the pMOS row, so that no ring tie crosses the channel.
SHIELD = "shield"
TRACKS = ("inp", "tail_n", "inn", "ibias", "bias_p", "en", "enb", "tail_p",
          SHIELD, "fold_n", "fold_p", SHIELD, "preamp_p", "preamp_n", SHIELD, "drain_p", "drain_n",
          SHIELD, "latch_p", "latch_n", SHIELD, "inverted_p", "inverted_n", SHIELD, "outp", "outn", SHIELD,
          "latch_source", "clkb", "clk")
SHIELD_STRAP = 1.50   # shields' Metal4 strap down to the vss rail, left of the rows


@dataclass
class Group:
    name: str
    kind: str
    cell: object
    terminals: list       # (net, metal, [Rect], what) in the cell's um
    dx: float = 0.0
    dy: float = 0.0
    reflected: bool = False
    axis: float = 0.0

    def placed(self, shape):
        if self.reflected:
            return Rect(self.dx - shape.x1, shape.y0 + self.dy, self.dx - shape.x0, shape.y1 + self.dy)
        return shape.moved(self.dx, self.dy)


def pair_group(layout, name, entry):
    kind, (w, l, ng), units, nets = entry
    pair = diff_pair.draw(layout, f"{NAME}_{name}", kind, w, l, ng=ng, units=units, placement="row")
    gates, drains = pair.block.stacks["gate"][0], pair.block.stacks["drain"][0]
    inp, inn, outp, outn, tail = nets
    a, b = drains.tracks["A"], drains.tracks["B"]

    # The primitive's drain bars run tail, A, B, so that A alone lies beside the tail. A strip of
    # the tail's net one pitch beyond B gives B a like neighbour.
    pitch = snap(a.y0 - b.y0)
    strip = rect(pair.cell, "Metal2", Rect(b.x0, b.y0 - pitch, b.x1, b.y1 - pitch))
    terminals = [(inp, 3, [gates.tracks["A"]], "gate a"), (inn, 3, [gates.tracks["B"]], "gate b"),
                 (outp, 2, [a], "drain a"), (outn, 2, [b], "drain b"),
                 (tail, 2, [drains.tracks["tail"]], "tail"), (tail, 2, [strip], "tail strip"),
                 (sizes.RAIL[kind], 1, pair.ring.sides, "ring")]
    return Group(name, kind, pair.cell, terminals)


def mirror_group(layout, name, entry):
    kind, (w, l, ng), ratio, (reference, output) = entry
    drawn = mirror.draw(layout, f"{NAME}_{name}", kind, w, l, ratio, ng=ng,
                        reference=sizes.reference_units(ratio))
    stacks = drawn.block.stacks
    terminals = [(reference, 3, [stacks["gate"].tracks["ref"]], "reference"),
                 (output, 2, [stacks["drain"].tracks["out"]], "output"),
                 (sizes.RAIL[kind], 1, drawn.ring.sides, "ring")]
    return Group(name, kind, drawn.cell, terminals)


def device_cell(layout, kind, size, drawn):
    """The drawn device of a size, one cell shared by every group of that size in drawn."""
    key = (kind, tuple(size))
    if key not in drawn:
        w, l, ng = size
        name = f"{NAME}_{hvmos.MODELS[kind]}_w{w:g}_l{l:g}_ng{ng}".replace(".", "p")
        drawn[key] = hvmos.draw(layout, kind, w, l, ng, name=name)
    return drawn[key]


def device_group(layout, name, entry, drawn):
    """One transistor in its ring, its gate on a Metal2 bar above the ring, its drain on a
    Metal3 bar below it and its source on a Metal2 bar below that, or into the ring when the
    source is on the rail."""
    kind, size, drain_net, gate_net, source_net = entry
    rail = sizes.RAIL[kind]
    top = layout.create_cell(f"{NAME}_{name}")
    ring_kind = "p" if kind == "n" else "n"
    group = layout.create_cell(guardring.group_name(f"{NAME}_{name}", ring_kind))
    mos = device_cell(layout, kind, size, drawn)
    group.insert(kdb.CellInstArray(mos.cell.cell_index(), kdb.Trans()))
    ring = guardring.around(group, ring_kind)
    top.insert(kdb.CellInstArray(group.cell_index(), kdb.Trans()))
    span = (ring.outer.x0, ring.outer.x1)

    # gate bar
    gate_y = snap(ring.outer.y1 + row.CLEAR)
    cut = via1_stack(top, mos.gate)
    rect(top, "Metal2", Rect(cut.cx - WIRE / 2, cut.y0 - tech.MN_C1, cut.cx + WIRE / 2, gate_y + WIRE))
    gate_bar = rect(top, "Metal2", Rect(span[0], gate_y, span[1], gate_y + WIRE))

    # drain bar
    drain_y = snap(ring.outer.y0 - row.CLEAR)
    drain = mos.drain
    via(top, "Via2", drain.cx, drain.cy, "Metal2", "Metal3")
    rect(top, "Metal3", Rect(drain.cx - WIRE / 2, drain_y - WIRE, drain.cx + WIRE / 2, drain.cy + WIRE / 2))
    drain_bar = rect(top, "Metal3", Rect(span[0], drain_y - WIRE, span[1], drain_y))
    terminals = [(gate_net, 2, [gate_bar], "gate"), (drain_net, 3, [drain_bar], "drain"),
                 (rail, 1, ring.sides, "ring")]

    # source bar, or the source strap into the ring's bottom side
    source = mos.source
    if source_net == rail:
        rect(top, "Metal1", Rect(source.x0, ring.sides[0].y0, source.x1, source.y1))
    else:
        source_y = snap(drain_y - BAR_STEP)
        x = row.columns(mos)[0][0]
        cut = via1_stack(top, Rect.centred(x, source.cy, tech.V1_A, tech.V1_A))
        rect(top, "Metal2", Rect(cut.cx - WIRE / 2, source_y - WIRE, cut.cx + WIRE / 2, cut.y1 + tech.MN_C1))
        source_bar = rect(top, "Metal2", Rect(span[0], source_y - WIRE, span[1], source_y))
        terminals.append((source_net, 2, [source_bar], "source"))
    return Group(name, kind, top, terminals)


def groups(layout):
    made = [pair_group(layout, name, entry) for name, entry in sizes.PAIRS.items()]
    made += [mirror_group(layout, name, entry) for name, entry in sizes.MIRRORS.items()]
    drawn = {}
    made += [device_group(layout, name, entry, drawn) for name, entry in sizes.DEVICES.items()]
    return made


def width(line):
    return snap(sum(bbox_um(g.cell).w for g in line) + GROUP_GAP * (len(line) - 1))


def place_row(top, line, x, y):
    """Groups left to right from x, GROUP_GAP apart, their bottoms at y. Returns the row's box."""
    box = None
    for g in line:
        extent = bbox_um(g.cell)
        g.reflected = g.name in REFLECTED
        g.dx = snap(x + extent.x1) if g.reflected else snap(x - extent.x0)
        g.dy = snap(y - extent.y0)
        trans = kdb.Trans(kdb.Trans.M90, dbu(g.dx), dbu(g.dy)) if g.reflected else kdb.Trans(dbu(g.dx), dbu(g.dy))
        top.insert(kdb.CellInstArray(g.cell.cell_index(), trans))
        placed = g.placed(extent)
        box = placed if box is None else box.union(placed)
        x = placed.x1 + GROUP_GAP
    return box


def zones(made):
    """[(n line, p line)] of the zones, the groups that ZONES leaves out in a last zone."""
    by_name = {g.name: g for g in made}
    listed = {name for zone in ZONES for line in zone for name in line}
    rest = [[g for g in made if g.kind == kind and g.name not in listed] for kind in ("n", "p")]
    out = [tuple([by_name[name] for name in line] for line in zone) for zone in ZONES]
    if any(rest):
        out.append(tuple(rest))
    return out


def twin(g, net, what):
    """(key, axis) of a terminal that mirrors another about its zone's axis, or None."""
    if g.name in sizes.PAIRS and net in LEFT + RIGHT:
        side = LEFT.index(net) if net in LEFT else RIGHT.index(net)
        return (f"{g.name} {what.split()[0]} {side}", g.axis)
    name = TWIN.get(g.name, g.name)
    if g.name in REFLECTED or name != g.name:
        return (f"{min(name, g.name)} {what}", g.axis)
    return None


def halves(g, shapes):
    """The parts of a centred group's shapes left and right of its axis, AXIS_CLEAR off it."""
    axis = bbox_um(g.cell).cx
    return ([Rect(s.x0, s.y0, min(s.x1, axis - AXIS_CLEAR), s.y1) for s in shapes],
            [Rect(max(s.x0, axis + AXIS_CLEAR), s.y0, s.x1, s.y1) for s in shapes])


def side_shapes(g, net, shapes):
    """The part of a centred pair's terminal on its net's side of the axis, or the whole."""
    if g.name not in sizes.PAIRS or net not in LEFT + RIGHT:
        return shapes
    return halves(g, shapes)[0 if net in LEFT else 1]


def track_order(nets):
    listed = [net for net in TRACKS if net in nets or net == SHIELD]
    middle = len(listed) // 2
    return listed[:middle] + sorted(nets - set(TRACKS)) + listed[middle:]


def shields(top, ys, x1, rail):
    """Metal5 vss shields at ys from the strap left of the rows to x1, the strap on Metal4 down to
    the vss rail, whose track is drawn out to it."""
    x = -SHIELD_STRAP
    for y in ys:
        rect(top, "Metal5", Rect(x - route.WIRE / 2, y - route.WIRE / 2, x1, y + route.WIRE / 2))
        via(top, "Via4", x, y, "Metal4", "Metal5")
    rect(top, "Metal5", Rect(x - route.WIRE / 2, rail.y0, rail.x0 + route.WIRE, rail.y1))
    via(top, "Via4", x, rail.cy, "Metal4", "Metal5")
    rect(top, "Metal4", Rect(x - route.WIRE / 2, rail.cy - route.PAD_END, x + route.WIRE / 2, max(ys) + route.PAD_END))


def even_out(top, tracks):
    """Draw the shorter track of each twin pair out to its twin's length, away from the axis.
    A twin net that crosses two zones ends at unlike distances from their axes."""
    for left, right in zip(LEFT, RIGHT):
        if left not in tracks or right not in tracks:
            continue
        a, b = tracks[left], tracks[right]
        extra = snap(a.w - b.w)
        if extra > 0:
            tracks[right] = Rect(b.x0, b.y0, b.x1 + extra, b.y1)
            rect(top, "Metal5", Rect(b.x1 - route.WIRE, b.y0, b.x1 + extra, b.y1))
        elif extra < 0:
            tracks[left] = Rect(a.x0 + extra, a.y0, a.x1, a.y1)
            rect(top, "Metal5", Rect(a.x0 + extra, a.y0, a.x0 + route.WIRE, a.y1))


def build(layout):
    top = layout.create_cell(NAME)
    made = groups(layout)
    rails = set(sizes.RAIL.values())
    nets = {terminal[0] for g in made for terminal in g.terminals} | set(sizes.PORTS)
    order = track_order(nets - rails)

    # zones left to right, each row centred on its zone's axis, the channel between the rows
    planned = zones(made)
    n_height = max(bbox_um(g.cell).h for g in made if g.kind == "n")
    channel_y0 = snap(n_height + ROW_CLEAR)
    channel_y1 = snap(channel_y0 + (len(order) - 1) * route.TRACK_PITCH)
    p_y = snap(channel_y1 + ROW_CLEAR)
    x, n_box, p_box = 0.0, None, None
    for n_line, p_line in planned:
        span = max(width(n_line), width(p_line))
        for line, y, kind in ((n_line, 0.0, "n"), (p_line, p_y, "p")):
            if not line:
                continue
            box = place_row(top, line, snap(x + (span - width(line)) / 2), y)
            for g in line:
                g.axis = snap(x + span / 2)
            if kind == "n":
                n_box = box if n_box is None else n_box.union(box)
            else:
                p_box = box if p_box is None else p_box.union(box)
        x = snap(x + span + GROUP_GAP)
    track_y = {net: snap(channel_y0 + i * route.TRACK_PITCH) for i, net in enumerate(order) if net != SHIELD}
    shield_y = [snap(channel_y0 + i * route.TRACK_PITCH) for i, net in enumerate(order) if net == SHIELD]
    track_y[sizes.RAIL["n"]] = snap(n_box.y0 - ROW_CLEAR - RAIL_WIDTH / 2)
    track_y[sizes.RAIL["p"]] = snap(p_box.y1 + ROW_CLEAR + RAIL_WIDTH / 2)

    # routing and ports
    router = route.Router(top, apart={net: INPUT_APART for net in ("inp", "inn")})
    for g in made:
        for net, metal, shapes, what in g.terminals:
            if what.startswith("tail") and net not in rails:
                # a pair's tail rises on both sides of the axis, so that its wires pass both halves alike
                for side, part in zip(("left", "right"), halves(g, shapes)):
                    router.add(net, metal, [g.placed(s) for s in part], f"{g.name} {what} {side}",
                               (f"{g.name} {what}", g.axis))
                continue
            router.add(net, metal, [g.placed(s) for s in side_shapes(g, net, shapes)], f"{g.name} {what}",
                       twin(g, net, what))
    routed = router.run(track_y, {rail: RAIL_WIDTH for rail in rails})
    even_out(top, routed.tracks)
    if shield_y:
        right = max(t.x1 for net, t in routed.tracks.items() if net not in rails)
        shields(top, shield_y, right, routed.tracks[sizes.RAIL["n"]])
    for port in sizes.PORTS:
        if port not in routed.tracks:
            raise route.RouteError(f"port {port} reaches no device")
        route.track_pin(top, port, routed.tracks[port])
    return top


if __name__ == "__main__":
    layout = new_layout()
    print(write(layout, build(layout), NAME))
