"""Current mirror 1:ratio of equal thick-oxide units in one row, reference and output on one
centroid, a dummy finger at each end, in one guard ring."""

from dataclasses import dataclass

from .. import tech
from ..devices import hvmos
from ..devices.params import ParameterError, count
from ..draw import Rect, rect
from . import row

RAILS = {"n": "vss", "p": "vdd"}


@dataclass
class Mirror:
    cell: object          # top cell, named as asked
    group: object         # the ring's cell
    ring: object
    order: list           # 'ref' or 'out' a unit, left to right
    reference: int
    output: int
    block: object


def default_reference(ratio):
    """Units of the reference: two for an odd ratio, so that both groups are even and share the centre."""
    return 1 if ratio % 2 == 0 else 2


def check(kind, w, l, ratio, ng=1, reference=None, pins=None):
    """Validated (kind, w, l, ng, ratio, reference, pins). A value the cell cannot draw raises
    ParameterError naming the rule or the reason."""
    kind, w, l, ng, _ = hvmos.check(kind, w, l, ng)
    ratio = count("ratio", ratio)
    reference = default_reference(ratio) if reference is None else count("reference", reference)
    if reference % 2 and (reference * ratio) % 2:
        raise ParameterError(f"reference = {reference} and output = {reference * ratio} units are both odd: "
                             "at most one group may be odd, so that its odd unit takes the row's centre")
    pins = row.pin_names(pins, ("ref", "out", RAILS[kind]), "three names, reference, output and rail")
    return kind, w, l, ng, ratio, reference, pins


def spread(few, many, few_label, many_label):
    """few_label units spread evenly among many_label units, from the centre outward."""
    total = few + many
    at = {int(round((i + 0.5) * total / few - 0.5)) for i in range(few)} if few else set()
    return [few_label if i in at else many_label for i in range(total)]


def order(reference, output):
    """Labels of the units along the row. The order is mirror-symmetric about the row's centre,
    where the odd group's odd unit stands, so both groups share the centroid."""
    centre = ["ref"] if reference % 2 else (["out"] if output % 2 else [])
    ref_half, out_half = reference // 2, output // 2
    if ref_half <= out_half:
        half = spread(ref_half, out_half, "ref", "out")
    else:
        half = spread(out_half, ref_half, "out", "ref")
    return list(reversed(half)) + centre + half


def draw(layout, name, kind, w, l, ratio, ng=1, reference=None, pins=None):
    """An sg13_hv_nmos (kind 'n') or sg13_hv_pmos ('p') mirror whose reference has `reference`
    units of w, l, ng and whose output has reference x ratio. The units stand in one row in
    one orientation, interdigitated and mirror-symmetric about the row's centre, with a dummy
    finger (w/ng, l, every terminal on the rail) at each end, in a guard ring tied to the
    rail. The reference is diode-connected at each of its units. Pins are labelled ref (the
    gate track), out (the drain track) and the rail (the ring). Returns a Mirror."""
    kind, w, l, ng, ratio, reference, pins = check(kind, w, l, ratio, ng, reference, pins)
    ref_pin, out_pin, rail_pin = pins
    output = reference * ratio
    labels = order(reference, output)

    block = row.place(layout, name, kind, w, l, ng, [labels])
    ring = row.ring(block)
    group, top = block.group, block.cell
    (line,) = block.rows

    # sources of every slot on one Metal1 slab into the ring's bottom side
    first, last = line.slots[0], line.slots[-1]
    source_left, source_right = first.at(first.mos.source), last.at(last.mos.source)
    rect(group, "Metal1", Rect(source_left.x0, ring.inner.y0 - tech.M1_A, source_right.x1, source_left.y1))
    for dummy in line.dummies:
        row.tie_dummy(group, dummy, ring, to_source_side=False)

    # gates up to one track, drains of the output down to one track
    span = (ring.outer.x0, ring.outer.x1)
    gates = row.stack(top, "Metal3", ["ref"], ring.outer.y1 + row.CLEAR, 1, *span)
    drains = row.stack(top, "Metal2", ["out"], ring.outer.y0 - row.CLEAR, -1, *span)
    for slot in line.units:
        row.gate_riser(top, slot, gates, "ref")
        if slot.label == "out":
            row.drain_risers(top, slot, drains, "out")
        else:
            # diode connection, the drain strap joined to the gate's Via1 pad
            drain = slot.at(slot.mos.drain)
            gate = slot.at(slot.mos.gate)
            pad = Rect.centred(gate.cx, gate.cy, tech.V1_A + 2 * tech.MN_C1, tech.V1_A + 2 * tech.MN_C1)
            rect(top, "Metal2", drain.union(pad))
    block.stacks = {"gate": gates, "drain": drains}

    row.track_pin(top, ref_pin, gates.tracks["ref"], "Metal3")
    row.track_pin(top, out_pin, drains.tracks["out"], "Metal2")
    row.ring_pin(top, rail_pin, ring)
    return Mirror(top, group, ring, labels, reference, output, block)
