# The 2.5-bit/cycle study

The converter's own algorithm, derived before the DAC and the comparators are drawn: the
schedule, the coarse threshold levels, the truth and correction tables, and the error each
coarse cycle tolerates (architecture, sections 6.2 and 8). Every table below was printed by
`python -m walledcap.sar.study` (`make study`, about 90 s) on 2026-12-23; the modules named in
each heading made it. Units: vref = 2.0 V; d = V_DAC,p - V_DAC,n; one LSB is vref/512 on d
(3.906 mV); alpha = C_array / (C_array + C_top).

## 1. Schedule

walledcap.sar.schedule holds it as data; nothing else types it again.

| cycle | comparator | at the start | set after the decision |
|---|---|---|---|
| 1 | six coarse (three a side) | C3b up on both sides (lift) | C1, C2 split-monotonic |
| 2 | six coarse | C5b up (lift), C3b down (recovered) | C3, C4 split-monotonic |
| 3 | fine | C5b down (recovered) | C5 split-monotonic |
| 4 to 7 | fine | - | C6, C7, C8, C9 monotonic |
| 8 | fine | - | the last bit |

Per side: C1..C9 = 256, 128, 64, 32, 16, 8, 4, 2, 1 units and one dummy-weight unit; C1..C5
in halves a and b. A split-monotonic step of C_k lowers the p plate through its a half and
raises the n plate through its b half (or the mirror image), C_k/512 of vref on d with the
common mode kept; a monotonic step drops the higher plate only. The output code is
511 + sum of s_k W_k + last bit, with s_k in {-1, 0, +1} and the nominal weights W_k = 256..1.

## 2. Thresholds (walledcap.sar.thresholds)

A coarse cycle that sets C_hi and C_lo steps d by 0, +-W_lo, +-W_hi or +-(W_hi + W_lo); its six
thresholds on d are the midpoints of neighbouring steps. With the plates at Vcm in common mode,
a p-side comparison against level t is d > 2 (t - 1/2) vref and an n-side one d < -2 (t - 1/2)
vref, so each pair +-m is split between the sides. The lift is half the smallest threshold
(C3b = 32 units = vref/16, C5b = 8 units = vref/64), which puts one comparison of each side on
Vcm itself. The other two levels come from a 4-bit sub-DAC: of the sign assignments that put
every lifted level on the vref/16 grid, the one with the highest lowest level is taken (cycle 2
has only one such assignment; cycle 1 has four, and the chosen one keeps every level at or
above Vcm). The levels come out as the plan states (tests/test_sar.py derives them, never from a
typed list):

| cycle | thresholds on d (vref) | lift (vref) | p side tests d > | n side tests d < | levels, unlifted | levels, lifted |
|---|---|---|---|---|---|---|
| 1 | -5/8, -3/8, -1/8, 1/8, 3/8, 5/8 | 1/16 | -1/8, 3/8, 5/8 | -5/8, -3/8, 1/8 | 7/16, 11/16, 13/16 | 1/2, 3/4, 7/8 |
| 2 | -5/32, -3/32, -1/32, 1/32, 3/32, 5/32 | 1/64 | -5/32, -1/32, 3/32 | -3/32, 1/32, 5/32 | 27/64, 31/64, 35/64 | 7/16, 1/2, 9/16 |

## 3. Truth table and correction table (walledcap.sar.correction)

A cell (p, n) counts the comparators of each side that find their plate above the level. An
ideal comparison reaches seven of the sixteen cells, q = p - n (the truth table, Fig. 6 of the
2.5-bit/cycle paper). For the other cells the table is derived from the thresholds alone: for every cell and
every candidate step, the smallest common error |e| at which some input of the cell (a true
residue r with the p side reading r + 2e and the n side r - 2e) would leave the back-end range
(vref/4 after cycle 1, vref/16 after cycle 2) is found exactly over the cell's polygon in
(r, e); the step with the largest such error is taken, the truth table's step on its own cells.
The result is q = p - n on all sixteen cells of both cycles, the table that the logic holds
(TABLE, verilog/correction.v). tests/test_sar.py::test_correction_table_exhaustive compares
every entry with the derivation; tests/test_verilog.py compares every entry of the Verilog with
the Python table; the fault correction_swap (tests/faults/correction_swap.patch, two cycle-2
entries swapped in both) fails the first of them, naming both entries.

Cycle 1: step q of each cell (p rows 0..3, n columns 0..3); T marks the truth table's cells.

| p \ n | 0 | 1 | 2 | 3 |
|---|---|---|---|---|
| 0 | +0 | -1 T | -2 T | -3 T |
| 1 | +1 T | +0 T | -1 | -2 |
| 2 | +2 T | +1 | +0 | -1 |
| 3 | +3 T | +2 | +1 | +0 |

