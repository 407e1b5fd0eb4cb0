# The 2.5-bit/cycle study

The study derives the converter's own algorithm before the comparators are drawn. It gives the
schedule, the coarse threshold levels, the truth and correction tables, the error that each
coarse cycle tolerates, and checks of the behavioural loop and its metrics against hand
calculations. `make study` runs `.venv/bin/python -m walledcap.sar.study`, which prints every
table below in about two minutes. The module named in each heading made its tables.

Throughout, vref is 2.0 V and d is V_DAC,p - V_DAC,n. One LSB is vref/512 on d, which is
3.906 mV, and alpha is C_array / (C_array + C_top).

## 1. Schedule (walledcap.sar.schedule)

The schedule is held as data in walledcap.sar.schedule, and no other module types it again.
Each side holds the groups below, 512 unit capacitors in all.

| group | units a side | bottom plate at sampling | switching | lift |
|---|---|---|---|---|
| C1a | 128 | vref | split-monotonic | - |
| C1b | 128 | ground | split-monotonic | - |
| C2a | 64 | vref | split-monotonic | - |
| C2b | 64 | ground | split-monotonic | - |
| C3a | 32 | vref | split-monotonic | - |
| C3b | 32 | ground | split-monotonic | cycle 1 |
| C4a | 16 | vref | split-monotonic | - |
| C4b | 16 | ground | split-monotonic | - |
| C5a | 8 | vref | split-monotonic | - |
| C5b | 8 | ground | split-monotonic | cycle 2 |
| C6 | 8 | vref | monotonic | - |
| C7 | 4 | vref | monotonic | - |
| C8 | 2 | vref | monotonic | - |
| C9 | 1 | vref | monotonic | - |
| Cd | 1 | ground | none | - |

| cycle | comparator | at the start | set after the decision |
|---|---|---|---|
| 1 | six coarse (three a side) | C3b up on both sides (lift) | C1, C2 split-monotonic |
| 2 | six coarse (three a side) | C5b up on both sides (lift), C3b down (recovered) | C3, C4 split-monotonic |
| 3 | fine | C5b down (recovered) | C5 split-monotonic |
| 4 | fine | - | C6 monotonic |
| 5 | fine | - | C7 monotonic |
| 6 | fine | - | C8 monotonic |
| 7 | fine | - | C9 monotonic |
| 8 | fine | - | the last bit |

A split-monotonic step of C_k lowers the p plate through its a half and raises the n plate
through its b half, or does the mirror image. It moves d by C_k/512 of vref and keeps the common
mode. A monotonic step drops the higher plate only. A lift pulls a b half up on both sides,
which raises both top plates and leaves d unchanged. The logic forms the output code as
511 + sum of s_k W_k + the last bit, where each s_k is -1, 0 or +1 and W_k is the nominal unit
count of C_k.

## 2. Thresholds (walledcap.sar.thresholds)

A coarse cycle that sets C_hi and C_lo steps d by 0, +-W_lo, +-W_hi or +-(W_hi + W_lo), and its
six thresholds on d are the midpoints of neighbouring steps. With the plates at Vcm in common
mode, a p-side comparison against level t is the test d > 2 (t - 1/2) vref and an n-side one is
d < -2 (t - 1/2) vref, so each threshold pair +-m is split between the sides. The lift is half
the smallest threshold, which puts one comparison of each side on Vcm itself. The other two
levels come from a 4-bit sub-DAC. Of the sign assignments that put every lifted level on the
vref/16 grid, the one with the highest lowest level is taken. Cycle 2 has only one such
assignment. Cycle 1 has four, and the chosen one keeps every level at or above Vcm. The lifted
levels come out as the 2.5-bit/cycle paper gives them in section "Input Level Lifting
Technique", and tests/test_sar.py derives them from the weights, never from a typed list.

| cycle | thresholds on d (vref) | lift (vref) | p side tests d > | n side tests d < | levels, unlifted | levels, lifted |
|---|---|---|---|---|---|---|
| 1 | -5/8, -3/8, -1/8, 1/8, 3/8, 5/8 | 1/16 | -1/8, 3/8, 5/8 | -5/8, -3/8, 1/8 | 7/16, 11/16, 13/16 | 1/2, 3/4, 7/8 |
| 2 | -5/32, -3/32, -1/32, 1/32, 3/32, 5/32 | 1/64 | -5/32, -1/32, 3/32 | -3/32, 1/32, 5/32 | 27/64, 31/64, 35/64 | 7/16, 1/2, 9/16 |

## 3. Truth table and correction table (walledcap.sar.correction)

A cell (p, n) counts the comparators of each side that find their plate above the level. An
ideal comparison reaches seven of the sixteen cells, with the step q = p - n. These cells are
the truth table of Fig. 6 of the 2.5-bit/cycle paper.

