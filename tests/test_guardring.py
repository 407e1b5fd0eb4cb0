"""Guard rings read back from the GDS with gdstk: closed all round, and of the tie type asked for."""

import pathlib

import gdstk
import klayout.db as kdb
import pytest

from walledcap.devices import hvmos
from walledcap.draw import new_layout
from walledcap.primitives import guardring, switch

ACTIV, METAL1, PSD, NWELL = 1, 8, 14, 31
NM = 0.001
ALL_SIDES = ("bottom", "top", "left", "right")


def bbox(polygons):
    """((x0, y0), (x1, y1)) around all the polygons."""
    boxes = [p.bounding_box() for p in polygons]
    return ((min(b[0][0] for b in boxes), min(b[0][1] for b in boxes)),
            (max(b[1][0] for b in boxes), max(b[1][1] for b in boxes)))


def ring_closes(gds_path, cell_name, ring_layer):
    """True if the merged ring_layer shapes of cell_name (its own, not its children's) have a
    hole that holds the bounding box of the child devices' Activ. A part of the ring's
    bounding box not covered by the ring is a hole exactly when it touches no edge of that
    box (anything outside the ring reaches the box's edge). Raises on a missing file, cell,
    ring or device: a check with nothing to judge never passes."""
    path = pathlib.Path(gds_path)
    if not path.is_file():
        raise FileNotFoundError(path)
    cells = {c.name: c for c in gdstk.read_gds(str(path)).cells}
    if cell_name not in cells:
        raise ValueError(f"no cell {cell_name!r} in {path.name}")
    cell = cells[cell_name]
    ring = gdstk.boolean(cell.get_polygons(depth=0, layer=ring_layer, datatype=0), [], "or")
    device = [p for r in cell.references for p in r.get_polygons(layer=ACTIV, datatype=0)]
    if not ring:
        raise ValueError(f"{cell_name} has no ring on layer {ring_layer}")
    if not device:
        raise ValueError(f"{cell_name} holds no device Activ")
    (x0, y0), (x1, y1) = bbox(ring)
    device_box = gdstk.rectangle(*bbox(device))
    for part in gdstk.boolean(gdstk.rectangle((x0, y0), (x1, y1)), ring, "not"):
        (px0, py0), (px1, py1) = part.bounding_box()
        is_hole = px0 > x0 + NM / 2 and py0 > y0 + NM / 2 and px1 < x1 - NM / 2 and py1 < y1 - NM / 2
        if is_hole and not gdstk.boolean(device_box, part, "not"):
            return True
    return False


def ringed(kind, cut=None, ring=True):
    """A device of the given kind placed in a cell 'ringed' with the tie ring that fits it; `cut`
    names a side whose Activ and Metal1 the test then removes (an open ring)."""
    layout = new_layout()
    mos = hvmos.draw(layout, kind, 2.0, 0.45 if kind == "n" else 0.40, 2)
    cell = layout.create_cell("ringed")
    cell.insert(kdb.CellInstArray(mos.cell.cell_index(), kdb.Trans()))
    if ring:
        r = guardring.around(cell, "p" if kind == "n" else "n")
        if cut is not None:
            side = r.sides[ALL_SIDES.index(cut)]
            for layer in (ACTIV, METAL1):
                index = layout.layer(layer, 0)
                rest = kdb.Region(cell.shapes(index)) - kdb.Region(side.box())
                cell.shapes(index).clear()
                cell.shapes(index).insert(rest)
    return layout


def ring_polys(cells, layer):
    return gdstk.boolean(cells["ringed"].get_polygons(depth=0, layer=layer, datatype=0), [], "or")


def flat(cells, layer):
    return cells["ringed"].get_polygons(layer=layer, datatype=0)


def inside(outer, inner):
    """True if outer holds all of inner."""
    return not gdstk.boolean(inner, outer, "not")


# closed and open

@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("layer", [ACTIV, METAL1])
def test_full_ring_closes(to_gds, kind, layer):
    """A ring drawn by guardring.around closes on Activ and on Metal1 around the device."""
    path, _ = to_gds(ringed(kind))
    assert ring_closes(path, "ringed", layer)


@pytest.mark.parametrize("missing", ALL_SIDES)
@pytest.mark.parametrize("layer", [ACTIV, METAL1])
def test_ring_with_a_side_left_out_is_open(to_gds, missing, layer):
    """Just past the limit: with one side left out the check answers 'open'."""
    path, _ = to_gds(ringed("n", cut=missing))
    assert not ring_closes(path, "ringed", layer)


def test_open_pmos_ring_is_open(to_gds):
    """The n ring (around a pMOS) with its right side left out is open too."""
    path, _ = to_gds(ringed("p", cut="right"))
    assert not ring_closes(path, "ringed", ACTIV)


def test_check_refuses_missing_file(tmp_path):
    """A GDS path that does not exist raises; it never passes."""
    with pytest.raises(FileNotFoundError):
        ring_closes(tmp_path / "absent.gds", "ringed", ACTIV)


def test_check_refuses_cell_without_ring(to_gds):
    """A cell holding the device and no ring raises; so does the bare device cell, and a
    cell name not in the file."""
    path, cells = to_gds(ringed("n", ring=False))
    device_cell = next(name for name in cells if name != "ringed")
    for name in ("ringed", device_cell, "no_such_cell"):
        with pytest.raises(ValueError):
            ring_closes(path, name, ACTIV)


@pytest.mark.parametrize("build, groups", [
    (lambda lay: switch.single(lay, "sw", "n", (1.0, 0.45, 1)), ["sw_n__ring_p"]),
    (lambda lay: switch.single(lay, "sw", "p", (1.0, 0.40, 2)), ["sw_p__ring_n"]),
    (lambda lay: switch.transmission_gate(lay, "tg", (1.0, 0.45, 1), (2.0, 0.40, 2)), ["tg_n__ring_p", "tg_p__ring_n"]),
    (lambda lay: switch.driver(lay, "drv", (1.0, 0.45, 1), (2.0, 0.40, 2)), ["drv_n__ring_p", "drv_p__ring_n"]),
])
def test_switch_rings_close(to_gds, build, groups):
    """Every transistor group of the switch cells sits in a closed ring (Activ and Metal1)."""
    layout = new_layout()
    build(layout)
    path, _ = to_gds(layout)
    for name in groups:
        assert ring_closes(path, name, ACTIV) and ring_closes(path, name, METAL1)


# tie type

def test_p_ring_tie(to_gds):
    """A 'p' ring is p+: pSD over all of its Activ, and no NWell anywhere."""
    _, cells = to_gds(ringed("n"))
    ring = ring_polys(cells, ACTIV)
    assert inside(flat(cells, PSD), ring)
    assert not flat(cells, NWELL)


def test_n_ring_tie(to_gds):
    """An 'n' ring is n+ in NWell: NWell over all of its Activ, and no pSD on it."""
    _, cells = to_gds(ringed("p"))
    ring = ring_polys(cells, ACTIV)
    assert inside(flat(cells, NWELL), ring)
    assert not gdstk.boolean(ring, flat(cells, PSD), "and")
