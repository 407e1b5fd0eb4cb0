"""The tables of docs/study.md: `python -m walledcap.sar.study` prints every one of them."""

from fractions import Fraction

import numpy as np

from . import correction, loop, metrics, schedule, thresholds, tolerance

VREF = 2.0
SPAN_IDEAL = 0.875      # |d| <= 7/8 vref puts every cycle-1 residue inside +-vref/8
ALPHAS = (1.0, 0.97)


def fraction_text(value):
    return str(Fraction(value))


def joined(values):
    return ", ".join(map(fraction_text, values))


def plain_table():
    """The decoder without correction: the seven cells of the truth table, no step elsewhere."""
    return {number: tuple(tuple(correction.truth_table(number).get((p, n), 0) for n in range(4)) for p in range(4))
            for number in (1, 2)}


def dnl_inl(converter):
    """DNL and INL (LSB, endpoint fit) of a noiseless converter; dnl[i] is the DNL of code i + 1."""
    levels = metrics.transitions_vec(lambda x: converter.convert_d(x), -1.02 * VREF, 1.02 * VREF)
    dnl, inl, _ = metrics.dnl_inl(levels)
    return dnl, inl


def worst_dnl_inl(converter):
    """Largest DNL and largest INL in LSB, signed, of a noiseless converter."""
    dnl, inl = dnl_inl(converter)
    return metrics.worst_abs(dnl)[0], metrics.worst_abs(inl)[0]


def switching(group):
    capacitor = group[:-1] if group[-1] in "ab" else group
    if capacitor in schedule.SPLIT:
        return "split-monotonic"
    if capacitor in schedule.MONOTONIC:
        return "monotonic"
    return "none"


def print_groups():
    lifts = {group: cycle.number for cycle in schedule.CYCLES for group in cycle.lift_up}
    print("| group | units a side | bottom plate at sampling | switching | lift |")
    print("|---|---|---|---|---|")
    for group in schedule.GROUPS:
        level = "vref" if schedule.SAMPLE_STATE[group] else "ground"
        lift = f"cycle {lifts[group]}" if group in lifts else "-"
        print(f"| {group} | {schedule.UNITS[group]} | {level} | {switching(group)} | {lift} |")


def print_schedule():
    print("| cycle | comparator | at the start | set after the decision |")
    print("|---|---|---|---|")
    for cycle in schedule.CYCLES:
        comparator = "six coarse (three a side)" if cycle.comparator == "coarse" else "fine"
        start = [f"{group} up on both sides (lift)" for group in cycle.lift_up]
        start += [f"{group} down (recovered)" for group in cycle.lift_down]
        if cycle.sets:
            kind = "split-monotonic" if cycle.sets[0] in schedule.SPLIT else "monotonic"
            sets = f"{', '.join(cycle.sets)} {kind}"
        else:
            sets = "the last bit"
        print(f"| {cycle.number} | {comparator} | {', '.join(start) or '-'} | {sets} |")


def print_thresholds():
    print("| cycle | thresholds on d (vref) | lift (vref) | p side tests d > | n side tests d < | levels, unlifted | levels, lifted |")
    print("|---|---|---|---|---|---|---|")
    for cycle in schedule.COARSE:
        number = cycle.number
        sides = thresholds.sides(number)
        print(f"| {number} | {joined(thresholds.d_thresholds(number))} | {fraction_text(thresholds.lift(number))} "
              f"| {joined(sides['p'])} | {joined(sides['n'])} "
              f"| {joined(thresholds.unlifted_levels(number))} | {joined(thresholds.levels(number))} |")


def print_tables():
    for cycle in schedule.COARSE:
        truth = correction.truth_table(cycle.number)
        print(f"\nCycle {cycle.number}. Step q of each cell, p in rows and n in columns. T marks the truth table's cells.\n")
        print("| p \\ n | 0 | 1 | 2 | 3 |")
        print("|---|---|---|---|---|")
        for p in range(4):
            cells = [f"{correction.TABLE[cycle.number][p][n]:+d}" + (" T" if (p, n) in truth else "") for n in range(4)]
            print(f"| {p} | " + " | ".join(cells) + " |")


