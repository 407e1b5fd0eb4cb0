"""The two benches and the off-capacitance deck at every corner with the sizes of sizes.sp. Run
from the project root as .venv/bin/python benches/sizing/corner_table.py."""

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import corners

cap_off = (Path(__file__).parent / "cap_off.sp").read_text()
print("| corner | ron_max_ohm | ron_at_vcm_ohm | C_off at vtop (fF) | settle rise / fall (ns) | settle_ns | out_swing_v |")
print("|---|---|---|---|---|---|---|")
for corner in corners.CORNERS:
    start = time.time()
    ron = corners.run(corners.bench("ron"), corner)
    ron_done = time.time()
    settle = corners.run(corners.bench("driver_settle"), corner)
    settle_done = time.time()
    off = corners.run(cap_off, corner)
    print(f"| {corner} | {ron['ron_max_ohm']:.0f} (at {ron['ron_max_ohm_at']:.2f} V) | {ron['ron_at_vcm_ohm']:.0f} "
          f"| {off['c_off_ff']:.2f} | {settle['settle_rise_ns']:.1f} / {settle['settle_fall_ns']:.1f} "
          f"| {settle['settle_ns']:.1f} | {settle['out_swing_v']:.4f} |",
          f" <!-- run time ron {ron_done - start:.1f} s, driver_settle {settle_done - ron_done:.1f} s -->", flush=True)
