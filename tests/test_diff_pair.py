"""The differential pair as drawn, read back from its GDS: the common-centroid order, the dummy
at each end of every row, the pins, the ring's mark, and the two halves' drain and gate routing
measured from the shapes."""

import klayout.db as kdb
import pytest

from walledcap import rules
from walledcap.devices.params import ParameterError
from walledcap.draw import new_layout
from walledcap.primitives import diff_pair

# layer numbers from the SG13G2 Layout Rules layer table
ACTIV, GATPOLY, METAL1, VIA1, METAL2, VIA2, METAL3 = 1, 5, 8, 19, 10, 29, 30
PIN = 2
NM = 1   # dbu


def drawn(tmp_path, kind="n", w=1.0, l=0.45, ng=1, units=2, placement="row", pins=None):
    """Draw a pair, write it and read the GDS back. Returns the read layout and its top cell."""
    layout = new_layout()
    diff_pair.draw(layout, "pair", kind, w, l, ng=ng, units=units, placement=placement, pins=pins)
    path = tmp_path / "pair.gds"
    layout.write(str(path))
    back = kdb.Layout()
    back.read(str(path))
    return back, back.cell("pair")


def flat(layout, cell, number, datatype=0, merged=True):
    index = layout.find_layer(number, datatype)
    if index is None:
        return kdb.Region()
    region = kdb.Region(cell.begin_shapes_rec(index))
    return region.merged() if merged else region


def pins(layout, cell):
    """{label: (layer number, point)} of the texts on pin layers (datatype 2) of the top cell."""
    found = {}
    for number in (METAL1, METAL2, METAL3):
        index = layout.find_layer(number, PIN)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = (number, shape.text.trans.disp)
    return found


def devices(layout, cell):
    """Each transistor's Activ as (box, fingers), the ring's Activ left out (it holds no gate)."""
    activ, poly = flat(layout, cell, ACTIV), flat(layout, cell, GATPOLY)
    gates = activ & poly
    return [(island.bbox(), gates.interacting(kdb.Region(island)).count())
            for island in activ.interacting(gates).each()]


def rows_of(found):
    """Devices grouped in rows by their Activ's centre height, each row left to right."""
    rows = {}
    for box, fingers in found:
        rows.setdefault(box.center().y, []).append((box, fingers))
    return [sorted(row, key=lambda item: item[0].left) for _, row in sorted(rows.items())]


def net(layout, cell, name):
    """Metal2, Metal3 and Via2 of a net, grown from its pin label through Via2 only.
    Returns ({layer: merged region}, Via2 region)."""
    label = pins(layout, cell).get(name)
    if label is None:
        raise ValueError(f"no pin {name}")
    layer, at = label
    metals = {METAL2: flat(layout, cell, METAL2), METAL3: flat(layout, cell, METAL3)}
    vias = flat(layout, cell, VIA2, merged=False)
    seed = kdb.Region(kdb.Box(at.x - 1, at.y - 1, at.x + 1, at.y + 1))
    got = {METAL2: kdb.Region(), METAL3: kdb.Region()}
    got[layer] = metals[layer].interacting(seed)
    while True:
        joined = vias.interacting(got[METAL2]) + vias.interacting(got[METAL3])
        grown = {m: metals[m].interacting(joined) + got[m] for m in metals}
        grown = {m: r.merged() for m, r in grown.items()}
        if all(grown[m].area() == got[m].area() for m in metals):
            return got, vias.interacting(got[METAL2]).interacting(got[METAL3])
        got = grown


def measure(layout, cell, name):
    """(area, perimeter) on Metal2 and on Metal3 and the Via2 count of a net's routing."""
    metals, vias = net(layout, cell, name)
    return {"Metal2": (metals[METAL2].area(), metals[METAL2].perimeter()),
            "Metal3": (metals[METAL3].area(), metals[METAL3].perimeter()),
            "Via2": vias.count()}


