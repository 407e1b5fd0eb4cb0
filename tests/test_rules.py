"""The library's own layout rules (walledcap.rules): ring.dummy on cap arrays and ring.guard on
marked transistor groups; each with a clean case, a case just past the rule and garbled input."""

import klayout.db as kdb
import pytest

from walledcap import rules
from walledcap.draw import Rect, new_layout
from walledcap.primitives import caparray, guardring, switch

SMALL = [("a_p", "p", 4), ("b_p", "p", 4), ("a_n", "n", 4), ("b_n", "n", 4)]   # 4 x 4 grid


def findings(tmp_path, layout, name="t.gds"):
    path = tmp_path / name
    layout.write(str(path))
    return rules.check_gds(path)


def small_array(ring=True):
    """A 4 x 4 array with its ring; ring=False then deletes every dummy unit (the test's own
    damage: the generator always draws the ring)."""
    layout = new_layout()
    arr = caparray.draw(layout, "arr", 2.5, 2.5, SMALL)
    if not ring:
        insts = list(arr.cell.each_inst())
        xs = [i.trans.disp.x for i in insts]
        ys = [i.trans.disp.y for i in insts]
        for i in insts:
            if i.trans.disp.x in (min(xs), max(xs)) or i.trans.disp.y in (min(ys), max(ys)):
                i.delete()
    return layout, arr


def test_clean_array_passes(tmp_path):
    """A drawn array with its ring: no finding, one array checked."""
    layout, _ = small_array()
    found, arrays, groups = findings(tmp_path, layout)
    assert found == [] and arrays == 1 and groups == 0


def test_array_without_ring_fails_on_every_side(tmp_path):
    """No ring: the outermost positions hold active units on all four sides."""
    layout, _ = small_array(ring=False)
    found, _, _ = findings(tmp_path, layout)
    for side in ("bottom", "top", "left", "right"):
        assert any(f"{side} side" in f and "active units" in f for f in found), (side, found)


def test_one_dummy_missing_at_a_corner_fails(tmp_path):
    """Just past the rule: the lower-left corner dummy removed, all else kept."""
    layout, arr = small_array()
    corner = min((inst for inst in arr.cell.each_inst()), key=lambda i: (i.trans.disp.x, i.trans.disp.y))
    corner.delete()
    found, _, _ = findings(tmp_path, layout)
    assert any("no dummy unit at [(0, 0)]" in f for f in found), found


def test_unlabelled_ring_floats(tmp_path):
    """The ring's pin label removed: the dummies float."""
    layout, arr = small_array()
    for dt in (2, 25):
        layer = layout.find_layer(67, dt)
        if layer is not None:
            arr.cell.shapes(layer).clear()
    found, _, _ = findings(tmp_path, layout)
    assert any("floats" in f for f in found), found


def _cut(cell, layer_name, box):
    """Remove box from a layer of cell (flat shapes of that cell only)."""
    layout = cell.layout()
    index = layout.find_layer(*rules.tech.LAYERS[layer_name])
    reg = kdb.Region(cell.shapes(index)) - kdb.Region(box.box())
    cell.shapes(index).clear()
    cell.shapes(index).insert(reg)


def test_clean_groups_pass(tmp_path):
    """Transmission gate: both groups ringed with the right tie type."""
    layout = new_layout()
    switch.transmission_gate(layout, "tg", (1.0, 0.45, 1), (2.0, 0.40, 2))
    found, arrays, groups = findings(tmp_path, layout)
    assert found == [] and groups == 2 and arrays == 0


@pytest.mark.parametrize("layer_name", ["Activ", "Metal1"])
def test_ring_with_a_gap_of_one_contact_pitch_fails(tmp_path, layer_name):
    """Just past the rule: a gap of one contact pitch (0.34 um) cut through the ring's left side."""
    layout = new_layout()
    top, g = switch.single(layout, "sw", "n", (1.0, 0.45, 1))
    left = g.ring.sides[2]
    _cut(g.cell, layer_name, Rect(left.x0 - 0.1, left.cy - 0.17, left.x1 + 0.1, left.cy + 0.17))
    found, _, _ = findings(tmp_path, layout)
    assert any("no closed" in f and layer_name.replace("Activ", "tie Activ") in f for f in found), found


def test_wrong_tie_type_fails(tmp_path):
    """An nMOS group marked as an n ring (its ring is a p+ substrate tie): refused."""
    layout = new_layout()
    top, g = switch.single(layout, "sw", "n", (1.0, 0.45, 1))
    g.cell.name = guardring.group_name("sw_n", "n")
    found, _, _ = findings(tmp_path, layout)
    assert any("not an n+ NWell tie" in f for f in found), found


def test_group_without_ring_fails(tmp_path):
    """A marked group with no ring at all."""
    layout = new_layout()
    cell = layout.create_cell(guardring.group_name("bare", "p"))
    from walledcap.devices import hvmos
    m = hvmos.draw(layout, "n", 1.0, 0.45, 1)
    cell.insert(kdb.CellInstArray(m.cell.cell_index(), kdb.Trans()))
    found, _, groups = findings(tmp_path, layout)
    assert groups == 1 and any("no closed ring of tie Activ" in f for f in found), found


def test_missing_and_garbled_gds_fail(tmp_path):
    with pytest.raises(rules.RuleError, match="no such file"):
        rules.check_gds(tmp_path / "absent.gds")
    junk = tmp_path / "junk.gds"
    junk.write_bytes(b"this is not a GDS stream")
    with pytest.raises(rules.RuleError):
        rules.check_gds(junk)
    assert rules.main([str(tmp_path / "absent.gds")]) == 1


def test_nothing_to_check_fails(tmp_path):
    """A GDS with neither an array nor a marked group: the command fails, never a silent pass."""
    layout = new_layout()
    c = layout.create_cell("plain")
    c.shapes(layout.layer(8, 0)).insert(kdb.Box(0, 0, 1000, 1000))
    path = tmp_path / "plain.gds"
    layout.write(str(path))
    assert rules.main([str(path)]) == 1
