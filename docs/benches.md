# Benches

The benches in benches/ simulate the extracted cells of the analog core at the corners and
Monte Carlo samples that signoff sets. This manual gives the method of each bench that is more
than a plain ngspice deck, the figures it prints and the cases in which it fails.

## Loop bench

The loop bench, benches/loop.py, measures the weight of every switched capacitor group of the
extracted dac cell in one ngspice transient and converts with those weights through the
behavioural loop of walledcap.sar.loop. Its figures feed the specification's rows dnl, inl and
enob and the stretch row sfdr. It runs as a command bench of signoff on the cell dac, once for
each corner and sample, from the project's root.

    .venv/bin/python benches/loop.py

### Inputs

The run's settings come from signoff in the environment.

| variable | meaning |
|---|---|
| SIGNOFF_DIR | folder of the run, where the bench writes its deck loop.sp and the log loop.log |
| SIGNOFF_HEADER | models, temperature and seed of the corner |
| SIGNOFF_NETLIST | extracted netlist that holds the cell dac |
| SIGNOFF_VDD | supply, which is also the high level of the controls (V) |
| SIGNOFF_VREF | reference (V) |
| SIGNOFF_FS | sample rate, which sets the frequency of the test sine (Hz) |
| SIGNOFF_SEED | the sample's seed, empty in a corner run without mismatch |

### Weights from one transient

The deck drives vref and vss from sources and each of the 28 controls from a source at 0 or
vdd. A control at vdd puts its group's bottom plate on vss, and a control at 0 puts it on vref.
Every bottom plate starts in the sampling state of walledcap.sar.schedule, with the a halves
and C6 to C9 at vref and the b halves at vss. Cd sits on vss inside the cell. The top plates
dacp and dacn float from the start of the run.

The deck toggles one group at a time away from its sampling state and, one step later, back to
it. It takes the groups of the p side first and then those of the n side, which makes 56 edges.
Returning each group keeps the start of every step at the sampling state, in which the loop
takes its first steps, and gives each weight twice. The timing is set by these constants of the
bench.

| constant | value | use |
|---|---|---|
| STEP_NS | 80 ns | time from one edge to the next. Edge k starts at (k + 1) x STEP_NS. |
| EDGE_NS | 1 ns | rise and fall time of a control |
| READ_LEAD_NS | 1 ns | time between a reading and the next edge |
| TSTEP_NS | 1 ns | grid on which the transient is linearized and read |
| TMAX_NS | 10 ns | largest internal time step |

The bench reads v(dacp) and v(dacn) before every edge and once more after the last step. Every
driver thus has 78 ns from the end of its edge to the next reading. The dac_settle bench
measures the bottom-plate settling of every group in the extracted dac at every corner (section
Driver settling in the DAC), and the slowest group's settling to 1 mV must lie inside this time.
The readings are taken with let and print on the linearized grid, which keep 12 digits, since
meas keeps only 7.

From each edge the bench takes the group's weight on its own top plate as the step of that
plate divided by the step of the bottom plate, which is +vref for a bottom plate rising to vref
and -vref for one falling to vss. The cross-coupling of the group is the same ratio on the other
side's top plate. Each of the two figures is the mean of the toggle and the return.

### From weights to the loop

The loop moves a top plate by c dV / (sum of c + c_top) when a group of capacitance c moves
its bottom plate by dV. The bench hands the loop the measured weights of the 14 switched groups
of a side as their capacitances, Cd at its nominal share 1/512, and c_top = 1 - sum of the
weights - 1/512. The denominator is then 1, and every step of the loop equals the measured one.
Cd never switches, so its share enters only alpha. Its nominal share in place of the true
alpha/512 moves alpha by (1 - alpha)/512, which is 6e-5 at alpha = 0.97, and changes no step.

A group that moves its own top plate by w dV and the other one by x dV moves the differential
input d by (w - x) dV. The bench therefore folds the cross-coupling in and gives the loop
w - x for every group, so that every step on d is the measured one. The coarse comparisons see
the common mode move by x dV / 2, far inside their tolerance, and the loop holds no other
coupling between the sides. The figures dnl_own_lsb and inl_own_lsb repeat DNL and INL from the
own weights w alone.

### Comparators

Until the core's comparators exist, the bench stands them in. It draws the seven comparator
offsets from a normal distribution with the 5 mV offset sigma budgeted for a comparator, using
numpy's default_rng seeded with SIGNOFF_SEED. Every comparison adds noise of 1 mV rms, the bound
of the specification's noise row, drawn from the same generator. A run without a seed has zero
offsets and takes its noise from default_rng(0). The rows dnl, inl and enob are therefore met
on stood-in comparators.

### Figures

DNL and INL come from the transition levels that walledcap.sar.metrics.transitions_vec finds
with the noise off and the offsets on, with an endpoint fit. The largest magnitudes over all
codes are printed. ENOB, SNDR and SFDR come from a coherent sine of 4096 samples with a prime
number of cycles near fs/10 and no window, on d about vref/2, with the noise on. The sine
stands 0.1 dB below the converter's full scale alpha x vref, where alpha is that of the smaller
side. That keeps its peaks 5.9 LSB inside full scale, more than four times the offset sigma of
the fine comparator. One LSB of a weight is 1/512 of the side's total.

| figure | unit | meaning |
|---|---|---|
| dnl_lsb | LSB | largest \|DNL\| over all codes, read by the row dnl |
| dnl_code | code | code of the largest \|DNL\| |
| inl_lsb | LSB | largest \|INL\| over all codes, read by the row inl |
| inl_code | code | code into which the transition of the largest \|INL\| leads |
| dnl_own_lsb | LSB | largest \|DNL\| from the own weights, without the cross-coupling |
| inl_own_lsb | LSB | largest \|INL\| from the own weights, without the cross-coupling |
| enob_bits | bit | ENOB of the sine, read by the row enob |
| sndr_db | dB | SNDR of the sine |
| sfdr_db | dB | SFDR of the sine, read by the stretch row sfdr |
| alpha | | the smaller of alpha_p and alpha_n |
| alpha_p, alpha_n | | the side's folded weights on d added up, plus 1/512 |
| w_GROUP_SIDE_lsb | LSB | a group's weight on its own top plate, 512 w (for example w_c1a_p_lsb) |
| x_GROUP_SIDE_lsb | LSB | how far the group moves the other side's top plate, 512 x (for example x_c1a_p_lsb) |
| x_max_lsb | LSB | the largest \|x_GROUP_SIDE_lsb\| |
| w_return_diff_lsb | LSB | the largest difference between a toggle's weight and its return's |

### Initial condition and integration

The transient runs without uic. An .ic line holds both top plates at vref/2 while ngspice
solves the operating point, so every driver and bottom plate starts at its settled sampling
level and nothing is added to the top plates. There is no leak resistor, and hence no time
constant to compare with the run. With uic, ngspice would solve no operating point, and the
sources and drivers would rise from 0 V at the start and move the floating plates before the
first reading. With "rc" parasitics, .ic also reaches a net's other pieces only without uic.

The deck integrates with gear. The trapezoidal rule leaves the stiff nodes ringing from step to
step once the time step grows past their time constants, such as each cap_cmim's 55 mOhm series
resistor against its unit's 9.775 fF.

### Failures

The bench prints no figure and exits 1 in each of these cases.

| case | limit | what it shows |
|---|---|---|
| ngspice exits non-zero, logs an error or runs longer than the time-out | 300 s | the simulation failed |
| a reading is missing, garbled, printed twice or not finite, or the last one is off its time | | the log is not the one the deck asks for |
| a top plate's first reading differs from vref/2 | 1 mV | the .ic did not hold |
| a toggle's weight differs from its return's | 0.05 LSB | a plate leaks or a driver has not settled |
| a weight is not positive and finite, or the weights of a side add up to more than 1 | | the loop cannot take the weights |
| a figure is not finite | | the loop gave no usable figure |
| a setting in the environment is missing or not a number | | the run was not set up |

## Driver settling in the DAC

The dac_settle bench, benches/dac_settle.py, measures how long each of the 28 bottom-plate
drivers of the extracted dac cell takes to bring its group's bottom plate to within 1 mV of its
rail, on the rising and on the falling edge. No row of the specification reads it. It runs as a
command bench of signoff on the cell dac. `make long` runs it through `signoff sim` at every
corner and `make benches` at the two extreme corners (section Short and long runs).

    .venv/bin/python benches/dac_settle.py

It takes SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_VREF from the
environment, as the loop bench does, and writes its deck dac_settle.sp and the log
dac_settle.log into SIGNOFF_DIR.

### Edges

The deck sets up the dac as the loop bench does. The bottom plates start in the sampling state,
the top plates float, an .ic line holds them at vref/2 for the operating point, the transient
runs without uic, and the deck integrates with gear. It switches one group at a time away from
its sampling level and, one step later, back to it, so that every bottom plate makes one rising
and one falling edge. The p side comes first and the n side second, which makes 56 edges.

