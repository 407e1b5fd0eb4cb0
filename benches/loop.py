"""Loop bench: the converter's DNL, INL, ENOB and SFDR on the dac cell's extracted group weights,
described in the Benches manual, section Loop bench."""

import math
import os
import pathlib
import re
import sys
from dataclasses import dataclass

import numpy as np

from walledcap.bench import DAC_PORTS as PORTS
from walledcap.bench import SWITCHED, BenchError, dac_deck_head, logged_values, ns, reading, setting
from walledcap.bench import run as run_ngspice
from walledcap.sar import loop, metrics, schedule

TOTAL_UNITS = sum(schedule.UNITS.values())          # 512 a side
TOPS = {"p": "dacp", "n": "dacn"}
OTHER = {"p": "n", "n": "p"}

# the slowest bottom plate, C5b_p rising, settles to 1 mV in 54.8 ns at ss_2v7_125 (dac_settle
# bench), inside the 78 ns from the end of its edge to the next reading
STEP_NS = 80.0
EDGE_NS = 1.0           # control rise and fall
READ_LEAD_NS = 1.0      # reading before each edge
TSTEP_NS = 1.0          # grid of the readings
TMAX_NS = 10.0          # largest internal step
NGSPICE_TIMEOUT_S = 300
START_LIMIT_V = 1e-3    # first reading against vref/2
RETURN_LIMIT_LSB = 0.05  # toggle against return

OFFSET_SIGMA_V = 5e-3   # budgeted comparator offset sigma
NOISE_RMS_V = 1e-3      # bound of the noise row
SINE_SAMPLES = 4096
SINE_FRACTION = 0.1     # the loop has no frequency dependence
SINE_DBFS = -0.1        # peaks 5.9 LSB inside full scale
C_TOP_ROUNDING = 1e-6   # negative c_top still taken as rounding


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


def deck(header, netlist, vref, vdd):
    """The ngspice deck of one run (text)."""
    plan = edges()
    toggles = [(f"{edge.group.lower()}_{edge.side}", edge.direction > 0) for edge in plan]
    lines = dac_deck_head("loop bench: the dac cell's group weights, one group toggled and back at a time",
                          header, netlist, vref, vdd, toggles, STEP_NS, EDGE_NS)
    stop = edge_start_ns(len(plan))
    lines += [".control", "set num_threads=1", "set numdgt=12",
              f"tran {ns(TSTEP_NS)} {ns(stop)} 0 {ns(TMAX_NS)}",
              "linearize v(dacp) v(dacn)"]
    # read each plate at one point of the linearized grid with let and print, which keep 12
    # digits. meas keeps only 7.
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


_READING = re.compile(r"^\s*(v[pn]_\d\d|t_last)\s*=\s*(\S+)\s*$", re.M)


def readings(log, n_edges=56):
    """{"p": array, "n": array} of the top-plate voltages (V) read before each edge and after
    the last, from the ngspice log. BenchError on an error line or a reading that is missing,
    garbled or not finite."""
    found = logged_values(log, _READING)
    out = {side: np.array([reading(found, f"v{side}_{k:02d}") for k in range(n_edges + 1)]) for side in TOPS}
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
            steps = [k for k, edge in enumerate(plan) if (edge.group, edge.side) == (group, side)]
            if not steps:
                raise BenchError(f"no edge of {group} {side}")
            w = [(plates[side][k + 1] - plates[side][k]) / (plan[k].direction * vref) for k in steps]
            x = [(plates[OTHER[side]][k + 1] - plates[OTHER[side]][k]) / (plan[k].direction * vref) for k in steps]
            own[side][group] = float(np.mean(w))
            cross[side][group] = float(np.mean(x))
            spread = max(spread, float(np.ptp(w)))
    return Weights(own, cross, spread)


def check_start(plates, vref):
    """BenchError unless both top plates read vref/2 within START_LIMIT_V before the first edge."""
    for side, top in TOPS.items():
        start = plates[side][0]
        if abs(start - vref / 2) > START_LIMIT_V:
            raise BenchError(f"{top} read {start:.6f} V before the first edge, not vref/2 within "
                             f"{START_LIMIT_V * 1e3:g} mV: the .ic did not hold")


def check_return(w):
    """BenchError when a toggle's and its return's weight differ by more than RETURN_LIMIT_LSB."""
    diff = w.return_diff * TOTAL_UNITS
    if diff > RETURN_LIMIT_LSB:
        raise BenchError(f"a toggle and its return differ by {diff:.4f} LSB (limit {RETURN_LIMIT_LSB}): "
                         "the plates leak or the drivers have not settled")


def loop_inputs(own):
    """(units_p, units_n, c_top_p, c_top_n) that make every step of the loop equal the measured
    one: the measured w_g, Cd at 1/512, c_top = 1 - sum of w_g - 1/512."""
    units, c_top = {}, {}
    for side in schedule.SIDES:
        # Cd never switches, so its nominal share in place of alpha/512 moves alpha by
        # (1 - alpha)/512 and no step.
        shares = dict(own[side])
        shares["Cd"] = schedule.UNITS["Cd"] / TOTAL_UNITS
        bad = [g for g in SWITCHED if not (math.isfinite(shares[g]) and shares[g] > 0)]
        if bad:
            raise BenchError(f"side {side}: weights not positive and finite: {bad}")
        rest = 1.0 - sum(shares.values())
        if rest < -C_TOP_ROUNDING:
            raise BenchError(f"side {side}: the weights add up to {1 - rest:.6f}, more than the whole side")
        units[side], c_top[side] = shares, max(rest, 0.0)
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
    levels = metrics.transitions_vec(converter.convert_d, -span, span, n_bits=schedule.N_BITS)
    dnl, inl, _ = metrics.dnl_inl(levels, schedule.N_BITS)
    dnl_worst, dnl_index = metrics.worst_abs(dnl)
    inl_worst, inl_index = metrics.worst_abs(inl)
    # dnl[i] and inl[i] belong to code i + 1
    return abs(dnl_worst), dnl_index + 1, abs(inl_worst), inl_index + 1


def full_scale_alpha(converter):
    """Alpha of the smaller side, which sets the converter's full scale alpha x vref."""
    return min(converter.alpha("p"), converter.alpha("n"))


def converter_figures(inputs, vref, fs_hz, seed):
    """{name: value} of the loop on inputs = (units_p, units_n, c_top_p, c_top_n): DNL, INL,
    ENOB, SNDR, SFDR, alpha."""
    offsets, rng = comparators(seed)
    quiet = _converter(*inputs, vref, offsets)
    alpha = full_scale_alpha(quiet)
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


def simulate(folder, header, netlist, vref, vdd):
    """Write the deck, run ngspice once, return the log text."""
    return run_ngspice(folder, "loop", deck(header, netlist, vref, vdd), NGSPICE_TIMEOUT_S)


def run():
    folder = pathlib.Path(setting("SIGNOFF_DIR", str))
    vref, vdd = setting("SIGNOFF_VREF"), setting("SIGNOFF_VDD")
    fs_hz = setting("SIGNOFF_FS")
    seed = os.environ.get("SIGNOFF_SEED", "")
    seed = int(seed) if seed.strip() else None
    log = simulate(folder, setting("SIGNOFF_HEADER", str), setting("SIGNOFF_NETLIST", str), vref, vdd)
    plates = readings(log)
    check_start(plates, vref)
    w = weights(edges(), plates, vref)
    check_return(w)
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
