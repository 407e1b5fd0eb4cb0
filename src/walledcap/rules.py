"""The library's own layout rules: what the kit's DRC deck does not check (architecture, section 9).

Rule ring.dummy: every cap_array (a cell that places one MIM unit cell on a grid) has a
complete ring of dummy units around its active units, on all four sides. A dummy unit is one
whose top plate carries no TopVia2 (the active units' top plates rise through TopVia2 to their
side's TopMetal2); every grid position of the outermost ring must hold a dummy, every dummy's
Metal5 plate must lie in one Metal5 polygon and its TopMetal1 plate in one TopMetal1 polygon
(the ring), the two joined by a TopVia1, and the Metal5 ring must carry a pin label: tied,
not floating.

Rule ring.guard: every transistor group that the library marks (a cell named NAME__ring_p or
NAME__ring_n by walledcap.primitives.switch) has a closed guard ring of the right tie type: its
tie Activ and its Metal1 each merge into a shape with a hole that holds every gate of the group
(GatPoly over Activ); a p ring lies wholly under pSD and outside NWell, an n ring wholly in
NWell and outside pSD.

    python -m walledcap.rules GDS [GDS ...]     prints each finding; exits 1 on any finding,
                                                 on a file it cannot read, or when the files
                                                 hold nothing the rules apply to.
"""

import re
import sys
from collections import Counter
from pathlib import Path

import klayout.db as kdb

from . import tech

GROUP_MARK = re.compile(r"__ring_([pn])$")
MIN_GRID = 3          # an array has at least 3 x 3 positions


class RuleError(Exception):
    """A GDS the rules cannot read or judge."""


def _layer(layout, name):
    number, datatype = tech.LAYERS[name]
    return layout.find_layer(number, datatype)


def region(cell, name):
    """All shapes of a layer in cell and below, flattened, merged (empty if the layer is absent)."""
    index = _layer(cell.layout(), name)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


# ---- ring.guard -----------------------------------------------------------------------------

def _closes_around(ring, inside):
    """True if some polygon of ring has a hole that holds all of inside."""
    for poly in ring.each():
        for h in range(poly.holes()):
            hole = kdb.Region(kdb.Polygon(list(poly.each_point_hole(h))))
            if (inside - hole).is_empty():
                return True
    return False


def check_group(cell):
    """Findings (list of str) of rule ring.guard for one marked group cell."""
    kind = GROUP_MARK.search(cell.name).group(1)
    activ, poly = region(cell, "Activ"), region(cell, "GatPoly")
    gates = activ & poly
    if gates.is_empty():
        return [f"ring.guard: group {cell.name} holds no gate"]
    tie = activ - activ.interacting(gates)
    found = []
    if tie.is_empty() or not _closes_around(tie, gates):
        found.append(f"ring.guard: group {cell.name} has no closed ring of tie Activ around its gates")
    if not _closes_around(region(cell, "Metal1"), gates):
        found.append(f"ring.guard: group {cell.name} has no closed Metal1 ring around its gates")
    psd, nwell = region(cell, "pSD"), region(cell, "NWell")
    if kind == "p":
        if not (tie - psd).is_empty() or not (tie & nwell).is_empty():
            found.append(f"ring.guard: group {cell.name} marked p: its ring is not a p+ substrate tie "
                         "(tie Activ outside pSD or inside NWell)")
    else:
        if not (tie - nwell).is_empty() or not (tie & psd).is_empty():
            found.append(f"ring.guard: group {cell.name} marked n: its ring is not an n+ NWell tie "
                         "(tie Activ outside NWell or under pSD)")
    return found


# ---- ring.dummy -----------------------------------------------------------------------------

def _unit_cells(cell):
    """Child cells of cell that hold MIM and are placed at least MIN_GRID^2 times, with their
    placements (x, y) in dbu."""
    layout = cell.layout()
    mim = _layer(layout, "MIM")
    if mim is None:
        return {}
    places = {}
    for inst in cell.each_inst():
        child = inst.cell
        if child.bbox_per_layer(mim).empty():
            continue
        if inst.trans.rot != 0 or inst.trans.is_mirror():
            continue
        if inst.is_regular_array():
            for ia in range(inst.na):
                for ib in range(inst.nb):
                    disp = inst.trans.disp + inst.a * ia + inst.b * ib
                    places.setdefault(child.cell_index(), []).append((disp.x, disp.y))
        else:
            places.setdefault(child.cell_index(), []).append((inst.trans.disp.x, inst.trans.disp.y))
    return {k: v for k, v in places.items() if len(v) >= MIN_GRID * MIN_GRID}