| constant | value | use |
|---|---|---|
| STEP_NS | 150 ns | time from one edge to the next. Edge k starts at (k + 1) x STEP_NS. |
| EDGE_NS | 1 ns | rise and fall time of a control |
| READ_LEAD_NS | 1 ns | time between the end of an edge's window and the next edge |
| TMAX_NS | 0.2 ns | largest internal time step |
| BAND_V | 1 mV | settling band about the rail |

The settling time of an edge runs from the start of its control edge to the last time the
bottom plate is more than BAND_V away from the rail it is driven to, which is vref for a rising
edge and vss for a falling one. For each edge, ngspice's meas finds the last crossing of the
band inside the edge's window, which ends READ_LEAD_NS before the next edge, and reads the
plate's distance from its rail at the end of the window. The band is taken about the rail and
not about the level that the plate reaches, so a plate that stops short of its rail or leaves
the band again fails the run instead of giving a short time. meas interpolates the crossing
between time points, and TMAX_NS keeps the points close enough for that. STEP_NS is more than
twice the slowest edge of the table below.

### Figures

| figure | unit | meaning |
|---|---|---|
| settle_PLATE_rise_ns | ns | settling time of the plate's rising edge (for example settle_c5b_p_rise_ns) |
| settle_PLATE_fall_ns | ns | settling time of the plate's falling edge |
| settle_max_ns | ns | the largest of the 56 settling times |
| settle_max_plate | | plate of the largest, numbered in the order of the dac's controls from 1 (ctl_c1a_p) to 28 (ctl_c9_n) |
| settle_max_rising | | 1 when the largest is a rising edge, 0 when it is a falling one |

### Results

The table gives the figures of `signoff sim -j 2 signoff/sar_core.toml dac_settle` on the dac
with its "c" extraction. The run of all five corners took 3 min 32 s with two runs at a time.

| corner | slowest edge | settle_max_ns | C1a_p rising (ns) | C4b_p rising (ns) | C5b_p rising (ns) |
|---|---|---|---|---|---|
| tt_3v3_27 | C5b_p rising | 36.52 | 15.36 | 33.45 | 36.52 |
| ss_2v7_125 | C5b_p rising | 54.84 | 22.79 | 48.91 | 54.84 |
| ss_2v7_m40 | C5b_p rising | 38.93 | 17.33 | 36.34 | 38.93 |
| ff_3v6_m40 | C5b_p rising | 25.29 | 10.76 | 23.63 | 25.29 |
| ff_3v6_125 | C5b_p rising | 37.17 | 14.49 | 33.04 | 37.17 |

The small groups settle last, because their bottom-plate wiring is large against their units.
C5b_p has 78 fF of units and 155 fF of wiring (Design review of the plan, finding 14), and in
the extracted netlist most of that wiring couples to the buses of the neighbouring groups.
Rising edges are slower than falling ones, since the pMOS pulls the plate up with vref on its
source while the nMOS has the full supply on its gate. The drivers are not yet sized for their
wiring. That is later work on the DAC floorplan.

### Hand estimate

tests/test_dac_settle.py runs the bench at tt on a stand-in dac of kit devices, with the dac's
driver sizes and 155 fF of wiring on every bottom plate, and compares both edges of C5b_p with
a hand estimate. The estimate is the driver device's on-resistance with 1 mV across it, read
from an operating point as benches/ron.sp reads the switch, times the group's units plus its
wiring, times ln(2 V / 1 mV) = 7.6. A device carries less than Vds / Ron early in the edge, so
the estimate is a lower bound, and the test requires the bench's figure to lie between 1.0 and
1.5 times it. The estimate of the rising edge is about three times that of the falling edge, so
a swapped edge or a figure off by a factor of 2 fails the test.

### The driver's own bench

benches/driver_settle.sp drives dac_driver, the 128-unit size, into an ideal 1.25 pF to vss,
with no wiring and no array. Its settle_ns is the cell's own figure and not the settling of a
group in the DAC. It times each edge from the start of the control edge, as dac_settle does, but
takes the band about the level read just before the next edge.

### What the bench does not measure

The bench measures the switched plate only. An edge also kicks the neighbouring bottom plates
through the coupling between their buses, and their drivers pull them back. Those plates and
the top plates are not measured here. The settling of the top plates belongs to the settling
bench on sar_core.

### Failures

The bench prints no figure and exits 1 in each of these cases.

| case | limit | what it shows |
|---|---|---|
| ngspice exits non-zero, logs an error or runs longer than the time-out | 480 s | the simulation failed |
| a meas finds no crossing of the band in its window | | the plate never reached its rail, or never left it |
| a reading is missing, garbled, printed twice or not finite | | the log is not the one the deck asks for |
| a plate lies outside the band at the end of its window | 1 mV | the plate did not settle in its step |
| a last crossing lies outside its edge's window | | the log is not the one the deck asks for |
| a setting in the environment is missing or not a number | | the run was not set up |

## Gallery mirror and pair benches

Two plain ngspice decks hold the primitive gallery's mirrors and differential pairs to the
rows mirror_ratio and pair_offset of the library's own specification. signoff runs them on the
cells extracted with "rc" parasitics, so that the wiring resistance of each cell enters its
figures, at the three corners of the gallery's configuration.

    signoff sim signoff/primitives.toml mirror
    signoff sim signoff/primitives.toml pair

Each deck holds every mirror or every pair of the gallery once, in one circuit. Each prints its
figure once for each cell under the one name that the row reads, and signoff judges every value
printed under that name, so the row holds the worst cell.

### Mirror bench

benches/mirror.sp feeds each mirror's reference from an ideal current source and holds its
output at the reference's voltage with a voltage-controlled voltage source of gain 1. A 0 V
source between the two reads the output current. The nMOS mirrors sit on ground, and their
references are fed from vdd. The pMOS mirrors sit on vdd, and their references are drawn to
ground.

A reference takes 10 uA a unit for the small unit (w/l 1 um / 1 um) and 20 uA a unit for the
large unit (4 um / 2 um, two fingers). Both units thus carry the same current a square and stand
at nearly the same gate-source voltage. A mirror of odd ratio has two reference units and one of
even ratio one, so the 1:1 mirrors take 20 uA and 40 uA.

| figure | unit | meaning |
|---|---|---|
| ratio_err_pct | % | \|Iout / (N x Iref) - 1\| x 100, printed once a mirror and read by the row mirror_ratio |
| ratio_err_signed_pct_CELL | % | the same error with its sign, positive when the output carries more than N times the reference (for example ratio_err_signed_pct_n_1to4_small) |
| vgs_v_CELL | V | magnitude of the reference's gate-source voltage |
| gm_id_CELL | 1/V | gm/Id of the reference, ln(1.01) over the rise of its gate-source voltage when every reference current is 1 % higher |

After printing the figures above, the deck raises every reference current by 1 % with alter
and solves a second operating point, from which it prints gm_id_CELL. It takes gm/Id from two
operating points because signoff renumbers the devices of the extracted cells, so the deck
cannot name a device to read its gm. The figures of the first operating point, and thus the
row, are unchanged by the second.

### Pair bench

benches/pair.sp drives the gates of every pair from one differential source about vdd/2, with
v(inp) = vdd/2 + vid/2 and v(inn) = vdd/2 - vid/2. Each pair has an ideal tail current and two
equal load resistors, which drop 0.5 V at balance. The nMOS pairs take their loads from vdd,
and the pMOS pairs take their tail from vdd and their loads to ground.

| size | units a half | tail current | load resistors |
|---|---|---|---|
| small, row or quad | 2 | 20 uA | 50 kOhm |
| large, quad | 2 | 40 uA | 25 kOhm |
| large, row | 4 | 80 uA | 12.5 kOhm |

A small unit then carries 5 uA and a large one 10 uA, between 2.0 and 2.5 uA a square.

The offset is the vid at which v(outp) equals v(outn). A DC sweep steps vid from -100 mV to
+100 mV in 0.1 mV, and meas finds the crossing by linear interpolation between two points. Raising
vid lowers v(outp) - v(outn) in both types, so each pair crosses once. An offset outside the
sweep leaves meas without a crossing, which voids the run and fails the row.

| figure | unit | meaning |
|---|---|---|
| vos_mv | mV | magnitude of the offset, printed once a pair and read by the row pair_offset |
| vos_signed_mv_CELL | mV | the offset with its sign, the vid = v(inp) - v(inn) at which the outputs are equal (for example vos_signed_mv_n_row_small) |
| vos_v_CELL | V | the same offset in V, as meas prints it |

### Results

The tables give the signed figures of each cell on the cells extracted with "rc", from the logs
of `signoff run signoff/primitives.toml` (build/signoff/primitives/spec/BENCH/CORNER/run.log).
That run passed both rows at every corner. The whole run, with drc,
lvs and pex of the 37 gallery cells, both benches and the fault, took 16 s.

