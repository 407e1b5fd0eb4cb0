"""Cross-checks of the loop bench at one point (the typical corner, no mismatch).

1. Its weights against a second simulation.
Method 1, as the loop bench takes them (benches/loop.py): every control of the extracted `dac`
toggled in a transient, the top plates floating, w_g = dV_top / dV_bottom.
Method 2, here: an .ac run at 1 MHz on the extracted `dac_array` alone, each group's bottom pin
driven in turn by 1 V of AC (every other pin AC-grounded at its sampling level), the top plates
held at 1 V through 1 GOhm (1e3 times the plates' impedance at 1 MHz): w_g = |v(top)|.
Both at the typical corner (mos_tt, cap_typ, 27 C, vdd 3.3 V, vref 2.0 V), on the netlists that
`signoff run` extracted (build/signoff/sar_core/netlists/). The two agree to LIMIT_PCT or the
command fails; it prints each group's two weights in LSB (1/512) and their difference.

2. The loop's ENOB with these weights, the comparators ideal and the noise off, against the
quantisation-only figure of the same sine (an ideal 10-bit quantiser, and by formula 6.02 x 10
+ 1.76 dB less the 0.1 dB the sine stands below full scale): within ENOB_LIMIT_BITS, or the
command fails.

    .venv/bin/python benches/loop_crosscheck.py
"""

import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

import loop  # noqa: E402  (benches/loop.py)
from walledcap.sar import metrics, schedule  # noqa: E402

NETLISTS = ROOT / "build" / "signoff" / "sar_core" / "netlists"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
LIMIT_PCT = 0.5
ENOB_LIMIT_BITS = 0.1
VREF, VDD, TEMP = 2.0, 3.3, 27
TOTAL = sum(schedule.UNITS.values())


class CrossCheckError(RuntimeError):
    pass


def header(folder):
    """The typical corner's models, as a file; the kit's .spiceinit beside it (OSDI models)."""
    pdk = pathlib.Path(os.environ["PDK_ROOT"])
    (folder / ".spiceinit").write_text((pdk / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text())
    path = folder / "header.spice"
    path.write_text(f".lib {pdk / MODELS}/cornerMOShv.lib mos_tt\n.lib {pdk / MODELS}/cornerCAP.lib cap_typ\n"
                    f".temp {TEMP}\n")
    return path


def ngspice(folder, name, text):
    (folder / name).write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, env=env)
    log = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"^\s*error\b", log, re.I | re.M):
        raise CrossCheckError(f"ngspice failed on {name}:\n{log[-2000:]}")
    return log


def ac_weights(folder, head):
    """{(group, side): w} from .ac on the extracted dac_array."""
    netlist = NETLISTS / "dac_array.spice"
    if not netlist.is_file():
        raise CrossCheckError(f"{netlist} is missing: run `make signoff` first")
    pins = ["dacp", "dacn"] + [f"{g.lower()}_{s}" for s in schedule.SIDES for g in schedule.GROUPS] + ["vss"]
    lines = ["* ac weights of dac_array", f".include {head}", f".include {netlist}",
             "Xarr " + " ".join(pins) + " dac_array", "Vss vss 0 0", "Vcm cm 0 1.0",
             "Rtp dacp cm 1e9", "Rtn dacn cm 1e9"]
    switched = [(g, s) for s in schedule.SIDES for g in schedule.GROUPS if g != "Cd"]
    for s in schedule.SIDES:
        for g in schedule.GROUPS:
            level = VREF * schedule.SAMPLE_STATE[g]
            lines.append(f"V{g.lower()}_{s} {g.lower()}_{s} 0 dc {level} ac 0")
    lines += [".control", "set num_threads=1", "option numdgt=12"]
    for k, (g, s) in enumerate(switched):
        src = f"v{g.lower()}_{s}"
        lines += [f"alter {src} acmag=1", "ac lin 1 1e6 1e6",
                  f"let wp{k:02d} = mag(v(dacp))", f"let wn{k:02d} = mag(v(dacn))",
                  f"print wp{k:02d} wn{k:02d}", f"alter {src} acmag=0"]
    lines += [".endc", ".end"]
    log = ngspice(folder, "weights_ac.sp", "\n".join(lines) + "\n")
    out = {}
    for k, (g, s) in enumerate(switched):
        got = {}
        for side in ("p", "n"):
            m = re.search(rf"^\s*w{side}{k:02d}\s*=\s*(\S+)", log, re.M)
            if not m:
                raise CrossCheckError(f"no ac reading w{side}{k:02d} for {g} {s}")
            got[side] = float(m.group(1))
        out[(g, s)] = got[s]
    return out