For the other cells the table is derived from the thresholds alone. Under a common error e the
p side reads a true residue r as r + 2e and the n side reads it as r - 2e. For every cell and
every candidate step, the smallest |e| at which some input of the cell would leave the back-end
range is found exactly over the cell's polygon in (r, e). The back-end range is vref/4 after
cycle 1 and vref/16 after cycle 2. The step with the largest such error is taken, and on the
truth table's own cells that is the truth table's step. The result is q = p - n on all sixteen
cells of both cycles, which is the table that the logic holds (TABLE, verilog/correction.v).

tests/test_sar.py::test_correction_table_exhaustive compares every entry with the derivation,
and tests/test_verilog.py compares every entry of the Verilog with the Python table. The fault
correction_swap (tests/faults/correction_swap.patch) swaps two cycle-2 entries in both, and the
first of those tests then fails and names both entries.

Cycle 1. Step q of each cell, p in rows and n in columns. T marks the truth table's cells.

| p \ n | 0 | 1 | 2 | 3 |
|---|---|---|---|---|
| 0 | +0 | -1 T | -2 T | -3 T |
| 1 | +1 T | +0 T | -1 | -2 |
| 2 | +2 T | +1 | +0 | -1 |
| 3 | +3 T | +2 | +1 | +0 |

Cycle 2. Step q of each cell, p in rows and n in columns. T marks the truth table's cells.

| p \ n | 0 | 1 | 2 | 3 |
|---|---|---|---|---|
| 0 | +0 | -1 | -2 | -3 T |
| 1 | +1 | +0 | -1 T | -2 T |
| 2 | +2 | +1 T | +0 T | -1 |
| 3 | +3 T | +2 T | +1 | +0 |

## 4. Tolerance (walledcap.sar.tolerance)

### Method

An error is added to the coarse comparisons of the cycles named, and cycle 1 stays ideal unless
it is named. A common error adds the same voltage to all six comparisons of a cycle, which is
V_error of the 2.5-bit/cycle paper (Fig. 5). A single error adds it to one of the comparators
p0, p1, p2, n0, n1 and n2 alone, and the study tries each of the six and reports the worst.

The ramp is exhaustive. It holds 16 inputs inside every code of the converter's own full scale
(alpha x vref on d) and none on a code edge. An error is tolerated when every input of the ramp
gives the same code as the error-free converter. The scan rises from zero in 1 mV steps, counted
rather than timed, and is then bisected 20 times between the last pass and the first failure.
The figures sit 0.06 mV above the exact values because the ramp's nearest input lies 1/32 LSB
inside a code. Each sign is scanned on its own, and a figure for the smaller sign is the lower
of the two. The bench figure cycle2_mv is the smaller sign of a common error on the six cycle-2
comparisons over the whole ramp, and `.venv/bin/python -m walledcap.sar.tolerance` prints it.

The tolerated errors need not form one interval, so the scan step stays small. With a 10 mV
step, the common cycle-2 error at alpha = 0.97 with d within 7/8 vref passes the first failure
at 30.4 mV and reads 91.0 mV, as
`.venv/bin/python -c 'from walledcap.sar import tolerance; print(tolerance.both_signs("common", (2,), 0.97, 0.875, step=0.01))'`
prints.

"Without correction" is the decoder that knows only the seven cells of the truth table and
takes no step on any other.

### Results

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

The exact tolerance of the correction table is a second method, computed over the cell
polygons without a ramp (walledcap.sar.correction.table_tolerance).

| cycle | cycle input range (vref) | table tolerance, common error (vref) | in mV |
|---|---|---|---|
| 1 | +-1 | 1/16 | 125.00 |
| 2 | +-1/4 | 1/64 | 31.25 |
| 2 | +-1/8 | 5/64 | 156.25 |

### What holds for this design

Cycle 1 tolerates vref/16 at alpha = 1, for one comparator's offset and for an error common to
all six alike. The correction table adds nothing there.

Cycle 2 tolerates vref/64 for one comparator's offset, so independent offsets get no widening.

An error common to the six cycle-2 comparisons is tolerated up to 5 vref/64 positive and
7 vref/64 negative with the correction table, against vref/64 without it. This is the five-fold
widening of the 2.5-bit/cycle paper, section "Digital Code Error Correction". It needs every
cycle-2 input to lie inside the ideal cycle-1 residue of +-vref/8, which holds only for inputs
with |d| <= 7/8 vref. Above that, the cycle-1 end regions (q = +-3) leave residues up to
+-vref/4, and over the whole ramp the positive tolerance falls to vref/64. The tolerance bench's
figure cycle2_mv is therefore vref/64 at alpha = 1, well short of the stretch row's 5 vref/64,
and the miss is listed in signoff/pending as miss:stretch_coarse_tolerance. No table can
recover it, because a cell such as (3, 1) then holds residues from vref/16 to vref/4 for the
same error, wider than any one step leaves in range.

When the same error also acts in cycle 1, the cycle-1 residues spread past +-vref/8 and the
cycle-2 widening shrinks to vref/32 (positive, |d| <= 7/8 vref), the estimate made when the
converter was planned.

