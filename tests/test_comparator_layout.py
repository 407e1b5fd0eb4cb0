"""The comparator's layout against its tables in cells/comparator_sizes.py: the ports, the rings
round every transistor, the gate count and area of each model, the mirrored halves, and the
router's refusals."""

import pathlib
import sys

import klayout.db as kdb
import pytest

from walledcap import route, rules
from walledcap.devices.params import ParameterError
from walledcap.draw import Rect, new_layout, pin_rects, rect
from walledcap.primitives.guardring import GROUP_MARK

CELLS = pathlib.Path(__file__).resolve().parents[1] / "cells"
sys.path.insert(0, str(CELLS))
import comparator  # noqa: E402
import comparator_sizes as sizes  # noqa: E402

# layer numbers from the SG13G2 Layout Rules layer table
ACTIV, GATPOLY, NWELL = (1, 0), (5, 0), (31, 0)


def built(tmp_path):
    """Build the comparator, write it and read the GDS back. Returns the path, layout and top cell."""
    layout = new_layout()
    comparator.build(layout)
    path = tmp_path / "comparator.gds"
    layout.write(str(path))
    back = kdb.Layout()
    back.read(str(path))
    return path, back, back.cell("comparator")


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    return kdb.Region(cell.begin_shapes_rec(index)).merged() if index is not None else kdb.Region()


def gates(layout, cell):
    """{kind: (fingers, gate area in um2)}, a pMOS gate lying in NWell."""
    fingers = flat(layout, cell, ACTIV) & flat(layout, cell, GATPOLY)
    well = flat(layout, cell, NWELL)
    out = {}
    for kind, region in (("p", fingers & well), ("n", fingers - well)):
        out[kind] = (region.count(), round(region.area() * layout.dbu ** 2, 4))
    return out


def expected_gates():
    out = {"n": [0, 0.0], "p": [0, 0.0]}
    for _, kind, _, _, _, _, (w, l, ng), m in sizes.netlist_devices():
        out[kind][0] += ng * m
        out[kind][1] += w * l * m
    return {kind: (count, round(area, 4)) for kind, (count, area) in out.items()}


def test_every_port_is_labelled_on_metal_in_the_top_cell(tmp_path):
    _, _, top = built(tmp_path)
    pins = pin_rects(top)
    assert set(pins) == set(sizes.PORTS)
    assert {metal for metal, _ in pins.values()} == {"Metal5"}


def test_every_transistor_stands_in_a_marked_group_with_its_ring(tmp_path):
    path, layout, top = built(tmp_path)
    devices = 0
    for cell in layout.each_cell():
        own = (kdb.Region(cell.shapes(layout.find_layer(*ACTIV)))
               & kdb.Region(cell.shapes(layout.find_layer(*GATPOLY))))
        if own.is_empty():
            continue
        devices += 1
        parents = [layout.cell(index).name for index in cell.each_parent_cell()]
        assert parents and all(GROUP_MARK.search(name) for name in parents), (cell.name, parents)
    assert devices > 0
    found, _, groups = rules.check_gds(path)
    assert found == []
    assert groups == len(sizes.PAIRS) + len(sizes.MIRRORS) + len(sizes.DEVICES)


def test_gate_count_and_area_of_each_model_equal_the_schematics(tmp_path):
    _, layout, top = built(tmp_path)
    assert gates(layout, top) == expected_gates()


def test_a_changed_table_entry_changes_the_layout(tmp_path, monkeypatch):
    kind, (w, l, ng), units, nets = sizes.PAIRS["input_p"]
    before = gates(*built(tmp_path)[1:])
    monkeypatch.setitem(sizes.PAIRS, "input_p", (kind, (w / 2, l, ng), units, nets))
    after = gates(*built(tmp_path)[1:])
    assert after == expected_gates()
    # both halves and both dummies (one finger of w/ng) lose half their width
    lost = 2 * units * (w / 2) * l + 2 * (w / 2 / ng) * l
    assert after[kind][1] == pytest.approx(before[kind][1] - lost, abs=1e-4)


def test_a_size_below_the_kits_least_gate_length_is_refused(tmp_path, monkeypatch):
    kind, (w, _, ng), drain, gate, source = sizes.DEVICES["enable_n"]
    monkeypatch.setitem(sizes.DEVICES, "enable_n", (kind, (w, 0.40, ng), drain, gate, source))
    with pytest.raises(ParameterError, match="Gat.a3"):
        comparator.build(new_layout())


def test_a_port_that_reaches_no_device_fails(monkeypatch):
    monkeypatch.setattr(sizes, "PORTS", sizes.PORTS + ("spare",))
    with pytest.raises(route.RouteError, match="port spare reaches no device"):
        comparator.build(new_layout())


def test_the_router_refuses_a_terminal_with_no_free_place():
    layout = new_layout()
    cell = layout.create_cell("blocked")
    terminal = rect(cell, "Metal2", Rect(0, 0, 2, 0.8))
    rect(cell, "Metal3", Rect(-1, -1, 3, 2))
    router = route.Router(cell)
    router.add("a", 2, [terminal], "blocked terminal")
    with pytest.raises(route.RouteError, match="blocked terminal"):
        router.run({"a": 5.0})


