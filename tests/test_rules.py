import klayout.db as kdb
import pytest

from walledcap import rules, tech
from walledcap.devices import hvmos, mim
from walledcap.draw import Rect, new_layout
from walledcap.primitives import caparray, guardring, switch

SMALL = [("a_p", "p", 4), ("b_p", "p", 4), ("a_n", "n", 4), ("b_n", "n", 4)]   # 4 x 4 grid


def write(tmp_path, layout, name):
    path = tmp_path / name
    layout.write(str(path))
    return str(path)


def findings(tmp_path, layout, name="t.gds"):
    return rules.check_gds(write(tmp_path, layout, name))


def transmission_gate_file(tmp_path):
    layout = new_layout()
    switch.transmission_gate(layout, "tg", (1.0, 0.45, 1), (2.0, 0.40, 2))
    return write(tmp_path, layout, "tg.gds")


def dummies_of(array):
    """The instances on the outermost ring of a freshly drawn array."""
    instances = list(array.cell.each_inst())
    xs = [i.trans.disp.x for i in instances]
    ys = [i.trans.disp.y for i in instances]
    return [i for i in instances if i.trans.disp.x in (min(xs), max(xs)) or i.trans.disp.y in (min(ys), max(ys))]


def small_array(ring=True):
    """A 4 x 4 array with its ring; ring=False then deletes every dummy unit (the test's own
    damage: the generator always draws the ring)."""
    layout = new_layout()
    array = caparray.draw(layout, "arr", 2.5, 2.5, SMALL)
    if not ring:
        for instance in dummies_of(array):
            instance.delete()
    return layout, array


def turn_units(array, quarter_turns, mirror=False, instances=None):
    """Turn units of the array (all of them by default) about their own MIM centre, by quarter
    turns anticlockwise after an optional mirror about the x axis."""
    centre = array.unit.cell.bbox_per_layer(array.cell.layout().find_layer(*tech.LAYERS["MIM"])).center()
    turn = kdb.Trans(quarter_turns, mirror, 0, 0)
    for instance in list(array.cell.each_inst()) if instances is None else instances:
        displacement = instance.trans.disp + (centre - turn * centre)
        instance.trans = kdb.Trans(quarter_turns, mirror, displacement)


def shapes_of(cell, layer_name):
    return cell.shapes(cell.layout().layer(*tech.LAYERS[layer_name]))


def cut(cell, layer_name, area):
    """Remove a Rect from a layer of cell (flat shapes of that cell only)."""
    shapes = shapes_of(cell, layer_name)
    kept = kdb.Region(shapes) - kdb.Region(area.box())
    shapes.clear()
    shapes.insert(kept)


def add(cell, layer_name, area):
    shapes_of(cell, layer_name).insert(area.box())


def ring_position(array, i, j):
    """Rect of one grid position of the array, the ring's positions included."""
    x, y = i * array.pitch, j * array.pitch
    return Rect(x - array.pitch / 2, y - array.pitch / 2, x + array.pitch / 2, y + array.pitch / 2)


def test_clean_array_passes(tmp_path):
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
    layout, array = small_array()
    corner = min(array.cell.each_inst(), key=lambda i: (i.trans.disp.x, i.trans.disp.y))
    corner.delete()
    found, _, _ = findings(tmp_path, layout)
    assert any("no dummy unit at [(0, 0)]" in f for f in found), found


@pytest.mark.parametrize("layer_name", ["Metal5", "TopMetal1"])
def test_one_dummy_cut_from_the_ring_fails(tmp_path, layer_name):
    """The ring's strip cut away round one dummy of the bottom side; the rest of the ring still
    joins the other dummies."""
    layout, array = small_array()
    cut(array.cell, layer_name, ring_position(array, 2, 0))
    found, _, _ = findings(tmp_path, layout)
    assert any(f"1 dummies' {layer_name} plates are not joined" in f and "(2, 0)" in f for f in found), found
    assert len(found) == 1, found


@pytest.mark.parametrize("layer_name", ["Metal5", "TopMetal1"])
def test_corner_dummy_cut_from_the_ring_fails(tmp_path, layer_name):
    """The lower-left dummy, which the rule reads the ring from, cut away: the other 19 are
    then the loose ones."""
    layout, array = small_array()
    cut(array.cell, layer_name, ring_position(array, 0, 0))
    found, _, _ = findings(tmp_path, layout)
    assert any(f"19 dummies' {layer_name} plates are not joined" in f for f in found), found


