"""The loop bench's weights against an .ac run on the extracted dac_array, and its ENOB with the
noise off against an ideal quantiser's, at the typical corner without mismatch."""

import math
import os
import pathlib
import re
import sys
import tempfile

import numpy as np

import loop
from walledcap import bench
from walledcap.sar import metrics, schedule

ROOT = pathlib.Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "build" / "signoff" / "sar_core" / "netlists"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
NGSPICE = "ngspice"
NGSPICE_TIMEOUT_S = 300
LIMIT_PCT = 0.5
ENOB_LIMIT_BITS = 0.1
VREF, VDD, TEMP = 2.0, 3.3, 27
TOTAL = sum(schedule.UNITS.values())


class CrossCheckError(RuntimeError):
    pass


def netlist(folder, cell):
    path = pathlib.Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise CrossCheckError(f"{path} is missing: run `make signoff` first")
    return path


def header(folder):
    """The typical corner's models, as a file; the kit's .spiceinit beside it (OSDI models)."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CrossCheckError("PDK_ROOT is not set")
    pdk = pathlib.Path(pdk_root)
    (folder / ".spiceinit").write_text((pdk / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text())
    path = folder / "header.spice"
    path.write_text(f".lib {pdk / MODELS}/cornerMOShv.lib mos_tt\n.lib {pdk / MODELS}/cornerCAP.lib cap_typ\n"
                    f".temp {TEMP}\n")
    return path


def ngspice(folder, name, text):
    """The log of one ngspice run of the deck text, written to folder/name."""
    try:
        return bench.run(folder, name.removesuffix(".sp"), text, NGSPICE_TIMEOUT_S, program=NGSPICE,
                         env=dict(os.environ, PDK="ihp-sg13g2"))
    except bench.BenchError as error:
        raise CrossCheckError(str(error)) from None


def switched():
    """The (group, side) pairs in the order of the .ac runs."""
    return [(g, s) for s in schedule.SIDES for g in schedule.GROUPS if g != "Cd"]


def ac_deck(head, array):
    """The .ac deck: each switched group's bottom pin driven by 1 V in turn, the top plates held
    at 1 V through 1 GOhm."""
    pins = ["dacp", "dacn"] + [f"{g.lower()}_{s}" for s in schedule.SIDES for g in schedule.GROUPS] + ["vss"]
    lines = ["* ac weights of dac_array", f".include {head}", f".include {array}",
             "Xarr " + " ".join(pins) + " dac_array", "Vss vss 0 0", "Vcm cm 0 1.0",
             "Rtp dacp cm 1e9", "Rtn dacn cm 1e9"]
    for s in schedule.SIDES:
        for g in schedule.GROUPS:
            level = VREF * schedule.SAMPLE_STATE[g]
            lines.append(f"V{g.lower()}_{s} {g.lower()}_{s} 0 dc {level} ac 0")
    lines += [".control", "set num_threads=1", "option numdgt=12"]
    for k, (g, s) in enumerate(switched()):
        source = f"v{g.lower()}_{s}"
        lines += [f"alter {source} acmag=1", "ac lin 1 1e6 1e6",
                  f"let wp{k:02d} = mag(v(dacp))", f"let wn{k:02d} = mag(v(dacn))",
                  f"print wp{k:02d} wn{k:02d}", f"alter {source} acmag=0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ac_readings(log):
    """{(group, side): w} on the group's own top plate, from the log of the .ac deck."""
    out = {}
    for k, (g, s) in enumerate(switched()):
        for side in schedule.SIDES:
            name = f"w{side}{k:02d}"
            match = re.search(rf"^\s*{name}\s*=\s*(\S+)\s*$", log, re.M)
            if not match:
                raise CrossCheckError(f"no ac reading {name} for {g} {s}")
            try:
                value = float(match.group(1))
            except ValueError:
                raise CrossCheckError(f"ac reading {name} is not a number: {match.group(1)!r}") from None
            if side == s:
                out[(g, s)] = value
    return out


def ac_weights(folder, head, array):
    return ac_readings(ngspice(folder, "weights_ac.sp", ac_deck(head, array)))