| mirror | tt_3v3_27 (%) | ss_2v7_125 (%) | ff_3v6_m40 (%) |
|---|---|---|---|
| gal_mirror_n_1to1_small | +0.0209 | +0.0156 | +0.0268 |
| gal_mirror_n_1to4_small | +0.0198 | +0.0148 | +0.0254 |
| gal_mirror_n_1to8_small | +0.0138 | +0.0101 | +0.0178 |
| gal_mirror_n_1to1_large | +0.0368 | +0.0288 | +0.0436 |
| gal_mirror_n_1to4_large | +0.0353 | +0.0275 | +0.0419 |
| gal_mirror_n_1to8_large | +0.0210 | +0.0161 | +0.0253 |
| gal_mirror_p_1to1_small | +0.0109 | +0.0087 | +0.0129 |
| gal_mirror_p_1to4_small | +0.0102 | +0.0082 | +0.0122 |
| gal_mirror_p_1to8_small | +0.0067 | +0.0053 | +0.0080 |
| gal_mirror_p_1to1_large | +0.0191 | +0.0154 | +0.0226 |
| gal_mirror_p_1to4_large | +0.0182 | +0.0147 | +0.0215 |
| gal_mirror_p_1to8_large | +0.0096 | +0.0075 | +0.0115 |

The worst mirror is gal_mirror_n_1to1_large at ff_3v6_m40, 0.044 % against the row's 1 %.
Every output carries a little more than N times its reference. The references' gate-source
voltages are 1.00 V (small) and 1.05 V (large) for the nMOS mirrors at tt_3v3_27, and 1.43 V
and 1.48 V for the pMOS mirrors.

| pair | tt_3v3_27 (uV) | ss_2v7_125 (uV) | ff_3v6_m40 (uV) |
|---|---|---|---|
| gal_pair_n_row_small | -0.022 | -0.022 | -0.023 |
| gal_pair_n_quad_small | -0.105 | -0.101 | -0.108 |
| gal_pair_n_row_large | -0.153 | -0.156 | -0.152 |
| gal_pair_n_quad_large | -0.066 | -0.066 | -0.067 |
| gal_pair_p_row_small | +0.010 | +0.008 | +0.011 |
| gal_pair_p_quad_small | +0.048 | +0.043 | +0.053 |
| gal_pair_p_row_large | +0.111 | +0.117 | +0.108 |
| gal_pair_p_quad_large | +0.012 | +0.013 | +0.012 |

The largest offset is 0.16 uV, in gal_pair_n_row_large at ss_2v7_125, against the row's
0.5 mV. signoff takes a figure that small for one printed without its unit's prefix, so the
pair bench lists vos_mv in as_printed.

### Hand check

benches/primitive_check.py runs both decks as signoff does, with the kit's typical models at
27 C and vdd = 3.3 V, on the gallery's schematic netlists, with one cell replaced by a planted
case from tests/cases. It compares the bench's signed figure with a hand figure and fails when
the two differ by more than 20 % of the hand figure, which rejects a figure off by a factor of
2 and one of the wrong sign. It also fails when ngspice fails or a reading is missing, garbled
or printed twice. Each deck prints its row's figure, ratio_err_pct or vos_mv, once a cell under
the same name, and the check leaves those lines out and reads each cell's signed figure.
tests/test_primitive_benches.py runs it.

    .venv/bin/python benches/primitive_check.py

| case | hand figure | bench |
|---|---|---|
| gal_mirror_n_1to4_small with one of its four output units 1.1 um wide | +0.10 / 4 = +2.500 % | +2.715 % |
| gal_pair_n_row_small with its inp half 2 % wider | -0.02 / (gm/Id) = -1.854 mV, gm/Id = 10.79 /V | -1.886 mV |
| gal_pair_p_row_small with its inp half 2 % wider | +0.02 / (gm/Id) = +3.491 mV, gm/Id = 5.73 /V | +3.097 mV |

A wider output unit carries its extra width as extra current, which raises the output by that
fraction over N. A half that is wider by dW/W carries dW/W more current at the same gate
voltage, and a gate voltage of (dW/W) / (gm/Id) takes it back. gm/Id is read from an operating
point of the intact pair at vid = 0 in the bench's own circuit. An nMOS half with more width
needs less gate voltage, so the offset of the nMOS case is negative. A pMOS half needs its gate
higher to pass less current, so the offset of the pMOS case is positive. The hand figures take
the current as proportional to the drawn width.

The same run holds every other mirror within 0.01 % and every intact pair within 0.001 mV on
the schematic, which a wrong reference current, a wrong ratio in the deck or unequal loads
would exceed. On the schematic the offsets are zero by symmetry: the largest of the 24 values at the
three corners is 4.5e-9 mV, and the largest ratio error 1.4e-8 %
(`signoff sim signoff/primitives.toml pair --schematic`, and `... mirror --schematic`).

### Fault

The fault mirror_1to8_at_1to7 draws and netlists gal_mirror_n_1to8_small at ratio 7, so its
LVS passes. The bench still expects eight times the reference, and by hand the cell's
ratio_err_pct is |7/8 - 1| x 100 = 12.5 % at every corner, against the row's 1 %. In the fault
run of `signoff run signoff/primitives.toml` the row failed with 12.486 % at ss_2v7_125, the
three values of that cell outside the limit and the other 33 inside.

### Mismatch

The rows judge the systematic figures only. Choosing a size also needs the random figures, the
standard deviation of each mirror's ratio error and of each pair's input offset under the kit's
mismatch models. benches/mismatch.py runs both benches at tt_3v3_27 with mismatch samples and
prints the mean and the standard deviation of each cell's signed figure over the samples. It
also compares each mirror's standard deviation with a hand figure, as described under "Hand
check" below.

    make mismatch                                        # 100 mirror and 30 pair samples at tt_3v3_27
    .venv/bin/python benches/mismatch.py --samples N --corner CORNER
    .venv/bin/python benches/mismatch.py --no-run        # reads the runs already in build/signoff

The script calls `signoff sim signoff/primitives.toml mirror --corner tt_3v3_27 --samples 100`,
and the same for pair with --samples 30. signoff runs the deck once a sample on the rc-extracted cells, with the
kit's mismatch libraries (mos_tt_mismatch of cornerMOShv.lib) and the sample's number as
ngspice's seed, so each sample repeats exactly from run to run. The script reads
ratio_err_signed_pct_CELL and vos_signed_mv_CELL from each sample's log,
build/signoff/primitives.sim.BENCH/spec/BENCH/tt_3v3_27_sample_K/run.log. signoff's
spec/values.csv holds only the figure that a row reads, and only from the run without mismatch,
so it cannot give these figures.

The standard deviation divides by N - 1, as the sigma of signoff's own summary line does, and
the two agree to that line's three digits in the run below. With N samples a standard
deviation is known to 1/sqrt(2 (N - 1)) of itself (one standard error), 7.1 % for the mirrors'
100 samples and 13 % for the pairs' 30, and a mean to 1/sqrt(N) of the standard deviation. The
mirrors take 100 samples because their hand check needs the narrower error, and the pairs,
which have a hand figure but no check, keep 30.

The pair bench's sweep must hold the offset of every sample. Over +-20 mV, the offsets of
gal_pair_n_quad_small in sample 10 and of gal_pair_n_row_small in sample 24 fell outside it,
meas found no crossing and signoff sim failed. The sweep therefore spans +-100 mV, more than
eight standard deviations of the small nMOS pairs, in the same 0.1 mV steps. The offsets of the
run without mismatch agree with those of the narrower sweep to five digits.

#### Results

The tables are the output of `make mismatch` at tt_3v3_27, 100 samples for each mirror and 30
for each pair. It took 53 s on 8 cores with other runs sharing them, the extraction of the cells
included.

| mirror | mean ratio error (%) | standard deviation (%) |
|---|---|---|
| gal_mirror_n_1to1_small | -0.904 | 3.985 |
| gal_mirror_n_1to4_small | +0.533 | 3.446 |
| gal_mirror_n_1to8_small | -0.066 | 3.407 |
| gal_mirror_n_1to1_large | -0.054 | 1.119 |
| gal_mirror_n_1to4_large | -0.019 | 1.177 |
| gal_mirror_n_1to8_large | +0.078 | 1.255 |
| gal_mirror_p_1to1_small | -0.023 | 1.388 |
| gal_mirror_p_1to4_small | -0.246 | 1.523 |
| gal_mirror_p_1to8_small | +0.168 | 1.214 |
| gal_mirror_p_1to1_large | -0.102 | 0.434 |
| gal_mirror_p_1to4_large | +0.013 | 0.532 |
| gal_mirror_p_1to8_large | +0.008 | 0.439 |

| pair | mean input offset (mV) | standard deviation (mV) |
|---|---|---|
| gal_pair_n_row_small | -0.408 | 11.744 |
| gal_pair_n_quad_small | -2.486 | 10.446 |
| gal_pair_n_row_large | +0.009 | 2.607 |
| gal_pair_n_quad_large | -0.818 | 3.067 |
| gal_pair_p_row_small | -1.261 | 6.876 |
| gal_pair_p_quad_small | -2.257 | 7.443 |
| gal_pair_p_row_large | -0.230 | 1.765 |
| gal_pair_p_quad_large | -0.034 | 2.848 |