def halves(layout, cell):
    """Each unit's half read from the drawn nets: ('A' or 'B' by its gate's net, and by its
    drain's net), with its Activ box. The gate is the net whose Metal2 covers the Via1 beyond
    the unit's Activ nearest to it, the drain the net whose Metal3 covers a Via2 inside it."""
    gate_nets = {half: net(layout, cell, pin)[0][METAL2] for half, pin in (("A", "inp"), ("B", "inn"))}
    drain_nets = {half: net(layout, cell, pin)[0][METAL3] for half, pin in (("A", "outp"), ("B", "outn"))}
    via1, via2 = flat(layout, cell, VIA1, merged=False), flat(layout, cell, VIA2, merged=False)
    found = []
    for row in rows_of(devices(layout, cell)):
        for box, _ in row[1:-1]:
            column = kdb.Region(kdb.Box(box.left, box.bottom - 5000, box.right, box.top + 5000))
            beyond = list(((via1 & column) - kdb.Region(box)).each())
            nearest = min(beyond, key=lambda p: abs(p.bbox().center().y - box.center().y))
            gate_vias = kdb.Region(nearest)
            drain_vias = via2 & kdb.Region(box)
            gate = [h for h, region in gate_nets.items() if not (gate_vias & region).is_empty()]
            drain = [h for h, region in drain_nets.items() if not (drain_vias & region).is_empty()]
            found.append((gate, drain, box))
    return found


def centroids(found):
    by_half = {}
    for gate, _, box in found:
        by_half.setdefault(gate[0], []).append(box.center())
    return {h: (sum(p.x for p in ps) / len(ps), sum(p.y for p in ps) / len(ps)) for h, ps in by_half.items()}


SIZES = [("n", 1.0, 0.45, 1, 2, "row"), ("p", 1.0, 0.40, 1, 2, "row"), ("n", 4.0, 1.0, 2, 4, "row"),
         ("n", 1.0, 0.45, 1, 2, "quad"), ("p", 4.0, 1.0, 2, 2, "quad"), ("p", 2.0, 0.40, 2, 4, "quad")]


# order

def test_orders():
    assert diff_pair.orders(2, "row") == [list("ABBA")]
    assert diff_pair.orders(4, "row") == [list("ABBAABBA")]
    assert diff_pair.orders(2, "quad") == [list("AB"), list("BA")]
    assert diff_pair.orders(4, "quad") == [list("ABAB"), list("BABA")]


@pytest.mark.parametrize("kind, w, l, ng, units, placement", SIZES)
def test_halves_share_a_centroid(tmp_path, kind, w, l, ng, units, placement):
    """Read from the drawn nets, every unit's gate and drain belong to one half, each half has
    `units` units, and both halves' Activ centres average to one point."""
    layout, cell = drawn(tmp_path, kind, w, l, ng, units, placement)
    found = halves(layout, cell)
    for gate, drain, _ in found:
        assert len(gate) == 1 and gate == drain
    assert sorted(g[0] for g, _, _ in found) == ["A"] * units + ["B"] * units
    a, b = centroids(found).values()
    assert abs(a[0] - b[0]) <= NM and abs(a[1] - b[1]) <= NM


@pytest.mark.parametrize("moved", [0, 1])
def test_centroid_check_sees_one_unit_moved(moved):
    """The centroid comparison fails when one unit of either half stands a step off."""
    step = kdb.Box(0, 0, 1000, 1000)
    found = [(["A"], ["A"], step.moved(0, 0)), (["B"], ["B"], step.moved(2000, 0)),
             (["B"], ["B"], step.moved(4000, 0)), (["A"], ["A"], step.moved(6000, 0))]
    gate, drain, box = found[moved]
    found[moved] = (gate, drain, box.moved(500, 0))
    a, b = centroids(found).values()
    assert abs(a[0] - b[0]) > NM


@pytest.mark.parametrize("kind, w, l, ng, units, placement", SIZES)
def test_dummy_finger_at_both_ends_of_every_row(tmp_path, kind, w, l, ng, units, placement):
    layout, cell = drawn(tmp_path, kind, w, l, ng, units, placement)
    rows = rows_of(devices(layout, cell))
    assert len(rows) == (1 if placement == "row" else 2)
    finger = round(w / ng * 1000)
    for row in rows:
        assert len(row) == (2 * units if placement == "row" else units) + 2
        for box, fingers in (row[0], row[-1]):
            assert fingers == 1 and box.height() == finger
        for box, fingers in row[1:-1]:
            assert fingers == ng and box.height() == finger


# routing of the two halves

@pytest.mark.parametrize("kind, w, l, ng, units, placement", SIZES)
def test_halves_route_alike(tmp_path, kind, w, l, ng, units, placement):
    """inp and inn, and outp and outn, have the same area and perimeter on Metal2 and on Metal3
    and the same count of Via2, measured on the drawn shapes."""
    layout, cell = drawn(tmp_path, kind, w, l, ng, units, placement)
    for a, b in (("inp", "inn"), ("outp", "outn")):
        first, second = measure(layout, cell, a), measure(layout, cell, b)
        assert first["Metal2"][0] > 0 and first["Metal3"][0] > 0 and first["Via2"] >= 2 * units
        assert first == second, (a, first, b, second)


