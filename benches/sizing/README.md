# Sizing of sample_switch, dac_driver and comparator

Pre-layout sizing runs of the two switch cells of the analog core. The benches that signoff runs
are `../ron.sp` and `../driver_settle.sp`. The files here run them stand-alone at the five corners
of the core's specification, tt_3v3_27, ss_2v7_125, ss_2v7_m40, ff_3v6_m40 and ff_3v6_125 (process,
supply and temperature), with the kit's `cornerMOShv.lib` and `cornerCAP.lib` from `$PDK_ROOT`.

| file | job |
|---|---|
| cells.sp | the two cells as SPICE subcircuits (sg13_hv_nmos, sg13_hv_pmos), sizes as .params |
| sizes.sp | the chosen sizes |
| corners.py | the corner list, and a runner that wraps a bench with the corner's libraries, .temp, vdd and vref |
| cap_off.sp | capacitance of the off switch at vtop (.ac at 1 MHz, vin = vtop = 1.0 V) |
| driver_cgate.sp | charge that one ctl edge draws (gate charge of dac_driver) |
| ron_sweep.py, driver_sweep.py | size grids |
| corner_table.py | both benches and cap_off at every corner with sizes.sp |

Each script runs from the project root with `PDK_ROOT` set, for example
`.venv/bin/python benches/sizing/corner_table.py`.

## Chosen sizes

| cell | device | W (um) | L (um) | ng | W/ng (um) |
|---|---|---|---|---|---|
| sample_switch | nMOS (d vtop, g clk, s vin, b vss) | 6 | 0.45 (Gat.a3) | 4 | 1.5 |
| sample_switch | pMOS (d vtop, g clkb, s vin, b vdd) | 14 | 0.40 (Gat.a4) | 8 | 1.75 |
| dac_driver | pMOS (d out, g ctl, s vref, b vref) | 6 | 0.40 (Gat.a4) | 4 | 1.5 |
| dac_driver | nMOS (d out, g ctl, s vss, b vss) | 2 | 0.45 (Gat.a3) | 2 | 1.0 |

Even finger counts put every drain column inside, with sources at both ends. That is the drain
area that the model assumes when as = ad = 0, and its outer and inner column widths
(z1 = 0.34 um, z2 = 0.38 um) are the library's drawn ones (Cnt.c + Cnt.a + Cnt.f and
2 Cnt.f + Cnt.a).

## Results at each corner (pre-layout, corner_table.py)

| corner | ron_max_ohm (at vin) | ron_at_vcm_ohm | C_off at vtop (fF) | settle rise / fall (ns) | settle_ns | out_swing_v |
|---|---|---|---|---|---|---|
| tt_3v3_27 | 456 (2.00 V) | 345 | 6.61 | 14.0 / 8.8 | 14.0 | 2.0000 |
| ss_2v7_125 | 1065 (1.63 V) | 835 | 6.90 | 19.0 / 14.9 | 19.0 | 2.0000 |
| ss_2v7_m40 | 927 (1.68 V) | 406 | 6.80 | 14.8 / 9.1 | 14.8 | 2.0000 |
| ff_3v6_m40 | 246 (2.00 V) | 216 | 6.47 | 10.6 / 6.4 | 10.6 | 2.0000 |
| ff_3v6_125 | 435 (1.26 V) | 403 | 6.52 | 14.0 / 10.0 | 14.0 | 2.0000 |

The switch must keep Ron at or below 1.5 kOhm over vin 0 to 2.0 V at ss 2.7 V at both
temperatures. The driver must settle a 1.25 pF load to 1 mV within 25 ns of either ctl edge at
every corner. Both worst cases fall at ss 2.7 V 125 C and leave 29 % margin on Ron and 24 % on
settling. Each bench takes about 0.1 s (ron) and 0.3 s (driver_settle) a corner.

Worst Ron sits where neither device is strong. Near vin = 1.6 to 1.7 V the nMOS (gate 2.7 V,
body effect) is nearly off and the pMOS carries the current, and at 125 C near 1.2 to 1.3 V both
are weak. The driver's rising output is the slow edge, since its pMOS has only Vsg = vref = 2.0 V
whatever the supply.

## Runs that chose the sizes

Worst Ron of sample_switch at ss 2.7 V from ron_sweep.py, with L at 0.45 um for the nMOS and
0.40 um for the pMOS unless noted.

| nMOS W/ng | pMOS W/ng | 125 C (Ohm) | -40 C (Ohm) | C_off tt (fF) |
|---|---|---|---|---|
| 4/4 | 16/8 | 1435 | 882 | 6.3 |
| 5/4 | 14/8 | 1189 | 944 | 6.2 |
| 6/4 | 12/6 | 1219 | 1078 | 6.0 |
| **6/4** | **14/8** | **1065** | **927** | **6.6** |
| 6/4 | 16/8 | 993 | 826 | 7.2 |
| 8/8 | 20/10 | 772 | 662 | 9.1 |
| 6/4 | 16/8, L 0.45 | 1109 | 956 | 7.2 |
| 6/4 | 18/8, L 0.45 | 1030 | 864 | 7.7 |

The pMOS at its own minimum length (0.40 um, Gat.a4) gives about 15 % less Ron than at 0.45 um
for the same width (with 6/12 at 125 C, 1441 Ohm at 0.45 um and 1222 Ohm at 0.40 um). A longer L
only adds Ron and capacitance. The off capacitance grows slowly with size, about 0.25 fF a um of
pMOS, so the chosen point spends 0.4 fF over the 1.2 kOhm point (5/4, 14/8) to keep 29 % margin
for extraction.