Every mean lies within two of its standard errors of zero, as a random error about a
systematic figure below 0.05 % or 0.001 mV should.

#### Hand check

The kit's hv MOS mismatch parameters (sg13g2_moshv_mismatch.lib, used by
sg13g2_moshv_mod_mismatch.lib) give each sg13_hv_nmos and sg13_hv_pmos instance its own
threshold shift, delvto, with a standard deviation of delvto_mm / sqrt(m W L), with W L in
um^2 and W the instance's width over all its fingers. delvto_mm is 7 mV um for the nMOS and
4.5 mV um for the pMOS. Each instance also draws a mobility factor of standard deviation
factuo_mm / sqrt(m W L), 0.5 % um for the nMOS and 0.4 % um for the pMOS, and its W and L each
with 3 nm, which does not scale with area.

The extraction gives each finger its own instance, so a half of k fingers averages k
independent shifts of delvto_mm / sqrt(w l) each. That is delvto_mm / sqrt(W L) with W L the
half's whole gate area, the same as one instance of m units in the schematic. The offset of
the pair is then sqrt(2) x delvto_mm / sqrt(W L of a half).

| pair | W L of a half (um^2) | hand figure (mV) | samples (mV) | samples / hand |
|---|---|---|---|---|
| gal_pair_n_row_small, gal_pair_n_quad_small | 2 x 1 x 0.45 = 0.9 | 10.43 | 11.74, 10.45 | 1.13, 1.00 |
| gal_pair_n_row_large | 4 x 4 x 1 = 16 | 2.47 | 2.61 | 1.05 |
| gal_pair_n_quad_large | 2 x 4 x 1 = 8 | 3.50 | 3.07 | 0.88 |
| gal_pair_p_row_small, gal_pair_p_quad_small | 2 x 1 x 0.40 = 0.8 | 7.12 | 6.88, 7.44 | 0.97, 1.05 |
| gal_pair_p_row_large | 4 x 4 x 1 = 16 | 1.59 | 1.77 | 1.11 |
| gal_pair_p_quad_large | 2 x 4 x 1 = 8 | 2.25 | 2.85 | 1.27 |

The mobility factor and the drawn W and L change the current and reach the input through
gm/Id. With the small pairs' gm/Id of 10.79 /V (nMOS) and 5.73 /V (pMOS) from the hand check
above, and each finger's 3 nm taken on the current as W/L only, they raise the hand figure by
0.4 % for the small nMOS pairs and by 3 % for the small pMOS pairs, and by less for the large
ones. The samples lie between 0.88 and 1.27 times the hand figures, within about two standard
errors of 30 samples, and a figure off by a factor of 2 either way would lie far outside.

A mirror's ratio error comes from the mismatch between its two groups of units, the reference
and the output. The reference is diode-connected, so its gate voltage follows its own
threshold shift, and the output current then moves by gm/Id times the difference of the two
groups' shifts. The mobility factor enters each group's current directly. Each group averages
its fingers' shifts over its whole gate area A = units x w x l. The W and L of each finger of
the extracted cell vary by 3 nm whatever its size, so that term averages over the fingers of
each group, k = units x fingers of a unit, with fingers of width w_f = w / fingers. The hand
figure adds three terms in quadrature, each the standard deviation of the ratio error in %.

| term | standard deviation (%) |
|---|---|
| threshold | 100 x (gm/Id) x delvto_mm x sqrt(1 / A_ref + 1 / A_out) |
| mobility | 100 x factuo_mm x sqrt(1 / A_ref + 1 / A_out) |
| W and L | 100 x 3 nm x sqrt(1 / w_f^2 + 1 / l^2) x sqrt(1 / k_ref + 1 / k_out) |

gm/Id is gm_id_CELL of the mirror bench's run without mismatch at tt_3v3_27, in
build/signoff/primitives.sim.mirror/spec/mirror/tt_3v3_27/run.log. On the schematic it lies
within 3 % of the reference device's own gm / Id (tests/test_primitive_benches.py), the
difference being the diode's output conductance and the 1 % step. benches/mismatch.py takes
the units and sizes from the gallery's table of sizes and delvto_mm, factuo_mm, dw_mm and
dl_mm from the kit's sg13g2_moshv_mismatch.lib. It prints the table below after its mirror
table, and it fails when a mirror's standard deviation lies outside 0.75 to 1.35 times the
figure of all terms. The band's ends lie 1.8 times apart, so a deviation at twice or half of
any ratio inside the band lies outside it. With the standard error of 7.1 % of 100 samples, the
band reaches 3.5 standard errors below the hand figure and 4.9 above it. The table is the output
of `make mismatch`.

| mirror | gate area, reference and output (um^2) | gm/Id (1/V) | threshold term (%) | all terms (%) | samples (%) | samples / all terms |
|---|---|---|---|---|---|---|
| gal_mirror_n_1to1_small | 2, 2 | 4.82 | 3.375 | 3.438 | 3.985 | 1.16 |
| gal_mirror_n_1to4_small | 1, 4 | 4.82 | 3.773 | 3.844 | 3.446 | 0.90 |
| gal_mirror_n_1to8_small | 1, 8 | 4.82 | 3.580 | 3.647 | 3.407 | 0.93 |
| gal_mirror_n_1to1_large | 16, 16 | 4.47 | 1.105 | 1.129 | 1.119 | 0.99 |
| gal_mirror_n_1to4_large | 8, 32 | 4.47 | 1.236 | 1.262 | 1.177 | 0.93 |
| gal_mirror_n_1to8_large | 8, 64 | 4.47 | 1.172 | 1.198 | 1.255 | 1.05 |
| gal_mirror_p_1to1_small | 2, 2 | 2.44 | 1.100 | 1.245 | 1.388 | 1.12 |
| gal_mirror_p_1to4_small | 1, 4 | 2.44 | 1.230 | 1.392 | 1.523 | 1.09 |
| gal_mirror_p_1to8_small | 1, 8 | 2.44 | 1.167 | 1.320 | 1.214 | 0.92 |
| gal_mirror_p_1to1_large | 16, 16 | 2.34 | 0.372 | 0.425 | 0.434 | 1.02 |
| gal_mirror_p_1to4_large | 8, 32 | 2.34 | 0.416 | 0.475 | 0.532 | 1.12 |
| gal_mirror_p_1to8_large | 8, 64 | 2.34 | 0.394 | 0.451 | 0.439 | 0.97 |

The threshold term dominates. The mobility and W and L terms raise the hand figure by about
2 % for the nMOS mirrors and by 13 % to 14 % for the pMOS mirrors, whose gm/Id is half as
large. The samples lie between 0.90 and 1.16 times the figures of all terms, 1.02 on average.
Samples 1 to 30 alone lie between 0.70 and 1.16 times. Their lowest, gal_mirror_n_1to8_small,
is a low draw of its reference, whose gate-source voltage has a standard deviation of 4.8 mV
over those samples against delvto_mm / sqrt(1 um^2) = 7.0 mV. Over 100 samples it gives
3.407 % against 3.647 %, 0.93 times.

#### Failures

The script fails, and names the reason, when signoff sim does not start or exits non-zero,
for instance on a sample whose offset leaves the sweep. It fails when a sample from 1 to N is
missing or one past N is present, which would come from another run, and when a sample's deck
loads no MOS mismatch library or two samples share a seed. It fails on a log with an ngspice
error line, a log that lacks a cell of the configuration, prints one twice or names one that
the configuration does not hold, and on a value that is not a finite number. For the mirrors'
hand check it fails when PDK_ROOT is not set, when the kit's sg13g2_moshv_mismatch.lib cannot
be read or does not set each parameter once as a positive number, when the run without
mismatch lacks a gm_id_CELL or gives one that is not a positive number, and when a mirror lies
outside 0.75 to 1.35 times its hand figure. No row of the specification reads these
figures.

## Comparator benches

A command bench and five plain ngspice decks measure the comparator cell. signoff runs them on
the comparator extracted with "rc" parasitics at every corner of the core's specification. The
row noise reads the noise bench, and no row reads the others, which print their figures and fail only on a
failed run. `make long` runs those at every corner with their whole sweeps, and `make benches`
runs their short form (section Short and long runs).

    signoff sim signoff/sar_core.toml noise
    signoff sim signoff/sar_core.toml offset --corner tt_3v3_27 --samples 40
    signoff sim signoff/sar_core.toml comparator_range --schematic

| bench | deck or command | measures |
|---|---|---|
| noise | benches/noise.py | the fine comparator's noise as a decision sees it, the preamplifier's and the latch's |
| offset | benches/offset.sp | trip point of the whole decision, latch included |
| comparator_range | benches/comparator_range.sp | trip point and decision time over the input common-mode range |
| comparator_cin | benches/comparator_cin.sp | capacitance into inp against its voltage |
| kickback | benches/kickback.sp | steps on a top plate from the decisions and from en |
| comparator_power | benches/comparator_power.sp | mean supply current at 1 MS/s |