def test_route_measure_sees_a_longer_track(tmp_path):
    """The measure tells a net apart once one of its tracks is drawn 1 um longer."""
    layout, cell = drawn(tmp_path)
    before = measure(layout, cell, "outn")
    metals, _ = net(layout, cell, "outn")
    track = max(metals[METAL2].each(), key=lambda p: p.bbox().width()).bbox()
    cell.shapes(layout.layer(METAL2, 0)).insert(kdb.Box(track.right, track.bottom, track.right + 1000, track.top))
    after = measure(layout, cell, "outn")
    assert after["Metal2"] != before["Metal2"] and after != measure(layout, cell, "outp")


def test_net_of_a_missing_pin_raises(tmp_path):
    layout, cell = drawn(tmp_path)
    with pytest.raises(ValueError):
        net(layout, cell, "nothing")


# pins and ring

@pytest.mark.parametrize("kind, rail", [("n", "vss"), ("p", "vdd")])
@pytest.mark.parametrize("placement", ["row", "quad"])
def test_pins(tmp_path, kind, rail, placement):
    layout, cell = drawn(tmp_path, kind, 1.0, 0.45, 1, 2, placement)
    found = pins(layout, cell)
    assert {name: layer for name, (layer, _) in found.items()} == {
        "inp": METAL3, "inn": METAL3, "outp": METAL2, "outn": METAL2, "tail": METAL2, rail: METAL1}


def test_pins_take_the_names_given(tmp_path):
    names = ("a", "b", "c", "d", "t", "gnd")
    layout, cell = drawn(tmp_path, pins=names)
    assert set(pins(layout, cell)) == set(names)


@pytest.mark.parametrize("kind, mark", [("n", "__ring_p"), ("p", "__ring_n")])
@pytest.mark.parametrize("placement", ["row", "quad"])
def test_group_carries_the_ring_mark_and_passes_ring_guard(tmp_path, kind, mark, placement):
    drawn(tmp_path, kind, 1.0, 0.45, 1, 2, placement)
    layout = kdb.Layout()
    layout.read(str(tmp_path / "pair.gds"))
    assert layout.cell(f"pair{mark}") is not None
    assert rules.check_gds(str(tmp_path / "pair.gds")) == ([], 0, 1)


# parameters

@pytest.mark.parametrize("change, words", [
    (dict(kind="x"), "kind"),
    (dict(w=1.0025), "grid"),
    (dict(l=0.445), "Gat.a3"),
    (dict(kind="p", l=0.395), "Gat.a4"),
    (dict(ng=0), "ng"),
    (dict(w=0.295), "Cnt.a"),
    (dict(w=0.87, ng=3), "Cnt.a"),
    (dict(units=0), "units"),
    (dict(units=3), "even"),
    (dict(units=2.5), "whole"),
    (dict(placement="ring"), "placement"),
    (dict(placement=None), "placement"),
    (dict(pins=("inp", "inn", "outp", "outn", "tail")), "six"),
    (dict(pins=("inp", "inn", "outp", "outn", "tail", "vss", "x")), "six"),
    (dict(pins=("inp", "inp", "outp", "outn", "tail", "vss")), "different"),
    (dict(pins=("inp", "inn", "outp", "outn", "tail", "")), "different"),
])
def test_parameter_error_draws_nothing(change, words):
    args = dict(kind="n", w=1.0, l=0.45, ng=1, units=2, placement="row", pins=None)
    args.update(change)
    layout = new_layout()
    with pytest.raises(ParameterError, match=words):
        diff_pair.draw(layout, "pair", args.pop("kind"), args.pop("w"), args.pop("l"), **args)
    assert layout.cells() == 0


@pytest.mark.parametrize("change", [dict(l=0.45), dict(kind="p", l=0.40), dict(w=0.30), dict(w=0.9, ng=3),
                                    dict(units=2), dict(placement="quad")])
def test_values_at_each_limit_draw(change):
    args = dict(kind="n", w=1.0, l=0.45, ng=1, units=2, placement="row")
    args.update(change)
    layout = new_layout()
    diff_pair.draw(layout, "pair", args.pop("kind"), args.pop("w"), args.pop("l"), **args)
    assert layout.cell("pair") is not None