Settling of dac_driver in ns, rising and falling output at ss 2.7 V 125 C, and the gate charge of
one ctl edge at tt, from `driver_sweep.py 2,1,1,1 4,2,2,1 6,4,2,2 8,4,2,2 6,4,2,2,0.45,0.45
8,4,2,2,0.45,0.45` with driver_cgate.sp. Each time runs from the start of the ctl edge.

| pMOS W/ng | nMOS W/ng | ss 125 C rise / fall | worst other corner | Qg (fC) |
|---|---|---|---|---|
| 2/1 | 1/1 | 55.7 / 29.0 | 43.3 (ss -40 C) | 16 |
| 4/2 | 2/1 | 28.3 / 14.4 | 22.1 | 31 |
| **6/4** | **2/2** | **19.0 / 14.9** | **14.8** | **40** |
| 8/4 | 2/2 | 14.6 / 14.9 | 11.5 | 48 |
| 6/4, L 0.45 | 2/2, L 0.45 | 21.8 / 14.9 | 16.6 | 43 |
| 8/4, L 0.45 | 2/2, L 0.45 | 16.8 / 14.9 | 12.9 | 52 |

With 40 fC an edge at 3.3 V, a driver that toggles once a conversion at 1 MS/s draws about
40 nA from the logic supply. Even 40 such drivers toggling every cycle stay well under 10 % of
the 150 uA core budget (40 x 40 fC x 10 MHz = 16 uA, an upper bound).

## After extraction

The README's bench table gives the figures of the present layouts after "rc" extraction, from
`make benches`. Against the pre-layout figures above, the switch's worst Ron at ss 2.7 V 125 C
moves from 1065 to 1082 Ohm and the driver's settling into 1.25 pF from 19.0 to 19.1 ns.

## Comparator

`comparator.py` runs the pre-layout sizing of the comparator on the netlist that xschem writes
from its generated schematic, `build/netlist/comparator.spice` (`python cells/comparator_sizes.py`
and then `make build/netlist/comparator.spice`). It wraps each deck with the kit's
`cornerMOShv.lib` at the corner's process (`mos_tt_mismatch` and the like for mismatch samples),
.temp and vdd, and feeds ibias from vdd. Each run prints a Markdown table.

    .venv/bin/python benches/sizing/comparator.py noise|range|transient|cin|offset|fault|all [--ibias fine|coarse|AMPS]

| run | what it does |
|---|---|
| noise | DC search of the preamp's trip point over +-150 mV at a common mode of 1.0 V, then .noise of v(preamp_p, preamp_n) referred to the differential input, integrated from 244.14 Hz to 1 GHz |
| range | the same at common modes of 0.85, 1.0, 1.5 and 1.85 V, with the preamp's gain |
| transient | six 100 ns cycles with clk high for the last 40 ns, inputs of +-1.953 mV after inputs of +-1.953 mV and of 0.3 V of the other sign, and the delay from clk's rise to the winning output at vdd/2 |
| cin | capacitance into inp at 1 MHz with clk low, inn at each threshold level (0.875, 1.0, 1.125, 1.5 and 1.75 V), v(inp) from 0.85 to 1.85 V |
| offset | trip points of 40 mismatch samples (seeds 1 to 40) at tt_3v3_27, of the preamp by the DC search and of the whole comparator by bisection over single decisions read 30 ns after clk rises |
| fault | noise of the netlist with one input device (Minput_p_a) at half width, as the fault half_width_input draws it, against the intact netlist |

A wrong decision, a decision later than the high phase or past 30 ns, a trip point outside the
search, an ngspice error or a run that prints nothing ends the run with an error. Two ngspice
runs go at a time, each on one thread. On this machine noise takes about 5 s, transient about
2 minutes, cin about 15 s and offset about 5 minutes.

### Chosen sizes

The tables of `cells/comparator_sizes.py` hold the sizes, and The comparator, section Sizes, lists them.
The bias current into ibias is 1.2 uA for the fine comparator (Fine bias below) and 0.4 uA for a
coarse one. The two nMOS references share ibias by their widths (one third to bias_tail_n, two
thirds to bias_feed_p), so that tail_n carries 2/3 and tail_p 64/3 of ibias.

### Fine bias (extracted)

`fine_bias.py` runs the noise bench (benches/noise.py) and a recovery case on the comparator
that signoff extracted with "rc", at ss_2v7_125 and at each of five bias currents. It reads the
extracted netlist and the corner's header from the last signoff run, in
build/signoff/sar_core/spec/noise/ss_2v7_125, and works in build/sizing/fine_bias.

    .venv/bin/python benches/sizing/fine_bias.py

The recovery case is the step of cycle 3, C3 and C4 together, from vid = -+0.375 V at a common
mode of 1.03125 V to half an LSB (1.953 mV) of the other sign about the trip point at 1.0 V,
59 ns before clk rises. The residual is the preamplifier's output difference at clk's rise less
its value settled at the same input. Run on 8 shared cores, it took 3.7 minutes.

