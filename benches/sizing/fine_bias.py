"""The fine comparator's noise and recovery against its bias current, on the extracted cell."""

import argparse
import os
import pathlib
import re
import sys
from concurrent.futures import ProcessPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import noise  # noqa: E402
from walledcap import bench  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "sar_core" / "spec" / "noise"
CURRENTS_UA = (0.4, 0.8, 1.0, 1.2, 1.6)
FOLDER = ROOT / "build" / "sizing" / "fine_bias"
TIMEOUT_S = 1200

# the step of cycle 3, C3 and C4 together, at the common mode it leaves, then half an LSB the
# other way about the trip point at vref/2, 59 ns before clk rises
STEP_V = 0.375
STEP_CM_V = 1.03125
HALF_LSB_V = 1.953e-3
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)


def recovery_deck(head, vdd, current_ua, trip_v, sign):
    before = -sign * STEP_V
    after = trip_v + sign * HALF_LSB_V
    return "\n".join([
        "* recovery of the fine comparator", *head,
        f"Vdd vdd 0 {vdd:g}", f"Ven en 0 {vdd:g}", f"Ibias vdd ibias {current_ua:g}u",
        f"Vclk clk 0 pulse(0 {vdd:g} 20n 0.1n 0.1n 40n 100n)",
        f"Vcm cm 0 pwl(0 {STEP_CM_V:g} 61n {STEP_CM_V:g} 61.2n 1.0)",
        f"Vid id 0 pwl(0 {before:.6e} 61n {before:.6e} 61.2n {after:.6e})",
        "Einp inp cm id 0 0.5", "Einn inn cm id 0 -0.5",
        "Xdut inp inn outp outn clk en ibias vdd 0 comparator",
        ".options method=gear reltol=1e-4 rshunt=1e15",
        ".control", "set num_threads=1",
        "tran 0.1n 260n 0 0.5n",
        "let parting = v(xdut.preamp_p) - v(xdut.preamp_n)",
        "meas tran parting_at_rise find parting at=120n",
        "meas tran parting_settled find parting at=219n",
        "let difference = v(outp) - v(outn)",
        "meas tran decision find difference at=150.05n",
        ".endc", ".end", ""])


def run_current(current_ua, corner):
    folder = FOLDER / f"{corner}_{current_ua:g}u"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" /
                                        "ngspice" / ".spiceinit").read_text())
    source = RUNS / corner
    header, netlist = source / "header.spice", source / "cells.spice"
    text = header.read_text()
    vdd = float(re.search(r"(?m)^\.param vdd=(\S+)", text).group(1))
    temp = float(re.search(r"(?m)^\.temp (\S+)", text).group(1))
    figures = noise.measure(folder, [f".include {header}"], netlist, noise.SCHEMATIC.read_text(), vdd, temp, 1e6,
                            noise.SEED, 1.0, f"{current_ua:g}u")
    head = [f".include {header}", f".include {netlist}"]
    for sign, name in ((1, "above"), (-1, "below")):
        deck = recovery_deck(head, vdd, current_ua, figures["trip_mv"] * 1e-3, sign)
        found = bench.logged_values(bench.run(folder, f"recovery_{name}", deck, TIMEOUT_S), VALUE)
        settled = bench.reading(found, "parting_settled")
        figures[f"residual_{name}_mv"] = (bench.reading(found, "parting_at_rise") - settled) * 1e3
        figures[f"right_{name}"] = int(bench.reading(found, "decision") * sign > 0)
    return current_ua, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss_2v7_125")
    parser.add_argument("--jobs", type=int, default=len(CURRENTS_UA))
    args = parser.parse_args(argv)
    if not (RUNS / args.corner / "cells.spice").is_file():
        print(f"fine_bias: no extracted comparator in {RUNS / args.corner}, run signoff first")
        return 1
    os.environ["PDK"] = "ihp-sg13g2"
    with ProcessPoolExecutor(args.jobs) as pool:
        results = dict(pool.map(run_current, CURRENTS_UA, [args.corner] * len(CURRENTS_UA)))

    print(f"fine comparator at {args.corner}, extracted, the noise bench and a recovery from {STEP_V:g} V\n")
    print("| ibias (uA) | preamp_mv | latch_mv | vn_rms_mv | regeneration_ns | residual at clk, above / below (mV at the preamp's output) | decisions right |")
    print("|---|---|---|---|---|---|---|")
    for current, figures in results.items():
        print(f"| {current:g} | {figures['preamp_mv']:.3f} | {figures['latch_mv']:.3f} | {figures['vn_rms_mv']:.3f} "
              f"| {figures['regeneration_ns']:.1f} | {figures['residual_above_mv']:+.2f} / {figures['residual_below_mv']:+.2f} "
              f"| {figures['right_above'] + figures['right_below']} of 2 |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
