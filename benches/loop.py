"""Loop bench: DNL, INL, ENOB and SFDR of the converter on the dac cell's own weights
(architecture, section 8.4; the specification's rows dnl, inl, enob and the stretch row sfdr).

signoff runs it as a command bench, once for each corner and sample (signoff help spec), from
the project's root:

    .venv/bin/python benches/loop.py

It reads SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD, SIGNOFF_VREF, SIGNOFF_FS and
SIGNOFF_SEED, prints "name = number" lines and exits 1 when the simulation fails, a reading is
missing or garbled, or a figure is not finite.

1. Weights, from one ngspice run (one process, one thread) of the dac cell's netlist at the
   corner. The deck is written to $SIGNOFF_DIR/loop.sp. vref and vss are sources; each of the
   28 controls is a source at 0 or vdd (ctl at vdd puts its group's bottom plate on vss, at 0 on
   vref). The bottom plates start in the sampling state (walledcap.sar.schedule.SAMPLE_STATE:
   the a halves and C6..C9 at vref, the b halves at vss); Cd sits on vss inside the cell. Each
   group is toggled and, one step later, toggled back, one group at a time: 56 edges, one
   every STEP_NS. Toggling back keeps every step's start at the sampling state, the state in
   which the loop's first steps are taken, and gives each weight twice (the two readings agree
   to RETURN_LIMIT_LSB or the run fails: a plate that leaks or a driver that has not settled
   shows here). Each edge starts at (k + 1) x STEP_NS and takes EDGE_NS; v(dacp) and v(dacn)
   are read READ_LEAD_NS before every edge and after the last, so every driver has 78 ns to
   settle (the 128-unit driver needs 19 ns to 1 mV at ss: driver_settle bench). The readings
   are taken with let and print on the transient linearized to a 1 ns grid (meas keeps 7
   digits only).
   The top plates float from t = 0: .ic holds them at vref/2 while ngspice solves the operating
   point, and the transient runs without uic, so every driver and bottom plate starts at its
   settled sampling level and nothing is added to the top plates (no leak resistor, so no
   time constant to compare with the run). With uic ngspice would solve no operating point: the
   sources and the drivers would rise from 0 V at t = 0 and move the floating plates before the
   first reading (1.027 V in place of 1.000 V on a stand-in of kit devices); and with "rc"
   parasitics .ic reaches a net's other pieces only without uic (signoff help spec).
   Integration is gear (.options method=gear). The trapezoidal rule leaves the stiff nodes
   (each cap_cmim's 55 mOhm series resistor against its 9.8 fF, the substrate's 1 mOhm tie)
   ringing from step to step once the step grows past their time constants. On a stand-in of
   the extracted dac_array and 28 extracted dac_drivers, trap with 10 ns steps left a plate
   100 uV (0.03 LSB on a weight) away from its start after a toggle and its return, gear 2 uV;
   gear's weights with 10 ns steps lay within 6e-5 LSB of a gear run at reltol = 1e-5 with 1 ns
   steps, and took 6 s in place of 31 s.

2. From each edge: w_g = dV_top / dV_bottom with dV_bottom = +vref (bottom plate rising to
   vref) or -vref (falling to vss), for the group's own top plate; x_g, the same for the
   other side's top plate (cross-coupling). Each is the mean of the toggle and the return.

3. The loop (walledcap.sar.loop.Converter). The loop moves a top plate by
   c_g dV / (sum of c + c_top). With units = the measured w_g of the 14 switched groups, Cd at
   its nominal share 1/512 and c_top = 1 - sum of the side's w_g - 1/512, that denominator is
   1 and every group's step in the loop equals the measured one. Cd never switches, so its
   share enters only alpha = the sum of the side's weights on d (below) + 1/512: the nominal share
   in place of the true alpha/512 moves alpha by (1 - alpha)/512 (6e-5 at alpha = 0.97) and no
   step at all.
   Cross-coupling is fed to the loop for the rows' figures: a group that moves its own plate by
   w dV and the other by x dV moves d by (w - x) dV, so the loop takes units w - x and every step
   on d is the measured one (the coarse comparisons see the common mode move by x dV / 2, far
   inside their tolerance; the loop holds no coupling between the sides' plates otherwise).
   dnl_own_lsb and inl_own_lsb give the same figures from the own weights w alone.

   Comparators: until the core's own comparators exist, the seven offsets are drawn from the
   plan's sigma of 5 mV with the sample's seed (numpy default_rng(SIGNOFF_SEED)), and the noise
   is the specification's 1 mV rms bound (architecture, section 6.3), drawn from the same
   generator. A run without a seed (signoff's plain corner runs, which draw no mismatch in the
   models either) has zero offsets and its noise from default_rng(0).

   DNL and INL: transition levels by walledcap.sar.metrics.transitions_vec, noise off (the
   offsets on), endpoint fit; the largest |DNL| and |INL| over all codes. ENOB and SFDR: a
   coherent sine (4096 samples, a prime number of cycles near fs/10, no window) on d about
   vref/2, amplitude SINE_DBFS below the converter's full scale alpha x vref (alpha of the
   smaller side), noise on.

Printed: dnl_lsb, inl_lsb (magnitudes) and the codes where they occur (dnl_code, inl_code),
dnl_own_lsb, inl_own_lsb (without the cross-coupling), enob_bits, sndr_db, sfdr_db, alpha (the smaller side),
alpha_p, alpha_n, each group's weight in LSB (w_c1a_p_lsb = w x 512), its cross-coupling
(x_c1a_p_lsb: how far the p group C1a moves dacn, in LSB of 1/512), the largest
cross-coupling (x_max_lsb) and the largest difference between a toggle's and its return's
weight (w_return_diff_lsb).
"""

