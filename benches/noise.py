"""Noise bench of the fine comparator: the preamplifier's output noise referred by its gain and the
latch's own noise from decisions with noise currents across its devices, described in the
Benches manual, section Noise bench."""

import math
import pathlib
import re
import statistics
import sys

import numpy as np

from walledcap import bench

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "build" / "netlist" / "comparator.spice"
NGSPICE_TIMEOUT_S = 1200
BOLTZMANN = 1.380649e-23
GAMMA = 2 / 3
IBIAS = "1.2u"
STOP_HZ = 1e9
POINTS_A_DECADE = 50

# clk rises through vdd/2 at 20.05 ns and every 100 ns after, high for 40 ns
FIRST_RISE_NS = 20.05
PERIOD_NS = 100.0
HIGH_NS = 40.0
READ_NS = 39.0
TMAX_NS = 0.5

# trip search of the whole decision about the preamp's DC trip point
SPAN_MV = 4.0
HALVINGS = 8

# Each noise current is a Gaussian sequence on a grid, linear in between, and zero outside each
# decision's window from clk's rise to WINDOW_AFTER_NS past the start of regeneration. trnoise
# does not repeat from run to run under a fixed seed, and its grid would hold the step through
# every reset too. The latch integrates for 2 to 11 ns over the corners, and over N steps the
# grid's charge has (N - 3/4) / N of white noise's variance, so the step is an eighth of the
# integration, at most 1 ns. With a 1 ns step a 2 ns integration would keep only 5/8.
STEPS_IN_INTEGRATION = 8
NOISE_STEP_NS = 1.0
WINDOW_AFTER_NS = 5.0
LATCH_TMAX_NS = 2.0
DECISIONS = 100

# The two inputs lie one estimate of the latch's sigma either side of the trip point, so that
# their fractions of ones stay near 0.16 and 0.84 when the estimate holds and well inside 0 and 1
# when it is off by a factor of 2 either way. The estimate is the input pair's noise charge
# against its signal charge until regeneration, referred through the preamp's gain.
INPUT_SIGMAS = 1.0

# signoff sets no seed at a corner without mismatch samples, and the noise draws take this one
SEED = 1

MODELS = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}

# The latch's devices each get a noise source, and the resets are off while the latch decides.
# The nMOS cross pair's gm peaks as the latch's outputs part, which marks the start of
# regeneration in a decision at half an LSB from the preamp's trip point. At the trip point
# itself that instant would wait on metastability.
LATCH = ("latch_input_a", "latch_input_b", "latch_cross_p_p", "latch_cross_p_n", "latch_cross_n_a",
         "latch_cross_n_b", "latch_tail")
MARKER = ("latch_cross_n_a", "latch_cross_n_b")
HALF_LSB_MV = 1.953

# the preamp's devices, whose gm at the trip point the hand check reads
PREAMP = ("input_p_a", "input_p_b", "load_a", "load_b", "fold_n_out", "fold_n_ref", "fold_p_out", "fold_p_ref",
          "input_n_a", "input_n_b")

VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)
# the bisection's own measures repeat a name each step
TRIP = re.compile(r"^\s*(trip_mv|high_end_s|low_end_s)\s*=\s*(\S+)\s*$", re.M)


def devices(text):
    """{name: (model, w, l, drain, gate, source, m)} of the kit's hv transistors called in a
    netlist, names in lower case."""
    found = {}
    for line in text.lower().replace("\n+", " ").splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].startswith("x") or fields[5] not in MODELS.values():
            continue
        values = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        try:
            size = [round(bench.spice_number(values[key]) / 1e-6, 4) for key in ("w", "l")]
            multiplier = int(values.get("m", "1"))
        except (KeyError, ValueError):
            raise bench.BenchError(f"unreadable size in: {line.strip()}") from None
        found[fields[0]] = (fields[5], *size, *fields[1:4], multiplier)
    return found


def base(net):
    """The net a node of magic's extraction belongs to: inp__label0xt3 is inp."""
    return net.split("__")[0]