| ibias (uA) | preamp_mv | latch_mv | vn_rms_mv | regeneration_ns | residual at clk, above / below (mV at the preamp's output) | decisions right |
|---|---|---|---|---|---|---|
| 0.4 | 0.212 | 0.172 | 0.272 | 7.1 | +10.76 / -11.00 | 0 of 2 |
| 0.8 | 0.207 | 0.112 | 0.235 | 8.4 | +3.43 / -3.13 | 2 of 2 |
| 1.0 | 0.206 | 0.123 | 0.240 | 9.9 | +1.22 / -1.11 | 2 of 2 |
| 1.2 | 0.207 | 0.120 | 0.239 | 10.9 | +0.45 / -0.41 | 2 of 2 |
| 1.6 | 0.211 | 0.104 | 0.236 | 14.8 | +0.07 / -0.07 | 2 of 2 |

The noise hardly moves with the current. The preamplifier's output noise over its gain goes
with kT over its outputs' capacitance, and the latch's noise, at about 11 % standard error, does
not change beyond it above 0.8 uA. Recovery sets the current. At 1.2 uA the residual is 0.45 mV
at the preamplifier's output, 0.16 mV at the input with its gain of 2.8, or 8 % of half an LSB.
At 1.0 uA it is 22 %, and at 0.4 uA the decision goes wrong. The fine comparator therefore takes
1.2 uA, a quarter less than the 1.6 uA that the noise bench's earlier .noise figure set.

### Results at each corner (pre-layout)

Every figure below is from `benches/sizing/comparator.py` with the tables as they stand, on
the netlist of the schematic, before extraction. The fine figures are at 1.2 uA, from
`comparator.py all --ibias 1.2e-6`, and the coarse figures at 0.4 uA, from the same runs with
`--ibias coarse`. The noise figures are those that comparator.py prints, the preamp's .noise
referred to the input and integrated from 244 Hz to 1 GHz. The signed-off noise figure is the
noise bench's, which refers the preamp's output noise by its gain and adds the latch's
(Benches, section Noise bench), so the two differ.

Noise at the trip point (common mode 1.0 V), run `noise`. The supply current is static, with
clk low, and includes the current into ibias.

| corner | fine vn_rms_mv | fine gain | fine supply (uA) | coarse vn_rms_mv | coarse supply (uA) |
|---|---|---|---|---|---|
| tt_3v3_27 | 0.721 | 2.69 | 30.4 | 1.024 | 10.4 |
| ss_2v7_125 | 0.938 | 2.86 | 29.9 | 1.343 | 10.1 |
| ss_2v7_m40 | 0.617 | 2.62 | 29.5 | 0.871 | 10.1 |
| ff_3v6_m40 | 0.589 | 2.54 | 30.6 | 0.827 | 10.6 |
| ff_3v6_125 | 0.883 | 2.83 | 30.9 | 1.270 | 10.5 |

The input-referred density is flat, 27.3 nV/rtHz at 2.44 MHz and 27.8 nV/rtHz at 244 MHz at
ss_2v7_125, and rises above the fold mirrors' pole, where the nMOS pair's share of the gain
falls away. With a flat density the band from 100 MHz to 1 GHz carries nine tenths of the noise
power, and flicker noise below 1 MHz adds little.

Noise (mV rms) over the common mode, run `range`. At 1.85 V and 2.7 V the pMOS pair's tail runs
short of headroom, and the noise rises where the nMOS pair carries more of the gain.

| corner | fine at 0.85 / 1.0 / 1.5 / 1.85 V | coarse at 0.85 / 1.0 / 1.5 / 1.85 V |
|---|---|---|
| tt_3v3_27 | 0.721 / 0.721 / 0.721 / 0.724 | 1.022 / 1.024 / 1.031 / 1.038 |
| ss_2v7_125 | 0.943 / 0.938 / 0.948 / 1.177 | 1.338 / 1.343 / 1.365 / 1.450 |
| ss_2v7_m40 | 0.617 / 0.617 / 0.625 / 1.032 | 0.869 / 0.871 / 0.881 / 1.135 |
| ff_3v6_m40 | 0.590 / 0.589 / 0.588 / 0.588 | 0.827 / 0.827 / 0.830 / 0.833 |
| ff_3v6_125 | 0.885 / 0.883 / 0.883 / 0.887 | 1.268 / 1.270 / 1.278 / 1.287 |

Slowest decision (ns) at +-1.953 mV over the common modes 0.85, 1.0, 1.5 and 1.85 V, run
`transient`. Every decision was right, and the losing output rose to about 2 mV at most. The
supply current is the mean over the run at 1.0 V, ten decisions a microsecond.

| corner | fine delay | fine supply (uA) | coarse delay | coarse supply (uA) |
|---|---|---|---|---|
| tt_3v3_27 | 1.64 | 33.5 | 1.55 | 13.6 |
| ss_2v7_125 | 4.12 | 32.0 | 2.94 | 12.3 |
| ss_2v7_m40 | 2.80 | 31.4 | 2.09 | 12.1 |
| ff_3v6_m40 | 1.08 | 34.5 | 1.05 | 14.6 |
| ff_3v6_125 | 1.71 | 34.9 | 1.66 | 14.8 |

The fine comparator still decides more slowly than a coarse one at every corner, most at
ss_2v7_125 (4.12 against 2.94 ns), because its larger preamp current raises the preamp's common
mode and so lowers the latch inputs' gate drive. From these runs, the latch and the clock
inverter take about 0.3 uA for each million decisions a second (3.1 uA more than the static
supply for the fine comparator at tt_3v3_27 and 3.2 uA for a coarse one). At 1 MS/s that is
about 32 uA for the fine comparator (6 decisions a conversion) and 11 uA for a coarse one
(2 decisions), 98 uA for all seven at tt_3v3_27.

Input capacitance (fF) into inp at 1 MHz with clk low, run `cin`. The least and greatest are
over v(inp) from 0.85 to 1.85 V and inn at each threshold level.

| corner | fine at 1.0 V | fine least | fine greatest | coarse at 1.0 V | coarse least | coarse greatest |
|---|---|---|---|---|---|---|
| tt_3v3_27 | 10.56 | 5.92 | 11.24 | 9.92 | 5.71 | 10.42 |
| ss_2v7_125 | 10.61 | 6.66 | 12.02 | 9.80 | 5.98 | 10.38 |
| ss_2v7_m40 | 10.56 | 6.09 | 12.67 | 10.01 | 5.86 | 11.13 |
| ff_3v6_m40 | 10.75 | 5.78 | 11.72 | 10.22 | 5.65 | 10.85 |
| ff_3v6_125 | 10.74 | 6.03 | 11.28 | 9.98 | 5.73 | 10.42 |

Trip points of 40 mismatch samples (seeds 1 to 40) at tt_3v3_27, run `offset`. The decision's
trip point comes from single decisions read 30 ns after clk rises.

| common mode (V) | fine preamp sigma (mV) | fine decision mean (mV) | fine decision sigma (mV) | fine largest (mV) | coarse decision sigma (mV) | coarse largest (mV) |
|---|---|---|---|---|---|---|
| 0.85 | 4.27 | 1.48 | 4.52 | 15.19 | 4.78 | 17.18 |
| 1.0 | 4.25 | 1.48 | 4.49 | 14.99 | 4.76 | 17.06 |
| 1.5 | 4.17 | 1.48 | 4.41 | 14.57 | 4.69 | 16.69 |
| 1.85 | 4.12 | 1.49 | 4.35 | 14.31 | 4.64 | 16.43 |

At 1.6 uA, over 160 samples (seeds 1 to 160), the fine comparator's decision had a sigma of
5.4 mV at 1.0 V (4.47 mV over seeds 1 to 40 and 5.62 mV over seeds 41 to 160, from
`decision_trip` of this file in a loop that is not committed). That run has not been repeated
at 1.2 uA. Seeds 1 to 40 happen to fall low. The input pair alone gives 4.4 mV, the threshold
term of its area alone 3.7 mV.

The fault half_width_input, run `fault` on the fine comparator: Minput_p_a at half width
(2 x 1.5/0.50 um).

| corner | intact vn_rms_mv | faulted vn_rms_mv | ratio | faulted trip (mV) |
|---|---|---|---|---|
| tt_3v3_27 | 0.721 | 0.821 | 1.139 | -98.5 |
| ss_2v7_125 | 0.938 | 1.072 | 1.143 | -120.1 |
| ss_2v7_m40 | 0.617 | 0.702 | 1.137 | -89.1 |
| ff_3v6_m40 | 0.589 | 0.671 | 1.140 | -84.8 |
| ff_3v6_125 | 0.883 | 1.008 | 1.141 | -112.7 |

At ss_2v7_125 the faulted comparator reads 1.072 mV before extraction, above the row's 1.0 mV,
and its trip point lies 120 mV from zero, inside the noise bench's search of +-150 mV by 30 mV.

### How the sizes were chosen

The input pair sets all four figures that matter. Its width over length sets the noise for a
given current, its area sets the offset and the input capacitance, and its length sets how much
the kit's length mismatch (3 nm a device, drawn once for all units of a device line) adds to the
offset. With the pMOS half at 2 x 3.0/0.40 um, the first draft, the noise met 0.86 mV with 35 uA,
the input capacitance was 9.4 fF at 1.0 V, but the preamp's offset had a sigma of 6.0 mV over
160 samples (5.1 mV over seeds 1 to 40). Mismatch on the input pair alone gave 5.4 mV, and on
the same area at lengths of 0.5 and 0.6 um it gave 4.5 and 4.1 mV, against 4.1 mV from the
threshold term alone (4.5 mV um for the hv pMOS). At 0.40 um the length term nearly equals the
threshold term.

| input_p half (W/L, um) | area (um2) | noise at ss_2v7_125, 35 uA (mV) | input pair's offset sigma, 160 samples (mV) | cin at 1.0 V, tt (fF) |
|---|---|---|---|---|
| 2 x 3.0/0.40 | 2.4 | 0.861 | 5.39 | 9.4 |
| 2 x 2.4/0.50 | 2.4 | 1.016 | 4.45 | 8.9 |
| 2 x 2.0/0.60 | 2.4 | 1.158 | 4.13 | 8.6 |
| 2 x 3.0/0.50 | 3.0 | 0.942 | 4.08 | 10.8 |
| 2 x 2.5/0.60 | 3.0 | 1.067 | not run | 10.4 |

The chosen half, 2 x 3.0/0.50 um, trades 1.4 fF of input capacitance and 5 uA of supply for
1 mV less offset sigma. A longer pair at the same area needs far more current for the same
noise, because the preamp's headroom limits the diode loads' overdrive to about 0.7 V: more
current raises the preamp's common mode and pushes the input pair into its linear region at a
common mode of 0.85 V (2 x 2.5/0.60 um read 0.97 mV at 2.2 uA into ibias and 1.01 mV at 2.7 uA,
its gain falling from 2.4 to 1.7).

The other sizes came from the same offset runs, with mismatch switched off (mm_ok = 0) on every
device but one group. At the first draft the nMOS pair gave 2.0 mV and the loads 1.3 mV, and
single decisions showed that the latch added 3.3 mV (its pMOS inputs at 2 x 2.0/0.50 um gave
2.8 mV). The nMOS pair's share fell to 1.5 mV by halving its tail (bias_tail_n's unit 0.5/4.0 um),
which its weight in the input transconductance sets. The latch's inputs at 2 x 2.0/1.0 um and
its cross pairs at 2.0/0.80 um (pMOS) and 2 x 1.0/0.90 um (nMOS) bring the whole decision to
4.47 mV over seeds 1 to 40, 0.17 mV above the preamp alone. The fold mirrors at 0.5/1.0 um move
their pole up and take 0.01 mV off the noise. Longer loads at the same width over length
(1.5/6.0 um) lower their offset but raise the noise from 0.86 to 0.95 mV, because the noise
from 100 MHz to 1 GHz dominates the band and the loads' share of it grows with their length.