import math
import os
import pathlib
import re
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from walledcap.sar import loop, metrics, schedule  # noqa: E402

TOTAL_UNITS = sum(schedule.UNITS.values())          # 512 a side
SWITCHED = tuple(g for g in schedule.GROUPS if g != "Cd")
TOPS = {"p": "dacp", "n": "dacn"}
OTHER = {"p": "n", "n": "p"}
PORTS = ("dacp", "dacn", "vref", "vss") + tuple(f"ctl_{g.lower()}_{s}" for s in schedule.SIDES for g in SWITCHED)

STEP_NS = 80.0          # one edge a step; the 128-unit driver settles to 1 mV in 19 ns at ss (driver_settle bench)
EDGE_NS = 1.0           # rise and fall time of the control sources
READ_LEAD_NS = 1.0      # each reading is taken this long before the next edge starts
TSTEP_NS = 1.0          # transient print step: the grid of the readings
TMAX_NS = 10.0          # largest internal step, taken where the plates are still
NGSPICE_TIMEOUT_S = 300
RETURN_LIMIT_LSB = 0.05  # largest toggle-to-return difference of a weight, LSB of 1/512

OFFSET_SIGMA_V = 5e-3   # the plan's comparator offset sigma
NOISE_RMS_V = 1e-3      # the specification's comparator noise bound
SINE_SAMPLES = 4096
SINE_FRACTION = 0.1     # input near fs/10; the behavioural loop holds no frequency dependence
SINE_DBFS = -0.1        # 5.9 LSB below full scale: 4.6 sigma of the fine comparator's offset on d
C_TOP_ROUNDING = 1e-6   # a c_top this far below 0 is rounding (sum of w_g + 1/512 = 1), not a fault


class BenchError(RuntimeError):
    """A failed simulation, a missing or garbled reading, or a figure that is not finite."""


@dataclass(frozen=True)
class Edge:
    """One control edge: the group and side switched, and the bottom plate's direction
    (+1: rises to vref, -1: falls to vss)."""
    group: str
    side: str
    direction: int


def edges():
    """The 56 edges in order: each group of the p side, then of the n side, toggled from its
    sampling state and toggled back at the next edge."""
    out = []
    for side in schedule.SIDES:
        for group in SWITCHED:
            away = -1 if schedule.SAMPLE_STATE[group] == 1 else 1
            out += [Edge(group, side, away), Edge(group, side, -away)]
    return out


def edge_start_ns(k):
    return (k + 1) * STEP_NS


def reading_ns(k):
    """Time of reading k (k = 0 .. 56): before edge k, the last after the last edge's step."""
    return (k + 1) * STEP_NS - READ_LEAD_NS


