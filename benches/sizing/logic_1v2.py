"""logic_1v2.sp at three corners of the specification with the sizing subcircuits, printing the
driver's low level, its current from vref and the switch's Ron. Run from the project root as
.venv/bin/python benches/sizing/logic_1v2.py."""

from pathlib import Path

import corners

DECK = (Path(__file__).resolve().parent / "logic_1v2.sp").read_text()

if __name__ == "__main__":
    print("| corner | out_low_v (V) | iref_ua (uA) | ron_ohm (Ohm) |")
    print("|---|---|---|---|")
    for corner in ("tt_3v3_27", "ss_2v7_125", "ff_3v6_m40"):
        figures = corners.run(DECK, corner)
        print(f"| {corner} | {figures['out_low_v']:.4f} | {figures['iref_ua']:.2f} | {figures['ron_ohm']:.3g} |")
