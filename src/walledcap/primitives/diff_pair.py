"""Differential pair of equal thick-oxide units in common-centroid order, ABBA along one row or
cross-coupled over two rows, a dummy finger at each end of every row, in one guard ring."""

from dataclasses import dataclass

from ..devices import hvmos
from ..devices.params import ParameterError, count
from ..draw import Rect, rect, snap
from . import row

RAILS = {"n": "vss", "p": "vdd"}
PLACEMENTS = ("row", "quad")
CONNECTOR_STEP = round(row.RISER + row.TRACK_SPACE, 6)   # between connectors beside the ring


@dataclass
class Pair:
    cell: object          # top cell, named as asked
    group: object         # the ring's cell
    ring: object
    rows: list            # the labels of each row, 'A' (gate inp, drain outp) or 'B'
    placement: str
    block: object


def check(kind, w, l, ng=1, units=2, placement="row", pins=None):
    """Validated (kind, w, l, ng, units, placement, pins). A value the cell cannot draw raises
    ParameterError naming the rule or the reason."""
    kind, w, l, ng, _ = hvmos.check(kind, w, l, ng)
    units = count("units", units)
    if units % 2:
        raise ParameterError(f"units = {units}: a half needs an even count of units for a common centroid")
    if placement not in PLACEMENTS:
        raise ParameterError(f"placement = {placement!r}: 'row' (ABBA) or 'quad' (two rows, cross-coupled)")
    pins = row.pin_names(pins, ("inp", "inn", "outp", "outn", "tail", RAILS[kind]),
                         "six names, inp inn outp outn tail and the rail")
    return kind, w, l, ng, units, placement, pins


def orders(units, placement):
    """The labels of each row: ABBA repeated along one row, or AB.. over BA.. for the quad."""
    if placement == "row":
        return [list("ABBA" * (units // 2))]
    return [list("AB" * (units // 2)), list("BA" * (units // 2))]


def draw(layout, name, kind, w, l, ng=1, units=2, placement="row", pins=None):
    """An sg13_hv_nmos (kind 'n') or sg13_hv_pmos ('p') pair of two halves of `units` units of
    w, l, ng each, half A with gate inp and drain outp, half B with gate inn and drain outn.
    The sources are joined as tail. The bulk, the ring's tie and every terminal of the
    dummies are on the rail.

    placement 'row' stands the units in one row in the order ABBA (ABBAABBA for four units a
    half). 'quad' stands two rows, AB.. over BA.., the upper row mirrored so that both rows'
    gates face the tracks between them. Each row ends in a dummy finger at both ends.

    Gates rise on Metal2 to Metal3 tracks, drains and sources on Metal3 to Metal2 tracks. The
    tracks of a stack all span the same width and every riser crosses its whole stack, with two
    vias on its own net's track and none on the other's, so both halves have the same number
    of risers of one length, tracks of one length and vias on each layer. In the quad the two
    rows' tracks of a net are joined by one connector, over a dummy for the gates and beside
    the ring for the drains, A's on the left and B's on the right at mirrored places. The
    tail's tracks are joined on both sides. Returns a Pair."""
    kind, w, l, ng, units, placement, pins = check(kind, w, l, ng, units, placement, pins)
    labels = orders(units, placement)
    names = dict(zip(("A_gate", "B_gate", "A", "B", "tail", "rail"), pins))

    quad = placement == "quad"
    block = row.place(layout, name, kind, w, l, ng, labels, gate_tracks=2 if quad else 0)
    group, top = block.group, block.cell
    for line in block.rows:
        row.tail_bar(group, line)
    ring = row.ring(block)
    for line in block.rows:
        for dummy in line.dummies:
            row.tie_dummy(group, dummy, ring)

    outer_nets = ["tail", "A", "B"]
    if not quad:
        span = (ring.outer.x0, ring.outer.x1)
        (line,) = block.rows
        gates = row.stack(top, "Metal3", ["A", "B"], ring.outer.y1 + row.CLEAR, 1, *span)
        drains = row.stack(top, "Metal2", outer_nets, ring.outer.y0 - row.CLEAR, -1, *span)
        for slot in line.units:
            row.gate_riser(top, slot, gates, slot.label)
            row.drain_risers(top, slot, drains, slot.label)
            row.source_risers(top, slot, drains, "tail")
        block.stacks = {"gate": [gates], "drain": [drains]}
        gate_pins, drain_stack = gates, drains
    else:
        gate_pins, drain_stack = _quad(top, block, ring, outer_nets)

    row.track_pin(top, names["A_gate"], gate_pins.tracks["A"], "Metal3")
    row.track_pin(top, names["B_gate"], gate_pins.tracks["B"], "Metal3")
    for net in outer_nets:
        row.track_pin(top, names[net], drain_stack.tracks[net], "Metal2")
    row.ring_pin(top, names["rail"], ring)
    return Pair(top, group, ring, ["".join(x) for x in labels], placement, block)


def _quad(top, block, ring, outer_nets):
    """Route the two rows of the quad. Returns the lower gate stack and the lower drain stack,
    which carry the pins."""
    lower, upper = block.rows
    gate_top = row.gate_top(block.unit)

    # each row's gate tracks between the rows, joined over the dummies
    inner = (lower.slots[0].activ.x0, lower.slots[-1].activ.x1)
    lower_gates = row.stack(top, "Metal3", ["A", "B"], snap(gate_top + row.CLEAR), 1, *inner)
    upper_near = upper.slots[0].y(gate_top + row.CLEAR)
    upper_gates = row.stack(top, "Metal3", ["A", "B"], upper_near, -1, *inner)
    for line, stack in ((lower, lower_gates), (upper, upper_gates)):
        for slot in line.units:
            row.gate_riser(top, slot, stack, slot.label)
    for net, dummy in (("A", lower.slots[0]), ("B", lower.slots[-1])):
        x = dummy.at(dummy.mos.gate).cx
        rect(top, "Metal2", Rect(x - row.RISER / 2, lower_gates.tracks["A"].y0, x + row.RISER / 2,
                                 upper_gates.tracks["A"].y1))
        for stack in (lower_gates, upper_gates):
            row.crossing(top, x, stack.tracks[net])

    # each row's drain and tail tracks beyond the ring, joined beside it
    first = ring.outer.x0 - row.CLEAR - row.RISER / 2
    left = {"tail": first, "A": snap(first - CONNECTOR_STEP)}
    right = {"tail": snap(2 * ring.outer.cx - first), "B": snap(2 * ring.outer.cx - left["A"])}
    span = (left["A"] - row.RISER / 2, right["B"] + row.RISER / 2)
    lower_drains = row.stack(top, "Metal2", outer_nets, ring.outer.y0 - row.CLEAR, -1, *span)
    upper_drains = row.stack(top, "Metal2", outer_nets, ring.outer.y1 + row.CLEAR, 1, *span)
    for line, stack in ((lower, lower_drains), (upper, upper_drains)):
        for slot in line.units:
            row.drain_risers(top, slot, stack, slot.label)
            row.source_risers(top, slot, stack, "tail")
    for side in (left, right):
        for net, x in side.items():
            rect(top, "Metal3", Rect(x - row.RISER / 2, lower_drains.far, x + row.RISER / 2, upper_drains.far))
            for stack in (lower_drains, upper_drains):
                row.crossing(top, x, stack.tracks[net])
    block.stacks = {"gate": [lower_gates, upper_gates], "drain": [lower_drains, upper_drains]}
    return lower_gates, lower_drains
