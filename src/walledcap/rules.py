"""The library's own layout rules, ring.dummy on cap arrays and ring.guard on marked transistor
groups, read from built GDS files. Run as `python -m walledcap.rules GDS [GDS ...]`."""

import sys
from collections import Counter
from pathlib import Path

import klayout.db as kdb

from . import tech
from .primitives.caparray import UNIT_MARK
from .primitives.guardring import GROUP_MARK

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


def _closes_around(ring, inside):
    """True if some polygon of ring has a hole that holds all of inside."""
    for polygon in ring.each():
        for hole_index in range(polygon.holes()):
            hole = kdb.Region(kdb.Polygon(list(polygon.each_point_hole(hole_index))))
            if (inside - hole).is_empty():
                return True
    return False


def check_group(cell):
    """Rule ring.guard on one marked group cell; returns its findings."""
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

    # tie type of the mark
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


def unit_placements(cell):
    """The units that cell places as an array, {unit cell index: [transformation, ...]}. A unit
    is a child marked by its name, or a child holding MIM placed at least MIN_GRID^2 times. A
    placement with a magnification or an angle off the right angles is None."""
    layout = cell.layout()
    mim = _layer(layout, "MIM")
    placements = {}
    for inst in cell.each_inst():
        child = inst.cell
        marked = child.name.endswith(UNIT_MARK)
        if not marked and (mim is None or child.bbox_per_layer(mim).empty()):
            continue
        array = inst.cell_inst
        transforms = [None] * array.size() if array.is_complex() else list(array.each_trans())
        placements.setdefault(child.cell_index(), []).extend(transforms)
    return {index: transforms for index, transforms in placements.items()
            if layout.cell(index).name.endswith(UNIT_MARK) or len(transforms) >= MIN_GRID * MIN_GRID}


