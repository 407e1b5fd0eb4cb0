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
The bias current into ibias is 1.6 uA for the fine comparator and 0.4 uA for a
coarse one. The two nMOS references share ibias by their widths (one third to bias_tail_n, two
thirds to bias_feed_p), so that tail_n carries 2/3 and tail_p 64/3 of ibias.

### Results at each corner (pre-layout)

Every figure below is from `benches/sizing/comparator.py` with the tables as they stand, on
the netlist of the schematic, before extraction.

Noise at the trip point (common mode 1.0 V), `noise` and `noise --ibias coarse`. The supply
current is static, with clk low, and includes the current into ibias.

| corner | fine vn_rms_mv | fine gain | fine supply (uA) | coarse vn_rms_mv | coarse supply (uA) |
|---|---|---|---|---|---|
| tt_3v3_27 | 0.664 | 2.72 | 40.3 | 1.024 | 10.4 |
| ss_2v7_125 | 0.875 | 2.81 | 39.7 | 1.343 | 10.1 |
| ss_2v7_m40 | 0.569 | 2.63 | 39.1 | 0.871 | 10.1 |
| ff_3v6_m40 | 0.542 | 2.55 | 40.6 | 0.827 | 10.6 |
| ff_3v6_125 | 0.814 | 2.86 | 40.9 | 1.270 | 10.5 |

The input-referred density is flat, 26.0 nV/rtHz at 2.44 MHz and 26.1 nV/rtHz at 244 MHz at
ss_2v7_125, and rises above the fold mirrors' pole, where the nMOS pair's share of the gain
falls away. With a flat density the band from 100 MHz to 1 GHz carries nine tenths of the noise
power, and flicker noise below 1 MHz adds little.

Noise (mV rms) over the common mode, `range` and `range --ibias coarse`. At 1.85 V and 2.7 V
the pMOS pair's tail runs short of headroom, and the noise rises where the nMOS pair carries
more of the gain.

| corner | fine at 0.85 / 1.0 / 1.5 / 1.85 V | coarse at 0.85 / 1.0 / 1.5 / 1.85 V |
|---|---|---|
| tt_3v3_27 | 0.666 / 0.664 / 0.662 / 0.664 | 1.022 / 1.024 / 1.031 / 1.038 |
| ss_2v7_125 | 0.895 / 0.875 / 0.880 / 1.143 | 1.338 / 1.343 / 1.365 / 1.450 |
| ss_2v7_m40 | 0.570 / 0.569 / 0.580 / 1.011 | 0.869 / 0.871 / 0.881 / 1.135 |
| ff_3v6_m40 | 0.543 / 0.542 / 0.540 / 0.539 | 0.827 / 0.827 / 0.830 / 0.833 |
| ff_3v6_125 | 0.819 / 0.814 / 0.810 / 0.812 | 1.268 / 1.270 / 1.278 / 1.287 |

Slowest decision (ns) at +-1.953 mV over the common modes 0.85, 1.0, 1.5 and 1.85 V, `transient`
and `transient --ibias coarse`. Every decision was right, and the losing output stayed below
2 mV. The supply current is the mean over the run at 1.0 V, ten decisions a microsecond.

| corner | fine delay | fine supply (uA) | coarse delay | coarse supply (uA) |
|---|---|---|---|---|
| tt_3v3_27 | 1.71 | 43.4 | 1.55 | 13.6 |
| ss_2v7_125 | 5.29 | 41.9 | 2.94 | 12.3 |
| ss_2v7_m40 | 3.34 | 41.1 | 2.09 | 12.1 |
| ff_3v6_m40 | 1.09 | 44.3 | 1.05 | 14.6 |
| ff_3v6_125 | 1.75 | 44.9 | 1.66 | 14.8 |

The fine comparator decides more slowly than a coarse one, because its larger preamp current
raises the preamp's common mode and so lowers the latch inputs' gate drive. From these runs,
the latch and the clock inverter take about 0.3 uA for each million decisions a second. At
1 MS/s that is about 42 uA for the fine comparator (6 decisions a conversion) and 11 uA for a
coarse one (2 decisions), 108 uA for all seven at tt_3v3_27.

Input capacitance (fF) into inp at 1 MHz with clk low, `cin` and `cin --ibias coarse`. The
least and greatest are over v(inp) from 0.85 to 1.85 V and inn at each threshold level.

| corner | fine at 1.0 V | fine least | fine greatest | coarse at 1.0 V | coarse least | coarse greatest |
|---|---|---|---|---|---|---|
| tt_3v3_27 | 10.73 | 6.06 | 11.45 | 9.92 | 5.71 | 10.42 |
| ss_2v7_125 | 10.96 | 6.79 | 13.18 | 9.80 | 5.98 | 10.38 |
| ss_2v7_m40 | 10.72 | 6.27 | 12.98 | 10.01 | 5.86 | 11.13 |
| ff_3v6_m40 | 10.89 | 5.87 | 11.92 | 10.22 | 5.65 | 10.85 |
| ff_3v6_125 | 10.97 | 6.38 | 11.50 | 9.98 | 5.73 | 10.42 |

Trip points of 40 mismatch samples (seeds 1 to 40) at tt_3v3_27, `offset` and `offset --ibias
coarse`. The decision's trip point comes from single decisions read 30 ns after clk rises.

| common mode (V) | fine preamp sigma (mV) | fine decision mean (mV) | fine decision sigma (mV) | fine largest (mV) | coarse decision sigma (mV) | coarse largest (mV) |
|---|---|---|---|---|---|---|
| 0.85 | 4.33 | 1.44 | 4.51 | 14.79 | 4.78 | 17.18 |
| 1.0 | 4.30 | 1.43 | 4.47 | 14.51 | 4.76 | 17.06 |
| 1.5 | 4.22 | 1.43 | 4.39 | 14.09 | 4.69 | 16.69 |
| 1.85 | 4.16 | 1.44 | 4.33 | 13.82 | 4.64 | 16.43 |

Over 160 samples (seeds 1 to 160) the fine comparator's decision has a sigma of 5.4 mV at
1.0 V (4.47 mV over seeds 1 to 40 and 5.62 mV over seeds 41 to 160, from `decision_trip` of
this file in a loop that is not committed). Seeds 1 to 40 happen to fall low. The input pair
alone gives 4.4 mV, the threshold term of its area alone 3.7 mV.

The fault half_width_input, `fault`: Minput_p_a at half width (2 x 1.5/0.50 um).

| corner | intact vn_rms_mv | faulted vn_rms_mv | ratio | faulted trip (mV) |
|---|---|---|---|---|
| tt_3v3_27 | 0.664 | 0.761 | 1.147 | -112.0 |
| ss_2v7_125 | 0.875 | 1.011 | 1.156 | -138.4 |
| ss_2v7_m40 | 0.569 | 0.651 | 1.145 | -101.1 |
| ff_3v6_m40 | 0.542 | 0.622 | 1.148 | -96.3 |
| ff_3v6_125 | 0.814 | 0.935 | 1.149 | -128.6 |

At ss_2v7_125 the faulted comparator reads 1.011 mV before extraction, above the row's 1.0 mV,
and its trip point lies 138 mV from zero, inside the noise bench's search of +-150 mV by 12 mV.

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
