"""The primitive gallery (architecture, section 10): each device and primitive of the library at
several sizes, the smallest the kit allows among them, each as a cell that signoff holds to the
kit's DRC, to LVS and to extraction (signoff/primitives.toml).

    python cells/gallery.py layouts    builds build/gds/gal_*.gds
    python cells/gallery.py netlists   writes build/netlist/gal_*.spice from the same table of
                                       sizes, as device lines of the kit's models: the layout
                                       code is not used, so LVS compares the drawn devices
                                       with the sizes asked for

A transistor stands in its guard ring (switch.single): alone it would fail the kit's latch-up
rules. Ports: a (source) b (drain) g (gate) and the ring's tie.
"""

import sys

import klayout.db as kdb

from _build import ROOT, write
from walledcap.devices import mim
from walledcap.draw import Rect, new_layout, pin
from walledcap.primitives import caparray, switch

# name: (kind, size); sizes in um: (w total, l, fingers); MIM: (w, l).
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
    # 8 units a side fill a 4 x 4 grid; its ring holds (4 + 2)^2 - 16 = 20 dummies.
    "gal_array_4x4": ("array", (2.5, 2.5, [("a_p", "p", 4), ("b_p", "p", 4), ("a_n", "n", 4), ("b_n", "n", 4)], 20)),
}
MODELS = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}


def layout_of(name, kind, size):
    layout = new_layout()
    if kind in MODELS:
        tie = "vss" if kind == "n" else "vdd"
        top, _ = switch.single(layout, name, kind, size, pins=("a", "b", "g", tie))
    elif kind == "tg":
        top, _, _ = switch.transmission_gate(layout, name, *size)
    elif kind == "driver":
        top, _, _ = switch.driver(layout, name, *size)
    elif kind == "mim":
        top = layout.create_cell(name)
        cap = mim.draw(layout, *size)
        top.insert(kdb.CellInstArray(cap.cell.cell_index(), kdb.Trans()))
        pin(top, "TopMetal1", "top", cap.top)
        b = cap.bottom
        pin(top, "Metal5", "bot", Rect(b.x0, b.y0, b.x1, b.y0 + 0.4))
    else:
        w, l, groups, _ = size
        top = caparray.draw(layout, name, w, l, groups).cell
    return layout, top


def u(value):
    return f"{value:g}u"


def netlist_of(name, kind, size):
    """SPICE of one gallery cell from its sizes alone."""
    def mos(tag, model, d, g, s, b, dev):
        w, l, ng = dev
        return f"X{tag} {d} {g} {s} {b} {model} w={u(w)} l={u(l)} ng={ng} m=1"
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
    elif kind == "mim":
        ports, body = "top bot", [f"XC1 top bot cap_cmim w={u(size[0])} l={u(size[1])} m=1"]
    else:
        w, l, groups, dummies = size
        tops = {"p": "top_p", "n": "top_n"}
        ports = " ".join([tops["p"], tops["n"]] + [g for g, _, _ in groups] + ["vss"])
        body = [f"XC_{g} {tops[side]} {g} cap_cmim w={u(w)} l={u(l)} m={units}" for g, side, units in groups]
        body.append(f"XC_dummy vss vss cap_cmim w={u(w)} l={u(l)} m={dummies}")
    return "\n".join([f"* {name}: written by cells/gallery.py from its table of sizes", f".subckt {name} {ports}"]
                     + body + [".ends", ""])


def main(what):
    if what == "layouts":
        for name, (kind, size) in ITEMS.items():
            layout, top = layout_of(name, kind, size)
            write(layout, top, name)
    elif what == "netlists":
        out = ROOT / "build" / "netlist"
        out.mkdir(parents=True, exist_ok=True)
        for name, (kind, size) in ITEMS.items():
            (out / f"{name}.spice").write_text(netlist_of(name, kind, size))
    else:
        raise SystemExit("usage: gallery.py layouts|netlists")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "")