def check_array(cell, unit_index, transforms):
    """Rule ring.dummy on one array cell and its unit; returns its findings."""
    layout = cell.layout()
    unit = layout.cell(unit_index)
    name = cell.name
    unreadable = sum(1 for trans in transforms if trans is None)
    if unreadable:
        return [f"ring.dummy: array {name}: {unreadable} units of {unit.name} are placed with a magnification "
                "or an angle off the right angles, which the rule does not read"]
    mim_index = _layer(layout, "MIM")
    mim_box = unit.bbox_per_layer(mim_index) if mim_index is not None else kdb.Box()
    if mim_box.empty():
        return [f"ring.dummy: array {name}: its unit {unit.name} holds no MIM"]

    # grid positions by the MIM's centre, so that any rotation or mirror reads alike
    centres = {}
    for trans in transforms:
        centre = mim_box.transformed(trans).center()
        centres.setdefault((centre.x, centre.y), trans)
    xs = sorted({x for x, _ in centres})
    ys = sorted({y for _, y in centres})
    steps = Counter(b - a for a, b in zip(xs, xs[1:])) + Counter(b - a for a, b in zip(ys, ys[1:]))
    if not steps:
        return [f"ring.dummy: array {name} is 1 x 1: too small to hold a ring"]
    pitch = steps.most_common(1)[0][0]
    x0, y0 = xs[0], ys[0]
    cols = (xs[-1] - x0) // pitch + 1
    rows = (ys[-1] - y0) // pitch + 1
    if cols < MIN_GRID or rows < MIN_GRID:
        return [f"ring.dummy: array {name} is {cols} x {rows}: too small to hold a ring"]
    at = {((x - x0) // pitch, (y - y0) // pitch): trans for (x, y), trans in centres.items()
          if (x - x0) % pitch == 0 and (y - y0) % pitch == 0}
    found = []
    if len(at) < len(centres):
        found.append(f"ring.dummy: array {name}: {len(centres) - len(at)} units lie off its grid of pitch "
                     f"{pitch * layout.dbu:g} um")

    metal5_box = unit.bbox_per_layer(_layer(layout, "Metal5"))
    topmetal1_box = unit.bbox_per_layer(_layer(layout, "TopMetal1"))
    topvia2 = region(cell, "TopVia2")
    metal5, topmetal1, topvia1 = region(cell, "Metal5"), region(cell, "TopMetal1"), region(cell, "TopVia1")

    def box_at(box, position):
        return kdb.Region(box.transformed(at[position]))

    def is_dummy(position):
        return (box_at(mim_box, position) & topvia2).is_empty()

    # every ring position holds a dummy
    ring = [(i, j) for i in range(cols) for j in range(rows) if i in (0, cols - 1) or j in (0, rows - 1)]
    sides = {"bottom": lambda i, j: j == 0, "top": lambda i, j: j == rows - 1,
             "left": lambda i, j: i == 0, "right": lambda i, j: i == cols - 1}
    for side, on in sides.items():
        missing = [(i, j) for i, j in ring if on(i, j) and (i, j) not in at]
        active = [(i, j) for i, j in ring if on(i, j) and (i, j) in at and not is_dummy((i, j))]
        if missing:
            found.append(f"ring.dummy: array {name}, {side} side: no dummy unit at {missing[:4]}"
                         + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
        if active:
            found.append(f"ring.dummy: array {name}, {side} side: {len(active)} of the ring's positions hold "
                         f"active units (TopVia2 on the top plate), e.g. {active[:3]}")

    # the dummies joined and tied
    dummies = [position for position in ring if position in at and is_dummy(position)]
    if dummies:
        for layer_name, plates, box in (("Metal5", metal5, metal5_box), ("TopMetal1", topmetal1, topmetal1_box)):
            holders = plates.interacting(box_at(box, dummies[0]))
            loose = [d for d in dummies if not (box_at(box, d) - holders).is_empty()]
            if loose:
                found.append(f"ring.dummy: array {name}: {len(loose)} dummies' {layer_name} plates are not joined "
                             f"to the ring, e.g. {loose[:3]}")
        metal5_ring = metal5.interacting(box_at(metal5_box, dummies[0]))
        topmetal1_ring = topmetal1.interacting(box_at(topmetal1_box, dummies[0]))
        if (topvia1 & metal5_ring & topmetal1_ring).is_empty():
            found.append(f"ring.dummy: array {name}: no TopVia1 joins the dummies' Metal5 and TopMetal1 rings")
        if not _has_label(cell, "Metal5", metal5_ring) and not _has_label(cell, "TopMetal1", topmetal1_ring):
            found.append(f"ring.dummy: array {name}: the dummy ring carries no pin label: it floats")
    return found


def _has_label(cell, name, on):
    """True if a text of the layer's pin or text datatype in cell stands on the region on."""
    layout = cell.layout()
    number, _ = tech.LAYERS[name]
    for datatype in (tech.PIN_DATATYPE, tech.TEXT_DATATYPE):
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            point = shape.text.trans.disp
            spot = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            if not (spot & on).is_empty():
                return True
    return False


def check_gds(path):
    """(findings, arrays checked, groups checked) of one GDS file."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot be read as GDS ({error})") from None
    if layout.cells() == 0:
        raise RuleError(f"{path}: holds no cell")
    found, arrays, groups = [], 0, 0
    placed = set()
    for cell in layout.each_cell():
        if GROUP_MARK.search(cell.name):
            groups += 1
            found += check_group(cell)
        for unit_index, transforms in unit_placements(cell).items():
            arrays += 1
            placed.add(unit_index)
            found += check_array(cell, unit_index, transforms)

    # a marked unit that no cell places names an array the rule cannot find
    for cell in layout.each_cell():
        if cell.name.endswith(UNIT_MARK) and cell.cell_index() not in placed:
            found.append(f"ring.dummy: unit {cell.name} is placed by no cell: no array of it to check")
    return found, arrays, groups


def main(argv=None):
    paths = sys.argv[1:] if argv is None else argv
    if not paths:
        print("rules: no GDS given")
        return 1
    total, arrays, groups = [], 0, 0
    for path in paths:
        try:
            found, file_arrays, file_groups = check_gds(path)
        except RuleError as error:
            print(f"rules: {error}")
            return 1
        for line in found:
            print(f"{path}: {line}")
        total += found
        arrays += file_arrays
        groups += file_groups
    if arrays + groups == 0:
        print(f"rules: the {len(paths)} files hold no cap_array and no marked transistor group")
        return 1
    print(f"rules: {arrays} cap_array and {groups} transistor groups checked in {len(paths)} files, "
          f"{len(total)} findings")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