def test_ring_without_its_topvia1_fails(tmp_path):
    layout, array = small_array()
    shapes_of(array.cell, "TopVia1").clear()
    found, _, _ = findings(tmp_path, layout)
    assert found == ["ring.dummy: array arr: no TopVia1 joins the dummies' Metal5 and TopMetal1 rings"]


def test_topvia1_off_the_topmetal1_ring_fails(tmp_path):
    """The TopVia1 kept, the TopMetal1 pad over it cut away: the via joins the Metal5 ring only."""
    layout, array = small_array()
    via = kdb.Region(shapes_of(array.cell, "TopVia1")).bbox()
    dbu = layout.dbu
    cut(array.cell, "TopMetal1", Rect(via.left * dbu - 0.5, via.bottom * dbu - 1.0, via.right * dbu + 0.5,
                                      via.top * dbu + 1.0))
    found, _, _ = findings(tmp_path, layout)
    assert any("no TopVia1 joins" in f for f in found), found


def test_unlabelled_ring_floats(tmp_path):
    layout, array = small_array()
    for datatype in (tech.PIN_DATATYPE, tech.TEXT_DATATYPE):
        layer = layout.find_layer(tech.LAYERS["Metal5"][0], datatype)
        if layer is not None:
            array.cell.shapes(layer).clear()
    found, _, _ = findings(tmp_path, layout)
    assert any("floats" in f for f in found), found


def test_generator_marks_its_unit():
    _, array = small_array()
    assert array.unit.cell.name == "arr__unit" and array.unit.cell.name.endswith(caparray.UNIT_MARK)


@pytest.mark.parametrize("quarter_turns, mirror", [(2, False), (1, False), (0, True), (3, True)],
                         ids=["r180", "r90", "m0", "m135"])
def test_turned_units_are_read(tmp_path, quarter_turns, mirror):
    """Units turned or mirrored in place: the array is read as drawn, and passes."""
    layout, array = small_array()
    turn_units(array, quarter_turns, mirror)
    found, arrays, _ = findings(tmp_path, layout)
    assert found == [] and arrays == 1


def test_units_of_mixed_orientations_are_read(tmp_path):
    """The dummies turned R180 in place, the active units left as drawn."""
    layout, array = small_array()
    turn_units(array, 2, instances=dummies_of(array))
    found, arrays, _ = findings(tmp_path, layout)
    assert found == [] and arrays == 1


