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
| tt_3v3_27 | 456 (2.00 V) | 345 | 6.61 | 13.5 / 8.3 | 13.5 | 2.0000 |
| ss_2v7_125 | 1065 (1.63 V) | 835 | 6.90 | 18.5 / 14.4 | 18.5 | 2.0000 |
| ss_2v7_m40 | 927 (1.68 V) | 406 | 6.80 | 14.3 / 8.6 | 14.3 | 2.0000 |
| ff_3v6_m40 | 246 (2.00 V) | 216 | 6.47 | 10.1 / 5.9 | 10.1 | 2.0000 |
| ff_3v6_125 | 435 (1.26 V) | 403 | 6.52 | 13.5 / 9.5 | 13.5 | 2.0000 |

The switch must keep Ron at or below 1.5 kOhm over vin 0 to 2.0 V at ss 2.7 V at both
temperatures. The driver must settle a 1.25 pF load to 1 mV within 25 ns of either ctl edge at
every corner. Both worst cases fall at ss 2.7 V 125 C and leave 29 % margin on Ron and 26 % on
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
one ctl edge at tt, from driver_sweep.py with driver_cgate.sp.

| pMOS W/ng | nMOS W/ng | ss 125 C rise / fall | worst other corner | Qg (fC) |
|---|---|---|---|---|
| 2/1 | 1/1 | 54.5 / 28.4 | 41.4 (ss -40 C) | - |
| 4/2 | 2/1 | 27.8 / 13.9 | 21.6 | 31 |
| **6/4** | **2/2** | **18.5 / 14.4** | **14.3** | **40** |
| 8/4 | 2/2 | 14.1 / 14.4 | 11.0 | 48 |
| 6/4, L 0.45 | 2/2 | 21.3 / - | 16.1 | - |
| 8/4, L 0.45 | 2/2 | 16.3 / - | 12.4 | - |

With 40 fC an edge at 3.3 V, a driver that toggles once a conversion at 1 MS/s draws about
40 nA from the logic supply. Even 40 such drivers toggling every cycle stay well under 10 % of
the 150 uA core budget (40 x 40 fC x 10 MHz = 16 uA, an upper bound).

## Extraction allowance

The cells' first layouts were drawn at placeholder sizes, the switch with nMOS 6/0.45 ng 6 and
pMOS 12/0.45 ng 12, the driver with pMOS 4/0.45 ng 4 and nMOS 2/0.45 ng 2. Run through
`signoff sim` with "rc" extraction against the same schematic sizes, they moved Ron at
vin = 1.0 V, ss 125 C, from 855 to 884 Ohm (+3.3 %), the worst Ron from 1412 to 1432 Ohm
(+1.4 %), settle_ns at ss 125 C from 31.63 to 31.80 ns (+0.5 %) and C_off at vtop, tt, from 6.05
to 8.60 fF (2.5 fF of wiring). The project README gives the bench figures of the present layouts
after extraction.