def units(schematic, netlist, wanted):
    """{device: [(instance, drain, source, model)]} of the netlist for each schematic device in
    wanted: the devices of the same model, size, gate and pair of channel nets, whose m add up
    to the schematic device's. In the schematic netlist itself a device is its own instance."""
    drawn = devices(schematic)
    found_devices = devices(netlist)
    keys = {}
    for device in wanted:
        if f"xm{device}" not in drawn:
            raise bench.BenchError(f"xm{device} is not in the schematic netlist")
        model, width, length, drain, gate, source, _ = drawn[f"xm{device}"]
        keys[device] = (model, width, length, gate, frozenset((drain, source)))
    if len(set(keys.values())) < len(keys):
        raise bench.BenchError("two devices have the same model, size and nets")
    found = {device: [] for device in keys}
    counts = dict.fromkeys(keys, 0)
    for name, (model, width, length, drain, gate, source, multiplier) in found_devices.items():
        key = (model, width, length, base(gate), frozenset((base(drain), base(source))))
        for device, wanted_key in keys.items():
            if key == wanted_key:
                found[device].append((name, drain, source, model))
                counts[device] += multiplier
    for device, count in counts.items():
        if count != drawn[f"xm{device}"][6]:
            raise bench.BenchError(f"{count} units of {device} in the netlist, the schematic has "
                                   f"{drawn[f'xm{device}'][6]}")
    return found


def gm_probe(instance, model):
    return f"@n.xdut.{instance}.n{model}[gm]"


def circuit(head, vdd, cm, ibias=IBIAS):
    """The deck's lines up to .control: the supplies, the clock and the inputs about cm."""
    return [*head,
            f"Vdd vdd 0 {vdd:g}", f"Ven en 0 {vdd:g}", f"Ibias vdd ibias {ibias}",
            f"Vhalf half 0 {vdd / 2:g}",
            f"Vclk clk 0 pulse(0 {vdd:g} 20n 0.1n 0.1n {HIGH_NS:g}n {PERIOD_NS:g}n)",
            f"Vcm cm 0 {cm:g}", "Vid id 0 0 ac 1",
            "Einp inp cm id 0 0.5", "Einn inn cm id 0 -0.5",
            "Xdut inp inn outp outn clk en ibias vdd 0 comparator",

            # The DC sweep's first point does not converge at ff_3v6_m40 without a shunt from
            # each node to ground. 1e15 Ohm passes 1 fA a volt and adds 10 orders less noise
            # current than a latch device.
            ".options method=gear reltol=1e-4 rshunt=1e15"]


def preamp_deck(head, vdd, cm, start_hz, latch_units, preamp_units, ibias=IBIAS):
    """The preamp's trip point, the gm of its devices there, its output noise, gain and bandwidth,
    and the latch units' gm at the start of regeneration."""
    marker = " + ".join(gm_probe(name, model) for device in MARKER for name, _, _, model in latch_units[device])
    unit_list = sorted({(name, model) for entries in latch_units.values() for name, _, _, model in entries})
    saves = " ".join(gm_probe(name, model) for name, model in unit_list)
    rise = FIRST_RISE_NS + PERIOD_NS
    lines = circuit(head, vdd, cm, ibias) + [
        ".control", "set num_threads=1",
        "alter @vclk[pulse] = [ 0 0 20n 0.1n 0.1n 40n 100n ]",
        "dc Vid -150m 150m 0.1m",
        "meas dc trip_v when v(xdut.preamp_p)=v(xdut.preamp_n)",
        "let preamp_trip_mv = trip_v * 1000", "print preamp_trip_mv",
        "alter @vid[dc] = trip_v",
        f"let decision_v = trip_v + {HALF_LSB_MV:g}m", 'set decision_v = "$&decision_v"',
        "op"]
    for device in PREAMP:
        terms = " + ".join(gm_probe(name, model) for name, _, _, model in preamp_units[device])
        lines += [f"let gm_{device}_us = ({terms}) * 1e6", f"print gm_{device}_us"]
    lines += [
        f"noise v(xdut.preamp_p, xdut.preamp_n) Vid dec {POINTS_A_DECADE} {start_hz:g} {STOP_HZ:g}",
        "setplot noise1",
        "let gain = onoise_spectrum / inoise_spectrum",
        "let preamp_gain = gain[0]", "print preamp_gain",

        # first point below the low-frequency gain over root 2; past the band's end the run is void
        "let point = 0",
        "while gain[point] > preamp_gain / sqrt(2)", "  let point = point + 1", "end",
        "let preamp_bandwidth_mhz = frequency[point] / 1e6", "print preamp_bandwidth_mhz",
        "setplot noise2",
        "let preamp_output_mv = onoise_total * 1000", "print preamp_output_mv",

        # a decision half an LSB from the preamp's trip point, noise free
        "alter @vid[dc] = $decision_v",
        f"alter @vclk[pulse] = [ 0 {vdd:g} 20n 0.1n 0.1n {HIGH_NS:g}n {PERIOD_NS:g}n ]",
        f"save v(outp) v(outn) {saves}",
        f"tran 0.1n {rise + HIGH_NS:g}n 0 {TMAX_NS:g}n",
        f"let marker = {marker}",
        f"meas tran regeneration_s max_at marker from={rise:g}n to={rise + READ_NS:g}n",
        f"let regeneration_ns = (regeneration_s - {rise:g}n) * 1e9", "print regeneration_ns"]
    for number, (name, model) in enumerate(unit_list):
        lines += [f"meas tran gm_unit_{number} find {gm_probe(name, model)} at=regeneration_s"]
    return "\n".join(lines + [".endc", ".end", ""]), unit_list


