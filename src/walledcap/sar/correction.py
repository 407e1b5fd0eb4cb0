"""Truth tables and the correction table of the two coarse cycles (the 2.5-bit/cycle paper,
section "Digital Code Error Correction", Fig. 6 and Fig. 7)."""

from fractions import Fraction
import math
from itertools import combinations

from . import schedule, thresholds

# TABLE[cycle][p][n] is the step q of cell (p, n). verilog/correction.v holds the same table,
# so an entry changed here is changed there too.
TABLE = {
    1: ((0, -1, -2, -3),
        (1, 0, -1, -2),
        (2, 1, 0, -1),
        (3, 2, 1, 0)),
    2: ((0, -1, -2, -3),
        (1, 0, -1, -2),
        (2, 1, 0, -1),
        (3, 2, 1, 0)),
}

INF = Fraction(10 ** 6)


def counts(number, u, v):
    """Cell (p, n) of a coarse cycle when the p side reads d as u and the n side as v
    (fractions of vref). p counts the p side's comparators that find their plate above the
    level and n the same on the n side. A comparison exactly at its threshold does not pass."""
    s = thresholds.sides(number)
    return sum(u > t for t in s["p"]), sum(v < t for t in s["n"])


def cell_intervals(number, p, n):
    """The open intervals of u (p side) and v (n side) that make cell (p, n)."""
    s = thresholds.sides(number)
    p_bounds = [-INF] + s["p"] + [INF]
    n_bounds = [-INF] + s["n"] + [INF]
    # p counts thresholds below u, n counts thresholds above v
    return (p_bounds[p], p_bounds[p + 1]), (n_bounds[3 - n], n_bounds[4 - n])


def input_range(number):
    """Largest |residue| that a coarse cycle receives as a fraction of vref, the full scale
    for cycle 1 and the back-end range of the cycle before for later ones."""
    if number == schedule.COARSE[0].number:
        return Fraction(1)
    return Fraction(schedule.backend_lsb(number - 1), thresholds.TOTAL)


def backend_range(number):
    return Fraction(schedule.backend_lsb(number), thresholds.TOTAL)


def truth_table(number):
    """{(p, n): q} of the cells that an ideal comparison reaches (e = 0), each interval between
    neighbouring thresholds sampled at its midpoint."""
    levels = thresholds.d_thresholds(number)
    pitch = levels[1] - levels[0]
    edges = [levels[0] - pitch] + levels + [levels[-1] + pitch]
    found = {}
    for q, (a, b) in enumerate(zip(edges, edges[1:])):
        d = (a + b) / 2
        found[counts(number, d, d)] = q - 3
    return found


def _polygon(halfplanes):
    """Exact vertices of {x: a.x <= c for every (a, c)} in (r, e), [] when empty."""
    points = []
    for (a1, c1), (a2, c2) in combinations(halfplanes, 2):
        det = a1[0] * a2[1] - a1[1] * a2[0]
        if det == 0:
            continue
        r = (c1 * a2[1] - c2 * a1[1]) / det
        e = (a1[0] * c2 - a2[0] * c1) / det
        if all(a[0] * r + a[1] * e <= c for a, c in halfplanes):
            points.append((r, e))
    return points


def _area(points):
    """Area of the convex hull of points, the shoelace over the points sorted about their centre."""
    corners = sorted(set(points))
    if len(corners) < 3:
        return Fraction(0)
    centre_r = sum(r for r, _ in corners) / len(corners)
    centre_e = sum(e for _, e in corners) / len(corners)
    corners.sort(key=lambda point: math.atan2(float(point[1] - centre_e), float(point[0] - centre_r)))
    twice = sum(a[0] * b[1] - b[0] * a[1] for a, b in zip(corners, corners[1:] + corners[:1]))
    return abs(twice) / 2


def tolerance(number, p, n, q):
    """Largest common error |e| (fraction of vref) for which every input of cell (p, n)
    leaves a residue inside the back-end range after step q, INF when none ever leaves.

    The error is one common to all six comparisons of the cycle (the paper's V_error). Each
    comparator sees its plate moved by e, so the p side reads d as u = r + 2e and the n side
    as v = r - 2e, with r the true residue within the cycle's input range."""
    (u_low, u_high), (v_low, v_high) = cell_intervals(number, p, n)
    big = 4 * INF
    base = [
        ((-1, -2), -u_low), ((1, 2), u_high),   # u_low <= r + 2e <= u_high
        ((-1, 2), -v_low), ((1, -2), v_high),   # v_low <= r - 2e <= v_high
        ((-1, 0), input_range(number)), ((1, 0), input_range(number)),
        ((0, -1), big), ((0, 1), big),
    ]
    step = thresholds.steps(number)[q + 3]
    limit = backend_range(number)
    worst = INF
    for outside in (((-1, 0), -(step + limit)), ((1, 0), step - limit)):   # r >= step + B or r <= step - B
        corners = _polygon(base + [outside])
        # an empty polygon, or one that only touches the range's edge, is passed over, since a
        # residue of exactly the back-end range still converts.
        if _area(corners) == 0:
            continue
        errors = [e for _, e in corners]
        worst = min(worst, Fraction(0) if min(errors) <= 0 <= max(errors) else min(abs(e) for e in errors))
    return worst


def derive_table(number):
    """The correction table of a coarse cycle from its thresholds alone. Each cell takes the
    step that tolerates the largest common error, of equals the truth table's step or else the
    one nearest p - n."""
    ideal = truth_table(number)
    rows = []
    for p in range(4):
        row = []
        for n in range(4):
            tolerances = {q: tolerance(number, p, n, q) for q in range(-3, 4)}
            best = max(tolerances.values())
            candidates = [q for q in tolerances if tolerances[q] == best]
            if (p, n) in ideal and ideal[(p, n)] in candidates:
                row.append(ideal[(p, n)])
            else:
                row.append(min(candidates, key=lambda q: (abs(q - (p - n)), abs(q))))
        rows.append(tuple(row))
    return tuple(rows)


def step(number, p, n, table=None):
    """The step q that the logic takes for cell (p, n) of a coarse cycle, index q + 3 of
    walledcap.sar.thresholds.steps. A positive q lowers d and a negative one raises it."""
    return (table or TABLE)[number][p][n]


def table_tolerance(number, table=None):
    """The common error |e| (fraction of vref) that the whole table tolerates, the least over
    its cells."""
    return min(tolerance(number, p, n, step(number, p, n, table)) for p in range(4) for n in range(4))