Each bench feeds ibias from an ideal current source. The fine comparator takes the current
IBIAS["fine"] of cells/comparator_sizes.py, 1.2 uA, and a coarse one IBIAS["coarse"], 0.4 uA,
and tests/test_comparator_benches.py holds every deck and the noise bench to that table, so that a retuned table
cannot leave a deck behind. A deck that measures both instances runs them one after the other
and names its figures with the suffix fine or coarse. The differential decks drive
v(inp) = cm + vid/2 and v(inn) = cm - vid/2 from one source vid.

The decisions follow the converter's timing. A conversion of 1000 ns is 200 ns of sampling and
eight cycles of 100 ns, and clk is high for the last 40 ns of a cycle. The comparator has 30 ns
from the point where clk rises through vdd/2 to the point where the winning output crosses
vdd/2, at an input of half an LSB (1.953 mV). A decision counts when v(outp) - v(outn), or
v(outn) - v(outp) for the other side, reaches vdd/2. A wrong decision never reaches it, since
the losing output stays at vss.

### Noise bench

The noise bench, benches/noise.py, is a command bench on the fine comparator at a common mode
of vref/2. It measures the noise that a decision sees in two parts, the preamplifier's noise at
its output referred by its gain, and the latch's own noise from noisy decisions. It prints
both and their root sum of squares, vn_rms_mv, which the row noise reads.

    signoff sim signoff/sar_core.toml noise --corner ss_2v7_125