Cycle 2: step q of each cell (p rows 0..3, n columns 0..3); T marks the truth table's cells.

| p \ n | 0 | 1 | 2 | 3 |
|---|---|---|---|---|
| 0 | +0 | -1 | -2 | -3 T |
| 1 | +1 | +0 | -1 T | -2 T |
| 2 | +2 | +1 T | +0 T | -1 |
| 3 | +3 T | +2 T | +1 | +0 |

## 4. Tolerance (walledcap.sar.tolerance)

Method. An error is added to coarse comparisons of the cycles named; "common to six" adds it to
all six comparisons of a cycle (V_error of the 2.5-bit/cycle paper, Fig. 5), "one comparator" to one alone (each of the
six tried, the worst reported). The ramp is exhaustive: 16 inputs inside every code of the
converter's own full scale (alpha x vref on d), none on a code edge. An error is tolerated when
every input gives the same code as the error-free converter. The scan rises in 1 mV steps from
zero and is bisected between the last pass and the first failure; the figures sit 0.06 mV above
the exact values because the ramp's nearest input lies 1/32 LSB inside a code. "Without
correction" is the decoder that knows only the truth table's seven cells and takes no step on
any other.

| error | cycles | alpha | ramp | with the correction table (+ / - mV) | without correction (+ / - mV) |
|---|---|---|---|---|---|
| common to six | 1 | 1.0 | full scale | 125.061 / 125.061 | 125.061 / 125.061 |
| common to six | 1 | 1.0 | d within +-7/8 vref | 125.061 / 125.061 | 125.061 / 125.061 |
| common to six | 2 | 1.0 | full scale | 31.311 / 93.811 | 31.311 / 31.311 |
| common to six | 2 | 1.0 | d within +-7/8 vref | 156.311 / 218.811 | 31.311 / 31.311 |
| common to six | 1+2 | 1.0 | full scale | 31.311 / 93.811 | 31.311 / 31.311 |
| common to six | 1+2 | 1.0 | d within +-7/8 vref | 62.561 / 93.811 | 31.311 / 31.311 |
| one comparator (worst of six) | 1 | 1.0 | full scale | 125.061 (smaller sign) | - |
| one comparator (worst of six) | 2 | 1.0 | full scale | 31.311 (smaller sign) | - |
| common to six | 1 | 0.97 | full scale | 121.309 / 98.809 | 121.309 / 98.809 |
| common to six | 1 | 0.97 | d within +-7/8 vref | 121.309 / 98.809 | 121.309 / 98.809 |
| common to six | 2 | 0.97 | full scale | 26.622 / 26.622 | 26.622 / 26.622 |
| common to six | 2 | 0.97 | d within +-7/8 vref | 30.372 / 26.622 | 30.372 / 26.622 |
| common to six | 1+2 | 0.97 | full scale | 26.622 / 26.622 | 26.622 / 26.622 |
| common to six | 1+2 | 0.97 | d within +-7/8 vref | 30.372 / 26.622 | 30.372 / 26.622 |
| common to six, levels scaled by alpha | 2 | 0.97 | full scale | 30.372 / 90.997 | - |
| common to six, levels scaled by alpha | 2 | 0.97 | d within +-7/8 vref | 151.622 / 212.247 | - |
| one comparator (worst of six) | 1 | 0.97 | full scale | 98.809 (smaller sign) | - |
| one comparator (worst of six) | 2 | 0.97 | full scale | 26.622 (smaller sign) | - |

Exact tolerance of the correction table, the second method (cell polygons, no ramp):

| cycle | cycle input range (vref) | table tolerance, common error (vref) | in mV |
|---|---|---|---|
| 1 | +-1 | 1/16 | 125.00 |
| 2 | +-1/4 | 1/64 | 31.25 |
| 2 | +-1/8 | 5/64 | 156.25 |

What holds for this design:

- Cycle 1 tolerates vref/16 = 125 mV at alpha = 1, for one comparator's offset and for an
  error common to all six alike; the correction table adds nothing there.
- Cycle 2 tolerates vref/64 = 31.25 mV for one comparator's offset: independent offsets get
  no widening.
- An error common to the six cycle-2 comparisons is tolerated up to 5 vref/64 = 156.25 mV
  (positive) and 7 vref/64 = 218.75 mV (negative) with the correction table, against vref/64
  without it: the five-fold widening of the 2.5-bit/cycle paper, section "Digital Code Error Correction". The condition: every cycle-2 input lies inside
  the ideal cycle-1 residue, +-vref/8. That holds for |d| <= 7/8 vref only; above it the
  cycle-1 end regions (q = +-3) leave residues up to +-vref/4, and over the whole ramp the
  positive tolerance falls to vref/64 = 31.25 mV. The tolerance bench's figure (cycle2_mv, the
  smaller sign over the whole ramp) is therefore 31.3 mV at alpha = 1, against the stretch row's
  156.25 mV: unmet, listed in signoff/pending (miss:stretch_coarse_tolerance). No table can
  recover it: a cell such as (3, 1) then holds residues from vref/16 to vref/4 for the same
  error, wider than any one step leaves in range.
