"""Grid of sample_switch sizes at the two ss corners (2.7 V, -40 C and 125 C) with the
ron bench; prints the worst Ron and where it falls. Run from the project root:
    .venv/bin/python benches/sizing/ron_sweep.py"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import corners

deck = corners.bench("ron")
cap_deck = (Path(__file__).parent / "cap_off.sp").read_text()
# (wn, ngn, wp, ngp) in um; L from sizes.sp unless given
grid = [(wn, wn // 1, wp, wp // 2) for wn in (4, 6, 8) for wp in (12, 16, 20, 24)]
if len(sys.argv) > 1:
    grid = [tuple(float(x) for x in a.split(",")) for a in sys.argv[1:]]


def one(g):
    wn, ngn, wp, ngp = g[:4]
    sizes = dict(wn_sw=f"{wn}u", ngn_sw=int(ngn), wp_sw=f"{wp}u", ngp_sw=int(ngp))
    if len(g) > 4:
        sizes.update(ln_sw=f"{g[4]}u", lp_sw=f"{g[5]}u")
    r = {c: corners.run(deck, c, sizes) for c in ("ss_2v7_125", "ss_2v7_m40")}
    cap = corners.run(cap_deck, "tt_3v3_27", sizes)["c_off_ff"]
    return g, r, cap


with ThreadPoolExecutor(2) as ex:
    print("(wn, ngn, wp, ngp[, ln, lp])  worst Ron at ss (ohm, at vin in V; Ron at 1.0 V)  C_off at vtop, tt (fF)")
    for g, r, cap in ex.map(one, grid):
        print(g, "  ".join(f"{c}: {v['ron_max_ohm']:.0f} at {v.get('ron_max_ohm_at', float('nan')):.2f} V"
                           f" ({v['ron_at_vcm_ohm']:.0f})" for c, v in r.items()), f" C_off {cap:.1f} fF", flush=True)