For the preamplifier the bench holds clk low and en high. A DC sweep of vid from -150 mV to
+150 mV in 0.1 mV steps finds the preamplifier's trip point, where v(xdut.preamp_p) equals
v(xdut.preamp_n). The span covers the trip point of a comparator whose pMOS input device on
inp is at half width, 138 mV from zero. At the trip point an operating point gives the gm of
each preamplifier device, and .noise runs from fs/4096 (244.14 Hz, the converter's FFT record)
to 1 GHz, 50 points a decade, from the input source vid to v(xdut.preamp_p, xdut.preamp_n). The
bench integrates the output noise over the band and divides it by the low-frequency
differential gain, the ratio of the output and input densities at the lowest frequency. The
latch decides on the preamplifier's output, so noise that the preamplifier does not pass to its
output does not reach a decision. Referred by the gain at each frequency instead, the noise
above the preamplifier's bandwidth, where the gain falls to 0.1 to 0.4, would count several
times over, and the figure would grow with the band's end. The bench also prints the
bandwidth, the first frequency at which the gain falls below its low-frequency value over
sqrt(2).

For the latch the bench first runs a decision without noise at half an LSB from the
preamplifier's trip point. The summed gm of the nMOS cross pair peaks where the latch's outputs
part, which marks the start of regeneration, and the gm of every latch unit is read there. At
the trip point itself that peak would wait on metastability. A bisection of transients without
noise, 8 halvings over +-4 mV about the preamplifier's trip point, then finds the trip point of
the whole decision. Both ends of the span must decide their way, or the run is void. The latch's
offset adds less than 1 mV to the preamplifier's trip point at every corner.

The bench then adds a noise current across drain and source of every unit of the latch's input
pair, both cross pairs and its tail, each white with the one-sided density 4kT (2/3) gm at the
unit's gm at the start of regeneration. A current is a Gaussian sequence on a grid, linear in
between, which numpy draws from a fixed seed, and it is zero outside each decision's window
from clk's rise to 5 ns past the start of regeneration. ngspice's trnoise would not repeat from
run to run. Each grid value has the variance 4kT (2/3) gm / (2 step), so that the charge over a
long window has white noise's variance. Over N steps from clk's rise it has (N - 3/4) / N of it,
so the step is an eighth of the time to regeneration, at most 1 ns, and a decision keeps 91 % of
the variance or more. The latch integrates for 2 ns at ff_3v6_m40, where a fixed 1 ns step would
keep 5/8. The bench prints the step as noise_step_ns. The reset switches and the output inverters get no source, since they are off or
follow the decision. One transient of the converter's 100 ns cycles then makes one uncounted
decision from the operating point, 100 decisions at the trip point less an estimate of the
latch's sigma, and 100 at the trip point plus it. The estimate is sqrt(4kT (2/3) / (gm T)) / A,
with gm the mean gm of an input half, T the time from clk's rise to the start of regeneration
and A the preamplifier's gain. A decision is the sign of v(outp) - v(outn) 39 ns after clk
rises. With the fractions of ones p1 and p2 at the inputs v1 and v2, the latch's sigma at the
comparator's input is (v2 - v1) / (Q(p2) - Q(p1)), with Q the inverse of the normal
distribution. The preamplifier is free of noise in this run, so the figure is the latch's own.
With 100 decisions at each input it is known to about 11 % (one standard error) when the
fractions lie near 0.16 and 0.84, and to about 20 % when they lie near 0.3 and 0.7, as they do
at most corners, where the estimate falls short of the sigma. At ff_3v6_m40 a fixed step of
1 ns gave 0.133 mV, and steps of a quarter, an eighth and a sixteenth of the time to
regeneration gave 0.170, 0.258 and 0.200 mV, the last two apart by about their statistical
error (the noise bench with STEPS_IN_INTEGRATION set to each, on the corner's extracted
netlist).

| figure | unit | meaning |
|---|---|---|
| vn_rms_mv | mV | root sum of squares of preamp_mv and latch_mv, read by the row noise |
| preamp_mv | mV | the preamplifier's output noise over the band over preamp_gain |
| latch_mv | mV | the latch's own noise at the comparator's input |
| preamp_trip_mv | mV | the preamplifier's trip point, vid |
| trip_mv | mV | the trip point of the whole decision, vid |
| preamp_gain | | low-frequency differential gain of the preamplifier |
| preamp_bandwidth_mhz | MHz | where the gain falls to preamp_gain / sqrt(2) |
| preamp_output_mv | mV | the preamplifier's output noise over the band |
| regeneration_ns | ns | from clk's rise through vdd/2 to the start of regeneration |
| noise_step_ns | ns | step of the noise currents' grid, regeneration_ns / 8 and at most 1 ns |
| latch_input_mv | mV | the estimate of the latch's sigma, the distance of either input from trip_mv |
| latch_low_fraction, latch_high_fraction | | fractions of ones at the two inputs |
| latch_unresolved | | decisions whose v(outp) - v(outn) had not reached vdd/2 in 39 ns |
| gm_DEVICE_us | uS | gm of each preamplifier device at its trip point and of each latch device at the start of regeneration, the sum of its units |

The bench runs about 3 to 4 minutes a corner on one core, most of it in the 201 decisions of
the latch's transient.

The bench finds each device's units in the extracted netlist by model, size, gate and the pair
of channel nets, since the extraction may swap drain and source, and fails when their m do not
add up to the schematic's. It fails, and names the reason, when a setting from signoff or the
schematic netlist is missing, ngspice fails, logs an error line or runs longer than 1200 s, a
reading is missing, garbled or printed twice, a gm is not positive, the gain never falls to
its bandwidth's level in the band, an end of the trip search does not decide its way, or a
fraction of ones is 0 or 1 or does not rise from the lower input to the higher.

### Offset bench

The offset bench finds the trip point of the whole decision at the fine common mode. It first
finds the trip point of the preamplifier, as the noise bench does, from a DC sweep of vid from
-150 mV to +150 mV in 1 mV steps with clk low, and then bisects a span of 8 mV on either side
of it. The preamplifier's gain at its trip point is only about 2.7 at tt_3v3_27, so the latch's
own offset moves the decision's trip point away from the preamplifier's, and the span holds
that part. Each step of the search is one transient of two cycles at the same vid, with clk
rising through vdd/2 at 20.05 ns and 120.05 ns, and reads which output is higher 30 ns after
the second rise. The first decision only sets the state in which the second starts, as in the
converter, where every decision follows another. The first cycle starts 40 ns into its low
phase, since the latch is already reset at the operating point, and the second has the
converter's 60 ns of reset before it. A first decision from the operating point starts from a
state that no decision in the converter sees, and on the extracted cell at ss_2v7_m40 it turned
at -2.0 mV where the second turned at +2.6 mV, whichever way the first had gone. Ten halvings
of the 16 mV span leave 16 uV. Before the search, vid at each end of the span must decide its
way within 30 ns, or its measure fails and voids the run. A decision whose trip point lies
outside the span turns one end the wrong way, so the search never clamps a trip point to an end
of its span, and a preamplifier whose trip point lies outside the DC sweep voids the run as
well.

The search about the preamplifier's trip point gives the trip points of the former search over
+-150 mV, 14 halvings that left 18 uV, within one step of its own. Both decks were run with
ngspice, at the fine bias of 1.6 uA that the cell had before, on the corner headers and the extracted comparator that `signoff run` wrote. At the five
corners the two differ by 0.0 uV to 12.2 uV, for example -0.5157 mV against -0.5035 mV at
ff_3v6_m40 and -0.1416 mV against -0.1373 mV at ss_2v7_125, and over seeds 1 to 12 at
tt_3v3_27 by at most 14.5 uV. The preamplifier's trip point lies within 8 uV of zero at every
corner. Over the 40 samples of `make long` the preamplifier's trip point, preamp_trip_mv, spans
-12.36 mV to +8.55 mV, and the latch's part, vos_mv less preamp_trip_mv, -5.05 mV to +3.10 mV
with a sigma of 2.06 mV, so the span's 8 mV hold it with a margin of 3.9 sigma.

| figure | unit | meaning |
|---|---|---|
| vos_mv | mV | the trip point, vid at which the decision turns |
| preamp_trip_mv | mV | the preamplifier's trip point, the middle of the span |
| high_end_ns, low_end_ns | ns | decision time at the ends of the span, 8 mV from the preamplifier's trip point |

A run is one mismatch sample, and signoff's samples give the spread. `signoff sim
signoff/sar_core.toml offset --corner tt_3v3_27 --samples 40` runs seeds 1 to 40 with the
kit's mismatch libraries and prints the range and sigma of vos_mv.

### Common-mode range bench

The range bench takes the fine bias at common modes of 0.85 V, 1.0 V, 1.5 V and 1.85 V, and
the coarse bias at the same common modes and at 0.875 V and 1.125 V, the lowest and highest
threshold levels of cycle 2. At each common mode it first finds the trip point of the whole
decision. Then it runs two cycles twice. The input stands half an LSB on one side of the trip
point in the first cycle and moves to half an LSB on the other side 1 ns after clk falls, and
the second decision, from 120.05 ns, must go the new way within 30 ns. Each side of the trip
point is decided once in this way.

The search for the trip point starts from the preamplifier's trip point, which a DC sweep of
vid from -150 mV to +150 mV in 0.5 mV steps finds with clk low, as in the offset bench. The
latch's own offset, divided by the preamplifier's gain of about 2.7, moves the decision's trip
point away from the preamplifier's. On the extracted cell that part is 0.06 to 1.19 mV over the
corners and 0.19 mV at ss_2v7_125, so the search halves a span of 2 mV on either side of the
preamplifier's trip point. Five halvings leave 0.125 mV. Each step is one transient of two
cycles at the same vid that reads the second decision, as in the offset bench. After the
search, vid at each end of the span, the same in both cycles, must decide its way within 30 ns.
A trip point outside the span turns one end the wrong way and voids the run, so the search never
clamps a trip point to an end of its span. A search takes the DC sweep and seven transients,
where eleven halvings of the whole +-150 mV leave 0.146 mV. Such a search, run at ss_2v7_125 and
ff_3v6_m40 on the same extracted cell with the fine bias at 1.6 uA, gave trip points within 0.111 mV of these, less than one
step of either search.

| figure | unit | meaning |
|---|---|---|
| trip_mv_INSTANCE_cmLEVEL | mV | trip point, for example trip_mv_coarse_cm1850 |
| preamp_trip_mv_INSTANCE_cmLEVEL | mV | the preamplifier's trip point, the middle of the span |
| delay_ns_INSTANCE_cmLEVEL_above | ns | decision time at half an LSB above the trip point |
| delay_ns_INSTANCE_cmLEVEL_below | ns | decision time at half an LSB below it |
| preamp_mv_INSTANCE_cmLEVEL_above, _below | mV | v(xdut.preamp_p) - v(xdut.preamp_n) at 120 ns in the same runs |
| delay_ns_INSTANCE_cmLEVEL_high_end, _low_end | ns | decision time at the ends of the span, 2 mV from the preamplifier's trip point |
| delay_ns | ns | the largest decision time at half an LSB in the run |
| trip_largest_mv | mV | the largest \|trip point\| of the run |

The preamplifier inverts, so that its difference is negative for a vid above the trip point.
The half-LSB steps are too small to leave any recovery, and their preamp_mv figures are the
settled output half an LSB from the trip point. On the extracted cell they lie between 2 and
8 mV, unequal on the two sides, since the trip point holds the latch's offset.

A decision at an end of the span or at half an LSB that goes the wrong way or takes longer than
30 ns leaves its measure empty. The delay figure computed from it then has no value, which
voids the run, and signoff reports the measure that found nothing. On a copy of the deck whose
windows were cut to 0.45 ns, run on the schematic at ss_2v7_125, every such measure failed and
the figures computed from them logged errors, while the recovery cases printed 0.

The short form, which `make benches` runs, decides at half an LSB at 0.85 V and 1.85 V alone
and searches the trip point at the common modes of the recovery cases as well, for those cases.
The long form, `signoff sim signoff/sar_core.toml comparator_range --at long=1` in `make long`,
decides at every common mode.

### Recovery

The range bench also makes the largest step that each comparator sees between two decisions
of a conversion, from the input of one decision to half an LSB the other way of the next. As in
the half-LSB cases, the first input stands from the start, the step comes 1 ns after clk falls,
and the second decision starts 59 ns later, at 120.05 ns.

A coarse comparator k compares a top plate with level k of the ascending threshold levels,
1.0, 1.5 and 1.75 V in cycle 1 and 0.875, 1.0 and 1.125 V in cycle 2 (The 2.5-bit/cycle study,
section 2). In cycle 1 a plate stands 0.125 V above its sampled input, from the lift of C3b.
The step q of cycle 1 moves it by -q x 0.25 V, and C3b down with C5b up moves it by
-0.09375 V more. The plate that lands on level k in cycle 2 is therefore level k + 0.25 q +
0.09375 V in cycle 1, where q must be the step that the correction table gives for that plate
with the inputs at a common mode of vref/2. Of these plates the one furthest below level k and
the one furthest above it make the cases rise and fall. Comparator 0 reaches 0.875 V only from
q = -3 and has no fall case. The fine comparator sees the C3 + C4 step of cycle 2, 0.375 V on
d, at the common mode of 1.03125 V that the lift of C5b gives, and then d near zero at 1.0 V in
cycle 3. It is clocked from cycle 3 on, so its first decision in the bench is one the converter
does not make, and it only sets the latch as in the other cases.

| case | first cycle, v(inp) / v(inn) | second cycle, common mode | winning output |
|---|---|---|---|
| fine_rise | 0.84375 / 1.21875 V | 1.0 V | outp |
| fine_fall | 1.21875 / 0.84375 V | 1.0 V | outn |
| coarse0_rise | 0.21875 / 1.0 V | 0.875 V | outp |
| coarse1_rise | 0.34375 / 1.5 V | 1.0 V | outp |
| coarse1_fall | 1.84375 / 1.5 V | 1.0 V | outn |
| coarse2_rise | 0.46875 / 1.75 V | 1.125 V | outp |
| coarse2_fall | 1.96875 / 1.75 V | 1.125 V | outn |

In the second cycle vid is the trip point at that common mode plus or minus 1.953 mV, toward
the winning output. tests/test_comparator_benches.py derives the table from walledcap.sar's
schedule, levels and correction table and holds the deck's lists to it.

| figure | unit | meaning |
|---|---|---|
| recovery_CASE | | 1 when the winning output leads by vdd/2 within 30 ns of clk's rise, 0 otherwise |
| recovery_preamp_mv_CASE | mV | v(xdut.preamp_p) - v(xdut.preamp_n) at 120 ns, just before clk rises |
| recovery_delay_ns_CASE | ns | decision time, printed only when the decision is right |

A wrong recovery decision of a coarse comparator does not void the run, since it is a listed
miss. One of the fine comparator, which recovers at every corner, echoes an error line and
voids the run. The deck reads by how much the winning output leads the losing one
with a max measure over the 30 ns, which always finds a value, and measures the decision time
only after a right decision, so that no measure is left empty. The preamp figure shows how far
the preamplifier is from the settled half-LSB figures of the same common mode.

The table gives each recovery decision of `signoff sim signoff/sar_core.toml comparator_range
--at long=1` on the extracted comparator, as `make long` ran it, and, in the last column, of the
same command with --schematic. Both runs are of 2026-12-23, with the fine bias at 1.2 uA and the
coarse bias at 0.4 uA. Each cell gives the decision, then the preamplifier's difference at
120 ns in mV and, after the slash, the settled difference of the half-LSB decision toward the
same output at the same common mode.

| case | tt_3v3_27 | ss_2v7_125 | ss_2v7_m40 | ff_3v6_m40 | ff_3v6_125 | ss_2v7_125, schematic |
|---|---|---|---|---|---|---|
| fine_rise | right, -4.31 / -4.41 | right, -4.59 / -5.04 | right, -4.92 / -4.95 | right, -3.53 / -3.53 | right, -3.60 / -3.93 | right, -5.76 / -5.76 |
| fine_fall | right, +6.01 / +6.09 | right, +5.70 / +6.11 | right, +5.25 / +5.28 | right, +6.37 / +6.39 | right, +6.82 / +7.11 | right, +5.40 / +5.40 |
| coarse0_rise | wrong, +4.79 / -3.50 | wrong, +7.57 / -4.61 | wrong, +2.48 / -4.77 | wrong, +4.41 / -2.50 | wrong, +9.01 / -1.95 | right, -5.31 / -5.32 |
| coarse1_rise | wrong, +1.68 / -3.51 | wrong, +4.02 / -4.62 | wrong, -0.30 / -4.79 | wrong, +1.54 / -2.51 | wrong, +5.18 / -1.96 | right, -5.32 / -5.33 |
| coarse1_fall | right, +2.44 / +6.37 | right, +0.06 / +5.60 | right, +1.72 / +5.11 | right, +3.83 / +7.15 | right, +2.98 / +8.15 | right, +5.00 / +5.00 |
| coarse2_rise | wrong, +0.83 / -3.52 | wrong, +3.12 / -4.62 | right, -1.10 / -4.81 | right, +0.66 / -2.52 | wrong, +4.20 / -1.96 | right, -5.00 / -5.00 |
| coarse2_fall | right, +2.93 / +6.38 | right, +1.17 / +5.61 | right, +1.91 / +5.12 | right, +4.06 / +7.18 | right, +3.99 / +8.17 | right, +5.33 / +5.33 |

The fine comparator recovers at every corner. Its preamplifier falls short of its settled
figure by at most 0.45 mV, at ss_2v7_125, and each recovery decision takes within 0.13 ns of
the half-LSB decision toward the same output at 1.0 V, 15.48 ns at most at ss_2v7_125. The
coarse comparator recovers on the schematic, where every recovery decision goes the right way
at all five corners, but not after extraction. There its preamplifier is still several mV short
of its settled figure 59 ns after a step, and it decides coarse0_rise and coarse1_rise the wrong
way at every corner and coarse2_rise at three of the five. The fall cases go the right way, at
ss_2v7_125 in 13.70 ns and 11.21 ns against 9.97 ns at half an LSB. The miss is listed in
signoff/pending as miss:comparator_coarse_recovery.

### Input capacitance bench

The capacitance bench drives inp with a 1 MHz AC source and reads the capacitance
-Im(i(vinp)) / (2 pi f) at every v(inp) from 0.85 V to 1.85 V in 25 mV steps, with clk low.
The reset latch leaves the preamplifier amplifying, so the Miller part of the input devices'
gate-drain capacitance is included near v(inp) = v(inn). The fine comparator's inn sits at
1.0 V, the common mode of the other top plate. A coarse comparator's inn sits at each threshold
level of the coarse decisions, 0.875, 1.0, 1.125, 1.5 and 1.75 V. The instance off repeats the
coarse levels with en low and no bias current. The short form takes v(inp) at 0.85 V and
1.85 V only, the fine comparator's level and the first and last level of each other instance,
0.875 V and 1.75 V, and its figures over all levels cover those cases only.

| figure | unit | meaning |
|---|---|---|
| cin_largest_ff_INSTANCE_innLEVEL | fF | largest capacitance over the sweep, for example cin_largest_ff_coarse_inn1750 |
| cin_smallest_ff_INSTANCE_innLEVEL | fF | smallest capacitance over the sweep |
| cin_change_ff_INSTANCE_innLEVEL | fF | the change over the sweep, largest less smallest |
| cin_largest_ff_INSTANCE, cin_smallest_ff_INSTANCE | fF | the same over all levels of an instance |
| cin_four_inputs_ff | fF | the fine comparator's largest plus three times a coarse one's, the most that the four inputs on a top plate can load it |

### Kickback bench

The kickback bench puts inp on a top plate of 5 pF, 4 pF to ground and 1 pF to a bottom plate,
with inn at 1.0 V. An ideal switch samples the plate at 1.0 V and opens at 50 ns. The bottom
plate then moves the top plate 50 mV above and below inn in turn, while clk is low, and the
comparator makes four decisions, the first at 160 ns. The 50 mV lie well past the extracted
cell's systematic offset, so that the decisions go the plate's way. With clk low, en falls at 550 ns and rises
at 650 ns. The deck runs once with the fine bias and once with the coarse bias.

A decision that goes the wrong way or takes longer than 30 ns voids the run, as in the range
bench. The plate is read with let on a grid of 50 ps, which keeps 12 digits where meas keeps 7.
Figures are in LSB of 3.906 mV, vref/512 on the differential input.

| figure | unit | meaning |
|---|---|---|
| kick_lsb | LSB | largest change of the plate from 1 ns before clk rises to 0.5 ns before it falls |
| cycle_kick_lsb | LSB | largest change from 1 ns before clk rises to 19.5 ns after the reset |
| kick_peak_lsb | LSB | largest excursion of the plate during a decision |
| en_fall_lsb_INSTANCE, en_rise_lsb_INSTANCE | LSB | change of the plate from 1 ns before an edge of en to 49 ns after it |
| en_step_lsb | LSB | the largest \|change\| at an edge of en |
| delay_ns_INSTANCE | ns | the largest decision time of the four |

The step at en is the charge that the input devices' channels give back when their bias turns
off or on. It lands on the plate only when en changes while the plate floats. The comparator's
description allows en to change only while the top plates sample, when the input source takes
the charge. The figures scale with the inverse of the plate's capacitance.

### Supply current bench

The supply current bench runs a fine and a coarse comparator from supplies of their own, each
of which also feeds its bias current, on an input 2 mV above inn. The fine comparator decides in
cycles 3 to 8 and the coarse one in cycles 1 and 2, and 10 fF on each output stands in for the
logic. The bench averages each supply's current over the second of two conversions at 1 MS/s.
Fewer decisions than the instance's six or two, counted on either output, void the run.

| figure | unit | meaning |
|---|---|---|
| idd_fine_ua | uA | mean supply current of the fine comparator |
| idd_coarse_ua | uA | mean supply current of a coarse comparator |
| idd_comparators_ua | uA | the core's seven comparators, one fine and six coarse |

### Integration

The transient decks integrate with Gear's method and reltol = 1e-4. With trapezoidal steps, some
clk edges failed to converge at ff_3v6_m40 ("timestep too small" on the ibias net). With the
default reltol and steps of up to 0.1 ns, decisions near the trip point on the symmetric
schematic went the wrong way by up to 1.2 mV. With both settings every trip point on the
schematic lies within the resolution of its search. The decks limit the step to 0.5 ns, five
times the tran step, which takes about a third of the run time of steps limited to 0.1 ns. On
one sample of the extracted cell at tt_3v3_27 the offset bench's trip point moved by 18 uV, one
step of the search over +-150 mV that the bench then had, and its decision times by 2 ps.

The noise bench adds rshunt = 1e15 Ohm, a shunt from every node to ground, because the first
point of its DC sweep did not converge at ff_3v6_m40 with the fine bias at 1.2 uA without it.
Such a shunt passes 1 fA a volt, and its noise current lies ten orders below a latch device's. The
offset and range decks meet the same failed gmin and source stepping at ff_3v6_m40 and reach
their operating points by ngspice's transient operating point, which signoff accepts. The noise
bench's own log check counts such a line as a failure, and the shunt keeps it out.

### Results

The tables give every corner for the fine comparator at a bias of 1.2 uA and a coarse one at
0.4 uA, the currents of cells/comparator_sizes.py, from runs of 2026-12-23. The first table is
the comparator that cells/comparator.py draws, extracted with "rc". Its noise rows come from
`signoff run signoff/sar_core.toml` and the others from `make long`, which runs the range and
capacitance benches in their long form with --at long=1. The second table comes from the same
benches with --schematic, the noise bench as `signoff sim signoff/sar_core.toml noise
--schematic`. The range bench's decision time, delay_ns, is the largest of its 20 half-LSB
cases at the corner.

Extracted:

| figure | tt_3v3_27 | ss_2v7_125 | ss_2v7_m40 | ff_3v6_m40 | ff_3v6_125 |
|---|---|---|---|---|---|
| vn_rms_mv (mV) | 0.267 | 0.239 | 0.181 | 0.304 | 0.257 |
| preamp_mv (mV) | 0.180 | 0.207 | 0.161 | 0.160 | 0.202 |
| latch_mv (mV) | 0.198 | 0.120 | 0.083 | 0.258 | 0.158 |
| preamp_bandwidth_mhz (MHz) | 44.4 | 33.7 | 48.7 | 51.0 | 37.0 |
| vos_mv (mV) | -0.27 | -0.13 | -0.08 | -0.60 | -0.61 |
| trip_largest_mv, range (mV) | 0.56 | 0.19 | 0.06 | 0.94 | 1.19 |
| delay_ns, range (ns) | 5.39 | 15.43 | 10.72 | 3.39 | 5.29 |
| cin_largest_ff_fine (fF) | 22.2 | 22.5 | 22.4 | 22.5 | 22.1 |
| cin_smallest_ff_fine (fF) | 17.4 | 17.7 | 17.5 | 17.2 | 17.4 |
| cin_largest_ff_coarse (fF) | 21.5 | 21.7 | 22.4 | 21.7 | 21.4 |
| cin_smallest_ff_coarse (fF) | 17.3 | 17.6 | 17.4 | 17.2 | 17.3 |
| cin_largest_ff_off (fF) | 19.3 | 19.5 | 19.5 | 19.2 | 19.2 |
| cin_four_inputs_ff (fF) | 86.7 | 87.5 | 89.7 | 87.8 | 86.4 |
| cycle_kick_lsb (LSB) | 0.0006 | 0.0006 | 0.0003 | 0.0007 | 0.0011 |
| kick_peak_lsb (LSB) | 0.016 | 0.009 | 0.011 | 0.023 | 0.023 |
| en_step_lsb (LSB) | 0.127 | 0.139 | 0.113 | 0.121 | 0.145 |
| idd_fine_ua (uA) | 37.1 | 35.3 | 34.4 | 38.2 | 39.1 |
| idd_coarse_ua (uA) | 12.6 | 11.9 | 11.7 | 13.2 | 13.3 |
| idd_comparators_ua (uA) | 112.9 | 106.7 | 104.3 | 117.2 | 119.1 |

Schematic:

| figure | tt_3v3_27 | ss_2v7_125 | ss_2v7_m40 | ff_3v6_m40 | ff_3v6_125 |
|---|---|---|---|---|---|
| vn_rms_mv (mV) | 0.533 | 0.686 | 0.365 | 0.762 | 0.596 |
| preamp_mv (mV) | 0.342 | 0.396 | 0.304 | 0.300 | 0.387 |
| latch_mv (mV) | 0.409 | 0.561 | 0.201 | 0.700 | 0.453 |
| preamp_bandwidth_mhz (MHz) | 185.2 | 140.5 | 203.1 | 212.6 | 154.0 |
| vos_mv (mV) | +0.008 | -0.008 | -0.008 | -0.008 | +0.008 |
| trip_largest_mv, range (mV) | 0.063 | 0.063 | 0.063 | 0.063 | 0.063 |
| delay_ns, range (ns) | 1.57 | 4.02 | 2.70 | 1.03 | 1.63 |
| cin_largest_ff_fine (fF) | 11.1 | 10.7 | 11.2 | 11.6 | 11.2 |
| cin_largest_ff_coarse (fF) | 10.4 | 10.4 | 11.1 | 10.9 | 10.4 |
| cin_four_inputs_ff (fF) | 42.4 | 41.8 | 44.6 | 44.3 | 42.4 |
| en_step_lsb (LSB) | 0.126 | 0.134 | 0.111 | 0.123 | 0.147 |
| idd_comparators_ua (uA) | 98.9 | 95.3 | 93.9 | 101.6 | 102.2 |

On the schematic every vos_mv and trip point lies within the resolution of its search, as the
symmetric circuit should give. The extracted cell has a systematic offset of -0.08 mV to
-0.61 mV for the fine bias and up to -1.19 mV for the coarse bias. Its layout mirrors each
differential path about the axis of its zone, with vss shields between the twin tracks. The
extracted inp carries about 11 fF more than the schematic's, so that the four inputs of a top
plate take 86 to 90 fF, well over the about 54 fF that the plate has left for them, the
sampling switch's 7.9 fF and the wiring.

The noise is higher on the schematic than after extraction at every corner. Without the
wiring's capacitance the preamplifier's outputs reach about four times the bandwidth, 140 to
213 MHz against 34 to 51 MHz, and its output noise over its gain, which goes with kT over that
capacitance, is about 1.9 times the extracted cell's. The latch without its wiring regenerates
three to four times sooner, and its part is 2.1 to 4.7 times the extracted cell's, with the
largest, 0.700 mV, at ff_3v6_m40.

`make long` also runs the offset bench on 40 mismatch samples at tt_3v3_27, seeds 1 to 40. On
the extracted cell vos_mv spans -12.8 mV to +10.6 mV with a sigma of 4.41 mV, inside the 5 mV
budgeted for a comparator. On the schematic at 1.2 uA the same seeds give a sigma of 4.49 mV and
160 samples 5.36 mV (Sizing of sample_switch, dac_driver and comparator, section Offset over 160
samples at the fine bias), so seeds 1 to 40 fall low and the budget is not met over 160
samples.

### Hand check of the noise figure

benches/noise_check.py compares each part of the noise bench's figure at one corner
(ss_2v7_125 unless --corner names another) with a hand figure from the gm that the bench
printed. It reads the bench's output of the last `signoff run`,
build/signoff/sar_core/spec/noise/CORNER/command.log, or the file that --log names, and runs no
simulation itself. `make test` runs it as `make noisecheck` after signoff.

    make noisecheck
    .venv/bin/python benches/noise_check.py --corner ss_2v7_125 --log FILE

The preamplifier's hand figure takes channel noise 4kT (2/3) gm for every device whose drain
current reaches an output. For each output these are the pMOS input half, the diode load, the
fold mirror's output, and, through the fold mirror of gain A = gm_out / gm_ref, the mirror's
reference and the nMOS input half that drains into it. It refers both outputs' noise currents
to the input through the differential transconductance gm_p + A gm_n, and takes that density
through one pole at the bench's bandwidth, whose noise bandwidth is pi/2 times the pole's:

    vn_preamp^2 = 4kT (2/3) sum over both outputs of (gm_p + gm_load + gm_out + A^2 (gm_ref + gm_n)) / (gm_p + A gm_n)^2 x pi/2 x bandwidth

It leaves out flicker noise, the induced gate noise and the channel noise above (2/3) gm that
the kit's models give in moderate inversion, which all raise the bench's figure. The check
passes when preamp_mv lies between 1.0 and 1.6 times the hand figure.

The latch's hand figure counts the input pair alone. Its noise current, 4kT (2/3) gm for each
half, integrates on the latch's nodes from clk's rise to the start of regeneration, T =
regeneration_ns, while the input difference integrates as the signal current gm v / 2 of each
half. Referred back through the preamplifier's gain, with gm the mean of the two halves,

    vn_latch = sqrt(4kT (2/3) / (gm T)) / preamp_gain

The noise of the cross pairs and the tail, which the bench injects as well, only adds, so the
check passes when latch_mv lies between 1.1 and 2.1 times this figure. It also fails when
vn_rms_mv is not the root sum of squares of the two parts to 1e-4. The ends of both bands lie
less than a factor of 2 apart, so a part off by a factor of 2 either way falls outside its band.

The check fails, and names the reason, when the output is missing, the corner is not one of the
locked limits, the output holds an ngspice error line, or a reading is missing, garbled,
printed twice or not a positive number.

### Failures

A deck's run fails when a measure that a later line uses finds nothing. That is the case for a
trip point outside the search span of the noise bench or the DC sweep of the offset or range
bench, for an end of the offset or range search that does not decide its way, and for a wrong or
late decision in the range bench, apart from its recovery cases, and in the kickback and supply
current benches. Any ngspice error line voids the run as well.

## Short and long runs

The benches that no row of the specification reads run in two forms. `make benches`, which
`make test` calls, runs the short form. `make long` runs the long form, which is the run for
the figures of this manual and of docs/comparator.md, and each table names the run it comes
from.

    make benches
    make long

The short form runs every such bench at the two extreme corners, ss_2v7_125 and ff_3v6_m40,
in one call of `signoff sim` with `--corner`. A deck with a sweep takes its short sweep there,
the ends of it. The long form runs every corner, the whole sweeps, and the offset bench's 40
mismatch samples at tt_3v3_27 in a call of their own. The Makefile's list LONG_FORM names the
decks that have a short sweep, and README.md, section CI time, lists what each short form
leaves to the long one.

A deck picks its form from the parameter long. It sets `.param long = 0` beside its sources
and reads it in .control through `.csparam long = {long}`, so that a run without a setting is
the short form. The long form passes `--at long=1`. signoff writes the parameters of the
corner and of --at before the deck's lines and once more after them, and ngspice takes the
last value, so --at overrides the deck's own. A value other than 0 or 1 logs an error line and
voids the run. With --at, the run folder of a corner is CORNER_long_1.0, and signoff refuses
--at long=1 for a deck that never reads {long}, which is why the long form calls the decks of
LONG_FORM apart from the others.

Each call writes into a folder of its own, build/benches/short for the short form and
build/benches/long/corners, build/benches/long/sweeps and build/benches/long/samples for the
long one, so that build/signoff/sar_core keeps the report of the last `signoff run`.
tests/test_bench_forms.py runs the offset and capacitance decks on stand-in comparators with
ngspice. It checks that the short form takes the first and the last level of each instance and
the long form all eleven, that a trip point 8.1 mV past either end of the span or outside the
DC sweep voids the offset run, that one 7.9 mV inside an end is found within one step of the
search, and that a value of long other than 0 or 1 voids the run.