At alpha = 0.97 the steps shrink and the levels do not, so the cycle-1 residues spread past
+-vref/8 even without an error. One comparator's offset is then tolerated less in both cycles,
close to the 99 and 26.5 mV of the reviewers' own loop (Design review of the plan, finding 1),
and the common-error widening of cycle 2 is gone. With levels that scale with alpha about Vcm
the widening returns, to 0.97 x 5 vref/64 for |d| <= 7/8 vref. Such levels
need a threshold sub-DAC that tracks the main DAC's steps, for instance one built from the same
units with the same parasitic ratio. The threshold sub-DAC of the next release must do this if
the widening is to be used.

With absolute levels, what a coarse comparator may carry in cycle 2 at the alpha budget of
0.97 is about five times the planned offset sigma of 5 mV.

## 5. C3b drawn at the C5b size, run apart

Design review of the plan, finding 7, asks for the two effects of this fault to be run apart.

| case | alpha | lift shortfall (mV) | codes of the full ramp changed | largest DNL (LSB) | largest INL (LSB) |
|---|---|---|---|---|---|
| lift shortfall alone (common -93.75 mV in cycle 1) | 1.0 | 93.75 | 0 | -0.000 | 0.000 |
| C3 weight alone (C3 = 40 units, lift restored) | 1.0 | 0 | - | 25.232 | -40.706 |
| whole fault (C3b = 8 units) | 1.0 | 93.75 | - | 25.232 | -28.090 |
| lift shortfall alone (common -90.94 mV in cycle 1) | 0.97 | 90.94 | 0 | -0.000 | 0.000 |
| C3 weight alone (C3 = 40 units, lift restored) | 0.97 | 0 | - | 25.232 | -40.608 |
| whole fault (C3b = 8 units) | 0.97 | 90.94 | - | 25.232 | -27.992 |

A C3b of 8 units lifts vref/64 instead of vref/16. The shortfall alone is a common error of the
six cycle-1 comparisons, and it changes no code of the ramp at either alpha, because cycle 1
tolerates it (section 4). C3's weight alone, with C3 at 40 units instead of 64 and the lift
restored, fails INL, and so does the whole fault. The reviewers' own loop gave an INL of 28 LSB
for the whole fault (Design review of the plan, finding 7). The fault is therefore caught
through C3's weight only and never through a coarse decision. It is listed in signoff/pending
as miss:c3b_lift_shortfall_tolerated.

## 6. Loop and metrics against hand calculations

Each figure that the loop and walledcap.sar.metrics must reproduce is set against its hand
calculation. tests/test_sar.py and tests/test_metrics.py hold the same cases to their limits.

| check | hand calculation | loop or metric |
|---|---|---|
| ideal 10-bit quantiser, coherent sine, no window | SNDR 61.96 dB | SNDR 61.947 dB |
| loop, nominal weights, noise off, sine at 0.999 of full scale | SNDR 61.96 dB | SNDR 62.010 dB |
| sine with a 3rd harmonic at -70 dBc, real codes | SFDR 70.0 dB | SFDR 70.000 dB |
| sine with a 3rd harmonic at -70 dBc, rounded to 16 bits | SFDR 70.0 dB | SFDR 70.005 dB |
| C2a one unit short on the p side, ideal comparators, endpoint fit | C2's step 127.123 LSB, 0.877 LSB short | DNL -0.924 LSB at code 576, largest DNL +1.018 LSB at code 704 |
| loop, nominal weights, 8 inputs a code and every code edge | every code ideal | 0 of 9217 inputs off the ideal code |
| bench figure cycle2_mv | exact table tolerance 31.25 mV | 31.311 mV |

### The DNL expected of the C2 fault

The fault c2_missing_unit takes one unit out of C2a on the p side. C2 then falls short by
1 - 63/511 of an LSB, and code 576, where C2 starts to switch, narrows by about that much. The
dnl row reads the largest |DNL| with an endpoint fit, and the fit also stretches the other
groups by 512/511. The DNL expected of the fault is therefore the largest DNL, not the
shortfall. From unit counts with ideal comparators it is the largest DNL of the table above.

From the faulted array's extracted weights with ideal comparators the largest DNL is 0.921 LSB
at code 576. That is dnl_lsb of `signoff sim signoff/sar_core.toml loop --corner tt_3v3_27`,
run in a copy of the tree after `patch -p1 < tests/faults/c2_missing_unit.patch` and
`make all`. A corner run without a seed has zero offsets, and the bench takes the DNL with the
noise off. Design review of the plan, finding 16, gives 1.018 LSB from unit counts and
0.920 LSB from the extracted weights, from a second simulation. The same command's 40 Monte
Carlo samples, on stood-in comparator offsets, give 0.771 to 1.058 LSB.

## 7. Logic in Verilog (verilog/)

sar_logic.v runs the schedule one clock a cycle with correction.v's table. tests/test_verilog.py
compiles it with Icarus Verilog against a real-valued DAC with ideal comparators
(verilog/tb/sar_tb.v). It finds the same code as walledcap.sar.loop for the centre of each of
the 1024 codes and for 0 and 1023 beyond full scale, and every one of the 32 table entries
equal to the Python table.
