"""The two benches and the off-capacitance deck at every corner with the sizes of sizes.sp.
Run from the project root: .venv/bin/python benches/sizing/corner_table.py"""

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import corners

cap = (Path(__file__).parent / "cap_off.sp").read_text()
print("| corner | ron_max_ohm | ron_at_vcm_ohm | C_off at vtop (fF) | settle rise / fall (ns) | settle_ns | out_swing_v |")
print("|---|---|---|---|---|---|---|")
for c in corners.CORNERS:
    t0 = time.time()
    r = corners.run(corners.bench("ron"), c)
    t1 = time.time()
    d = corners.run(corners.bench("driver_settle"), c)
    t2 = time.time()
    k = corners.run(cap, c)
    print(f"| {c} | {r['ron_max_ohm']:.0f} (at {r['ron_max_ohm_at']:.2f} V) | {r['ron_at_vcm_ohm']:.0f} | {k['c_off_ff']:.2f} "
          f"| {d['settle_rise_ns']:.1f} / {d['settle_fall_ns']:.1f} | {d['settle_ns']:.1f} | {d['out_swing_v']:.4f} |",
          f" <!-- run time ron {t1 - t0:.1f} s, driver_settle {t2 - t1:.1f} s -->", flush=True)
