"""Pre-layout sizing runs of the comparator on the netlist that xschem writes from its schematic
(build/netlist/comparator.spice), at the corners of the core's specification.

    python benches/sizing/comparator.py [noise|range|transient|cin|offset|fault|all] [--ibias fine|coarse|AMPS]
"""

import argparse
import concurrent.futures
import os
import re
import statistics
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "cells"))

import comparator_sizes  # noqa: E402
from corners import CORNERS  # noqa: E402

NETLIST = ROOT / "build" / "netlist" / "comparator.spice"
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
TIMEOUT_S = 600
JOBS = 2

# noise band of the specification, fs/4096 to 1 GHz at fs = 1 MS/s
NOISE_START_HZ = 1e6 / 4096
NOISE_STOP_HZ = 1e9
# points of the printed density, decades above the start at 20 points a decade
DENSITY_DECADES = (4, 6)
SEARCH_V = 0.150
FINE_CM = 1.0
RANGE_CM = (0.85, 1.0, 1.5, 1.85)
THRESHOLDS = (0.875, 1.0, 1.125, 1.5, 1.75)
HALF_LSB_V = 1.953e-3
BUDGET_NS = 30.0
SAMPLES = 40
FAULT_DEVICE = "input_p_a"
DECISION_STEPS = 14

# cycle of the benches' timing: clk low while the DAC settles, then high for the decision
CYCLE_NS = 100.0
CLOCK_HIGH_NS = 40.0
EDGE_NS = 0.2

# sign and size of the input in each cycle of the transient
OVERDRIVE_V = 0.3
PATTERN = ((1, OVERDRIVE_V), (-1, HALF_LSB_V), (-1, OVERDRIVE_V), (1, HALF_LSB_V), (-1, HALF_LSB_V), (1, HALF_LSB_V))


class RunError(RuntimeError):
    """An ngspice run that failed or printed a figure it was asked for no time."""


def header(corner, ibias, mismatch=False, seed=None):
    process, vdd, temp, _ = CORNERS[corner]
    library = f"mos_{process}_mismatch" if mismatch else f"mos_{process}"
    lines = [f".lib {MODELS}/cornerMOShv.lib {library}", f".include {NETLIST}", f".temp {temp}",
             f".param vdd={vdd} ibias={ibias}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def run(title, body, corner, ibias, **options):
    """Run one deck. Returns {name: value} of its 'name = number' lines; an error line, a run
    that printed nothing or a time-out raises RunError."""
    text = f"* {title}\n" + header(corner, ibias, **options) + body
    with tempfile.TemporaryDirectory() as folder:
        init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        (Path(folder) / ".spiceinit").write_text(init.read_text())
        (Path(folder) / "deck.sp").write_text(text)
        env = dict(os.environ, PDK="ihp-sg13g2")
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                                capture_output=True, text=True, timeout=TIMEOUT_S)
    out = result.stdout + result.stderr
    failed = [line for line in out.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.I) or "failed!" in line]
    if failed:
        raise RunError(f"{title} at {corner}: {failed[0].strip()}")
    figures = {}
    for match in re.finditer(r"^\s*([\w()\[\].]+)\s*=\s*([-+0-9.eE]+)\s*$", out, re.M):
        figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise RunError(f"{title} at {corner}: no figure printed\n{out[-2000:]}")
    return figures


STATIC = """Vdd vdd 0 {vdd}
Iib vdd ibias {ibias}
Ven en 0 {vdd}
Vclk clk 0 0
Vcm cm 0 {vcm}
Vid id 0 dc 0 ac 1
Einp inp cm id 0 0.5
Einn inn cm id 0 -0.5
Xdut inp inn outp outn clk en ibias vdd 0 comparator
"""