def test_the_router_refuses_a_net_with_no_track():
    layout = new_layout()
    cell = layout.create_cell("trackless")
    router = route.Router(cell)
    router.add("a", 2, [rect(cell, "Metal2", Rect(0, 0, 2, 0.8))], "terminal")
    with pytest.raises(route.RouteError, match="no track for the nets a"):
        router.run({"b": 5.0})


def test_the_router_keeps_a_via_stack_clear_of_a_neighbour_just_past_the_space():
    # the via stack's Metal3 pad reaches x = 0.295; a wire Mn.e beyond it leaves room, 5 nm nearer none
    for x0, fits in ((0.295 + route.SPACE[3], True), (0.29 + route.SPACE[3], False)):
        layout = new_layout()
        cell = layout.create_cell("neighbour")
        terminal = rect(cell, "Metal2", Rect(0, 0, 0.3, 0.8))
        rect(cell, "Metal3", Rect(x0, -2, x0 + 0.3, 3))
        router = route.Router(cell)
        router.add("a", 2, [terminal], "terminal")
        if fits:
            routed = router.run({"a": 5.0})
            assert routed.terminals[0].at == (0.15, 0.4)
        else:
            with pytest.raises(route.RouteError):
                router.run({"a": 5.0})


@pytest.mark.parametrize("apart, x", [(1.35, 2.5), (1.4, 2.55), (2.0, None)])
def test_the_router_keeps_a_net_apart_just_at_its_distance(apart, x):
    # a's vertical spans x 0.7 to 1.0, so b's at 2.5 stands 1.35 um off it
    layout = new_layout()
    cell = layout.create_cell("apart")
    router = route.Router(cell, apart={"a": apart})
    router.add("b", 3, [rect(cell, "Metal3", Rect(2.0, 0, 3.0, 0.8))], "terminal b")
    router.add("a", 3, [rect(cell, "Metal3", Rect(0, 0, 2.0 - route.SPACE[3] - 0.06, 0.8))], "terminal a")
    if x is None:
        with pytest.raises(route.RouteError, match="terminal b"):
            router.run({"a": 5.0, "b": 5.6})
        return
    routed = router.run({"a": 5.0, "b": 5.6})
    at = {t.net: t.at for t in routed.terminals}
    assert at == {"a": (0.85, 0.4), "b": (x, 0.4)}


@pytest.mark.parametrize("block_x0, x", [(9.645 + route.SPACE[3], 9.5), (9.64 + route.SPACE[3], 9.0)])
def test_the_router_mirrors_a_twin_unless_the_mirror_place_is_taken(block_x0, x):
    # a's middle is blocked, so a stands at 0.5; b takes 9.5 about the axis at 5, or its own middle
    layout = new_layout()
    cell = layout.create_cell("twins")
    rect(cell, "Metal3", Rect(0.9, -1, 1.2, 2))
    rect(cell, "Metal3", Rect(block_x0, -1, block_x0 + 0.3, 2))
    router = route.Router(cell)
    router.add("a", 2, [rect(cell, "Metal2", Rect(0, 0, 2, 0.8))], "terminal a", ("pair", 5.0))
    router.add("b", 2, [rect(cell, "Metal2", Rect(8, 0, 10, 0.8))], "terminal b", ("pair", 5.0))
    routed = router.run({"a": 5.0, "b": 5.6})
    assert [t.at for t in routed.terminals] == [(0.5, 0.4), (x, 0.4)]


def test_the_router_takes_its_own_middle_for_a_terminal_with_no_twin():
    layout = new_layout()
    cell = layout.create_cell("single")
    rect(cell, "Metal3", Rect(0.9, -1, 1.2, 2))
    router = route.Router(cell)
    router.add("a", 2, [rect(cell, "Metal2", Rect(0, 0, 2, 0.8))], "terminal a")
    router.add("b", 2, [rect(cell, "Metal2", Rect(8, 0, 10, 0.8))], "terminal b")
    assert [t.at for t in router.run({"a": 5.0, "b": 5.6}).terminals] == [(0.5, 0.4), (9.0, 0.4)]


def routed_comparator(monkeypatch):
    """Build the comparator and return its router once routed."""
    captured = []
    run = route.Router.run

    def keep(self, *args, **kwargs):
        captured.append(self)
        self.routed = run(self, *args, **kwargs)
        return self.routed

    monkeypatch.setattr(route.Router, "run", keep)
    comparator.build(new_layout())
    return captured[0]


def test_every_twin_terminal_mirrors_its_twin_about_its_zones_axis(monkeypatch):
    router = routed_comparator(monkeypatch)
    twins = {}
    for terminal in router.terminals:
        if terminal.twin:
            twins.setdefault(terminal.twin, []).append(terminal)
    assert len(twins) > 30
    for (key, axis), pair in twins.items():
        assert len(pair) == 2, key
        assert pair[0].at[0] + pair[1].at[0] == pytest.approx(2 * axis, abs=1e-6), key


def test_each_twin_nets_track_is_as_long_as_its_twins(monkeypatch):
    tracks = routed_comparator(monkeypatch).routed.tracks
    for left, right in zip(comparator.LEFT, comparator.RIGHT):
        assert tracks[left].w == pytest.approx(tracks[right].w, abs=1e-6), (left, right)