def grid_index(t_ns):
    """Index of time t_ns on the linearized grid (TSTEP_NS from 0)."""
    index = round(t_ns / TSTEP_NS)
    if abs(index * TSTEP_NS - t_ns) > 1e-9:
        raise ValueError(f"{t_ns} ns is not on the {TSTEP_NS} ns grid")
    return index


def ctl_level(bottom, vdd):
    """Control level (V) for a bottom-plate state (1 = vref, 0 = vss): ctl high puts vss."""
    return 0.0 if bottom == 1 else vdd


def _ns(t):
    return f"{t:g}n"


def deck(header, netlist, vref, vdd):
    """The ngspice deck of one run (text)."""
    plan = edges()
    lines = [
        "* loop bench: the dac cell's group weights, one group toggled and back at a time",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f"Vref vref 0 {vref:g}",
        "Vss vss 0 0",
    ]
    for side in schedule.SIDES:
        for group in SWITCHED:
            state = schedule.SAMPLE_STATE[group]
            points = [(0.0, ctl_level(state, vdd))]
            for k, e in enumerate(plan):
                if (e.group, e.side) == (group, side):
                    start = edge_start_ns(k)
                    state = 1 if e.direction > 0 else 0
                    points += [(start, points[-1][1]), (start + EDGE_NS, ctl_level(state, vdd))]
            pwl = " ".join(f"{_ns(t)} {v:g}" for t, v in points)
            lines.append(f"Vctl_{group.lower()}_{side} ctl_{group.lower()}_{side} 0 pwl({pwl})")
    lines.append("Xdac " + " ".join(PORTS) + " dac")
    lines.append(f".ic v(dacp)={vref / 2:g} v(dacn)={vref / 2:g}")
    lines.append(".options method=gear")
    stop = edge_start_ns(len(plan))
    lines += [".control", "set num_threads=1", "set numdgt=12",
              f"tran {_ns(TSTEP_NS)} {_ns(stop)} 0 {_ns(TMAX_NS)}",
              "linearize v(dacp) v(dacn)"]
    # linearize puts the points on a grid of TSTEP_NS from 0; each reading is one grid point
    # (meas prints and keeps 7 digits only; let and print keep numdgt's 12)
    names = []
    for k in range(len(plan) + 1):
        index = grid_index(reading_ns(k))
        for side, top in TOPS.items():
            names.append(f"v{side}_{k:02d}")
            lines.append(f"let {names[-1]} = v({top})[{index}]")
    lines.append(f"let t_last = time[{grid_index(reading_ns(len(plan)))}]")
    names.append("t_last")
    lines += [f"print {' '.join(names[i:i + 8])}" for i in range(0, len(names), 8)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                    r"no such command|unable to open|too (few|many) parameters", re.I | re.M)


def first_error(log):
    """The first line of an ngspice log that voids the run (shortened), or None."""
    line = next((line for line in log.splitlines() if _ERROR.search(line)), None)
    return None if line is None else line.strip()[:160]


_READING = re.compile(r"^\s*(v[pn]_\d\d|t_last)\s*=\s*(\S+)\s*$", re.M)


def readings(log, n_edges=56):
    """{"p": array, "n": array} of the top-plate voltages (V) read before each edge and after
    the last, from the ngspice log. BenchError on an error line or a reading that is missing,
    garbled or not finite."""
    if bad := first_error(log):
        raise BenchError(f"ngspice: {bad}")
    found = {}
    for name, text in _READING.findall(log):
        try:
            found[name] = float(text)
        except ValueError:
            found[name] = math.nan
    out = {}
    for side in TOPS:
        values = []
        for k in range(n_edges + 1):
            name = f"v{side}_{k:02d}"
            if name not in found:
                raise BenchError(f"reading {name} missing from the ngspice log")
            if not math.isfinite(found[name]):
                raise BenchError(f"reading {name} is not a finite number")
            values.append(found[name])
        out[side] = np.array(values)
    t_last = found.get("t_last", math.nan)
    if not math.isclose(t_last, reading_ns(n_edges) * 1e-9, rel_tol=1e-9):
        raise BenchError(f"the last reading sits at t = {t_last} s, not at {reading_ns(n_edges)} ns: "
                         "the linearized grid is not the one the readings assume")
    return out


@dataclass
class Weights:
    """Per side: {group: weight} on the own top plate and on the other one (fractions of the
    side's total), and the largest toggle-to-return difference of a weight."""
    own: dict
    cross: dict
    return_diff: float