def transient_weights(folder, head, dac):
    """The loop bench's weights, by its own deck on the extracted dac."""
    log = ngspice(folder, "loop.sp", loop.deck(str(head), str(dac), VREF, VDD))
    return loop.weights(loop.edges(), loop.readings(log), VREF)


def enob_pair(w):
    """(ENOB of the loop with weights w, noise off and ideal comparators; ENOB of an ideal 10-bit
    quantiser on the same sine)."""
    converter = loop._converter(*loop.loop_inputs(loop.folded(w)), VREF, np.zeros(7))
    alpha = min(converter.alpha("p"), converter.alpha("n"))
    plan = metrics.coherent_input(loop.SINE_SAMPLES, schedule.N_BITS, loop.SINE_FRACTION, 1e6)
    d = alpha * VREF * 10 ** (loop.SINE_DBFS / 20) * np.sin(plan.phase_rad)
    got = metrics.sine_figures(converter.convert_d(d), plan.cycles, schedule.N_BITS).enob_bits
    lsb = alpha * VREF / 2 ** (schedule.N_BITS - 1)
    ideal = np.clip(np.ceil(d / lsb + 2 ** (schedule.N_BITS - 1)) - 1, 0, 2 ** schedule.N_BITS - 1)
    return got, metrics.sine_figures(ideal, plan.cycles, schedule.N_BITS).enob_bits


def differences(ac, transient):
    """{(group, side): (ac LSB, transient LSB, difference %)} of every transient weight."""
    if not transient:
        raise CrossCheckError("no transient weights to compare")
    rows = {}
    for key, weight in transient.items():
        if key not in ac:
            raise CrossCheckError(f"no ac weight for {key}")
        a, t = ac[key] * TOTAL, weight * TOTAL
        if not (math.isfinite(a) and math.isfinite(t) and a > 0):
            raise CrossCheckError(f"{key} has no usable weight ({a}, {t})")
        rows[key] = (a, t, 100 * (t - a) / a)
    return rows


def largest_difference(rows):
    return max(abs(difference) for _, _, difference in rows.values())


def judge(rows, enob, enob_quantiser):
    """The messages of every limit the figures miss (none when the check passes)."""
    failures = []
    worst = largest_difference(rows)
    if not worst < LIMIT_PCT:
        failures.append(f"the two methods differ by {worst:.3f} % (limit {LIMIT_PCT} %)")
    gap = abs(enob - enob_quantiser)
    if not gap < ENOB_LIMIT_BITS:
        failures.append(f"ENOB {enob:.3f} bits lies {gap:.3f} bits from the quantiser's "
                        f"(limit {ENOB_LIMIT_BITS} bits)")
    return failures


def main(netlists=NETLISTS):
    try:
        array, dac = netlist(netlists, "dac_array"), netlist(netlists, "dac")
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            head = header(folder)
            ac = ac_weights(folder, head, array)
            w = transient_weights(folder, head, dac)
        transient = {(g, s): w.own[s][g] for s in schedule.SIDES for g in loop.SWITCHED}
        rows = differences(ac, transient)
        enob, enob_quantiser = enob_pair(w)
    except (CrossCheckError, loop.BenchError, OSError) as error:
        print(f"loop_crosscheck: {error}")
        return 1

    for (g, s), (a, t, difference) in rows.items():
        print(f"w_{g.lower()}_{s}: ac = {a:.4f} LSB, transient = {t:.4f} LSB, difference = {difference:+.3f} %")
    print(f"largest_difference_pct = {largest_difference(rows):.4f}")
    formula = (6.02 * schedule.N_BITS + 1.76 + loop.SINE_DBFS - 1.76) / 6.02
    print(f"enob_noise_off_bits = {enob:.4f}")
    print(f"enob_quantiser_bits = {enob_quantiser:.4f}")
    print(f"enob_formula_bits = {formula:.4f}")

    failures = judge(rows, enob, enob_quantiser)
    for message in failures:
        print(f"loop_crosscheck: {message}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
