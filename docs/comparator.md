# The comparator

The cell `comparator` makes every decision of the converter. One instance, the fine
comparator, compares the two top plates in cycles 3 to 8. Six more, the coarse comparators,
compare one top plate against a threshold level in cycles 1 and 2. All seven are the same cell
and differ only in the bias current fed into ibias. Every device is a thick-oxide transistor
(sg13_hv_nmos, sg13_hv_pmos), and the cell holds no ideal element.

The cell's sizes and connections are the tables of `cells/comparator_sizes.py`. That file
writes the schematic and symbol (`xschem/comparator.sch`, `xschem/comparator.sym`), and the
layout (`cells/comparator.py`) reads the same tables.

## Design

The comparator is a static preamplifier followed by a regenerative latch and two inverters on
each latch output.

### Preamplifier

The preamplifier has complementary inputs, so that its input common-mode range covers 0.85 to
1.85 V at a 2.7 V supply, where neither pair type alone does (Design review of the plan, finding
15). This is the range of the top plates and threshold levels that the comparator compares, not
the converter's input common mode (the README, section The converter's algorithm). A pMOS pair
(input_p, tail tail_p) drains into a pair of diode-connected nMOS loads (load) at preamp_p and
preamp_n. A small nMOS pair (input_n, tail tail_n) drains into two pMOS diodes (mirrors fold_p
and fold_n), which mirror its currents crossed into the same loads. The pMOS pair carries the
gain and sets the noise at every common mode. The nMOS pair takes over part of the gain at the
top of the range, where the pMOS tail runs out of headroom at 2.7 V and -40 C. Its tail carries
1/32 of the pMOS tail, which keeps its share of the offset small.

The preamplifier's gain is about 2.5 to 3. The diode loads hold its outputs near one gate-source
voltage above vss (1.0 to 1.6 V over the corners and bias currents) whatever the input, so that
the preamplifier needs no reset. On the schematic it recovers from the largest step between two
decisions within the time that clk is low at both bias currents. After extraction the fine
comparator does, and a coarse one does not (section Results).

### Latch and outputs

The latch is a StrongARM latch with pMOS inputs (latch_input) on preamp_p and preamp_n, a pMOS
tail (latch_tail) switched by clkb, a pMOS cross pair (latch_cross_p_p, latch_cross_p_n) from
drain_p and drain_n to latch_p and latch_n, and an nMOS cross pair (latch_cross_n) on latch_p
and latch_n. Four nMOS switches on clkb pull drain_p, drain_n, latch_p and latch_n to vss while
clk is low. Two inverters on each side drive outp from latch_p and outn from latch_n.

### Bias

A current into ibias flows into two diode-connected nMOS references in parallel, the references
of the mirrors bias_tail_n and bias_feed_p. Their widths split it one third and two thirds.
bias_tail_n sets tail_n to 2/3 of ibias. bias_feed_p draws 4/3 of ibias from bias_p, the
reference of the pMOS mirror bias_tail_p, which sets tail_p to 64/3 of ibias.

With en low, enable_n (gate enb) shorts ibias to vss and enable_p (gate en) pulls bias_p to
vdd, so that every bias current of the cell is off. One inverter makes enb from en and one
makes clkb from clk.

## Pins

Every digital pin swings from vss to vdd.

| pin | direction | kind | function |
|---|---|---|---|
| inp | input | analog | positive input, a top plate |
| inn | input | analog | negative input, the other top plate or a threshold level |
| outp | output | digital, vss to vdd | high after a decision with v(inp) > v(inn) |
| outn | output | digital, vss to vdd | high after a decision with v(inp) < v(inn) |
| clk | input | digital, vss to vdd | low resets the latch, high makes a decision |
| en | input | digital, vss to vdd | high enables the bias |
| ibias | input | bias current | current into the pin, sunk to vss |
| vdd | supply | | 2.7 to 3.6 V |
| vss | supply | | ground |

## Operation

While clk is low the latch is reset and outp = outn = vss. The preamplifier amplifies the
input all the time, so its outputs settle while the DAC settles. When clk rises, the latch
regenerates from the preamplifier's outputs, and outp rises to vdd if v(inp) > v(inn), outn
otherwise. The outputs hold until clk falls. The decision budget is 30 ns from clk's rise to the
output at vdd/2, at an input of half an LSB (1.953 mV).

### Bias current

| instance | current into ibias |
|---|---|
| fine comparator | 1.2 uA |
| coarse comparator | 0.4 uA |

