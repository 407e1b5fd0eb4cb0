"""sg13_hv_nmos, sg13_hv_pmos and cap_cmim as drawn, read back from the GDS with gdstk.
signoff's drc holds them to the kit's layout rules, so these tests check what was asked for and
the Vmim rules that the kit's deck leaves out."""

import re

import gdstk
import pytest

from walledcap.devices import hvmos, mim
from walledcap.devices.params import ParameterError
from walledcap.draw import new_layout

# Layer numbers come from the SG13G2 Layout Rules layer table, not from walledcap.tech, so
# that a wrong entry there fails these tests.
ACTIV, GATPOLY, PSD, NWELL, TGO = 1, 5, 14, 31, 44
MIM, VMIM, TOPMETAL1 = 36, 129, 126
NM = 0.001

MOS_SIZES = [  # kind, w, l, ng
    ("n", 0.30, 0.45, 1),    # Gat.a3 minimum l, narrowest finger
    ("n", 4.00, 0.45, 4),    # several fingers
    ("n", 20.0, 0.45, 1),    # one long (wide) finger
    ("n", 2.00, 5.00, 2),    # long channel
    ("p", 0.30, 0.40, 1),    # Gat.a4 minimum l, narrowest finger
    ("p", 6.00, 0.40, 3),
    ("p", 20.0, 0.40, 1),
    ("p", 1.20, 4.00, 2),
]
MIM_SIZES = [(1.14, 1.145), (2.5, 2.5), (1.14, 2.0), (3.005, 1.145), (10.0, 5.005),
             (1.98, 1.98), (1.975, 2.82),   # 2 Vmim just fit (0.72 + 1.26), 5 nm short of 2, 3 just fit
             (2.5, 1.985)]                  # MIM centre 2.5 nm off grid


def polys(cell, layer):
    """All drawing (datatype 0) polygons of a layer, flattened."""
    return cell.get_polygons(layer=layer, datatype=0)


def inside(outer, inner):
    """True if outer holds all of inner."""
    return not gdstk.boolean(inner, outer, "not")


def covers(outer, inner, margin):
    """True if outer holds inner grown by margin on every side (square grow)."""
    return inside(outer, gdstk.offset(inner, margin, join="miter"))


def mos_gds(to_gds, kind, w, l, ng):
    layout, mos = hvmos.standalone(kind, w, l, ng)
    _, cells = to_gds(layout)
    return cells[mos.cell.name]


def gate_regions(cell):
    """GatPoly AND Activ: one region a finger."""
    return gdstk.boolean(polys(cell, GATPOLY), polys(cell, ACTIV), "and")


# drawn w and l

@pytest.mark.parametrize("kind, w, l, ng", MOS_SIZES)
def test_mos_gates_match_request(to_gds, kind, w, l, ng):
    """ng gate regions (GatPoly AND Activ), each l along the channel (x), widths summing to w."""
    gates = gate_regions(mos_gds(to_gds, kind, w, l, ng))
    assert len(gates) == ng
    boxes = [g.bounding_box() for g in gates]
    for g, ((x0, y0), (x1, y1)) in zip(gates, boxes):
        assert g.area() == pytest.approx((x1 - x0) * (y1 - y0), abs=NM * NM)  # a rectangle
        assert x1 - x0 == pytest.approx(l, abs=NM)
    assert sum(y1 - y0 for (_, y0), (_, y1) in boxes) == pytest.approx(w, abs=NM)


@pytest.mark.parametrize("kind, w, l, ng", MOS_SIZES)
def test_mos_device_kind(to_gds, kind, w, l, ng):
    """Every gate is thick oxide; a pMOS gate lies in pSD and NWell, an nMOS gate in neither."""
    cell = mos_gds(to_gds, kind, w, l, ng)
    gates = gate_regions(cell)
    assert inside(polys(cell, TGO), gates)
    for layer in (PSD, NWELL):
        if kind == "p":
            assert inside(polys(cell, layer), gates)
        else:
            assert not gdstk.boolean(gates, polys(cell, layer), "and")


