"""The primitive gallery: each device and primitive of the library at several sizes, signed off
by signoff/primitives.toml. `python cells/gallery.py layouts|netlists` writes build/gds/gal_*.gds
or build/netlist/gal_*.spice from the one table of sizes.
"""

import sys

import klayout.db as kdb

from _build import ROOT, write
from walledcap.devices import mim
from walledcap.draw import Rect, new_layout, pin
from walledcap.primitives import caparray, diff_pair, mirror, switch

# name: kind and size, a transistor (w total, l, fingers) and a MIM (w, l), in um
ITEMS = {
    "gal_hvn_min": ("n", (0.3, 0.45, 1)),          # Gat.a3, one contact a finger
    "gal_hvn_mid": ("n", (2.0, 0.45, 2)),
    "gal_hvn_big": ("n", (10.0, 1.0, 5)),
    "gal_hvp_min": ("p", (0.3, 0.40, 1)),          # Gat.a4
    "gal_hvp_mid": ("p", (4.0, 0.40, 4)),
    "gal_hvp_big": ("p", (12.0, 2.0, 3)),
    "gal_tg_small": ("tg", ((0.3, 0.45, 1), (0.3, 0.40, 1))),
    "gal_tg_big": ("tg", ((8.0, 0.45, 8), (16.0, 0.40, 8))),
    "gal_drv_small": ("driver", ((0.3, 0.45, 1), (0.3, 0.40, 1))),
    "gal_drv_big": ("driver", ((4.0, 0.45, 4), (12.0, 0.40, 8))),
    "gal_mim_min": ("mim", (1.14, 1.145)),         # MIM.a, MIM.f
    "gal_mim_mid": ("mim", (4.0, 4.0)),
    "gal_mim_big": ("mim", (20.0, 10.0)),
    "gal_mim_two_vias": ("mim", (1.98, 1.98)),     # 2 x 2 Vmim just fit, 2 x MIM.d + 2 x TV1.a + TV1.b
    "gal_mim_one_column": ("mim", (1.975, 2.82)),  # 5 nm short of a second Vmim column, 3 just fit along
    "gal_mim_off_grid": ("mim", (2.5, 1.985)),     # MIM centre 2.5 nm off the 5 nm grid
    # 8 units a side fill a 4 x 4 grid, and its ring holds (4 + 2)^2 - 16 = 20 dummies
    "gal_array_4x4": ("array", (2.5, 2.5, [("a_p", "p", 4), ("b_p", "p", 4), ("a_n", "n", 4), ("b_n", "n", 4)], 20)),
}

# mirrors: unit (w, l, ng) and ratio; pairs: unit (w, l, ng), units a half and placement
MIRROR_UNITS = {"small": (1.0, 1.0, 1), "large": (4.0, 2.0, 2)}
PAIR_UNITS = {
    "small": {"n": (1.0, 0.45, 1), "p": (1.0, 0.40, 1)},    # Gat.a3, Gat.a4
    "large": {"n": (4.0, 1.0, 2), "p": (4.0, 1.0, 2)},
}
for kind in ("n", "p"):
    for size, unit in MIRROR_UNITS.items():
        for ratio in (1, 4, 8):
            ITEMS[f"gal_mirror_{kind}_1to{ratio}_{size}"] = ("mirror", (kind, unit, ratio))
for kind in ("n", "p"):
    for size, units in PAIR_UNITS.items():
        for placement in ("row", "quad"):
            halves = 4 if (size, placement) == ("large", "row") else 2
            ITEMS[f"gal_pair_{kind}_{placement}_{size}"] = ("pair", (kind, units[kind], halves, placement))

MODELS = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}


def layout_of(name, kind, size):
    layout = new_layout()

    # A transistor stands in its guard ring, because alone it would fail the kit's latch-up rules.
    if kind in MODELS:
        tie = "vss" if kind == "n" else "vdd"
        top, _ = switch.single(layout, name, kind, size, pins=("a", "b", "g", tie))
    elif kind == "tg":
        top, _, _ = switch.transmission_gate(layout, name, *size)
    elif kind == "driver":
        top, _, _ = switch.driver(layout, name, *size)
    elif kind == "mirror":
        device, (w, l, ng), ratio = size
        top = mirror.draw(layout, name, device, w, l, ratio, ng=ng).cell
    elif kind == "pair":
        device, (w, l, ng), units, placement = size
        top = diff_pair.draw(layout, name, device, w, l, ng=ng, units=units, placement=placement).cell
    elif kind == "mim":
        top = layout.create_cell(name)
        cap = mim.draw(layout, *size)
        top.insert(kdb.CellInstArray(cap.cell.cell_index(), kdb.Trans()))
        pin(top, "TopMetal1", "top", cap.top)
        bottom = cap.bottom
        pin(top, "Metal5", "bot", Rect(bottom.x0, bottom.y0, bottom.x1, bottom.y0 + 0.4))
    else:
        w, l, groups, _ = size
        top = caparray.draw(layout, name, w, l, groups).cell
    return layout, top