The fine comparator's current is set by its recovery from the largest step between two of its
decisions, not by its noise. The noise that a decision sees hardly depends on the current. The
preamplifier's part is its output noise over its gain, which goes with kT over the
capacitance of its outputs rather than with its gm. At ss_2v7_125 it lies between 0.206 and
0.212 mV from 0.4 uA to 1.6 uA. Below 1.2 uA the preamplifier's outputs settle too slowly after
the step of 0.375 V that cycle 3 makes. At 1.2 uA they are left 0.45 mV from their settled value
at clk's rise, 0.16 mV at the input or 8 % of half an LSB, and at 1.0 uA 22 % (Sizing of
sample_switch, dac_driver and comparator, section Fine bias).

At 1.2 uA the extracted fine comparator keeps these margins at its worst corners. Its noise
is 0.304 mV at ff_3v6_m40, 0.30 of the 1 mV limit. Its slowest decision at half an LSB takes
15.4 ns at ss_2v7_125, half of the 30 ns budget. Its recovery after the cycle-3 step is right
at every corner, and at ss_2v7_125 it leaves 8 % of half an LSB (section Results).

A coarse comparator's current is set by its decision time and recovery, and its noise and
offset sit well inside the error that a coarse decision tolerates (26.6 mV at alpha = 0.97, The
2.5-bit/cycle study, section 4).

### Noise

A decision sees two sources of noise. The preamplifier's noise reaches the latch's inputs
through the preamplifier's own bandwidth, so what counts is its output noise divided by its
low-frequency gain. The latch adds its own noise while its input pair integrates the
preamplifier's outputs, from clk's rise until regeneration starts. The noise bench measures the
first with .noise and the second from decisions with noise currents across the latch's devices,
and adds the two as a root sum of squares (Benches, section Noise bench).

### Enable

en may change only while the top plates sample. A change of en switches the bias of the input
pairs, which moves the inputs' capacitance and returns the channel charge of the input devices
onto the inputs: cutting a coarse preamplifier's tail after cycle 2 would put about half an LSB
onto one top plate (Design review of the plan, finding 4). While the top plates sample, the
input source takes that charge. The latch draws no current while clk is low, so an idle
comparator needs only clk held low.

## Sizes

Sizes in um. A pair has the given number of units in each half, and a mirror has the given
number of output units for each reference unit. Each pair and mirror has two dummies of one
finger with every terminal on its rail. Units of 1 finger throughout.

| group | kind | unit W/L | units | nets |
|---|---|---|---|---|
| input_p | pMOS pair | 3.0/0.50 | 2 a half | inp, inn to preamp_p, preamp_n; tail tail_p |
| input_n | nMOS pair | 0.5/0.45 | 2 a half | inp, inn to fold_p, fold_n; tail tail_n |
| load | nMOS pair, diode-connected | 1.0/4.0 | 2 a half | preamp_p, preamp_n to vss |
| latch_input | pMOS pair | 2.0/1.0 | 2 a half | preamp_p, preamp_n to drain_p, drain_n; tail latch_source |
| latch_cross_n | nMOS pair, cross-coupled | 1.0/0.90 | 2 a half | latch_p, latch_n to vss |
| fold_p | pMOS mirror | 0.5/1.0 | 1:1 (2 reference units) | fold_p to preamp_n |
| fold_n | pMOS mirror | 0.5/1.0 | 1:1 (2 reference units) | fold_n to preamp_p |
| bias_tail_n | nMOS mirror | 0.5/4.0 | 1:2 | ibias to tail_n |
| bias_feed_p | nMOS mirror | 1.0/4.0 | 1:2 | ibias to bias_p |
| bias_tail_p | pMOS mirror | 2.0/1.0 | 1:16 | bias_p to tail_p |
| latch_tail | pMOS | 2.0/0.40 | 1 | gate clkb |
| latch_cross_p_p, latch_cross_p_n | pMOS | 2.0/0.80 | 1 each | cross pair from drain_p, drain_n |
| reset_drain_p, reset_drain_n, reset_latch_p, reset_latch_n | nMOS | 0.5/0.45 | 1 each | gate clkb |
| output_first_n_p, output_first_n_n | nMOS | 0.5/0.45 | 1 each | first inverters |
| output_first_p_p, output_first_p_n | pMOS | 1.0/0.40 | 1 each | first inverters |
| output_n_p, output_n_n | nMOS | 1.0/0.45 | 1 each | output inverters |
| output_p_p, output_p_n | pMOS | 2.0/0.40 | 1 each | output inverters |
| clock_inverter_n, clock_inverter_p | nMOS, pMOS | 1.0/0.45, 2.0/0.40 | 1 each | clkb from clk |
| enable_inverter_n, enable_inverter_p | nMOS, pMOS | 0.5/0.45, 1.0/0.40 | 1 each | enb from en |
| enable_n, enable_p | nMOS, pMOS | 0.5/0.45, 0.5/0.40 | 1 each | ibias to vss, bias_p to vdd |

