"""The figures of docs/study.md: `python -m walledcap.sar.study` prints every table of it.

Each table names the function that made it. Tolerances come from exhaustive ramps through the
behavioural loop (walledcap.sar.tolerance); the exact cell-by-cell tolerance of the correction
table (walledcap.sar.correction.table_tolerance) is printed beside them as a second method.
"""

from fractions import Fraction

import numpy as np

from . import correction, loop, metrics, schedule, thresholds, tolerance

VREF = 2.0
SPAN_IDEAL = 0.875      # |d| <= 7/8 vref: every cycle-1 residue lies inside +-vref/8


def frac(x):
    return str(Fraction(x))


def plain_table():
    """The decoder without correction: the seven cells of the truth table, no step elsewhere."""
    return {k: tuple(tuple(correction.truth_table(k).get((p, n), 0) for n in range(4)) for p in range(4))
            for k in (1, 2)}


def print_thresholds():
    print("| cycle | thresholds on d (vref) | lift (vref) | p side tests d > | n side tests d < | levels, unlifted | levels, lifted |")
    print("|---|---|---|---|---|---|---|")
    for c in schedule.COARSE:
        s = thresholds.sides(c.number)
        print(f"| {c.number} | {', '.join(map(frac, thresholds.d_thresholds(c.number)))} | {frac(thresholds.lift(c.number))} "
              f"| {', '.join(map(frac, s['p']))} | {', '.join(map(frac, s['n']))} "
              f"| {', '.join(map(frac, thresholds.unlifted_levels(c.number)))} | {', '.join(map(frac, thresholds.levels(c.number)))} |")


def print_tables():
    for c in schedule.COARSE:
        truth = correction.truth_table(c.number)
        print(f"\nCycle {c.number}: step q of each cell (p rows 0..3, n columns 0..3); T marks the truth table's cells.\n")
        print("| p \\ n | 0 | 1 | 2 | 3 |")
        print("|---|---|---|---|---|")
        for p in range(4):
            cells = [f"{correction.TABLE[c.number][p][n]:+d}" + (" T" if (p, n) in truth else "") for n in range(4)]
            print(f"| {p} | " + " | ".join(cells) + " |")


def print_tolerances():
    plain = plain_table()
    print("| error | cycles | alpha | ramp | with the correction table (+ / - mV) | without correction (+ / - mV) |")
    print("|---|---|---|---|---|---|")
    for alpha in (1.0, 0.97):
        for cycles in ((1,), (2,), (1, 2)):
            for span, name in ((1.0, "full scale"), (SPAN_IDEAL, "d within +-7/8 vref")):
                w = tolerance.both_signs("common", cycles, alpha, span)
                wo = tolerance.both_signs("common", cycles, alpha, span, table=plain)
                print(f"| common to six | {'+'.join(map(str, cycles))} | {alpha} | {name} | {w[0]} / {w[1]} | {wo[0]} / {wo[1]} |")
        if alpha < 1:
            for span, name in ((1.0, "full scale"), (SPAN_IDEAL, "d within +-7/8 vref")):
                w = tolerance.both_signs("common", (2,), alpha, span, track=True)
                print(f"| common to six, levels scaled by alpha | 2 | {alpha} | {name} | {w[0]} / {w[1]} | - |")
        for cycles in ((1,), (2,)):
            worst = min(min(tolerance.both_signs(k, cycles, alpha)) for k in tolerance.COMPARATORS)
            print(f"| one comparator (worst of six) | {cycles[0]} | {alpha} | full scale | {worst} (smaller sign) | - |")


def print_exact():
    print("| cycle | cycle input range (vref) | table tolerance, common error (vref) | in mV |")
    print("|---|---|---|---|")
    for c in schedule.COARSE:
        ranges = [correction.input_range(c.number)]
        if c.number > 1:
            ranges.append(Fraction(1, 8))
        for r in ranges:
            saved = correction.input_range
            correction.input_range = lambda n, r=r, saved=saved: r if n == c.number else saved(n)
            try:
                tol = correction.table_tolerance(c.number)
            finally:
                correction.input_range = saved
            print(f"| {c.number} | +-{r} | {tol} | {float(tol) * VREF * 1e3:.2f} |")


def inl_lsb(conv):
    """(largest DNL, largest INL) in LSB, signed, of a noiseless converter."""
    d = metrics.transitions_vec(lambda x: conv.convert_d(x), -1.02 * VREF, 1.02 * VREF)
    dnl, inl, _ = metrics.dnl_inl(d)
    return metrics.worst_abs(dnl)[0], metrics.worst_abs(inl)[0]


def print_c3b_case():
    """C3b drawn at the C5b size (8 units), run apart: the lift shortfall alone and C3's weight alone."""
    short = (schedule.UNITS["C3b"] - schedule.UNITS["C5b"]) / tolerance.TOTAL     # of vref
    units = dict(schedule.UNITS, C3b=schedule.UNITS["C5b"])
    print("| case | alpha | lift shortfall (mV) | codes of the full ramp changed | largest DNL (LSB) | largest INL (LSB) |")
    print("|---|---|---|---|---|---|")
    for alpha in (1.0, 0.97):
        ct = tolerance.c_top_for(alpha)
        shortfall = short * VREF * alpha
        d = tolerance.ramp(alpha)
        ref = loop.Converter(c_top_p=ct, c_top_n=ct).convert_d(d)
        lift_only = loop.Converter(c_top_p=ct, c_top_n=ct, errors={1: -shortfall})
        changed = int(np.sum(lift_only.convert_d(d) != ref))
        dn, il = inl_lsb(lift_only)
        print(f"| lift shortfall alone (common -{shortfall * 1e3:.2f} mV in cycle 1) | {alpha} | {shortfall * 1e3:.2f} | {changed} | "
              f"{dn:.3f} | {il:.3f} |")
        ct_u = sum(units.values()) * (1 / alpha - 1)
        # C3b of 8 units lifts 8/488 of vref; the rest of the planned lift is added back as a
        # common shift of the cycle-1 comparisons, leaving C3's weight as the only error.
        lift_have = schedule.UNITS["C5b"] / sum(units.values()) * VREF * alpha
        lift_want = schedule.UNITS["C3b"] / tolerance.TOTAL * VREF * alpha
        weight_only = loop.Converter(units_p=units, units_n=units, c_top_p=ct_u, c_top_n=ct_u,
                                     errors={1: lift_want - lift_have})
        whole = loop.Converter(units_p=units, units_n=units, c_top_p=ct_u, c_top_n=ct_u)
        dn, il = inl_lsb(weight_only)
        print(f"| C3 weight alone (C3 = 40 units, lift restored) | {alpha} | 0 | - | {dn:.3f} | {il:.3f} |")
        dn, il = inl_lsb(whole)
        print(f"| whole fault (C3b = 8 units) | {alpha} | {shortfall * 1e3:.2f} | - | {dn:.3f} | {il:.3f} |")


def main():
    print("## Thresholds (walledcap.sar.thresholds)\n")
    print_thresholds()
    print("\n## Correction table (walledcap.sar.correction.TABLE)")
    print_tables()
    print("\n## Tolerance by exhaustive ramp (walledcap.sar.tolerance)\n")
    print_tolerances()
    print("\n## Tolerance of the table, exact (walledcap.sar.correction.table_tolerance)\n")
    print_exact()
    print("\n## C3b at the C5b size, run apart\n")
    print_c3b_case()


if __name__ == "__main__":
    main()