def microns(value):
    return f"{value:g}u"


def reference_units(ratio):
    """Units of a mirror's reference: two where the ratio is odd, so that both groups have an
    even count and can share the row's centre."""
    return 1 if ratio % 2 == 0 else 2


def netlist_of(name, kind, size, lvs=False):
    """SPICE of one gallery cell from its sizes alone. The layout code is not used, so LVS
    compares the drawn devices with the sizes asked for. With lvs, devices take the kit's
    LVS prefixes (M, C) in place of the subcircuit calls of simulation."""
    def mos(tag, model, drain, gate, source, bulk, device, m=1):
        w, l, ng = device
        prefix = "M" if lvs else "X"
        return f"{prefix}{tag} {drain} {gate} {source} {bulk} {model} w={microns(w)} l={microns(l)} ng={ng} m={m}"

    def dummy(model, rail, device, m):
        w, l, ng = device
        return mos("Mdummy", model, rail, rail, rail, rail, (round(w / ng, 6), l, 1), m)

    mim_prefix = "C" if lvs else "X"
    if kind in MODELS:
        tie = "vss" if kind == "n" else "vdd"
        ports, body = f"a b g {tie}", [mos("M1", MODELS[kind], "b", "g", "a", tie, size)]
    elif kind == "tg":
        ports = "a b g gb vdd vss"
        body = [mos("M1", MODELS["n"], "b", "g", "a", "vss", size[0]), mos("M2", MODELS["p"], "b", "gb", "a", "vdd", size[1])]
    elif kind == "driver":
        ports = "ctl out vref vss"
        body = [mos("M1", MODELS["n"], "out", "ctl", "vss", "vss", size[0]),
                mos("M2", MODELS["p"], "out", "ctl", "vref", "vref", size[1])]
    elif kind == "mirror":
        device, unit, ratio = size
        rail = "vss" if device == "n" else "vdd"
        model, reference = MODELS[device], reference_units(ratio)
        ports = f"ref out {rail}"
        body = [mos("Mref", model, "ref", "ref", rail, rail, unit, reference),
                mos("Mout", model, "out", "ref", rail, rail, unit, reference * ratio),
                dummy(model, rail, unit, 2)]
    elif kind == "pair":
        device, unit, units, placement = size
        rail = "vss" if device == "n" else "vdd"
        model, rows = MODELS[device], (1 if placement == "row" else 2)
        ports = f"inp inn outp outn tail {rail}"
        body = [mos("Mp", model, "outp", "inp", "tail", rail, unit, units),
                mos("Mn", model, "outn", "inn", "tail", rail, unit, units),
                dummy(model, rail, unit, 2 * rows)]
    elif kind == "mim":
        ports, body = "top bot", [f"{mim_prefix}C1 top bot cap_cmim w={microns(size[0])} l={microns(size[1])} m=1"]
    else:
        w, l, groups, dummies = size
        tops = {"p": "top_p", "n": "top_n"}
        ports = " ".join([tops["p"], tops["n"]] + [g for g, _, _ in groups] + ["vss"])
        body = [f"{mim_prefix}C_{g} {tops[side]} {g} cap_cmim w={microns(w)} l={microns(l)} m={units}" for g, side, units in groups]
        body.append(f"{mim_prefix}C_dummy vss vss cap_cmim w={microns(w)} l={microns(l)} m={dummies}")
    return "\n".join([f"* {name}: written by cells/gallery.py from its table of sizes", f".subckt {name} {ports}"]
                     + body + [".ends", ""])


def main(what):
    if what == "layouts":
        for name, (kind, size) in ITEMS.items():
            layout, top = layout_of(name, kind, size)
            write(layout, top, name)
    elif what in ("netlists", "lvs-netlists"):
        lvs = what == "lvs-netlists"
        out = ROOT / "build" / ("klvs/netlist" if lvs else "netlist")
        out.mkdir(parents=True, exist_ok=True)
        for name, (kind, size) in ITEMS.items():
            (out / f"{name}.spice").write_text(netlist_of(name, kind, size, lvs))
    else:
        raise SystemExit("usage: gallery.py layouts|netlists|lvs-netlists")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "")