def trip_deck(head, vdd, cm, centre_v, ibias=IBIAS):
    """Bisection of the whole decision's trip point, noise free, in SPAN_MV about centre_v: each
    step decides twice and reads the second decision, as the offset bench does."""
    rise = FIRST_RISE_NS + PERIOD_NS
    span = SPAN_MV * 1e-3
    lines = circuit(head, vdd, cm, ibias) + [
        ".control", "set num_threads=1",

        # span ends, each decided its way or the run is void
        f"alter @vid[dc] = {centre_v + span:.6e}",
        f"tran 0.1n {rise + HIGH_NS:g}n 0 {TMAX_NS:g}n",
        "let decision = v(outp) - v(outn)",
        f"meas tran high_end_s when decision=v(half) rise=1 from={rise:g}n to={rise + READ_NS:g}n",
        "destroy",
        f"alter @vid[dc] = {centre_v - span:.6e}",
        f"tran 0.1n {rise + HIGH_NS:g}n 0 {TMAX_NS:g}n",
        "let decision = v(outn) - v(outp)",
        f"meas tran low_end_s when decision=v(half) rise=1 from={rise:g}n to={rise + READ_NS:g}n",
        "destroy",

        # bisection
        f"set low_v = {centre_v - span:.6e}", f"set high_v = {centre_v + span:.6e}",
        f"repeat {HALVINGS}",
        "  let middle = ($low_v + $high_v) / 2", '  set middle_v = "$&middle"',
        "  alter @vid[dc] = $middle_v",
        f"  tran 0.1n {rise + HIGH_NS:g}n 0 {TMAX_NS:g}n",
        f"  meas tran outp_v find v(outp) at={rise + READ_NS:g}n",
        f"  meas tran outn_v find v(outn) at={rise + READ_NS:g}n",
        "  if outp_v > outn_v", '    set high_v = "$middle_v"', "  else", '    set low_v = "$middle_v"', "  end",
        "  destroy", "end",
        "let trip_mv = ($low_v + $high_v) / 2 * 1000", "print trip_mv"]
    return "\n".join(lines + [".endc", ".end", ""])


def estimate_mv(gm_inputs, temp_c, regeneration_ns, preamp_gain):
    """sqrt(4kT gamma / (gm T)) / A of the input pair's units, gm the mean of its halves."""
    gm = sum(gm_inputs) / 2
    return 1e3 * math.sqrt(4 * BOLTZMANN * (temp_c + 273.15) * GAMMA / (gm * regeneration_ns * 1e-9)) / preamp_gain


def noise_step_ns(regeneration_ns):
    return min(NOISE_STEP_NS, regeneration_ns / STEPS_IN_INTEGRATION)


def amplitude(gm, temp_c, step_s):
    """rms of the grid values whose linear interpolation has the one-sided density 4kT gamma gm
    at low frequency, 2 rms^2 step."""
    return math.sqrt(4 * BOLTZMANN * (temp_c + 273.15) * GAMMA * gm / (2 * step_s))