- When the same error also acts in cycle 1, cycle-1 residues spread past +-vref/8 and the
  cycle-2 widening shrinks to vref/32 = 62.5 mV (positive, |d| <= 7/8 vref), the plan's
  estimate.
- At alpha = 0.97 the steps shrink and the levels do not, so cycle-1 residues spread past
  +-vref/8 even without an error: one comparator's offset is tolerated to 98.8 mV in cycle 1 and
  26.6 mV in cycle 2 (Design review of the plan, finding 1: 99 and 26.5 mV from the reviewers' loop), and the common-error
  widening of cycle 2 is gone (26.6 mV either way). With levels that scale with alpha about Vcm
  (a threshold sub-DAC that tracks the main DAC's steps, for instance one built from the same
  units with the same parasitic ratio) the widening returns: 151.6 mV = 0.97 x 5 vref/64 for
  |d| <= 7/8 vref. This is a requirement for the threshold sub-DAC of the next release if the
  widening is to be used.
- Budget consequence: with absolute levels, what a coarse comparator may carry in cycle 2 is
  about 26 mV at the alpha budget of 0.97, five times the planned offset sigma of 5 mV.

## 5. C3b drawn at the C5b size, run apart (Design review of the plan, finding 7)

| case | alpha | lift shortfall (mV) | codes of the full ramp changed | largest DNL (LSB) | largest INL (LSB) |
|---|---|---|---|---|---|
| lift shortfall alone (common -93.75 mV in cycle 1) | 1.0 | 93.75 | 0 | -0.000 | 0.000 |
| C3 weight alone (C3 = 40 units, lift restored) | 1.0 | 0 | - | 25.232 | -40.706 |
| whole fault (C3b = 8 units) | 1.0 | 93.75 | - | 25.232 | -28.090 |
| lift shortfall alone (common -90.94 mV in cycle 1) | 0.97 | 90.94 | 0 | -0.000 | 0.000 |
| C3 weight alone (C3 = 40 units, lift restored) | 0.97 | 0 | - | 25.232 | -40.608 |
| whole fault (C3b = 8 units) | 0.97 | 90.94 | - | 25.232 | -27.992 |

The lift shortfall alone (C3b of 8 units lifts vref/64 instead of vref/16: 93.75 mV short at
alpha = 1, 90.9 mV at 0.97) is a common error of the six cycle-1 comparisons and changes no
code of the ramp at either alpha: cycle 1 tolerates it (125 mV at alpha = 1; 98.8 mV on the
negative side at 0.97, 7.9 mV of margin). C3's weight alone (C3 = 40 units instead of 64, the
lift restored) gives INL -40.7 LSB, the whole fault -28.1 LSB (Design review of the plan, finding 7: 28 LSB).
So the fault is caught through C3's weight only and never through a coarse decision: listed in
signoff/pending as miss:c3b_lift_shortfall_tolerated, as the plan asks (architecture,
section 11).

## 6. Loop and metrics against hand calculations (tests/test_sar.py, tests/test_metrics.py)

| check | hand calculation | loop or metric |
|---|---|---|
| ideal 10-bit quantiser, coherent sine, no window | SNDR 6.02 x 10 + 1.76 = 61.96 dB | within 0.013 dB (metrics); the loop with nominal weights within 0.1 dB |
| 3rd harmonic at -70 dBc | SFDR 70.0 dB | 70.000 dB |
| C2a one unit short on the p side | C2's step 512 x 63/511 + 64 = 127.12 LSB, 0.877 LSB short | DNL -0.924 LSB at code 576, where C2 starts to switch (within 0.05; the rest is the p side's 511-unit gain on the back end) |
| ideal loop, 8 inputs a code and every code edge | every code ideal | every code ideal |
| bench figure cycle2_mv | vref/64 = 31.25 mV (exact table tolerance) | 31.3 mV |

## 7. Logic in Verilog (verilog/)

sar_logic.v runs the schedule one clock a cycle with correction.v's table; tests/test_verilog.py
compiles it with Icarus Verilog against a real-valued DAC with ideal comparators
(verilog/tb/sar_tb.v) and finds the same code as walledcap.sar.loop for the centre of each of
the 1024 codes, 0 and 1023 beyond full scale, and every one of the 32 table entries equal to
the Python table.