def print_tolerances():
    plain = plain_table()
    spans = ((1.0, "full scale"), (SPAN_IDEAL, "d within +-7/8 vref"))
    print("| error | cycles | alpha | ramp | with the correction table (+ / - mV) | without correction (+ / - mV) |")
    print("|---|---|---|---|---|---|")
    for alpha in ALPHAS:
        for cycles in ((1,), (2,), (1, 2)):
            for span, name in spans:
                with_table = tolerance.both_signs("common", cycles, alpha, span)
                without_table = tolerance.both_signs("common", cycles, alpha, span, table=plain)
                print(f"| common to six | {'+'.join(map(str, cycles))} | {alpha} | {name} "
                      f"| {with_table[0]} / {with_table[1]} | {without_table[0]} / {without_table[1]} |")
        if alpha < 1:
            for span, name in spans:
                tracked = tolerance.both_signs("common", (2,), alpha, span, track=True)
                print(f"| common to six, levels scaled by alpha | 2 | {alpha} | {name} | {tracked[0]} / {tracked[1]} | - |")
        for cycle in (1, 2):
            worst = min(tolerance.smaller_sign_mv(kind, (cycle,), alpha) for kind in tolerance.COMPARATORS)
            print(f"| one comparator (worst of six) | {cycle} | {alpha} | full scale | {worst} (smaller sign) | - |")


def print_exact():
    print("| cycle | cycle input range (vref) | table tolerance, common error (vref) | in mV |")
    print("|---|---|---|---|")
    for cycle in schedule.COARSE:
        ranges = [correction.input_range(cycle.number)]
        if cycle.number > 1:
            ranges.append(Fraction(1, 8))
        for limit in ranges:
            # table_tolerance reads the cycle's input range from correction.input_range, so the
            # narrower range is swapped in for the one call and put back.
            saved = correction.input_range
            correction.input_range = lambda number, limit=limit, saved=saved: limit if number == cycle.number else saved(number)
            try:
                exact = correction.table_tolerance(cycle.number)
            finally:
                correction.input_range = saved
            print(f"| {cycle.number} | +-{limit} | {exact} | {float(exact) * VREF * 1e3:.2f} |")


def print_c3b_case():
    """C3b drawn at the C5b size (8 units), run apart: the lift shortfall alone and C3's weight alone."""
    lift_short = (schedule.UNITS["C3b"] - schedule.UNITS["C5b"]) / tolerance.TOTAL     # of vref
    units = dict(schedule.UNITS, C3b=schedule.UNITS["C5b"])
    print("| case | alpha | lift shortfall (mV) | codes of the full ramp changed | largest DNL (LSB) | largest INL (LSB) |")
    print("|---|---|---|---|---|---|")
    for alpha in ALPHAS:
        c_top = tolerance.c_top_for(alpha)
        shortfall = lift_short * VREF * alpha
        d = tolerance.ramp(alpha)
        reference = loop.Converter(c_top_p=c_top, c_top_n=c_top).convert_d(d)
        lift_only = loop.Converter(c_top_p=c_top, c_top_n=c_top, errors={1: -shortfall})
        changed = int(np.sum(lift_only.convert_d(d) != reference))
        dnl, inl = worst_dnl_inl(lift_only)
        print(f"| lift shortfall alone (common -{shortfall * 1e3:.2f} mV in cycle 1) | {alpha} | {shortfall * 1e3:.2f} | {changed} | "
              f"{dnl:.3f} | {inl:.3f} |")

        # C3b of 8 units lifts 8/488 of vref. The rest of the planned lift is added back as a
        # common shift of the cycle-1 comparisons, which leaves C3's weight as the only error.
        c_top_fault = sum(units.values()) * (1 / alpha - 1)
        lift_have = schedule.UNITS["C5b"] / sum(units.values()) * VREF * alpha
        lift_want = schedule.UNITS["C3b"] / tolerance.TOTAL * VREF * alpha
        weight_only = loop.Converter(units_p=units, units_n=units, c_top_p=c_top_fault, c_top_n=c_top_fault,
                                     errors={1: lift_want - lift_have})
        whole = loop.Converter(units_p=units, units_n=units, c_top_p=c_top_fault, c_top_n=c_top_fault)
        dnl, inl = worst_dnl_inl(weight_only)
        print(f"| C3 weight alone (C3 = 40 units, lift restored) | {alpha} | 0 | - | {dnl:.3f} | {inl:.3f} |")
        dnl, inl = worst_dnl_inl(whole)
        print(f"| whole fault (C3b = 8 units) | {alpha} | {shortfall * 1e3:.2f} | - | {dnl:.3f} | {inl:.3f} |")


def quantiser_sndr_db():
    """SNDR of an ideal 10-bit quantiser on a full-scale coherent sine."""
    plan = metrics.coherent_input(4096, 10, 0.1)
    lsb = 2.0 / 2 ** 10
    codes = np.clip(np.floor((np.sin(plan.phase_rad) + 1.0) / lsb), 0, 2 ** 10 - 1)
    return metrics.sine_figures(codes, plan.cycles, 10).sndr_db