def weights(plan, plates, vref):
    """Weights of every switched group from the edges (plan) and the readings (plates)."""
    if len(plates["p"]) != len(plan) + 1 or len(plates["n"]) != len(plan) + 1:
        raise BenchError("one reading before each edge and one after the last are needed")
    own = {s: {} for s in schedule.SIDES}
    cross = {s: {} for s in schedule.SIDES}
    spread = 0.0
    for side in schedule.SIDES:
        for group in SWITCHED:
            ks = [k for k, e in enumerate(plan) if (e.group, e.side) == (group, side)]
            if not ks:
                raise BenchError(f"no edge of {group} {side}")
            w = [(plates[side][k + 1] - plates[side][k]) / (plan[k].direction * vref) for k in ks]
            x = [(plates[OTHER[side]][k + 1] - plates[OTHER[side]][k]) / (plan[k].direction * vref) for k in ks]
            own[side][group] = float(np.mean(w))
            cross[side][group] = float(np.mean(x))
            spread = max(spread, float(np.ptp(w)))
    return Weights(own, cross, spread)


def loop_inputs(own):
    """(units_p, units_n, c_top_p, c_top_n) that make every step of the loop equal the measured
    one: the measured w_g, Cd at 1/512, c_top = 1 - sum of w_g - 1/512."""
    units, c_top = {}, {}
    for side in schedule.SIDES:
        # The loop steps a plate by c_g dV / (sum of c + c_top). The units are the measured
        # fractions w_g; Cd, never switched, takes its nominal 1/512; c_top takes the rest, so
        # the sum is 1 and each step is w_g dV, the measured one. Cd's true share (alpha/512)
        # would change alpha by (1 - alpha)/512 and no step.
        u = dict(own[side])
        u["Cd"] = schedule.UNITS["Cd"] / TOTAL_UNITS
        bad = [g for g in SWITCHED if not (math.isfinite(u[g]) and u[g] > 0)]
        if bad:
            raise BenchError(f"side {side}: weights not positive and finite: {bad}")
        rest = 1.0 - sum(u.values())
        if rest < -C_TOP_ROUNDING:
            raise BenchError(f"side {side}: the weights add up to {1 - rest:.6f}, more than the whole side")
        units[side], c_top[side] = u, max(rest, 0.0)
    return units["p"], units["n"], c_top["p"], c_top["n"]


def comparators(seed):
    """(offsets (V), generator): offsets from the seed's generator, zero without a seed."""
    if seed is None:
        return np.zeros(loop.N_COMPARATORS), np.random.default_rng(0)
    rng = np.random.default_rng(seed)
    return rng.normal(0.0, OFFSET_SIGMA_V, loop.N_COMPARATORS), rng


def _converter(units_p, units_n, c_top_p, c_top_n, vref, offsets, noise_rms=0.0):
    return loop.Converter(units_p=units_p, units_n=units_n, c_top_p=c_top_p, c_top_n=c_top_n, vref=vref,
                          offsets=offsets, noise_rms=noise_rms)


def static_figures(converter, vref):
    """Largest |DNL| and |INL| (LSB) and their codes: transitions with the noise off."""
    span = 1.05 * vref
    T = metrics.transitions_vec(converter.convert_d, -span, span, n_bits=schedule.N_BITS)
    dnl, inl, _ = metrics.dnl_inl(T, schedule.N_BITS)
    dnl_worst, dnl_i = metrics.worst_abs(dnl)
    inl_worst, inl_i = metrics.worst_abs(inl)
    # dnl[i] is the DNL of code i + 1; inl[i] the INL at the transition into code i + 1
    return abs(dnl_worst), dnl_i + 1, abs(inl_worst), inl_i + 1