ngspice's per-device noise summary of the first draft at ss_2v7_125, from 100 MHz to 1 GHz, in
a deck outside this file, gave 64 % of the noise power to the input pMOS pair, 31 % to the loads
and 5 % to the fold mirrors' outputs.

### Offset over 160 samples at the fine bias

`comparator.py offset --samples 160` on the schematic's netlist, at tt_3v3_27 and a common mode
of 1.0 V, gives the decision's trip point over seeds 1 to 160. A sample takes 4.9 s alone and
5 to 7 s with three runs at a time.

| bias into ibias | sigma (mV) | seeds 1 to 40 (mV) | seeds 41 to 160 (mV) | mean (mV) | largest (mV) |
|---|---|---|---|---|---|
| 1.2 uA | 5.36 | 4.49 | 5.60 | 0.46 | 19.18 |
| 0.4 uA | 5.57 | 4.76 | 5.80 | 0.61 | 19.67 |

The preamplifier's own trip point has a sigma of 4.82 mV over the same seeds, and the rest of the
decision adds 2.30 mV. The groups' shares below come from the same 160 seeds with mismatch off
(mm_ok = 0) on every device but one group, in netlist copies that are not committed, so each is
an estimate of its own good to about 6 %. The preamplifier's groups were read at its DC trip
point and the latch's from decisions.