def noise_sources(latch_units, gm, temp_c, cycles, seed, window_ns, step_ns):
    """Current source lines across every latch unit, one Gaussian sequence each from seed."""
    generator = np.random.default_rng(seed)
    points = int(round(window_ns / step_ns))
    lines = []
    for device in LATCH:
        for number, (name, drain, source, model) in enumerate(latch_units[device]):
            size = amplitude(gm[(name, model)], temp_c, step_ns * 1e-9)
            values = generator.standard_normal((cycles, points - 1)) * size
            pairs = ["0 0"]
            for cycle in range(cycles):
                start = FIRST_RISE_NS + PERIOD_NS * cycle
                pairs.append(f"{start:.3f}n 0")
                pairs += [f"{start + step_ns * (k + 1):.4f}n {value:.4e}" for k, value in enumerate(values[cycle])]
                pairs.append(f"{start + step_ns * points:.4f}n 0")
            body = "\n+ ".join(" ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8))
            lines.append(f"Inoise_{device}_{number} {drain} {source} pwl(\n+ {body})")
    return lines


def with_sources(netlist_text, lines, cell="comparator"):
    """The netlist with lines added inside the cell's .subckt."""
    end = re.search(rf"^\.ends\s+{cell}\b.*$|^\.ends\s*$", netlist_text, re.M | re.I)
    start = re.search(rf"^\.subckt\s+{cell}\s", netlist_text, re.M | re.I)
    if not start or not end or end.start() < start.start():
        raise bench.BenchError(f"no .subckt {cell} ... .ends in the netlist")
    return netlist_text[:end.start()] + "\n".join(lines) + "\n" + netlist_text[end.start():]


def latch_deck(head, vdd, cm, inputs_v, step_ns, ibias=IBIAS):
    """Decisions with the latch's noise sources, DECISIONS at each of inputs_v in turn after one
    that starts from the operating point and is not counted."""
    cycles = 1 + DECISIONS * len(inputs_v)
    pwl = [f"0 {inputs_v[0]:.6e}"]
    for number, value in enumerate(inputs_v[1:], start=1):
        start = FIRST_RISE_NS + PERIOD_NS * (1 + DECISIONS * number) - PERIOD_NS / 2
        pwl += [f"{start:.3f}n {inputs_v[number - 1]:.6e}", f"{start + 0.2:.3f}n {value:.6e}"]
    lines = [f"Vid id 0 pwl({' '.join(pwl)})" if line.startswith("Vid ") else line for line in circuit(head, vdd, cm, ibias)]
    lines += [".control", "set num_threads=1", "save v(outp) v(outn)",
              f"tran {step_ns:g}n {FIRST_RISE_NS + PERIOD_NS * (cycles - 1) + HIGH_NS:g}n 0 {LATCH_TMAX_NS:g}n",
              "let decision = v(outp) - v(outn)"]
    for cycle in range(1, cycles):
        at = FIRST_RISE_NS + PERIOD_NS * cycle + READ_NS
        lines.append(f"meas tran decision_{cycle} find decision at={at:.3f}n")
    return "\n".join(lines + [".endc", ".end", ""]), cycles


def fraction(found, first, count, vdd):
    """Fraction of decisions first .. first + count - 1 that went high, and the number that had
    not reached vdd/2 either way."""
    ones = 0
    unresolved = 0
    for cycle in range(first, first + count):
        value = bench.reading(found, f"decision_{cycle}")
        ones += value > 0
        unresolved += abs(value) < vdd / 2
    return ones / count, unresolved


def latch_sigma_mv(low_mv, high_mv, low_fraction, high_fraction):
    """The input-referred sigma from the fractions of ones at two inputs, (high - low) over the
    difference of their normal quantiles; BenchError when a fraction is 0 or 1 or they don't rise."""
    for value in (low_fraction, high_fraction):
        if not 0 < value < 1:
            raise bench.BenchError(f"a fraction of ones of {value:g}: the inputs lie too far from the trip point")
    if high_fraction <= low_fraction:
        raise bench.BenchError(f"the fraction of ones falls from {low_fraction:g} to {high_fraction:g}")
    normal = statistics.NormalDist()
    return (high_mv - low_mv) / (normal.inv_cdf(high_fraction) - normal.inv_cdf(low_fraction))


def combined_mv(preamp_mv, latch_mv):
    return math.hypot(preamp_mv, latch_mv)


def measure(folder, header_lines, netlist, schematic_text, vdd, temp_c, fs, seed, cm, ibias=IBIAS):
    """Every figure of the bench at one corner as {name: value}."""
    netlist_text = pathlib.Path(netlist).read_text()
    latch_units = units(schematic_text, netlist_text, LATCH)
    preamp_units = units(schematic_text, netlist_text, PREAMP)
    head = [*header_lines, f".include {netlist}"]

    deck, unit_list = preamp_deck(head, vdd, cm, fs / 4096, latch_units, preamp_units, ibias)
    found = bench.logged_values(bench.run(folder, "noise_preamp", deck, NGSPICE_TIMEOUT_S), VALUE)
    names = ["preamp_trip_mv", *(f"gm_{device}_us" for device in PREAMP), "preamp_gain", "preamp_bandwidth_mhz",
             "preamp_output_mv", "regeneration_ns"]
    figures = {name: bench.reading(found, name) for name in names}
    gm = {unit: bench.reading(found, f"gm_unit_{number}") for number, unit in enumerate(unit_list)}
    for unit, value in gm.items():
        if not value > 0:
            raise bench.BenchError(f"gm of {unit[0]} is {value:g} at the start of regeneration")
    figures["preamp_mv"] = figures["preamp_output_mv"] / figures["preamp_gain"]

    found = bench.logged_values(bench.run(folder, "noise_trip", trip_deck(head, vdd, cm, figures["preamp_trip_mv"] * 1e-3, ibias),
                                          NGSPICE_TIMEOUT_S), TRIP)
    figures["trip_mv"] = bench.reading(found, "trip_mv")

    step_mv = INPUT_SIGMAS * estimate_mv([gm[(name, model)] for device in ("latch_input_a", "latch_input_b")
                                          for name, _, _, model in latch_units[device]],
                                         temp_c, figures["regeneration_ns"], figures["preamp_gain"])
    inputs_mv = (figures["trip_mv"] - step_mv, figures["trip_mv"] + step_mv)
    window = min(figures["regeneration_ns"] + WINDOW_AFTER_NS, READ_NS)
    step_ns = noise_step_ns(figures["regeneration_ns"])
    noisy = folder / "comparator_noisy.spice"
    noisy_head = [*header_lines, f".include {noisy}"]
    deck, cycles = latch_deck(noisy_head, vdd, cm, [v * 1e-3 for v in inputs_mv], step_ns, ibias)
    noisy.write_text(with_sources(netlist_text, noise_sources(latch_units, gm, temp_c, cycles, seed, window, step_ns)))
    found = bench.logged_values(bench.run(folder, "noise_latch", deck, NGSPICE_TIMEOUT_S), VALUE)
    low, low_unresolved = fraction(found, 1, DECISIONS, vdd)
    high, high_unresolved = fraction(found, 1 + DECISIONS, DECISIONS, vdd)
    figures.update(latch_input_mv=step_mv, noise_step_ns=step_ns, latch_low_fraction=low, latch_high_fraction=high,
                   latch_unresolved=low_unresolved + high_unresolved)
    figures["latch_mv"] = latch_sigma_mv(*inputs_mv, low, high)
    figures["vn_rms_mv"] = combined_mv(figures["preamp_mv"], figures["latch_mv"])
    for device in LATCH:
        figures[f"gm_{device}_us"] = sum(gm[(name, model)] for name, _, _, model in latch_units[device]) * 1e6
    return figures


def main():
    try:
        folder = pathlib.Path(bench.setting("SIGNOFF_DIR", str))
        header = bench.setting("SIGNOFF_HEADER", str)
        netlist = bench.setting("SIGNOFF_NETLIST", str)
        if not SCHEMATIC.is_file():
            raise bench.BenchError(f"{SCHEMATIC} is missing")
        figures = measure(folder, [f".include {header}"], netlist, SCHEMATIC.read_text(),
                          bench.setting("SIGNOFF_VDD"), bench.setting("SIGNOFF_TEMP"), bench.setting("SIGNOFF_FS"),
                          SEED, bench.setting("SIGNOFF_VREF") / 2)
    except (bench.BenchError, OSError) as error:
        print(f"noise: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