def converter_figures(inputs, vref, fs_hz, seed):
    """{name: value} of the loop on inputs = (units_p, units_n, c_top_p, c_top_n): DNL, INL,
    ENOB, SNDR, SFDR, alpha."""
    offsets, rng = comparators(seed)
    quiet = _converter(*inputs, vref, offsets)
    alpha = min(quiet.alpha("p"), quiet.alpha("n"))
    dnl, dnl_code, inl, inl_code = static_figures(quiet, vref)
    noisy = _converter(*inputs, vref, offsets, NOISE_RMS_V)
    plan = metrics.coherent_input(SINE_SAMPLES, schedule.N_BITS, SINE_FRACTION, fs_hz)
    amplitude = alpha * vref * 10 ** (SINE_DBFS / 20)
    codes = noisy.convert_d(amplitude * np.sin(plan.phase_rad), rng=rng)
    sine = metrics.sine_figures(codes, plan.cycles, schedule.N_BITS)
    return {
        "dnl_lsb": dnl, "dnl_code": dnl_code, "inl_lsb": inl, "inl_code": inl_code,
        "enob_bits": sine.enob_bits, "sndr_db": sine.sndr_db, "sfdr_db": sine.sfdr_db,
        "alpha": alpha, "alpha_p": quiet.alpha("p"), "alpha_n": quiet.alpha("n"),
    }


def folded(w):
    """Weights on d with the cross-coupling folded in: w - x for every switched group."""
    return {s: {g: w.own[s][g] - w.cross[s][g] for g in SWITCHED} for s in schedule.SIDES}


def own_figures(w, vref, seed):
    """DNL and INL from the own weights alone, without the cross-coupling."""
    offsets, _ = comparators(seed)
    dnl, _, inl, _ = static_figures(_converter(*loop_inputs(w.own), vref, offsets), vref)
    return {"dnl_own_lsb": dnl, "inl_own_lsb": inl}


def _env(name, convert=float):
    value = os.environ.get(name)
    if value is None or value == "":
        raise BenchError(f"{name} is not set")
    try:
        return convert(value)
    except ValueError:
        raise BenchError(f"{name} = {value!r} is not a number") from None


def simulate(folder, header, netlist, vref, vdd):
    """Write the deck, run ngspice once, return the log text."""
    path = folder / "loop.sp"
    path.write_text(deck(header, netlist, vref, vdd))
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=NGSPICE_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran longer than {NGSPICE_TIMEOUT_S} s") from None
    log = done.stdout + done.stderr
    (folder / "loop.log").write_text(log)
    if done.returncode != 0:
        first = first_error(log)
        said = f": {first}" if first else ""
        raise BenchError(f"ngspice exited {done.returncode}{said}; see {folder / 'loop.log'}")
    return log


def run():
    folder = pathlib.Path(_env("SIGNOFF_DIR", str))
    vref, vdd = _env("SIGNOFF_VREF"), _env("SIGNOFF_VDD")
    fs_hz = _env("SIGNOFF_FS")
    seed = os.environ.get("SIGNOFF_SEED", "")
    seed = int(seed) if seed.strip() else None
    log = simulate(folder, _env("SIGNOFF_HEADER", str), _env("SIGNOFF_NETLIST", str), vref, vdd)
    plates = readings(log)
    for side, top in TOPS.items():
        if abs(plates[side][0] - vref / 2) > 1e-3:
            raise BenchError(f"{top} read {plates[side][0]:.6f} V before the first edge, not vref/2: "
                             "the .ic did not hold")
    w = weights(edges(), plates, vref)
    if w.return_diff * TOTAL_UNITS > RETURN_LIMIT_LSB:
        raise BenchError(f"a toggle and its return differ by {w.return_diff * TOTAL_UNITS:.4f} LSB "
                         f"(limit {RETURN_LIMIT_LSB}): the plates leak or the drivers have not settled")
    out = converter_figures(loop_inputs(folded(w)), vref, fs_hz, seed)
    out |= own_figures(w, vref, seed)
    for side in schedule.SIDES:
        for g in SWITCHED:
            out[f"w_{g.lower()}_{side}_lsb"] = w.own[side][g] * TOTAL_UNITS
    for side in schedule.SIDES:
        for g in SWITCHED:
            out[f"x_{g.lower()}_{side}_lsb"] = w.cross[side][g] * TOTAL_UNITS
    out["x_max_lsb"] = max(abs(v) for s in schedule.SIDES for v in w.cross[s].values()) * TOTAL_UNITS
    out["w_return_diff_lsb"] = w.return_diff * TOTAL_UNITS
    bad = [name for name, value in out.items() if not math.isfinite(value)]
    if bad:
        raise BenchError(f"figures not finite: {', '.join(bad)}")
    return out


def main():
    try:
        out = run()
    except (BenchError, ValueError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.7g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