| group | sigma (mV) |
|---|---|
| input_p | 4.30 |
| input_n | 1.43 |
| load | 1.52 |
| fold_p, fold_n | 0.42 |
| latch_input | 2.11 |
| latch_cross_n | 1.35 |
| latch_cross_p_p, latch_cross_p_n | 1.01 |
| reset devices | 0.50 |
| the others | 0.33 |

The two input pairs alone come to 4.53 mV, so no size of the other groups brings the whole to
4.5 mV. Of input_p's 4.30 mV the threshold term gives 3.52 mV and the length term 2.13 mV, by
copies of the kit's models with one mismatch term kept at a time. The hand figure of the
threshold term, 4.5 mV um over the root of 3 um2 times the root of 2, is 3.67 mV. The kit draws
the length term once for each device line whatever its m, so a longer gate helps it and more
units do not.

Sizes that meet the budget with margin enlarge the input pair, and with it the input
capacitance. The runs below changed the tables of cells/comparator_sizes.py in copies and ran
the same offset run and the capacitance, transient and noise runs of comparator.py on them.

| input_p half | latch_input half | sigma at 1.2 uA (mV) | sigma at 0.4 uA (mV) | cin at 1.0 V, tt (fF) | largest cin, five corners (fF) | slowest decision, ss_2v7_125 (ns) | preamp noise, ss_2v7_125 (mV) |
|---|---|---|---|---|---|---|---|
| 2 x 3.0/0.50 (chosen) | 2 x 2.0/1.0 | 5.36 | 5.57 | 10.56 | 12.67 | 4.12 | 0.938 |
| 2 x 3.0/0.50 | 2 x 6.0/1.0 | 5.06 | not run | 10.56 | not run | not run | not run |
| 2 x 3.0/0.70 | 2 x 6.0/1.0 | 4.55 | not run | 13.20 | not run | not run | not run |
| 2 x 3.5/0.60 | 2 x 6.0/1.0 | 4.41 | 4.46 | 13.59 | 16.44 | 3.57 | 0.951 |
| 2 x 4.0/0.55 | 2 x 4.0/1.0 | 4.40 | 4.50 | 14.46 | 17.27 | 3.60 | 0.885 |

Either of the last two meets 4.5 mV, with 3.0 to 3.9 fF more on each input at 1.0 V and 3.8 to
4.6 fF more at the largest. The extracted inputs already take more than the top plates leave
for four inputs and the switch, so the sizes stay as they are and the offset stays a listed miss
until the comparator's layout gives that capacitance back. Neither proposal has been extracted,
and the fine comparator's recovery after the cycle-3 step with the larger latch_input has not
been run.

### Parasitics that slow the decision