def test_inside_fails_on_a_larger_inner(to_gds):
    """The check fails when the inner shape reaches past the outer one: the TGO around a gate."""
    cell = mos_gds(to_gds, "n", 0.30, 0.45, 1)
    gates, tgo = gate_regions(cell), polys(cell, TGO)
    assert inside(tgo, gates) and not inside(gates, tgo)


@pytest.mark.parametrize("w, l", MIM_SIZES)
def test_mim_plate_matches_request(to_gds, w, l):
    """The MIM plate is w x l, with Vmim and a TopMetal1 top plate on it."""
    layout, cap = mim.standalone(w, l)
    _, cells = to_gds(layout)
    cell = cells[cap.cell.name]
    plate = gdstk.boolean(polys(cell, MIM), [], "or")
    assert len(plate) == 1
    (x0, y0), (x1, y1) = plate[0].bounding_box()
    assert (x1 - x0, y1 - y0) == pytest.approx((w, l), abs=NM)
    assert plate[0].area() == pytest.approx(w * l, abs=NM * NM)
    assert polys(cell, VMIM) and polys(cell, TOPMETAL1)


@pytest.mark.parametrize("w, l", MIM_SIZES)
def test_mim_vmim(to_gds, w, l):
    """Vmim squares of TV1.a 0.42, MIM.d 0.36 inside the MIM, TopMetal1 round them by TV1.d 0.42.
    The kit's DRC deck applies these rules to TopVia1 only, not to Vmim, so they are checked
    here. At 2.5 x 1.985 the MIM centre is 2.5 nm off grid, where a top plate centred on the
    MIM came out 5 nm short of the Vmim on one side."""
    layout, cap = mim.standalone(w, l)
    _, cells = to_gds(layout)
    cell = cells[cap.cell.name]
    vmim = polys(cell, VMIM)
    assert vmim
    for v in vmim:
        (x0, y0), (x1, y1) = v.bounding_box()
        assert (x1 - x0, y1 - y0) == pytest.approx((0.42, 0.42), abs=NM)
        assert v.area() == pytest.approx(0.42 * 0.42, abs=NM * NM)
    assert covers(polys(cell, MIM), vmim, 0.36)
    assert covers(polys(cell, TOPMETAL1), vmim, 0.42)


def test_covers_stops_at_its_margin(to_gds):
    """The enclosure check holds at the drawn TV1.d 0.42 and fails 5 nm past it."""
    layout, cap = mim.standalone(10.0, 5.005)
    _, cells = to_gds(layout)
    cell = cells[cap.cell.name]
    top, vmim = polys(cell, TOPMETAL1), polys(cell, VMIM)
    assert covers(top, vmim, 0.42) and not covers(top, vmim, 0.425)


def test_mim_capacitance_by_hand():
    """capacitance_ff(2.5, 2.5) = 1.5 fF/um2 x 6.25 um2 + 0.04 fF/um x 10 um = 9.775 fF."""
    assert mim.capacitance_ff(2.5, 2.5) == pytest.approx(1.5 * 6.25 + 0.04 * 10.0, abs=1e-9)
    assert mim.capacitance_ff(2.5, 2.5) == pytest.approx(9.775, abs=1e-9)


# kit minimums

REFUSED = [  # drawing call, rule named in the error
    (lambda lay: hvmos.draw(lay, "n", 1.0, 0.445), "Gat.a3"),
    (lambda lay: hvmos.draw(lay, "p", 1.0, 0.395), "Gat.a4"),
    (lambda lay: hvmos.draw(lay, "n", 0.295, 0.45), "Cnt.a + 2 x Cnt.c"),
    (lambda lay: hvmos.draw(lay, "p", 0.59, 0.40, 2), "Cnt.a + 2 x Cnt.c"),
    (lambda lay: mim.draw(lay, 1.135, 2.0), "MIM.a"),
    (lambda lay: mim.draw(lay, 2.0, 1.135), "MIM.a"),
    (lambda lay: mim.draw(lay, 1.14, 1.14), "MIM.f"),      # 1.2996 um2 < 1.30 um2
]


