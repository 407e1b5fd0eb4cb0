"""Coarse-threshold error tolerance of the 2.5-bit/cycle core, by exhaustive ramps through the
behavioural loop. docs/study.md, section 4, gives the method."""

import argparse

import numpy as np

from . import loop, schedule

COMPARATORS = ("p0", "p1", "p2", "n0", "n1", "n2")
TOTAL = sum(schedule.UNITS.values())


def c_top_for(alpha):
    """Top-plate parasitic, in unit capacitors, that gives alpha."""
    if not 0 < alpha <= 1:
        raise ValueError(f"alpha = {alpha} must lie in (0, 1]")
    return TOTAL * (1 / alpha - 1)


def ramp(alpha=1.0, per_code=16, span=1.0, vref=2.0):
    """Differential inputs (V): per_code points inside each code bin of full scale alpha x vref,
    kept to |d| <= span x alpha x vref."""
    if per_code < 1 or not 0 < span <= 1:
        raise ValueError("per_code >= 1 and 0 < span <= 1")
    lsb = alpha * vref / 2 ** (schedule.N_BITS - 1)
    index = np.arange(2 ** schedule.N_BITS * per_code)
    d = ((index + 0.5) / per_code - 2 ** (schedule.N_BITS - 1)) * lsb
    return d[np.abs(d) <= span * alpha * vref]


def _errors(kind, cycles, value):
    if kind == "common":
        errors = np.full(6, value)
    elif kind in COMPARATORS:
        errors = np.zeros(6)
        errors[COMPARATORS.index(kind)] = value
    else:
        raise ValueError(f"error kind {kind!r}: 'common' or one of {COMPARATORS}")
    return {cycle: errors for cycle in cycles}


def tolerated(kind, cycles, value, d, reference, alpha=1.0, table=None, track=False):
    """True when an error `value` (V) on the named cycles leaves every code of ramp d unchanged
    (track: levels that scale with alpha)."""
    c_top = c_top_for(alpha)
    converter = loop.Converter(c_top_p=c_top, c_top_n=c_top, errors=_errors(kind, cycles, value),
                               table=table, levels_track_alpha=track)
    return bool(np.all(converter.convert_d(d) == reference))


def largest(kind, cycles, sign, alpha=1.0, span=1.0, step=1e-3, limit=0.4, refine=20, table=None, track=False):
    """Largest error of the given sign (V, returned positive) that every code of the ramp
    tolerates; `limit` if none up to it fails."""
    d = ramp(alpha, span=span)
    c_top = c_top_for(alpha)
    reference = loop.Converter(c_top_p=c_top, c_top_n=c_top, levels_track_alpha=track).convert_d(d)

    # scan up in small steps, since the tolerated errors need not form one interval. A 10 mV
    # scan of cycle 2 at alpha = 0.97, d within 7/8 vref, steps past the first failure at 30.4 mV.
    good = 0.0
    for count in range(1, int(round(limit / step)) + 1):
        if not tolerated(kind, cycles, sign * count * step, d, reference, alpha, table, track):
            bad = count * step
            break
        good = count * step
    else:
        return limit

    # bisect the last step
    for _ in range(refine):
        middle = (good + bad) / 2
        if tolerated(kind, cycles, sign * middle, d, reference, alpha, table, track):
            good = middle
        else:
            bad = middle
    return good


def both_signs(kind, cycles, alpha=1.0, span=1.0, **options):
    """(largest positive, largest negative) error in mV."""
    return tuple(round(largest(kind, cycles, sign, alpha, span, **options) * 1e3, 3) for sign in (1, -1))


def smaller_sign_mv(kind, cycles, alpha=1.0, span=1.0, **options):
    """The tolerance of the weaker sign, in mV."""
    return min(both_signs(kind, cycles, alpha, span, **options))


def cycle2_mv(alpha=1.0):
    """The bench figure: common error on the six cycle-2 comparisons only, cycle 1 ideal, whole
    ramp, the weaker sign, in mV."""
    return smaller_sign_mv("common", (2,), alpha)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Prints cycle2_mv, the tolerance bench's figure.")
    parser.add_argument("--alpha", type=float, default=1.0, help="array / (array + top-plate parasitic)")
    arguments = parser.parse_args(argv)
    print(f"cycle2_mv = {cycle2_mv(arguments.alpha):.3f}")


if __name__ == "__main__":
    main()
