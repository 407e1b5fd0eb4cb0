"""A grid of sample_switch sizes through the ron bench at the two ss corners (2.7 V, -40 C and
125 C), printing the worst Ron and where it falls. Run from the project root as
.venv/bin/python benches/sizing/ron_sweep.py [wn,ngn,wp,ngp[,ln,lp] ...]."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import corners

ron_deck = corners.bench("ron")
cap_deck = (Path(__file__).parent / "cap_off.sp").read_text()
# (wn, ngn, wp, ngp) in um, l from sizes.sp unless given
grid = [(wn, wn // 1, wp, wp // 2) for wn in (4, 6, 8) for wp in (12, 16, 20, 24)]
if len(sys.argv) > 1:
    grid = [tuple(float(x) for x in argument.split(",")) for argument in sys.argv[1:]]


def run_point(point):
    wn, ngn, wp, ngp = point[:4]
    sizes = dict(wn_sw=f"{wn}u", ngn_sw=int(ngn), wp_sw=f"{wp}u", ngp_sw=int(ngp))
    if len(point) > 4:
        sizes.update(ln_sw=f"{point[4]}u", lp_sw=f"{point[5]}u")
    ron = {corner: corners.run(ron_deck, corner, sizes) for corner in ("ss_2v7_125", "ss_2v7_m40")}
    cap = corners.run(cap_deck, "tt_3v3_27", sizes)["c_off_ff"]
    return point, ron, cap


with ThreadPoolExecutor(2) as pool:
    print("(wn, ngn, wp, ngp[, ln, lp])  worst Ron at ss (ohm, at vin in V; Ron at 1.0 V)  C_off at vtop, tt (fF)")
    for point, ron, cap in pool.map(run_point, grid):
        print(point, "  ".join(f"{corner}: {v['ron_max_ohm']:.0f} at {v.get('ron_max_ohm_at', float('nan')):.2f} V"
                               f" ({v['ron_at_vcm_ohm']:.0f})" for corner, v in ron.items()),
              f" C_off {cap:.1f} fF", flush=True)