@pytest.mark.parametrize("call, rule", REFUSED)
def test_below_minimum_refused(call, rule):
    """A size 5 nm (or 0.0004 um2) under the kit minimum raises, names the rule, draws no cell."""
    layout = new_layout()
    with pytest.raises(ParameterError, match=re.escape(rule)):
        call(layout)
    assert layout.cells() == 0


@pytest.mark.parametrize("kind, w, l, ng", [
    ("n", 1.0, 0.45, 1),    # Gat.a3
    ("p", 1.0, 0.40, 1),    # Gat.a4
    ("n", 0.30, 0.45, 1),   # finger width 0.30 = Cnt.a + 2 x Cnt.c
    ("p", 0.60, 0.40, 2),
])
def test_mos_minimum_drawn(to_gds, kind, w, l, ng):
    """The minimum itself (Gat.a3 0.45, Gat.a4 0.40, finger 0.30) is drawn at that size."""
    gates = gate_regions(mos_gds(to_gds, kind, w, l, ng))
    assert len(gates) == ng
    for (x0, y0), (x1, y1) in (g.bounding_box() for g in gates):
        assert (x1 - x0, y1 - y0) == pytest.approx((l, w / ng), abs=NM)


@pytest.mark.parametrize("w, l", [(1.14, 2.0), (2.0, 1.14), (1.14, 1.145)])
def test_mim_minimum_drawn(to_gds, w, l):
    """MIM.a 1.14 is drawn where the area passes; 1.14 x 1.145 = 1.3053 um2 passes MIM.f 1.30."""
    layout, cap = mim.standalone(w, l)
    _, cells = to_gds(layout)
    plate = gdstk.boolean(polys(cells[cap.cell.name], MIM), [], "or")
    assert sum(p.area() for p in plate) == pytest.approx(w * l, abs=NM * NM)


# garbled and missing parameters

GOOD_MOS = {"kind": "n", "w": 1.0, "l": 0.45, "ng": 1}
GARBLED_MOS = [
    ("w", "abc"), ("w", float("nan")), ("w", float("inf")), ("w", -1), ("w", None),
    ("w", 0.452), ("l", 0.452), ("l", None), ("l", "0.45x"),
    ("ng", 0), ("ng", 1.5), ("ng", "two"), ("ng", None),
    ("kind", "x"), ("kind", None),
]


@pytest.mark.parametrize("name, value", GARBLED_MOS)
def test_mos_garbled_parameter(name, value):
    """A garbled, missing, negative or off-grid (5 nm, section 3.1) value raises and names it."""
    layout = new_layout()
    args = dict(GOOD_MOS, **{name: value})
    with pytest.raises(ParameterError, match=rf"^{name}\b"):
        hvmos.draw(layout, **args)
    assert layout.cells() == 0


@pytest.mark.parametrize("name, value", [
    ("w", "abc"), ("w", float("nan")), ("w", -1), ("w", None), ("w", 2.452), ("l", None),
])
def test_mim_garbled_parameter(name, value):
    """cap_cmim refuses the same garbled, missing, negative and off-grid values."""
    layout = new_layout()
    args = dict({"w": 2.0, "l": 2.0}, **{name: value})
    with pytest.raises(ParameterError, match=rf"^{name}\b"):
        mim.draw(layout, **args)
    assert layout.cells() == 0


def test_off_grid_names_the_grid():
    """0.452 um is off the 5 nm manufacturing grid (SG13G2 Layout Rules, section 3.1)."""
    with pytest.raises(ParameterError, match="5 nm grid"):
        hvmos.draw(new_layout(), "n", 1.0, 0.452)


def test_omitted_parameter():
    """Leaving out l altogether fails (no default length)."""
    with pytest.raises(TypeError):
        hvmos.draw(new_layout(), "n", 1.0)


def test_huge_length_is_a_parameter_error():
    """A length too large for a float is refused as a parameter, not an overflow."""
    layout = new_layout()
    with pytest.raises(ParameterError, match="^w "):
        hvmos.draw(layout, "n", 10**400, 0.45)
    assert layout.cells() == 0
