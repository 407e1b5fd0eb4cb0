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
