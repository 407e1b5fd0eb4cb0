# Sizing of sample_switch and dac_driver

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
