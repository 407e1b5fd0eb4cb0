"""Truth tables and the correction table of the two coarse cycles (architecture, section 8.2;
the 2.5-bit/cycle paper, section "Digital Code Error Correction", Fig. 6 and Fig. 7).

A coarse cycle reads a cell (p, n): p is how many of the p side's three comparators find
V_DAC,p above their level, n the same for the n side (0..3 each, 16 cells; the paper's regions
A..D are p or n = 0..3). The DAC then steps d by step q = -3..3 (walledcap.sar.thresholds.steps,
index q + 3): q > 0 lowers d by |step|, q < 0 raises it.

Truth table: the cells that an ideal comparison reaches, with the step of their region: seven
cells, q = p - n (Fig. 6).

Correction table: a step for every cell, also for those that only errors reach (Fig. 7). The
error it is drawn for is one common to all six comparisons of the cycle (the paper's V_error:
gain error, kickback, sample-and-hold): each comparator sees its plate moved by e, so the p
side reads d as u = r + 2e and the n side as v = r - 2e, with r the true residue. A cell holds
every (r, e) with u and v in the cell's intervals and r within the cycle's input range. For each
step, the cell tolerates |e| up to the smallest |e| at which some of its inputs leave the
back-end range (walledcap.sar.schedule.backend_lsb); derive_table() takes the step with the
largest tolerance, and of equals the truth table's step or else the one nearest p - n.

TABLE below is the correction table as the logic uses it (and as verilog/correction.v holds it);
the exhaustive test compares every entry with derive_table().
"""

from fractions import Fraction
import math
from itertools import combinations

from . import schedule, thresholds

# TABLE[cycle][p][n] = step q. Rows p = 0..3, columns n = 0..3.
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
    (fractions of vref); a comparison exactly at its threshold counts as not passed."""
    s = thresholds.sides(number)
    return sum(u > t for t in s["p"]), sum(v < t for t in s["n"])


def cell_intervals(number, p, n):
    """The open intervals of u (p side) and v (n side) that make cell (p, n)."""
    s = thresholds.sides(number)
    pb = [-INF] + s["p"] + [INF]
    nb = [-INF] + s["n"] + [INF]
    # p counts thresholds below u; n counts thresholds above v.
    return (pb[p], pb[p + 1]), (nb[3 - n], nb[4 - n])


def input_range(number):
    """Largest |residue| that a coarse cycle receives, fraction of vref: the full scale for
    cycle 1, the back-end range of the cycle before for later ones."""
    if number == schedule.COARSE[0].number:
        return Fraction(1)
    return Fraction(schedule.backend_lsb(number - 1), thresholds.TOTAL)


def backend_range(number):
    return Fraction(schedule.backend_lsb(number), thresholds.TOTAL)


def truth_table(number):
    """{(p, n): q} of the cells an ideal comparison reaches (e = 0), from the thresholds:
    every interval between neighbouring thresholds is sampled at its midpoint."""
    thr = thresholds.d_thresholds(number)
    pitch = thr[1] - thr[0]
    edges = [thr[0] - pitch] + thr + [thr[-1] + pitch]
    found = {}
    for q, (a, b) in enumerate(zip(edges, edges[1:])):
        d = (a + b) / 2
        found[counts(number, d, d)] = q - 3
    return found


def _polygon(halfplanes):
    """Vertices of {x: a.x <= c for every (a, c)} in (r, e), exact; [] when empty."""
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
    """Area of the convex hull of points (shoelace over the points sorted about their centre)."""
    pts = sorted(set(points))
    if len(pts) < 3:
        return Fraction(0)
    cr = sum(r for r, _ in pts) / len(pts)
    ce = sum(e for _, e in pts) / len(pts)
    pts.sort(key=lambda pt: math.atan2(float(pt[1] - ce), float(pt[0] - cr)))
    twice = sum(a[0] * b[1] - b[0] * a[1] for a, b in zip(pts, pts[1:] + pts[:1]))
    return abs(twice) / 2


def tolerance(number, p, n, q):
    """Largest common error |e| (fraction of vref) for which every input of cell (p, n)
    leaves a residue inside the back-end range after step q; INF when none ever leaves."""
    (ul, uh), (vl, vh) = cell_intervals(number, p, n)
    big = 4 * INF
    base = [
        ((-1, -2), -ul), ((1, 2), uh),          # ul <= r + 2e <= uh
        ((-1, 2), -vl), ((1, -2), vh),          # vl <= r - 2e <= vh
        ((-1, 0), input_range(number)), ((1, 0), input_range(number)),
        ((0, -1), big), ((0, 1), big),
    ]
    step = thresholds.steps(number)[q + 3]
    limit = backend_range(number)
    worst = INF
    for outside in (((-1, 0), -(step + limit)), ((1, 0), step - limit)):   # r >= step + B or r <= step - B
        pts = _polygon(base + [outside])
        if _area(pts) == 0:      # empty, or touching the range's edge only: a residue of
            continue             # exactly the back-end range still converts
        es = [e for _, e in pts]
        worst = min(worst, Fraction(0) if min(es) <= 0 <= max(es) else min(abs(e) for e in es))
    return worst


def derive_table(number):
    """The correction table of a coarse cycle, from its thresholds alone (see the module)."""
    ideal = truth_table(number)
    rows = []
    for p in range(4):
        row = []
        for n in range(4):
            tol = {q: tolerance(number, p, n, q) for q in range(-3, 4)}
            best = max(tol.values())
            candidates = [q for q in tol if tol[q] == best]
            if (p, n) in ideal and ideal[(p, n)] in candidates:
                row.append(ideal[(p, n)])
            else:
                row.append(min(candidates, key=lambda q: (abs(q - (p - n)), abs(q))))
        rows.append(tuple(row))
    return tuple(rows)


def step(number, p, n, table=None):
    """The step q that the logic takes for cell (p, n) of a coarse cycle."""
    return (table or TABLE)[number][p][n]


def table_tolerance(number, table=None):
    """The common error |e| (fraction of vref) that the whole table tolerates: the least over
    its cells."""
    return min(tolerance(number, p, n, step(number, p, n, table)) for p in range(4) for n in range(4))
