"""The current mirror as drawn, read back from its GDS: the order of the reference and output
units, the dummy at each end, the pins, the ring's mark, and the parameter checks."""

import klayout.db as kdb
import pytest

from walledcap import rules
from walledcap.devices.params import ParameterError
from walledcap.draw import new_layout
from walledcap.primitives import mirror

# layer numbers from the SG13G2 Layout Rules layer table
ACTIV, GATPOLY, METAL1, VIA1, METAL2, VIA2, METAL3 = 1, 5, 8, 19, 10, 29, 30
PIN = 2
NM = 1   # dbu


def drawn(tmp_path, kind="n", w=1.0, l=1.0, ratio=4, ng=1, reference=None, pins=None):
    """Draw a mirror, write it and read the GDS back. Returns the read layout and its top cell."""
    layout = new_layout()
    mirror.draw(layout, "mir", kind, w, l, ratio, ng=ng, reference=reference, pins=pins)
    path = tmp_path / "mir.gds"
    layout.write(str(path))
    back = kdb.Layout()
    back.read(str(path))
    return back, back.cell("mir")


def flat(layout, cell, number, datatype=0):
    index = layout.find_layer(number, datatype)
    return kdb.Region(cell.begin_shapes_rec(index)).merged() if index is not None else kdb.Region()


def row(layout, cell):
    """Each transistor's Activ, left to right, as (box, fingers, 'out' or 'ref'). An output's
    drain rises through a Via2 inside its Activ; the reference's drain is tied to its gate on
    Metal2 and has none. The ring's Activ holds no gate and is left out."""
    activ, poly = flat(layout, cell, ACTIV), flat(layout, cell, GATPOLY)
    via2 = flat(layout, cell, VIA2)
    gates = activ & poly
    found = []
    for island in activ.interacting(gates).each():
        inside = kdb.Region(island)
        label = "ref" if (via2 & inside).is_empty() else "out"
        found.append((island.bbox(), gates.interacting(inside).count(), label))
    return sorted(found, key=lambda item: item[0].left)


def gate_net(layout, cell, name="ref"):
    """Metal2 of the net whose Metal3 pin is `name`, grown from the pin through Via2 only."""
    index = layout.find_layer(METAL3, PIN)
    at = next(shape.text.trans.disp for shape in cell.shapes(index).each()
              if shape.is_text() and shape.text.string == name)
    metal2, metal3 = flat(layout, cell, METAL2), flat(layout, cell, METAL3)
    vias = flat(layout, cell, VIA2)
    got2, got3 = kdb.Region(), metal3.interacting(kdb.Region(kdb.Box(at.x - 1, at.y - 1, at.x + 1, at.y + 1)))
    while True:
        joined = vias.interacting(got2) + vias.interacting(got3)
        grown2, grown3 = (metal2.interacting(joined) + got2).merged(), (metal3.interacting(joined) + got3).merged()
        if grown2.area() == got2.area() and grown3.area() == got3.area():
            return got2
        got2, got3 = grown2, grown3


def centroid(boxes):
    return sum(box.center().x for box in boxes) / len(boxes)


def pins(layout, cell):
    found = {}
    for number in (METAL1, METAL2, METAL3):
        index = layout.find_layer(number, PIN)
        if index is not None:
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    found[shape.text.string] = number
    return found


# order

