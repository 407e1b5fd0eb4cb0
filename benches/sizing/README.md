# Sizing of sample_switch and dac_driver

Pre-layout sizing runs of the two switch cells of the analog core. The benches that signoff runs
are `../ron.sp` and `../driver_settle.sp`; the files here run them stand-alone at the corners of
the core's specification (tt 3.3 V 27 C; ss 2.7 V 125 C; ss 2.7 V -40 C; ff 3.6 V -40 C;
ff 3.6 V 125 C) with the kit's `cornerMOShv.lib` and `cornerCAP.lib` from `$PDK_ROOT`.

| file | job |
|---|---|
| cells.sp | the two cells as SPICE subcircuits (sg13_hv_nmos, sg13_hv_pmos), sizes as .params |
| sizes.sp | the chosen sizes |
| corners.py | corner list; wraps a bench with the corner's libraries, .temp, vdd and vref, runs ngspice |
| cap_off.sp | capacitance of the off switch at vtop (.ac at 1 MHz, vin = vtop = 1.0 V) |
| driver_cgate.sp | charge that one ctl edge draws (gate charge of dac_driver) |
| ron_sweep.py, driver_sweep.py | size grids |
| corner_table.py | both benches and cap_off at every corner with sizes.sp |

Run from the project root with `PDK_ROOT` set, e.g. `.venv/bin/python benches/sizing/corner_table.py`.

## Chosen sizes

| cell | device | W (um) | L (um) | ng | W/ng (um) |
|---|---|---|---|---|---|
| sample_switch | nMOS (d vtop, g clk, s vin, b vss) | 6 | 0.45 (Gat.a3) | 4 | 1.5 |
| sample_switch | pMOS (d vtop, g clkb, s vin, b vdd) | 14 | 0.40 (Gat.a4) | 8 | 1.75 |
| dac_driver | pMOS (d out, g ctl, s vref, b vref) | 6 | 0.40 (Gat.a4) | 4 | 1.5 |
| dac_driver | nMOS (d out, g ctl, s vss, b vss) | 2 | 0.45 (Gat.a3) | 2 | 1.0 |

Even finger counts put every drain column inside (sources at both ends), which is the drain
area that the model assumes when as = ad = 0: its outer and inner column widths (z1 = 0.34 um,
z2 = 0.38 um) are the library's drawn ones (Cnt.c + Cnt.a + Cnt.f and 2 Cnt.f + Cnt.a).

## Results at each corner (pre-layout, corner_table.py)

| corner | ron_max_ohm (at vin) | ron_at_vcm_ohm | C_off at vtop (fF) | settle rise / fall (ns) | settle_ns | out_swing_v |
|---|---|---|---|---|---|---|
| tt_3v3_27 | 456 (2.00 V) | 345 | 6.61 | 13.5 / 8.3 | 13.5 | 2.0000 |
| ss_2v7_125 | 1065 (1.63 V) | 835 | 6.90 | 18.5 / 14.4 | 18.5 | 2.0000 |
| ss_2v7_m40 | 927 (1.68 V) | 406 | 6.80 | 14.3 / 8.6 | 14.3 | 2.0000 |
| ff_3v6_m40 | 246 (2.00 V) | 216 | 6.47 | 10.1 / 5.9 | 10.1 | 2.0000 |
| ff_3v6_125 | 435 (1.26 V) | 403 | 6.52 | 13.5 / 9.5 | 13.5 | 2.0000 |

Requirements: Ron at most 1.5 kOhm over vin 0 to 2.0 V at ss 2.7 V (both temperatures); 1 mV
settling of a 1.25 pF load within 25 ns of a ctl edge, both edges, every corner. Worst cases:
Ron 1065 Ohm (ss 2.7 V 125 C, 29 % below the limit); settling 18.5 ns (ss 2.7 V 125 C, rising
output, 26 % below the limit). Each bench takes about 0.1 s (ron) and 0.3 s (driver_settle) a corner.

Worst Ron sits where neither device is strong: near vin = 1.6 to 1.7 V the nMOS (gate 2.7 V,
body effect) is nearly off and the pMOS carries the current; at 125 C near 1.2 to 1.3 V both are
weak. The driver's rising output is the slow edge: its pMOS has only Vsg = vref = 2.0 V whatever
the supply.

## Runs that chose the sizes

sample_switch, worst Ron at ss 2.7 V (ron_sweep.py); L 0.45 / 0.40 unless noted:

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
for the same width (6/12 at 0.45: 1441 Ohm; at 0.40: 1222 Ohm, 125 C); a longer L only adds Ron
and capacitance. The off capacitance grows slowly with size (about 0.25 fF a um of pMOS), so the
chosen point spends 0.4 fF over the 1.2 kOhm point (5/4, 14/8) to keep 29 % margin for extraction.

dac_driver, settling (ns) rise / fall at ss 2.7 V 125 C, and gate charge of one ctl edge at tt
(driver_sweep.py, driver_cgate.sp):

| pMOS W/ng | nMOS W/ng | ss 125 C rise / fall | worst other corner | Qg (fC) |
|---|---|---|---|---|
| 2/1 | 1/1 | 54.5 / 28.4 | 41.4 (ss -40 C) | - |
| 4/2 | 2/1 | 27.8 / 13.9 | 21.6 | 31 |
| **6/4** | **2/2** | **18.5 / 14.4** | **14.3** | **40** |
| 8/4 | 2/2 | 14.1 / 14.4 | 11.0 | 48 |
| 6/4, L 0.45 | 2/2 | 21.3 / - | 16.1 | - |
| 8/4, L 0.45 | 2/2 | 16.3 / - | 12.4 | - |

Gate charge: 40 fC an edge at 3.3 V, so a driver that toggles once a conversion at 1 MS/s draws
about 40 nA from the logic supply; even 40 such drivers toggling every cycle stay well under
10 % of the 150 uA core budget (40 x 40 fC x 10 MHz = 16 uA, an upper bound).

## Extraction allowance (measured on the cells' first layouts)

The present layouts of the cells (build/gds, drawn at placeholder sizes: switch nMOS 6/0.45 ng 6,
pMOS 12/0.45 ng 12; driver pMOS 4/0.45 ng 4, nMOS 2/0.45 ng 2) run through `signoff sim` with
"rc" extraction against the same schematic sizes gave: Ron at vin = 1.0 V, ss 125 C, 855 to
884 Ohm (+3.3 %); worst Ron 1412 to 1432 Ohm (+1.4 %); settle_ns at ss 125 C 31.63 to 31.80 ns
(+0.5 %); C_off at vtop, tt, 6.05 to 8.60 fF (+2.5 fF of wiring). With the chosen sizes the
expected extracted figures are about 1.1 kOhm, 18.6 ns and 9 to 10 fF (this last is an estimate
until the layouts carry the new sizes).
