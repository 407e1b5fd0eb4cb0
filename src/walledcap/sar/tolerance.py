"""Coarse-threshold error tolerance of the 2.5-bit/cycle core, by exhaustive ramps through
the behavioural loop (architecture, section 8.3; design review, findings 6 and 7).

An error is injected on coarse comparisons of the cycles named (cycle 1 ideal unless named):
"common" adds the same voltage to all six comparisons of a cycle (the 2.5-bit/cycle paper's
V_error), "p0".."n2" adds it to one comparator alone. A ramp is exhaustive: `per_code` inputs
inside every code bin of the converter's own full scale (alpha x vref on d), none on a code
edge. An error is tolerated when every input of the ramp gives the same code as the error-free
converter; the tolerance is the largest error, scanned up from zero in `step` volts (a count of
steps, never a time) and then bisected between the last pass and the first failure.

    python -m walledcap.sar.tolerance          prints cycle2_mv: the common error on the six
                                               cycle-2 comparisons only, cycle 1 ideal, over
                                               the whole ramp (the smaller of its two signs)
"""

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
    k = np.arange(2 ** schedule.N_BITS * per_code)
    d = ((k + 0.5) / per_code - 2 ** (schedule.N_BITS - 1)) * lsb
    return d[np.abs(d) <= span * alpha * vref]


def _errors(kind, cycles, value):
    if kind == "common":
        vec = np.full(6, value)
    elif kind in COMPARATORS:
        vec = np.zeros(6)
        vec[COMPARATORS.index(kind)] = value
    else:
        raise ValueError(f"error kind {kind!r}: 'common' or one of {COMPARATORS}")
    return {c: vec for c in cycles}


def tolerated(kind, cycles, value, d, reference, alpha=1.0, table=None, track=False):
    """True when an error `value` (V) on the named cycles leaves every code of ramp d unchanged
    (track: the study's levels that scale with alpha)."""
    ct = c_top_for(alpha)
    conv = loop.Converter(c_top_p=ct, c_top_n=ct, errors=_errors(kind, cycles, value), table=table,
                          levels_track_alpha=track)
    return bool(np.all(conv.convert_d(d) == reference))


def largest(kind, cycles, sign, alpha=1.0, span=1.0, step=1e-3, limit=0.4, refine=20, table=None, track=False):
    """Largest error of the given sign (V, returned positive) that every code of the ramp
    tolerates; `limit` if none up to it fails."""
    d = ramp(alpha, span=span)
    ct = c_top_for(alpha)
    reference = loop.Converter(c_top_p=ct, c_top_n=ct, levels_track_alpha=track).convert_d(d)
    good = 0.0
    for i in range(1, int(round(limit / step)) + 1):
        if not tolerated(kind, cycles, sign * i * step, d, reference, alpha, table, track):
            bad = i * step
            break
        good = i * step
    else:
        return limit
    for _ in range(refine):
        mid = (good + bad) / 2
        if tolerated(kind, cycles, sign * mid, d, reference, alpha, table, track):
            good = mid
        else:
            bad = mid
    return good


def both_signs(kind, cycles, alpha=1.0, span=1.0, **kw):
    """(largest positive, largest negative) error in mV."""
    return tuple(round(largest(kind, cycles, s, alpha, span, **kw) * 1e3, 3) for s in (1, -1))


def cycle2_mv(alpha=1.0):
    """The bench figure: common error on the six cycle-2 comparisons only, cycle 1 ideal, whole
    ramp; the smaller magnitude of the two signs, in mV."""
    return min(both_signs("common", (2,), alpha))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--alpha", type=float, default=1.0, help="array / (array + top-plate parasitic)")
    args = parser.parse_args(argv)
    print(f"cycle2_mv = {cycle2_mv(args.alpha):.3f}")


if __name__ == "__main__":
    main()
