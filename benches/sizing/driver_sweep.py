"""A grid of dac_driver sizes through the driver_settle bench at every corner, printing both
settling times (ns) at each corner and the gate charge of one ctl edge at tt. Run from the
project root as .venv/bin/python benches/sizing/driver_sweep.py [wp,ngp,wn,ngn[,lp,ln] ...]."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import corners

settle_deck = corners.bench("driver_settle")
charge_deck = (Path(__file__).parent / "driver_cgate.sp").read_text()
grid = [(wp, wp / 2, wn, wn) for wp in (4, 6, 8) for wn in (1, 2, 3)]
if len(sys.argv) > 1:
    grid = [tuple(float(x) for x in argument.split(",")) for argument in sys.argv[1:]]


def run_point(point):
    wp, ngp, wn, ngn = point[:4]
    sizes = dict(wp_dr=f"{wp}u", ngp_dr=int(ngp), wn_dr=f"{wn}u", ngn_dr=int(ngn))
    if len(point) > 4:
        sizes.update(lp_dr=f"{point[4]}u", ln_dr=f"{point[5]}u")
    settle = {corner: corners.run(settle_deck, corner, sizes) for corner in corners.CORNERS}
    charge = corners.run(charge_deck, "tt_3v3_27", sizes)
    return point, settle, charge


with ThreadPoolExecutor(2) as pool:
    print("(wp, ngp, wn, ngn)  corner: rise/fall settling (ns)   gate charge a cycle at tt (fC), its current at 1 MHz (nA)")
    for point, settle, charge in pool.map(run_point, grid):
        print(point, "  ".join(f"{corner}: {v['settle_rise_ns']:.1f}/{v['settle_fall_ns']:.1f}"
                               for corner, v in settle.items()),
              f"  Qg {charge['qg_fc']:.1f} fC, {charge['ig_na']:.0f} nA", flush=True)