`strip_parasitics.py` finds which wiring of the extracted comparator slows its decision. It reads
a netlist of `.subckt comparator` from Magic's "rc" extraction, in which a node is named after its
net (NET or NET__suffix) and the wiring elements are named Rw and Cw. For each group of nets in
the table below it writes a copy with that group's wiring stripped. Each Rw between two nodes of
a listed net becomes a short, its nodes merged into the bare net name, and each Cw with a node on
a listed net is removed. All other lines stay as they are. A line that is neither a device, an
Rw within one net, a Cw, a comment nor the subcircuit's own lines stops the script with exit
code 1 and the line's number, and so does a group whose net is absent from the netlist.

    .venv/bin/python benches/sizing/strip_parasitics.py EXTRACTED [--schematic NETLIST] [--folder FOLDER]
    .venv/bin/python benches/sizing/strip_parasitics.py EXTRACTED --scale R C [--folder FOLDER]

| group | nets |
|---|---|
| latch | latch_p, latch_n |
| drain | drain_p, drain_n |
| preamp | preamp_p, preamp_n |
| fold | fold_p, fold_n |
| tail | tail_p, latch_source, tail_n |
| input | inp, inn |
| clock | clk, clkb |
| outputs | inverted_p, inverted_n, outp, outn |
| all | the nets of every group above |

The schematic's netlist (build/netlist/comparator.spice by default), the extracted netlist and
each stripped copy then run at the five corners with 1.2 uA into ibias, at common modes of 0.85
and 1.0 V. Each run finds the preamplifier's DC trip point and then the decision's trip point by
seven halvings of +-8 mV about it, each step a decision read 30 ns after clk rises. The range
bench searches only +-2 mV, but with the latch's wiring stripped the decision's trip point moved
up to 3.3 mV from the preamplifier's. Two decisions follow, half an LSB (1.953 mV) above and
below the decision's trip point, each after a decision half an LSB the other way. clk rises as
in `benches/comparator_range.sp`, and the decision time runs from clk's rise through vdd/2 to
the winning output's rise through vdd/2. Each cell of the table is the largest of the four
decisions. A trip point at an end of the search, a wrong decision, a decision later than 30 ns
or an ngspice error ends the run with exit code 1. Three ngspice runs go at a time, each on one
thread, and the copies and runs go to build/sizing/strip_parasitics unless --folder names
another folder.

The figures below are from the comparator's layout of cells/comparator.py as
`signoff run signoff/sar_core.toml` extracts it (build/signoff/sar_core/netlists/comparator.spice),
run by `strip_parasitics.py EXTRACTED --schematic NETLIST --folder FOLDER` with
build/netlist/comparator.spice as the schematic. The whole run took 7.5 minutes on 8 cores shared with other work. The
schematic and extracted rows equal delay_ns of the range bench in Benches, section Comparator
benches, Results.

| group | Rw shorted | Cw removed | capacitance removed (fF) |
|---|---|---|---|
| latch | 30 | 92 | 80.7 |
| drain | 10 | 73 | 37.3 |
| preamp | 34 | 120 | 118.3 |
| fold | 26 | 61 | 35.0 |
| tail | 79 | 130 | 114.5 |
| input | 12 | 65 | 24.4 |
| clock | 13 | 66 | 48.0 |
| outputs | 14 | 105 | 45.4 |
| all | 218 | 454 | 401.3 |

Slowest decision (ns):

| netlist | tt_3v3_27 | ss_2v7_125 | ss_2v7_m40 | ff_3v6_m40 | ff_3v6_125 |
|---|---|---|---|---|---|
| schematic | 1.57 | 4.02 | 2.70 | 1.03 | 1.63 |
| extracted | 5.39 | 15.43 | 10.72 | 3.39 | 5.29 |
| without latch | 2.41 | 6.60 | 4.87 | 1.53 | 2.28 |
| without drain | 4.80 | 13.57 | 9.07 | 3.06 | 4.83 |
| without preamp | 5.36 | 14.97 | 10.34 | 3.42 | 5.31 |
| without fold | 5.40 | 15.45 | 10.73 | 3.39 | 5.28 |
| without tail | 5.13 | 14.83 | 10.26 | 3.23 | 5.07 |
| without input | 5.41 | 15.44 | 10.73 | 3.40 | 5.28 |
| without clock | 4.42 | 12.23 | 8.27 | 2.80 | 4.45 |
| without outputs | 4.41 | 12.78 | 8.82 | 2.75 | 4.32 |
| without all | 1.23 | 3.12 | 2.10 | 0.81 | 1.28 |

The decision's trip point less the preamplifier's (mV), the one farther from zero of the two
common modes:

| netlist | tt_3v3_27 | ss_2v7_125 | ss_2v7_m40 | ff_3v6_m40 | ff_3v6_125 |
|---|---|---|---|---|---|
| schematic | -0.06 | -0.06 | -0.06 | -0.06 | -0.06 |
| extracted | -0.31 | -0.19 | -0.06 | -0.56 | -0.56 |
| without latch | +2.31 | +1.06 | +1.06 | +3.31 | +3.06 |
| without drain | -1.31 | -0.56 | -0.56 | -2.19 | -2.06 |
| without preamp | -2.44 | -1.06 | -0.94 | -3.81 | -3.44 |
| without fold | -0.19 | -0.19 | -0.06 | -0.56 | -0.56 |
| without tail | +1.19 | +0.56 | +0.56 | +1.44 | +1.31 |
| without input | -0.19 | -0.19 | -0.06 | -0.44 | -0.56 |
| without clock | -0.69 | -0.19 | -0.19 | -1.31 | -1.19 |
| without outputs | -0.44 | -0.19 | -0.19 | -0.94 | -0.94 |
| without all | +0.06 | +0.06 | +0.06 | +0.31 | +0.19 |