def check_array(cell, unit_index, places):
    """Findings of rule ring.dummy for one array cell."""
    layout = cell.layout()
    unit = layout.cell(unit_index)
    xs = sorted(set(x for x, _ in places))
    ys = sorted(set(y for _, y in places))
    steps = Counter(b - a for a, b in zip(xs, xs[1:])) + Counter(b - a for a, b in zip(ys, ys[1:]))
    pitch = steps.most_common(1)[0][0]
    x0, y0 = xs[0], ys[0]
    cols = (xs[-1] - x0) // pitch + 1
    rows = (ys[-1] - y0) // pitch + 1
    name = cell.name
    if cols < MIN_GRID or rows < MIN_GRID:
        return [f"ring.dummy: array {name} is {cols} x {rows}: too small to hold a ring"]
    at = {((x - x0) // pitch, (y - y0) // pitch) for x, y in places if (x - x0) % pitch == 0 and (y - y0) % pitch == 0}
    ubox = unit.bbox_per_layer(_layer(layout, "MIM"))
    m5_box = unit.bbox_per_layer(_layer(layout, "Metal5"))
    tm1_box = unit.bbox_per_layer(_layer(layout, "TopMetal1"))
    tv2 = region(cell, "TopVia2")
    m5, tm1, tv1 = region(cell, "Metal5"), region(cell, "TopMetal1"), region(cell, "TopVia1")

    def box_at(b, i, j):
        return kdb.Region(b.moved(x0 + i * pitch, y0 + j * pitch))

    def is_dummy(i, j):
        return (box_at(ubox, i, j) & tv2).is_empty()

    ring = [(i, j) for i in range(cols) for j in range(rows) if i in (0, cols - 1) or j in (0, rows - 1)]
    sides = {"bottom": lambda i, j: j == 0, "top": lambda i, j: j == rows - 1,
             "left": lambda i, j: i == 0, "right": lambda i, j: i == cols - 1}
    found = []
    for side, on in sides.items():
        missing = [(i, j) for i, j in ring if on(i, j) and (i, j) not in at]
        active = [(i, j) for i, j in ring if on(i, j) and (i, j) in at and not is_dummy(i, j)]
        if missing:
            found.append(f"ring.dummy: array {name}, {side} side: no dummy unit at {missing[:4]}"
                         + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
        if active:
            found.append(f"ring.dummy: array {name}, {side} side: {len(active)} of the ring's positions hold "
                         f"active units (TopVia2 on the top plate), e.g. {active[:3]}")
    dummies = [(i, j) for i, j in ring if (i, j) in at and is_dummy(i, j)]
    if dummies:
        for layer_name, plates, box in (("Metal5", m5, m5_box), ("TopMetal1", tm1, tm1_box)):
            holders = plates.interacting(box_at(box, *dummies[0]))
            loose = [d for d in dummies if not (box_at(box, *d) - holders).is_empty()]
            if loose:
                found.append(f"ring.dummy: array {name}: {len(loose)} dummies' {layer_name} plates are not joined "
                             f"to the ring, e.g. {loose[:3]}")
        m5_ring = m5.interacting(box_at(m5_box, *dummies[0]))
        tm1_ring = tm1.interacting(box_at(tm1_box, *dummies[0]))
        if (tv1 & m5_ring & tm1_ring).is_empty():
            found.append(f"ring.dummy: array {name}: no TopVia1 joins the dummies' Metal5 and TopMetal1 rings")
        if not _has_label(cell, "Metal5", m5_ring) and not _has_label(cell, "TopMetal1", tm1_ring):
            found.append(f"ring.dummy: array {name}: the dummy ring carries no pin label: it floats")
    return found


def _has_label(cell, name, on):
    layout = cell.layout()
    number, _ = tech.LAYERS[name]
    for datatype in (tech.PIN_DATATYPE, tech.TEXT_DATATYPE):
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text() and not (kdb.Region(kdb.Box(shape.text.trans.disp.x - 1, shape.text.trans.disp.y - 1,
                                                              shape.text.trans.disp.x + 1, shape.text.trans.disp.y + 1)) & on).is_empty():
                return True
    return False


# ---- driver ---------------------------------------------------------------------------------

def check_gds(path):
    """(findings, arrays checked, groups checked) of one GDS file."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as e:
        raise RuleError(f"{path}: cannot be read as GDS ({e})") from None
    if layout.cells() == 0:
        raise RuleError(f"{path}: holds no cell")
    found, arrays, groups = [], 0, 0
    for cell in layout.each_cell():
        if GROUP_MARK.search(cell.name):
            groups += 1
            found += check_group(cell)
        for unit_index, places in _unit_cells(cell).items():
            arrays += 1
            found += check_array(cell, unit_index, places)
    return found, arrays, groups


def main(argv=None):
    paths = sys.argv[1:] if argv is None else argv
    if not paths:
        print("rules: no GDS given")
        return 1
    total, arrays, groups = [], 0, 0
    for p in paths:
        try:
            f, a, g = check_gds(p)
        except RuleError as e:
            print(f"rules: {e}")
            return 1
        for line in f:
            print(f"{p}: {line}")
        total += f
        arrays += a
        groups += g
    if arrays + groups == 0:
        print(f"rules: the {len(paths)} files hold no cap_array and no marked transistor group")
        return 1
    print(f"rules: {arrays} cap_array and {groups} transistor groups checked in {len(paths)} files, "
          f"{len(total)} findings")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