## Results

### Before extraction

The figures below are pre-layout, from `benches/sizing/comparator.py` on the netlist of the
schematic, with `--ibias 1.2e-6` for the fine comparator and `--ibias coarse` for a coarse one.
Sizing of sample_switch, dac_driver and comparator, section Comparator, describes the runs and
gives every corner. Figures after extraction come from signoff's runs.

| figure | fine (1.2 uA) | coarse (0.4 uA) | run |
|---|---|---|---|
| preamp's .noise referred to the input, 244 Hz to 1 GHz, latch excluded, worst corner (ss_2v7_125) | 0.938 mV rms | 1.343 mV rms | noise |
| slowest decision at +-1.953 mV, common mode 0.85 to 1.85 V | 4.12 ns (ss_2v7_125) | 2.94 ns (ss_2v7_125) | transient |
| offset sigma at tt_3v3_27, seeds 1 to 40, decision with the latch, common mode 1.0 V | 4.49 mV | 4.76 mV | offset |
| input capacitance at v(inp) = v(inn) = 1.0 V, tt_3v3_27 | 10.6 fF | 9.9 fF | cin |
| largest input capacitance, 0.85 to 1.85 V, every threshold level and corner | 12.7 fF | 11.1 fF | cin |
| static supply current, ibias included, tt_3v3_27 | 30.4 uA | 10.4 uA | noise |

Over 160 mismatch samples at 1.0 V the decision has a sigma of 5.36 mV at 1.2 uA and 5.57 mV at
0.4 uA, above the offset budget of 5 mV, and seeds 1 to 40 happen to fall low. The two input
pairs alone give 4.53 mV. A larger input pair meets the budget at 4.4 mV but adds 3 to 4 fF to
each input (Sizing of sample_switch, dac_driver and comparator, section Offset over 160 samples
at the fine bias), so the sizes stay and the miss is listed.

The fault half_width_input raises the noise at ss_2v7_125 from 0.938 to 1.072 mV before
extraction, a ratio of 1.143, and moves the trip point by 120 mV.

### After extraction

The figures below come from runs of 2026-12-23 on the layout of cells/comparator.py extracted
with "rc", with the fine comparator at 1.2 uA and a coarse one at 0.4 uA. The noise row and the
fault half_width_input come from `signoff run signoff/sar_core.toml`, and the other benches from
`make long`. Benches, section Comparator benches, gives each bench's method and every figure at
every corner.

| corner | vn_rms_mv (fine) | vos_mv (fine) | slowest decision, 0.85 to 1.85 V | supply current, fine / coarse |
|---|---|---|---|---|
| tt_3v3_27 | 0.267 mV | -0.27 mV | 5.4 ns | 37.1 / 12.6 uA |
| ss_2v7_125 | 0.239 mV | -0.13 mV | 15.4 ns | 35.3 / 11.9 uA |
| ss_2v7_m40 | 0.181 mV | -0.08 mV | 10.7 ns | 34.4 / 11.7 uA |
| ff_3v6_m40 | 0.304 mV | -0.60 mV | 3.4 ns | 38.2 / 13.2 uA |
| ff_3v6_125 | 0.257 mV | -0.61 mV | 5.3 ns | 39.1 / 13.3 uA |

The worst noise is 0.304 mV at ff_3v6_m40, against the limit of 1 mV. The preamplifier's part,
preamp_mv, is 0.160 to 0.207 mV over the corners, and the latch's own part, latch_mv, 0.083 to
0.258 mV. At ss_2v7_125 each part lies inside the band that the hand check allows around its
hand figure from the extracted devices' gm (Benches, section Hand check of the noise figure).
The supply currents are means over a conversion at 1 MS/s, with six decisions for the fine
comparator and two for a coarse one. With the fine bias at 1.6 uA the same bench gave 44.1 to
49.1 uA for the fine comparator, 11.7 to 13.3 uA for a coarse one and 114.1 to 129.1 uA for all
seven over the corners, and at 1.2 uA it gives 34.4 to 39.1 uA, 11.7 to 13.3 uA and 104.3 to
119.1 uA of the core's 150 uA.