The latch's wiring costs the most. Without it the decision at ss_2v7_125 takes 6.60 ns in place
of 15.43 ns. The clock, the outputs and the drains follow with 3.2, 2.7 and 1.9 ns, and the
preamplifier, the tails, the fold mirrors and the inputs cost 0.6 ns or less each. The savings
of the groups add up to more than the 12.3 ns that stripping all of them saves, since a Cw
between the nets of two groups leaves with either group. The capacitance does the harm and the resistance
hardly any. In a loop that is not committed, at ss_2v7_125, removing only the latch's Cw gave
6.59 ns and shorting only its Rw 15.44 ns, and the clock, outputs and drain groups behaved the
same way. Each latch net carries about 46 fF of wiring capacitance, 16 fF of it to vss, 12 fF to
the other latch net, 6 fF to clkb and 6 fF to its output inverter's output. With every group
stripped the decision is faster than on the schematic. The remaining wiring is that of vdd, vss,
bias_p, ibias, en and enb, and the extracted devices carry the drain and source areas of the
drawing, where the schematic's take the model's defaults.

Stripping one group moves the decision's trip point by up to 3.8 mV, while the extracted layout
with all its wiring stays within 0.6 mV of the preamplifier's. The asymmetries of the groups'
wiring largely cancel each other in this layout.

#### Wiring margin

With --scale R C the script multiplies every Rw by R and every Cw by C, and runs the extracted
netlist, the netlist with both scaled, with R alone and with C alone at ss_2v7_125. The layout
draws Metal1 to Metal5 and Via1 to Via4 and no top metal. The scales are the largest ratio of
maximum to target over these layers in the SG13G2 Process Specification, Rev. 1.2.

| section | row | min | target | max | max over target |
|---|---|---|---|---|---|
| 2.13 | RSMET1 (mOhm/sq) | 85 | 110 | 135 | 1.227 |
| 2.13 | RSMET2 to RSMET5 (mOhm/sq) | 73 | 88 | 103 | 1.170 |
| 2.14 | RVIA1 to RVIA4 (Ohm/via) | 5 | 9 | 20 | 2.222 |
| 2.17 | CAMET1ACT (aF/um2) | 49 | 59 | 69 | 1.169 |
| 2.17 | CAMET1SUB (aF/um2) | 31 | 37 | 43 | 1.162 |
| 2.17 | CAMET1/2 to CAMET4/5 (aF/um2) | 54 | 68 | 82 | 1.206 |

The vias set R at 2.222 and the metal-to-metal area capacitance sets C at 1.206. The contacts
to silicide (RCM1NSD and the like, 2.14) reach at most 1.33 and do not change R. The
specification gives area capacitances only, so the scale of C stands for the fringe and
coupling capacitance as well. From `strip_parasitics.py EXTRACTED --scale 2.222 1.206`, which
took 35 s:

| wiring at ss_2v7_125 | slowest decision (ns) |
|---|---|
| as extracted | 15.43 |
| Rw x 2.222 and Cw x 1.206 | 18.20 |
| Rw x 2.222 | 15.64 |
| Cw x 1.206 | 17.99 |

The capacitance at its maximum adds 2.6 ns and the resistance at its maximum 0.2 ns. Both
together leave the slowest decision at 18.20 ns, against the budget of 30 ns. The runs cover
the fine bias only, the common modes 0.85 and 1.0 V only, and no mismatch.

### Offset against wiring imbalance

A capacitor between two nets of one half of the comparator, without its counterpart on the other
half, moves the decision's trip point. With `--imbalance` the script measures by how much. For
each entry of the table below it writes a copy of the netlist with one capacitor of the step
(0.1 fF unless `--step` gives another value in farads) between the bare nodes of the two nets, as
the last element of `.subckt comparator`. The entry latch_p to preamp_p is the same capacitor as
preamp_p to latch_p.

    .venv/bin/python benches/sizing/strip_parasitics.py --imbalance NETLIST [--step FARAD] [--folder FOLDER]

The unchanged netlist and each copy run at the five corners, at a common mode of 1.0 V with
1.2 uA into ibias. Each run finds the preamplifier's DC trip point and then the decision's trip
point by 15 halvings of +-32 mV about it, with the deck of the stripping runs above, and
takes the decision's trip point less the preamplifier's. The trip shift is the copy's figure less
the unchanged netlist's, and the sensitivity is the trip shift over the step, in mV per fF. A
positive sensitivity raises the trip point. The worst corner of a row is the one farthest from
zero, and the last column gives the capacitance that moves the trip point by 1 mV there.

The search ends on an interval of 1.95 uV. A trip shift under ten times that, 0.020 mV or
0.20 mV per fF at the step of 0.1 fF, reads as under that floor, so every figure in the table is
at least ten times the resolution. The runs take reltol 1e-6 in place of the stripping runs'
1e-4. In a comparison that is not committed, of four entries at tt_3v3_27, ss_2v7_125 and
ff_3v6_125, reltol 1e-4 moved the trip shifts by up to 60 uV against reltol 1e-7, and 1e-6 kept
them within 2 uV of it. At 1e-4 one search at twice the step also stopped on a time step too
small. A node that the netlist lacks, a capacitor from a net to itself, a step that is not
positive and a trip point at an end of the search end the run with exit code 1.

