"""Grid of dac_driver sizes with the driver_settle bench at every corner; prints the two
settling times (ns) at each corner and the gate capacitance that ctl drives (fF, tt).
Run from the project root:
    .venv/bin/python benches/sizing/driver_sweep.py [wp,ngp,wn,ngn ...]"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import corners

deck = corners.bench("driver_settle")
cg_deck = (Path(__file__).parent / "driver_cgate.sp").read_text()
grid = [(wp, wp / 2, wn, wn) for wp in (4, 6, 8) for wn in (1, 2, 3)]
if len(sys.argv) > 1:
    grid = [tuple(float(x) for x in a.split(",")) for a in sys.argv[1:]]


def one(g):
    wp, ngp, wn, ngn = g
    sizes = dict(wp_dr=f"{wp}u", ngp_dr=int(ngp), wn_dr=f"{wn}u", ngn_dr=int(ngn))
    r = {c: corners.run(deck, c, sizes) for c in corners.CORNERS}
    cg = corners.run(cg_deck, "tt_3v3_27", sizes)
    return g, r, cg


with ThreadPoolExecutor(2) as ex:
    print("(wp, ngp, wn, ngn)  corner: rise/fall settling (ns)   gate charge a cycle at tt (fC), its current at 1 MHz (nA)")
    for g, r, cg in ex.map(one, grid):
        print(g, "  ".join(f"{c}: {v['settle_rise_ns']:.1f}/{v['settle_fall_ns']:.1f}" for c, v in r.items()),
              f"  Qg {cg['qg_fc']:.1f} fC, {cg['ig_na']:.0f} nA", flush=True)
