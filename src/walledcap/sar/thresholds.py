"""Coarse threshold levels, derived from the unit counts of walledcap.sar.schedule and typed
nowhere (the 2.5-bit/cycle paper, "Input Level Lifting Technique")."""

from fractions import Fraction
from itertools import product

from . import schedule

TOTAL = sum(schedule.UNITS.values())   # unit capacitors a side, 512


def weight(cap, units=None):
    """Weight of C_k on d as a fraction of vref (nominal units unless given)."""
    units = units or schedule.UNITS
    total = sum(units.values())
    return Fraction(sum(units[g] for g in schedule.members(cap)), total)


def cycle(number):
    for c in schedule.COARSE:
        if c.number == number:
            return c
    raise ValueError(f"cycle {number} is not a coarse cycle of the schedule")


def steps(number, units=None):
    """The seven DAC steps on d of a coarse cycle, as fractions of vref, ascending."""
    hi, lo = (weight(cap, units) for cap in cycle(number).sets)
    return sorted({s * (a * hi + b * lo) for s in (1, -1) for a in (0, 1) for b in (0, 1)})


def d_thresholds(number, units=None):
    """The six thresholds on d as fractions of vref, the midpoints of neighbouring steps."""
    s = steps(number, units)
    return [(a + b) / 2 for a, b in zip(s, s[1:])]


def lift(number, units=None):
    """Rise of both top plates while the cycle compares, as a fraction of vref, from the b
    halves pulled up and not yet recovered."""
    up = set()
    for c in schedule.CYCLES:
        if c.number > number:
            break
        up |= set(c.lift_up)
        up -= set(c.lift_down)
    units = units or schedule.UNITS
    total = sum(units.values())
    return Fraction(sum(units[g] for g in up), total)


def _level(threshold, side, lifted):
    """Single-ended level for a threshold on d, which the p side tests as d > threshold and
    the n side as d < -threshold. With the plates at vref/2 in common mode, level t on the
    p side is the test d > 2 (t - 1/2) vref, and the lift raises it as far as the plates."""
    base = Fraction(1, 2) + (threshold if side == "p" else -threshold) / 2
    return base + lifted


def sides(number, units=None):
    """{'p': [thresholds on d tested by the p side], 'n': [...]}, ascending.

    The p side's -m1 lifts onto vref/2. Of the sign assignments for m2 and m3 that put every
    lifted level on the sub-DAC's vref/16 grid, the one whose lowest level is highest is
    taken, which keeps the coarse levels in one input range of the comparators."""
    m = sorted(t for t in d_thresholds(number, units) if t > 0)     # m1 < m2 < m3
    lifted = lift(number, units)
    if lifted != m[0] / 2:
        raise ValueError(f"cycle {number}: lift {lifted} is not half the smallest threshold {m[0]}")
    grid = Fraction(1, 2 ** schedule.SUBDAC_BITS)
    best = None
    for s2, s3 in product((1, -1), repeat=2):
        p_side = sorted([-m[0], s2 * m[1], s3 * m[2]])
        levels = [_level(t, "p", lifted) for t in p_side]
        if any(level % grid for level in levels):
            continue
        key = (min(levels), sum(levels))
        if best is None or key > best[0]:
            best = (key, p_side)
    if best is None:
        raise ValueError(f"cycle {number}: no side assignment puts the levels on the vref/16 grid")
    p_side = best[1]
    return {"p": p_side, "n": sorted(-t for t in p_side)}


def levels(number, units=None):
    """Lifted single-ended levels of a coarse cycle that the comparators see, the same three on
    each side, as fractions of vref, ascending."""
    lifted = lift(number, units)
    s = sides(number, units)
    p = sorted(_level(t, "p", lifted) for t in s["p"])
    n = sorted(_level(t, "n", lifted) for t in s["n"])
    if p != n:
        raise ValueError(f"cycle {number}: the two sides need different levels {p} and {n}")
    return p


def unlifted_levels(number, units=None):
    """The same levels before the lift, which a sub-DAC would need without lifting."""
    lifted = lift(number, units)
    return [t - lifted for t in levels(number, units)]