def test_turned_units_without_ring_fail_beside_a_transmission_gate(tmp_path, capsys):
    """The ring removed and every unit turned R180, given with a transmission-gate layout as
    `make rules` gives every file: the command fails and names the array."""
    layout, array = small_array(ring=False)
    turn_units(array, 2)
    assert rules.main([write(tmp_path, layout, "arr.gds"), transmission_gate_file(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "ring.dummy: array arr, bottom side" in out and "1 cap_array and 2 transistor groups" in out, out


def test_units_at_an_angle_are_refused(tmp_path):
    layout, array = small_array()
    instance = next(iter(array.cell.each_inst()))
    instance.cell_inst = kdb.CellInstArray(instance.cell_index, kdb.ICplxTrans(1.0, 45.0, False, 0, 0))
    found, arrays, _ = findings(tmp_path, layout)
    assert arrays == 1 and any("1 units of arr__unit are placed with a magnification" in f for f in found), found


def test_unit_off_the_grid_fails(tmp_path):
    """The active unit at grid position (2, 2) moved right by half a pitch."""
    layout, array = small_array()
    step = round(array.pitch / layout.dbu)
    lowest = min(array.cell.each_inst(), key=lambda i: (i.trans.disp.x, i.trans.disp.y)).trans.disp
    inner = next(i for i in array.cell.each_inst() if i.trans.disp == lowest + kdb.Vector(2 * step, 2 * step))
    inner.trans = kdb.Trans(inner.trans.disp + kdb.Vector(step // 2, 0))
    found, _, _ = findings(tmp_path, layout)
    assert any("1 units lie off its grid of pitch 4 um" in f for f in found), found


def test_marked_unit_placed_nowhere_fails(tmp_path):
    """A file that holds a marked unit and no array of it fails, beside a transmission gate."""
    layout, array = small_array()
    for instance in list(array.cell.each_inst()):
        instance.delete()
    found, arrays, _ = findings(tmp_path, layout)
    assert arrays == 0 and found == ["ring.dummy: unit arr__unit is placed by no cell: no array of it to check"]
    assert rules.main([write(tmp_path, layout, "arr.gds"), transmission_gate_file(tmp_path)]) == 1


def test_unmarked_file_beside_a_checked_one_passes(tmp_path):
    """A lone unit capacitor holds no array and no group; with a transmission gate the run passes."""
    plain = new_layout()
    top = plain.create_cell("cap_unit")
    top.insert(kdb.CellInstArray(mim.draw(plain, 2.5, 2.5).cell.cell_index(), kdb.Trans()))
    assert rules.check_gds(write(tmp_path, plain, "cap_unit.gds")) == ([], 0, 0)
    assert rules.main([str(tmp_path / "cap_unit.gds"), transmission_gate_file(tmp_path)]) == 0


def test_clean_groups_pass(tmp_path):
    layout = new_layout()
    switch.transmission_gate(layout, "tg", (1.0, 0.45, 1), (2.0, 0.40, 2))
    found, arrays, groups = findings(tmp_path, layout)
    assert found == [] and groups == 2 and arrays == 0


@pytest.mark.parametrize("layer_name", ["Activ", "Metal1"])
def test_ring_with_a_gap_of_one_contact_pitch_fails(tmp_path, layer_name):
    layout = new_layout()
    _, group = switch.single(layout, "sw", "n", (1.0, 0.45, 1))
    left = group.ring.sides[2]
    cut(group.cell, layer_name, Rect(left.x0 - 0.1, left.cy - 0.17, left.x1 + 0.1, left.cy + 0.17))
    found, _, _ = findings(tmp_path, layout)
    assert any("no closed" in f and layer_name.replace("Activ", "tie Activ") in f for f in found), found


@pytest.mark.parametrize("device, layer_name, change, message", [
    ("n", "pSD", cut, "marked p: its ring is not a p+ substrate tie"),
    ("n", "NWell", add, "marked p: its ring is not a p+ substrate tie"),
    ("p", "NWell", cut, "marked n: its ring is not an n+ NWell tie"),
    ("p", "pSD", add, "marked n: its ring is not an n+ NWell tie"),
], ids=["p ring, pSD cut", "p ring, NWell added", "n ring, NWell cut", "n ring, pSD added"])
def test_tie_of_the_wrong_type_over_one_contact_pitch_fails(tmp_path, device, layer_name, change, message):
    """pSD cut from, or NWell added over, one contact pitch of a p ring's left side; the same
    with NWell and pSD on an n ring."""
    layout = new_layout()
    _, group = switch.single(layout, "sw", device, (1.0, 0.45, 1))
    left = group.ring.sides[2]
    change(group.cell, layer_name, Rect(left.x0 - 0.5, left.cy - 0.17, left.x1 + 0.5, left.cy + 0.17))
    found, _, _ = findings(tmp_path, layout)
    assert any(message in f for f in found), found


def test_group_marked_with_the_other_tie_fails(tmp_path):
    """An nMOS group, whose ring is a p+ substrate tie, marked as an n ring."""
    layout = new_layout()
    _, group = switch.single(layout, "sw", "n", (1.0, 0.45, 1))
    group.cell.name = guardring.group_name("sw_n", "n")
    found, _, _ = findings(tmp_path, layout)
    assert any("not an n+ NWell tie" in f for f in found), found


def test_group_without_ring_fails(tmp_path):
    layout = new_layout()
    cell = layout.create_cell(guardring.group_name("bare", "p"))
    device = hvmos.draw(layout, "n", 1.0, 0.45, 1)
    cell.insert(kdb.CellInstArray(device.cell.cell_index(), kdb.Trans()))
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
    """A run whose files hold neither an array nor a marked group fails."""
    layout = new_layout()
    cell = layout.create_cell("plain")
    cell.shapes(layout.layer(*tech.LAYERS["Metal1"])).insert(kdb.Box(0, 0, 1000, 1000))
    assert rules.main([write(tmp_path, layout, "plain.gds")]) == 1