def transient_weights(folder, head):
    """The loop bench's Weights, by its own deck on the extracted dac."""
    netlist = NETLISTS / "dac.spice"
    if not netlist.is_file():
        raise CrossCheckError(f"{netlist} is missing: run `make signoff` first")
    log = ngspice(folder, "loop.sp", loop.deck(str(head), str(netlist), VREF, VDD))
    return loop.weights(loop.edges(), loop.readings(log), VREF)


def enob_pair(w):
    """(ENOB of the loop with weights w, noise off and ideal comparators; ENOB of an ideal 10-bit
    quantiser on the same sine)."""
    conv = loop._converter(*loop.loop_inputs(loop.folded(w)), VREF, np.zeros(7))
    alpha = min(conv.alpha("p"), conv.alpha("n"))
    plan = metrics.coherent_input(loop.SINE_SAMPLES, schedule.N_BITS, loop.SINE_FRACTION, 1e6)
    d = alpha * VREF * 10 ** (loop.SINE_DBFS / 20) * np.sin(plan.phase_rad)
    got = metrics.sine_figures(conv.convert_d(d), plan.cycles, schedule.N_BITS).enob_bits
    lsb = alpha * VREF / 2 ** (schedule.N_BITS - 1)
    ideal = np.clip(np.ceil(d / lsb + 2 ** (schedule.N_BITS - 1)) - 1, 0, 2 ** schedule.N_BITS - 1)
    return got, metrics.sine_figures(ideal, plan.cycles, schedule.N_BITS).enob_bits


def main():
    try:
        with tempfile.TemporaryDirectory() as d:
            folder = pathlib.Path(d)
            head = header(folder)
            ac = ac_weights(folder, head)
            w = transient_weights(folder, head)
            tran = {(g, s): w.own[s][g] for s in schedule.SIDES for g in loop.SWITCHED}
    except (CrossCheckError, loop.BenchError, OSError, KeyError) as e:
        print(f"loop_crosscheck: {e}")
        return 1
    worst = 0.0
    for key in tran:
        a, t = ac[key] * TOTAL, tran[key] * TOTAL
        if not (math.isfinite(a) and math.isfinite(t) and a > 0):
            print(f"loop_crosscheck: {key} has no usable weight ({a}, {t})")
            return 1
        diff = 100 * (t - a) / a
        worst = max(worst, abs(diff))
        g, s = key
        print(f"w_{g.lower()}_{s}: ac = {a:.4f} LSB, transient = {t:.4f} LSB, difference = {diff:+.3f} %")
    print(f"largest_difference_pct = {worst:.4f}")
    enob, enob_q = enob_pair(w)
    formula = (6.02 * schedule.N_BITS + 1.76 + loop.SINE_DBFS - 1.76) / 6.02
    print(f"enob_noise_off_bits = {enob:.4f}")
    print(f"enob_quantiser_bits = {enob_q:.4f}")
    print(f"enob_formula_bits = {formula:.4f}")
    failed = 0
    if worst >= LIMIT_PCT:
        print(f"loop_crosscheck: the two methods differ by {worst:.3f} % (limit {LIMIT_PCT} %)")
        failed = 1
    if abs(enob - enob_q) >= ENOB_LIMIT_BITS:
        print(f"loop_crosscheck: ENOB {enob:.3f} bits lies {abs(enob - enob_q):.3f} bits from the quantiser's")
        failed = 1
    return failed


if __name__ == "__main__":
    sys.exit(main())