@pytest.mark.parametrize("ratio", range(1, 17))
def test_order_counts_and_symmetry(ratio):
    reference = mirror.default_reference(ratio)
    labels = mirror.order(reference, reference * ratio)
    assert labels.count("ref") == reference and labels.count("out") == reference * ratio
    assert labels == labels[::-1]
    if len(labels) % 2:
        assert labels[len(labels) // 2] == ("ref" if reference % 2 else "out")


@pytest.mark.parametrize("reference, output", [(3, 6), (4, 3), (2, 2), (5, 10), (8, 1)])
def test_order_with_the_reference_given(reference, output):
    """The larger or the smaller group may be odd, and the odd one takes the centre; two
    even groups leave the centre between two units."""
    labels = mirror.order(reference, output)
    assert labels == labels[::-1] and (labels.count("ref"), labels.count("out")) == (reference, output)
    if (reference + output) % 2:
        assert labels[len(labels) // 2] == ("ref" if reference % 2 else "out")


def test_reference_spread_through_the_row():
    """Two reference units among six outputs stand one in each half, not side by side."""
    labels = mirror.order(2, 6)
    first, second = [i for i, label in enumerate(labels) if label == "ref"]
    assert second - first > 1


@pytest.mark.parametrize("kind, w, l, ng, ratio", [
    ("n", 1.0, 1.0, 1, 1), ("n", 1.0, 1.0, 1, 4), ("p", 1.0, 1.0, 1, 8),
    ("n", 4.0, 2.0, 2, 8), ("p", 4.0, 2.0, 2, 1), ("p", 1.0, 0.40, 1, 3), ("n", 2.0, 0.45, 2, 16),
])
def test_drawn_row_shares_a_centroid_between_dummies(tmp_path, kind, w, l, ng, ratio):
    """Read from the drawn shapes: one dummy finger of w/ng at each end, then reference and
    output units of ng fingers in the counts asked for, both groups on one centroid."""
    layout, cell = drawn(tmp_path, kind, w, l, ratio, ng)
    found = row(layout, cell)
    reference = mirror.default_reference(ratio)
    finger = round(w / ng * 1000)
    for box, fingers, label in (found[0], found[-1]):
        assert fingers == 1 and box.height() == finger and label == "ref"
    units = found[1:-1]
    assert all(fingers == ng and box.height() == finger for box, fingers, _ in units)
    refs = [box for box, _, label in units if label == "ref"]
    outs = [box for box, _, label in units if label == "out"]
    assert (len(refs), len(outs)) == (reference, reference * ratio)
    assert abs(centroid(refs) - centroid(outs)) <= NM
    assert len({box.center().y for box, _, _ in found}) == 1


@pytest.mark.parametrize("kind, w, l, ng, ratio", [("n", 1.0, 1.0, 1, 4), ("p", 4.0, 2.0, 2, 1)])
def test_reference_is_diode_connected(tmp_path, kind, w, l, ng, ratio):
    """The gate net's Metal2 covers the drain Via1 of every reference unit and of no output."""
    layout, cell = drawn(tmp_path, kind, w, l, ratio, ng)
    gates = gate_net(layout, cell)
    via1 = flat(layout, cell, VIA1)
    tied = {label: [not (via1 & kdb.Region(box) & gates).is_empty() for box, _, x in row(layout, cell)[1:-1] if x == label]
            for label in ("ref", "out")}
    assert tied["ref"] and all(tied["ref"])
    assert tied["out"] and not any(tied["out"])


@pytest.mark.parametrize("swap", [False, True])
def test_centroid_check_sees_an_end_unit_swapped(swap):
    """The centroid comparison fails once a reference and the output at an end trade places,
    whichever group the moved unit belongs to."""
    labels = mirror.order(1, 4)
    end = 0 if swap else len(labels) - 1
    labels[end], labels[len(labels) // 2] = labels[len(labels) // 2], labels[end]
    boxes = {label: [kdb.Box(i * 2000, 0, i * 2000 + 1000, 1000) for i, x in enumerate(labels) if x == label]
             for label in ("ref", "out")}
    assert abs(centroid(boxes["ref"]) - centroid(boxes["out"])) > NM


# pins and ring

@pytest.mark.parametrize("kind, rail", [("n", "vss"), ("p", "vdd")])
def test_pins(tmp_path, kind, rail):
    layout, cell = drawn(tmp_path, kind)
    assert pins(layout, cell) == {"ref": METAL3, "out": METAL2, rail: METAL1}


def test_pins_take_the_names_given(tmp_path):
    layout, cell = drawn(tmp_path, pins=["bias", "mirrored", "gnd"])
    assert set(pins(layout, cell)) == {"bias", "mirrored", "gnd"}


@pytest.mark.parametrize("kind, mark", [("n", "__ring_p"), ("p", "__ring_n")])
def test_group_carries_the_ring_mark_and_passes_ring_guard(tmp_path, kind, mark):
    layout, _ = drawn(tmp_path, kind)
    assert layout.cell(f"mir{mark}") is not None
    assert rules.check_gds(str(tmp_path / "mir.gds")) == ([], 0, 1)


# parameters

@pytest.mark.parametrize("change, words", [
    (dict(kind="x"), "kind"),
    (dict(w=1.0025), "grid"),
    (dict(l=0.445), "Gat.a3"),
    (dict(kind="p", l=0.395), "Gat.a4"),
    (dict(ng=0), "ng"),
    (dict(w=0.295), "Cnt.a"),
    (dict(w=0.87, ng=3), "Cnt.a"),
    (dict(ratio=0), "ratio"),
    (dict(ratio=1.5), "whole"),
    (dict(ratio=None), "ratio"),
    (dict(reference=0), "reference"),
    (dict(ratio=3, reference=1), "odd"),
    (dict(ratio=1, reference=3), "odd"),
    (dict(pins=("ref", "out")), "three"),
    (dict(pins=("ref", "out", "vss", "x")), "three"),
    (dict(pins="ref out vss"), "three"),
    (dict(pins=("ref", "ref", "vss")), "different"),
    (dict(pins=("ref", " ", "vss")), "different"),
])
def test_parameter_error_draws_nothing(change, words):
    args = dict(kind="n", w=1.0, l=1.0, ratio=4, ng=1, reference=None, pins=None)
    args.update(change)
    layout = new_layout()
    with pytest.raises(ParameterError, match=words):
        mirror.draw(layout, "mir", args.pop("kind"), args.pop("w"), args.pop("l"), args.pop("ratio"), **args)
    assert layout.cells() == 0


@pytest.mark.parametrize("change", [dict(l=0.45), dict(kind="p", l=0.40), dict(w=0.30), dict(w=0.9, ng=3),
                                    dict(ratio=1), dict(ratio=3, reference=2), dict(ratio=2, reference=3)])
def test_values_at_each_limit_draw(change):
    args = dict(kind="n", w=1.0, l=1.0, ratio=4, ng=1, reference=None)
    args.update(change)
    layout = new_layout()
    mirror.draw(layout, "mir", args.pop("kind"), args.pop("w"), args.pop("l"), args.pop("ratio"), **args)
    assert layout.cell("mir") is not None