The range bench in `make long` decides at half an LSB either side of the trip point, at common
modes of 0.85, 1.0, 1.5 and 1.85 V with both bias currents and at 0.875 and 1.125 V with the
coarse bias. Every such decision goes the right way within the 30 ns budget. At ss_2v7_125 the
fine comparator takes 15.4 ns at 0.85 V and 1.0 V and 11.1 ns at 1.85 V. The trip points lie
within 1.19 mV of zero at every corner and common mode. The preamplifier's own trip point lies
within 0.01 mV of zero, so the rest is the latch's offset divided by the preamplifier's gain.

The same bench makes the largest step that each comparator sees between two decisions of a
conversion and then decides at half an LSB the other way (Benches, section Recovery). The fine
comparator recovers at every corner, within 0.13 ns of its half-LSB decision time. A coarse
comparator recovers on the schematic but not after extraction. In the cases that it decides
the wrong way, 59 ns after a step from a plate 0.78 to 1.28 V below its level, its
preamplifier reads -0.30 to +9.01 mV where it settles to -1.95 to -4.79 mV. It decides two or
three of its five cases the wrong way at every corner, and the miss is listed in
signoff/pending as miss:comparator_coarse_recovery.

### What slows the decision

The decision after extraction is slow because of the wiring capacitance of the latch's nodes,
not its resistance. With the wiring of latch_p and latch_n stripped from the extracted netlist,
the slowest decision at half an LSB takes 6.60 ns at ss_2v7_125 in place of 15.43 ns, and at
the five corners it falls to 1.4 to 1.8 times the schematic's figure. Stripping the clock's wiring
saves 3.2 ns, the outputs' 2.7 ns and the drains' 1.9 ns, and that of the preamplifier, the
tails, the fold mirrors and the inputs 0.6 ns or less each. Removing only the latch's
capacitance gives 6.59 ns, and shorting only its resistance 15.44 ns. Each latch node carries
about 46 fF of wiring, 16 fF of it to vss, 12 fF to the other latch node, 6 fF to clkb and 6 fF
to its inverter's output. Sizing of sample_switch, dac_driver and comparator, section Parasitics
that slow the decision, gives the method, the table at every corner and the runs.

The same runs show how closely the layout's wiring must match between the two halves. Stripping
one group moves the decision's trip point by up to 3.8 mV, while the layout with all its wiring
stays within 0.6 mV of the preamplifier's trip point. A capacitor of 0.1 fF added to one half of
the schematic moves the trip point by up to 82 mV per fF (latch_p to clkb), 44 to 62 mV per fF
for drain_p to vss, preamp_p, preamp_n, latch_source and clkb, and 22 mV per fF for latch_p to
vss, each at ff_3v6_m40, the worst corner. For a systematic offset under 1 mV the two halves of
these nets must match within 12 to 46 aF, a fraction of a percent of their wiring. Every entry
is largest at 3.6 V and smallest at 2.7 V, where the latch's pMOS input pair has the least
gate drive above the preamplifier's outputs. Sizing of sample_switch, dac_driver and comparator, section
Offset against wiring imbalance, gives every entry at every corner. A layout that shortens the
latch's wiring must keep every net that crosses the latch equally near both halves to that
degree.

With the extracted wire resistance and capacitance at the maxima of the SG13G2 Process
Specification (via resistance 2.222 times its target, metal capacitance 1.206 times), the
slowest decision at ss_2v7_125 takes 18.20 ns against 15.43 ns as extracted, within the 30 ns
budget. signoff's corners do not vary the wiring, and signoff/pending lists that with this run
as the check that stands in.

Over seeds 1 to 40 at tt_3v3_27 the extracted comparator's offset has a sigma of 4.41 mV, from
-12.8 mV to +10.6 mV.

An input takes 17.2 to 22.5 fF over 0.85 to 1.85 V, with the other input at a threshold level,
and the fine comparator's changes by up to 5.3 fF over the range. Four inputs on a top plate
take 86 to 90 fF. That is well over the about 54 fF that the dac leaves for four inputs, the
sampling switch and wiring, and it is listed in signoff/pending. About 11 fF of each input is
the layout's wiring of inp and inn.

On a top plate of 5 pF a decision leaves at most 0.0011 LSB and moves the plate by at most
0.023 LSB while it regenerates. A change of en moves a floating plate by up to 0.145 LSB, which
is why en changes only while the top plates sample.

The fault half_width_input raises the noise at ss_2v7_125 from 0.239 mV to 0.308 mV, and to
0.370 mV at ff_3v6_m40, its worst corner. That is well under the limit of 1 mV, so the noise
row passes with the fault and does not catch it, and the fault stands in signoff/pending as
sar_core:faults:half_width_input. Its trip point moves to -120 mV at ss_2v7_125, inside the
search of +-150 mV.