def trip_deck(cm, noise=True):
    """Trip point by a DC search, the preamp's gain there, and the input-referred noise."""
    lines = [f".param vcm={cm}", STATIC, ".control", "set num_threads=1",
             f"dc Vid {-SEARCH_V} {SEARCH_V} 0.25m",
             "let diff = v(xdut.preamp_p) - v(xdut.preamp_n)",
             "meas dc trip_v when diff=0",
             "let slope = deriv(diff)",
             "meas dc gain find slope at=trip_v",
             "alter @Vid[dc] = trip_v",
             "op",
             "let idd_a = -i(Vdd)",
             "let preamp_v = v(xdut.preamp_p)",
             "let tail_p_v = v(xdut.tail_p)",
             "let tail_n_v = v(xdut.tail_n)",
             "print idd_a preamp_v tail_p_v tail_n_v"]
    if noise:
        lines += [f"noise v(xdut.preamp_p, xdut.preamp_n) Vid dec 20 {NOISE_START_HZ} {NOISE_STOP_HZ}",
                  "print inoise_total",
                  "setplot noise1",
                  f"let density_low = inoise_spectrum[{20 * DENSITY_DECADES[0]}]",
                  f"let density_high = inoise_spectrum[{20 * DENSITY_DECADES[1]}]",
                  "print density_low density_high"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def trip(corner, ibias, cm=FINE_CM, noise=True, **options):
    figures = run("trip", trip_deck(cm, noise), corner, ibias, **options)
    out = {"trip_mv": figures["trip_v"] * 1e3, "gain": -figures["gain"], "idd_ua": figures["idd_a"] * 1e6,
           "preamp_v": figures["preamp_v"]}
    if noise:
        out.update(vn_mv=figures["inoise_total"] * 1e3, low_nv=figures["density_low"] * 1e9,
                   high_nv=figures["density_high"] * 1e9)
    return out


def transient_deck(cm, vdd):
    """clk low for the DAC's settling, then high for the decision. The input changes while clk
    is low; each small input follows either a large one of the other sign (recovery of the
    preamp) or a small one of the other sign."""
    low = CYCLE_NS - CLOCK_HIGH_NS
    inputs = [sign * size for sign, size in PATTERN]
    points = [f"0 {inputs[0]}"]
    for k in range(1, len(inputs)):
        change = k * CYCLE_NS + 1
        points += [f"{change}n {inputs[k - 1]}", f"{change + EDGE_NS}n {inputs[k]}"]
    lines = [f".param vcm={cm}",
             "Vdd vdd 0 {vdd}", "Iib vdd ibias {ibias}", "Ven en 0 {vdd}",
             f"Vclk clk 0 pulse(0 {{vdd}} {low}n {EDGE_NS}n {EDGE_NS}n {CLOCK_HIGH_NS - EDGE_NS}n {CYCLE_NS}n)",
             "Vcm cm 0 {vcm}",
             "Vid id 0 pwl(" + " ".join(points) + ")",
             "Einp inp cm id 0 0.5", "Einn inn cm id 0 -0.5",
             "Xdut inp inn outp outn clk en ibias vdd 0 comparator",
             ".control", "set num_threads=1",
             f"tran 0.02n {len(inputs) * CYCLE_NS}n",
             "let idd_mean_a = mean(-i(Vdd))",
             "print idd_mean_a"]
    for k, value in enumerate(inputs):
        rise = k * CYCLE_NS + low + EDGE_NS / 2
        winner, loser = ("outp", "outn") if value > 0 else ("outn", "outp")
        lines += [f"meas tran decide_{k} when v({winner})={vdd / 2} rise=1 from={rise}n to={rise + CLOCK_HIGH_NS}n",
                  f"meas tran loser_{k} max v({loser}) from={rise}n to={rise + CLOCK_HIGH_NS}n",
                  f"let delay_{k}_ns = (decide_{k} - {rise}n) * 1e9",
                  f"print delay_{k}_ns loser_{k}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def transient(corner, ibias, cm):
    """Slowest decision at half an LSB, the largest level of the losing output, the mean supply
    current. A decision that is wrong or later than the high phase leaves its measure empty and
    raises RunError."""
    vdd = CORNERS[corner][1]
    figures = run("transient", transient_deck(cm, vdd), corner, ibias)
    small = [k for k, (_, size) in enumerate(PATTERN) if size == HALF_LSB_V]
    missing = [k for k in range(len(PATTERN)) if f"delay_{k}_ns" not in figures or f"loser_{k}" not in figures]
    if missing:
        raise RunError(f"transient at {corner}, {cm} V: no decision in cycle {missing[0]}")
    return {"delay_ns": max(figures[f"delay_{k}_ns"] for k in small),
            "loser_v": max(figures[f"loser_{k}"] for k in range(len(PATTERN))),
            "idd_mean_ua": figures["idd_mean_a"] * 1e6}


def decision_deck(cm, vdd, steps=DECISION_STEPS):
    """Trip point of the whole comparator, latch included, by bisection over +-SEARCH_V: each
    step is one decision from reset, read at the end of the budget after clk rises."""
    start = 5.0
    read = start + EDGE_NS / 2 + BUDGET_NS
    lines = [f".param vcm={cm}",
             "Vdd vdd 0 {vdd}", "Iib vdd ibias {ibias}", "Ven en 0 {vdd}",
             f"Vclk clk 0 pulse(0 {{vdd}} {start}n {EDGE_NS}n {EDGE_NS}n {CLOCK_HIGH_NS}n {2 * CLOCK_HIGH_NS}n)",
             "Vcm cm 0 {vcm}", "Vid id 0 0",
             "Einp inp cm id 0 0.5", "Einn inn cm id 0 -0.5",
             "Xdut inp inn outp outn clk en ibias vdd 0 comparator",
             ".control", "set num_threads=1",
             f"set low_v = {-SEARCH_V}", f"set high_v = {SEARCH_V}",
             *bisection("alter Vid dc = $middle_v", f"tran 50p {read + 1}n", read, steps),
             "let decision_trip_v = (($low_v) + ($high_v)) / 2",
             "print decision_trip_v",
             ".endc", ".end", ""]
    return "\n".join(lines)


def bisection(alter, tran, read_ns, steps):
    """Control lines that halve $low_v to $high_v steps times: each step sets the input to the
    middle with alter, runs tran and keeps the half on the side that the decision read at
    read_ns took."""
    return [f"repeat {steps}",
            "let middle = (($low_v) + ($high_v)) / 2",
            'set middle_v = "$&middle"',
            alter,
            tran,
            f"meas tran outp_v find v(outp) at={read_ns}n",
            f"meas tran outn_v find v(outn) at={read_ns}n",
            "if outp_v > outn_v",
            'set high_v = "$middle_v"',
            "else",
            'set low_v = "$middle_v"',
            "end",
            "destroy",
            "end"]


def decision_trip(corner, ibias, cm=FINE_CM, **options):
    vdd = CORNERS[corner][1]
    figures = run("decision", decision_deck(cm, vdd), corner, ibias, **options)
    value = figures["decision_trip_v"]
    if abs(value) > SEARCH_V * 0.999:
        raise RunError(f"decision at {corner}: the trip point lies outside +-{SEARCH_V * 1e3:g} mV")
    return value * 1e3


def cin_deck(level, sweep):
    """Capacitance into inp at 1 MHz with inn at a threshold level, at each v(inp) of sweep."""
    lines = ["Vdd vdd 0 {vdd}", "Iib vdd ibias {ibias}", "Ven en 0 {vdd}", "Vclk clk 0 0",
             f"Vinp inp 0 dc {level} ac 1", f"Vinn inn 0 dc {level}",
             "Xdut inp inn outp outn clk en ibias vdd 0 comparator",
             ".control", "set num_threads=1"]
    for k, value in enumerate(sweep):
        lines += [f"alter Vinp dc = {value}", "ac lin 1 1meg 1meg",
                  f"let cin_{k}_ff = -imag(i(Vinp)) / (2 * pi * 1e6) * 1e15", f"print cin_{k}_ff"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def cin(corner, ibias, level, sweep):
    figures = run("cin", cin_deck(level, sweep), corner, ibias)
    return [figures[f"cin_{k}_ff"] for k in range(len(sweep))]


def parallel(jobs):
    """Results of the jobs (callables) in their order, at most JOBS at a time."""
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        return list(pool.map(lambda job: job(), jobs))


def current_ibias(text):
    if text in comparator_sizes.IBIAS:
        return comparator_sizes.IBIAS[text]
    return float(text)


def table_noise(ibias):
    print(f"noise at the trip point, v(inp) + v(inn) = 2 x {FINE_CM} V, ibias = {ibias * 1e6:g} uA")
    low, high = (f"{NOISE_START_HZ * 10 ** decades / 1e6:.3g} MHz" for decades in DENSITY_DECADES)
    print(f"| corner | trip (mV) | gain | vn_rms_mv | density at {low} (nV/rtHz) | at {high} (nV/rtHz) | idd (uA) |")
    print("|---|---|---|---|---|---|---|")
    results = parallel([lambda c=c: trip(c, ibias) for c in CORNERS])
    for corner, r in zip(CORNERS, results):
        print(f"| {corner} | {r['trip_mv']:.3f} | {r['gain']:.2f} | {r['vn_mv']:.3f} | {r['low_nv']:.1f} | "
              f"{r['high_nv']:.1f} | {r['idd_ua']:.2f} |")
    worst = max(range(len(results)), key=lambda k: results[k]["vn_mv"])
    print(f"worst vn_rms_mv = {results[worst]['vn_mv']:.3f} at {list(CORNERS)[worst]}")
    return results


def table_range(ibias):
    print(f"preamp gain and input-referred noise (mV rms) over the common mode, ibias = {ibias * 1e6:g} uA")
    print("| corner | " + " | ".join(f"gain, noise at {cm} V" for cm in RANGE_CM) + " |")
    print("|---|" + "---|" * len(RANGE_CM))
    jobs = [lambda c=c, cm=cm: trip(c, ibias, cm) for c in CORNERS for cm in RANGE_CM]
    results = iter(parallel(jobs))
    for corner in CORNERS:
        rows = [next(results) for _ in RANGE_CM]
        print(f"| {corner} | " + " | ".join(f"{r['gain']:.2f}, {r['vn_mv']:.3f}" for r in rows) + " |")


def table_transient(ibias):
    print(f"decision at +-{HALF_LSB_V * 1e3:.3f} mV, delay from clk's rise to the output at vdd/2, ibias = {ibias * 1e6:g} uA")
    print("| corner | " + " | ".join(f"delay at {cm} V (ns)" for cm in RANGE_CM)
          + " | wrong output max (V) | supply at 1 MS/s (uA) |")
    print("|---|" + "---|" * (len(RANGE_CM) + 2))
    jobs = [lambda c=c, cm=cm: transient(c, ibias, cm) for c in CORNERS for cm in RANGE_CM]
    results = iter(parallel(jobs))
    worst = 0.0
    for corner in CORNERS:
        rows = [next(results) for _ in RANGE_CM]
        worst = max(worst, *(r["delay_ns"] for r in rows))
        print(f"| {corner} | " + " | ".join(f"{r['delay_ns']:.2f}" for r in rows)
              + f" | {max(r['loser_v'] for r in rows):.3f} | {rows[RANGE_CM.index(FINE_CM)]['idd_mean_ua']:.2f} |")
    print(f"slowest decision {worst:.2f} ns against a budget of {BUDGET_NS:g} ns")
    if worst > BUDGET_NS:
        raise RunError(f"a decision took {worst:.2f} ns, past the budget of {BUDGET_NS:g} ns")


def table_cin(ibias):
    sweep = [round(0.85 + 0.05 * k, 3) for k in range(21)]
    print(f"capacitance into inp at 1 MHz (fF), inn at each threshold level, v(inp) from {sweep[0]} to {sweep[-1]} V, "
          f"ibias = {ibias * 1e6:g} uA")
    print("| corner | inn (V) | at v(inp) = v(inn) | least | greatest |")
    print("|---|---|---|---|---|")
    jobs = [lambda c=c, t=t: cin(c, ibias, t, [t] + sweep) for c in CORNERS for t in THRESHOLDS]
    results = iter(parallel(jobs))
    greatest = 0.0
    for corner in CORNERS:
        for level in THRESHOLDS:
            values = next(results)
            greatest = max(greatest, *values)
            print(f"| {corner} | {level} | {values[0]:.2f} | {min(values[1:]):.2f} | {max(values[1:]):.2f} |")
    print(f"greatest input capacitance {greatest:.2f} fF")


def table_offset(ibias, samples=SAMPLES, corner="tt_3v3_27"):
    print(f"trip point over {samples} mismatch samples (seeds 1 to {samples}) at {corner}, ibias = {ibias * 1e6:g} uA, "
          "of the preamp (DC search) and of the decision (latch included)")
    print("| common mode (V) | preamp mean (mV) | preamp sigma (mV) | decision mean (mV) | decision sigma (mV) | largest decision (mV) |")
    print("|---|---|---|---|---|---|")
    for cm in RANGE_CM:
        seeds = range(1, samples + 1)
        preamp = [r["trip_mv"] for r in parallel([lambda s=s: trip(corner, ibias, cm, noise=False, mismatch=True, seed=s)
                                                  for s in seeds])]
        decision = parallel([lambda s=s: decision_trip(corner, ibias, cm, mismatch=True, seed=s) for s in seeds])
        print(f"| {cm} | {statistics.mean(preamp):.2f} | {statistics.stdev(preamp):.2f} | {statistics.mean(decision):.2f} | "
              f"{statistics.stdev(decision):.2f} | {max(map(abs, decision)):.2f} |")


def half_width(text, device=FAULT_DEVICE):
    """The netlist with one device at half its width, as the fault half_width_input draws it."""
    lines = text.splitlines()
    found = [k for k, line in enumerate(lines) if line.split()[:1] == [f"XM{device}"]]
    if len(found) != 1:
        raise RunError(f"the netlist has {len(found)} lines of XM{device}")
    line = lines[found[0]]
    match = re.search(r"\bw=([0-9.]+)u\b", line)
    if not match:
        raise RunError(f"no width on {line!r}")
    lines[found[0]] = line.replace(match.group(0), f"w={float(match.group(1)) / 2:g}u")
    return "\n".join(lines) + "\n"


def table_fault(ibias):
    global NETLIST
    intact = NETLIST
    print(f"fault half_width_input: XM{FAULT_DEVICE} at half width, noise at the trip point, ibias = {ibias * 1e6:g} uA")
    print("| corner | intact vn_rms_mv | faulted vn_rms_mv | ratio | faulted trip (mV) |")
    print("|---|---|---|---|---|")
    with tempfile.TemporaryDirectory() as folder:
        faulted = Path(folder) / "comparator.spice"
        faulted.write_text(half_width(intact.read_text()))
        good = parallel([lambda c=c: trip(c, ibias) for c in CORNERS])
        NETLIST = faulted
        try:
            bad = parallel([lambda c=c: trip(c, ibias) for c in CORNERS])
        finally:
            NETLIST = intact
    for corner, g, b in zip(CORNERS, good, bad):
        print(f"| {corner} | {g['vn_mv']:.3f} | {b['vn_mv']:.3f} | {b['vn_mv'] / g['vn_mv']:.3f} | {b['trip_mv']:.1f} |")


def main(argv=None):
    global NETLIST
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("what", nargs="?", default="all",
                        choices=["noise", "range", "transient", "cin", "offset", "fault", "all"])
    parser.add_argument("--ibias", default="fine", help="fine, coarse or a current in A")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="a netlist of .subckt comparator")
    args = parser.parse_args(argv)
    NETLIST = args.netlist.resolve()
    if not NETLIST.exists():
        sys.exit(f"{NETLIST} is missing: make build/netlist/comparator.spice")
    ibias = current_ibias(args.ibias)
    if args.what in ("noise", "all"):
        table_noise(ibias)
    if args.what in ("range", "all"):
        table_range(ibias)
    if args.what in ("transient", "all"):
        table_transient(ibias)
    if args.what in ("cin", "all"):
        table_cin(ibias)
    if args.what in ("offset", "all"):
        table_offset(ibias, args.samples)
    if args.what in ("fault", "all"):
        table_fault(ibias)


if __name__ == "__main__":
    main()