The figures below are from `strip_parasitics.py --imbalance build/netlist/comparator.spice`, on
the schematic's netlist, which took 10.4 minutes with three ngspice runs at a time on 8 cores
shared with other work. The decision's trip point of the unchanged netlist lies within 2 uV of
the preamplifier's at every corner.

| capacitor | tt_3v3_27 | ss_2v7_125 | ss_2v7_m40 | ff_3v6_m40 | ff_3v6_125 | worst | match for 1 mV (fF) |
|---|---|---|---|---|---|---|---|
| latch_p to vss | +13.46 | +5.45 | +5.49 | +21.86 | +19.22 | +21.86 | 0.046 |
| latch_p to clkb | +51.64 | +21.80 | +19.80 | +81.82 | +76.37 | +81.82 | 0.012 |
| latch_p to latch_source | -0.37 | +1.43 | +2.40 | -5.14 | -6.58 | -6.58 | 0.152 |
| latch_p to inverted_p | +13.95 | +5.55 | +5.57 | +22.83 | +20.23 | +22.83 | 0.044 |
| latch_p to drain_p | under 0.20 | under 0.20 | -0.31 | -5.00 | -2.79 | -5.00 | 0.200 |
| latch_p to preamp_p | +9.80 | +6.21 | +6.54 | +12.54 | +11.02 | +12.54 | 0.080 |
| drain_p to vss | +35.76 | +14.65 | +13.69 | +54.47 | +49.26 | +54.47 | 0.018 |
| drain_p to preamp_p | +44.55 | +22.52 | +22.70 | +60.47 | +55.10 | +60.47 | 0.017 |
| drain_p to preamp_n | +24.84 | +6.35 | +4.18 | +44.41 | +40.62 | +44.41 | 0.023 |
| drain_p to latch_source | +30.29 | +11.54 | +10.57 | +46.60 | +43.48 | +46.60 | 0.021 |
| drain_p to clkb | +42.73 | +21.50 | +22.38 | +62.17 | +54.06 | +62.17 | 0.016 |
| preamp_p to vss | -1.91 | -0.37 | -0.31 | -3.18 | -2.95 | -3.18 | 0.314 |
| preamp_p to clkb | -33.40 | -15.04 | -15.20 | -43.42 | -38.83 | -43.42 | 0.023 |
| preamp_p to latch_n | -12.07 | -4.16 | -3.93 | -18.59 | -16.33 | -18.59 | 0.054 |
| preamp_p to tail_p | -1.91 | -0.37 | -0.31 | -3.16 | -2.93 | -3.16 | 0.316 |
| preamp_p to fold_p | -1.86 | -0.23 | under 0.20 | -3.28 | -2.99 | -3.28 | 0.305 |
| inp to vss | under 0.20 | under 0.20 | under 0.20 | under 0.20 | under 0.20 | under 0.20 | over 5.12 |
| inverted_p to vss | under 0.20 | under 0.20 | under 0.20 | under 0.20 | under 0.20 | under 0.20 | over 5.12 |

The same command with `--step 5e-17` and with `--step 2e-16` checks that the step is small
enough. For latch_p to clkb at ff_3v6_m40 it gave 82.27 mV per fF at 0.05 fF, 81.82 at 0.1 fF
and 80.89 at 0.2 fF. Over every figure of 10 mV per fF or more, those at half and at twice the
step lie within 1.2 % and 2.1 % of those at 0.1 fF. Of the smaller figures latch_p to drain_p
bends most, at ff_3v6_125 from -2.62 through -2.79 to -3.17 mV per fF.

The latch and the drains of its input pair set the budget. A capacitor from latch_p to clkb
moves the trip point most, 82 mV per fF at ff_3v6_m40, and drain_p's couplings to clkb,
preamp_p, vss, latch_source and preamp_n follow with 44 to 62 mV per fF. preamp_p to clkb and
preamp_p to latch_n move it the other way, by 43 and 19 mV per fF. The preamplifier's output
moves it by about 3 mV per fF against vss, tail_p or fold_p, and a capacitor on inp or on
inverted_p by less than the floor. The testbench drives inp from an ideal source, so the inp row
does not cover a capacitor on the DAC's top plate. Each row above the floor has its largest
figure at a fast corner at 3.6 V, at ff_3v6_m40 in every row but latch_p to latch_source.

For the systematic offset to stay under 1 mV at the worst corner with one imbalance alone, the
two halves must match within 0.012 fF from the latch net to clkb, within 0.016 to 0.023 fF for
the drain net's couplings and from the preamplifier's output to clkb, and within about 0.045 fF
from the latch net to vss and to its output inverter. From the preamplifier's output to the
latch net of the other half the match is 0.054 fF, and to vss, tail_p or fold_p about 0.3 fF.
From the latch net to preamp_p it is 0.08 fF, and to latch_source or drain_p 0.15 to 0.2 fF.
The extracted layout carries about 6 fF from each latch net to clkb and 16 fF to vss (Parasitics
that slow the decision), so those must match within 0.2 % and 0.3 %. The imbalances of several
entries add with their signs as far as the response is linear, and some cancel, but no
combination was run. Neither were the entries of the other half, latch_n, drain_n and preamp_n,
which by the circuit's symmetry move the trip point the other way. The runs cover the schematic's
netlist only, at a common mode of 1.0 V and the fine bias, without mismatch.