def loop_sndr_db():
    """SNDR of the loop with nominal weights and the noise off, on a sine of 0.999 of full scale."""
    count = 4096
    plan = metrics.coherent_input(count, 10, 0.1)
    d = 0.999 * VREF * np.sin(2 * np.pi * plan.cycles * np.arange(count) / count)
    return metrics.sine_figures(loop.Converter().convert_d(d), plan.cycles, 10).sndr_db


def harmonic_sfdr_db(quantise):
    """SFDR of a sine with a 3rd harmonic at -70 dBc, as real codes or rounded to 16 bits."""
    plan = metrics.coherent_input(4096, 16, 0.05)
    amplitude = 30000.0
    codes = (32767.5 + amplitude * np.sin(plan.phase_rad)
             + amplitude * 10 ** (-70 / 20) * np.sin(3 * plan.phase_rad))
    if quantise:
        codes = np.round(codes)
    return metrics.sine_figures(codes, plan.cycles, 16).sfdr_db


def c2_fault_dnl():
    """C2a one unit short on the p side, nominal otherwise, ideal comparators, endpoint fit:
    (DNL of code 576, where C2 starts to switch; largest DNL, signed; its code)."""
    converter = loop.Converter(units_p=dict(schedule.UNITS, C2a=schedule.UNITS["C2a"] - 1))
    dnl, _ = dnl_inl(converter)
    worst, index = metrics.worst_abs(dnl)
    return float(dnl[575]), worst, index + 1


def ideal_loop_misses():
    """(inputs off the ideal code, inputs) for 8 inputs inside every code and every code edge."""
    lsb = VREF / 2 ** (schedule.N_BITS - 1)
    d = np.concatenate([((np.arange(8192) + 0.5) / 8 - 512) * lsb, np.arange(-512, 513) * lsb])
    return int(np.sum(loop.Converter().convert_d(d) != loop.ideal_code(d))), d.size


def print_hand_checks():
    ideal_db = 6.02 * schedule.N_BITS + 1.76
    total = tolerance.TOTAL
    c2_step = total * (schedule.UNITS["C2a"] - 1) / (total - 1) + schedule.UNITS["C2b"]
    at_576, worst, worst_code = c2_fault_dnl()
    misses, inputs = ideal_loop_misses()
    exact_mv = float(correction.table_tolerance(2)) * VREF * 1e3
    rows = (
        ("ideal 10-bit quantiser, coherent sine, no window", f"SNDR {ideal_db:.2f} dB",
         f"SNDR {quantiser_sndr_db():.3f} dB"),
        ("loop, nominal weights, noise off, sine at 0.999 of full scale", f"SNDR {ideal_db:.2f} dB",
         f"SNDR {loop_sndr_db():.3f} dB"),
        ("sine with a 3rd harmonic at -70 dBc, real codes", "SFDR 70.0 dB", f"SFDR {harmonic_sfdr_db(False):.3f} dB"),
        ("sine with a 3rd harmonic at -70 dBc, rounded to 16 bits", "SFDR 70.0 dB", f"SFDR {harmonic_sfdr_db(True):.3f} dB"),
        ("C2a one unit short on the p side, ideal comparators, endpoint fit",
         f"C2's step {c2_step:.3f} LSB, {schedule.units('C2') - c2_step:.3f} LSB short",
         f"DNL {at_576:+.3f} LSB at code 576, largest DNL {worst:+.3f} LSB at code {worst_code}"),
        ("loop, nominal weights, 8 inputs a code and every code edge", "every code ideal",
         f"{misses} of {inputs} inputs off the ideal code"),
        ("bench figure cycle2_mv", f"exact table tolerance {exact_mv:.2f} mV", f"{tolerance.cycle2_mv():.3f} mV"),
    )
    print("| check | hand calculation | loop or metric |")
    print("|---|---|---|")
    for row in rows:
        print("| " + " | ".join(row) + " |")


def main():
    print("## 1. Schedule (walledcap.sar.schedule)\n")
    print_groups()
    print()
    print_schedule()
    print("\n## 2. Thresholds (walledcap.sar.thresholds)\n")
    print_thresholds()
    print("\n## 3. Correction table (walledcap.sar.correction.TABLE)")
    print_tables()
    print("\n## 4. Tolerance by exhaustive ramp (walledcap.sar.tolerance)\n")
    print_tolerances()
    print("\nExact tolerance of the correction table (walledcap.sar.correction.table_tolerance)\n")
    print_exact()
    print("\n## 5. C3b at the C5b size, run apart\n")
    print_c3b_case()
    print("\n## 6. Loop and metrics against hand calculations\n")
    print_hand_checks()


if __name__ == "__main__":
    main()
