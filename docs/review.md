# Review table

Each finding of the Design review of the plan, its fix in the plan, and the test or run that covers it now, or the part of the plan and the issue that will.
The table is updated with each issue that adds a covering test or run; "last shown by" names the run that last showed it, or "none yet".

| finding | fix in the plan | covers it now | last shown by |
|---|---|---|---|
| 1. Top-plate parasitic shrinks the coarse tolerance and clips full scale | Cu 4 to 9 um2; alpha >= 0.97 from the extracted weights; the loop models C_top (architecture, sections 6.1, 8.3, 12) | In part: cap_unit, Cu = 2.5 um x 2.5 um MIM = 9.775 fF from the kit's model, in 4 to 9 um2. dac_array extracted with "c" (`make weights`): 5005 fF of devices a side, top plate to ground 45.1 fF (p) and 22.9 fF (n), 26.4 fF between the top plates (2 C_pn = 53 fF on differential steps after the sides were put in row blocks p, n, n, p; an earlier draw in the same session with the rows interleaved p, n, n, p row by row gave 198 fF). The loop models c_top; docs/study.md, section 4, restates every tolerance at alpha = 1 and 0.97. Not built yet: alpha from the extracted weights with the switches and comparators on the top plates (issue 5 and later) | `make test` (signoff run, make weights), 2026-12-23; study figures from `python -m walledcap.sar.study` |
| 2. The loop had no source for comparator offsets and noise | One deck a sample measures the group weights, the seven trip points and the fine comparator's .noise (architecture, section 7) | In part: the loop bench (benches/loop.py) measures every group's weight on dacp and dacn and alpha from one ngspice run of the extracted dac a sample, in its own folder, and feeds walledcap.sar.loop; weights against a second simulation (.ac on the extracted array) within 0.006 % (`make crosscheck`). Not built yet: the seven trip points and the fine comparator's .noise in the same deck, with the comparator; until then the offsets are drawn from 5 mV sigma with the sample's seed and the noise is the 1 mV bound (listed under unbuilt:cell:comparator) | `make test` (signoff run: rows dnl, inl, enob over 40 samples; make crosscheck), 2026-12-23 |
| 3. The C2 fault in the layout alone fails LVS before DNL runs | Patch layout and schematic, DNL step 0.88 LSB by hand; top plates labelled dacp, dacn (architecture, sections 11, 6.1) | The fault c2_missing_unit takes the unit out of the layout (cells/dac_array.py) and the schematic (m = 63) together, so LVS passes and the loop runs on the faulted DAC: dnl fails in all 40 samples, 0.77 to 1.06 LSB, against 0.877 LSB by hand (1 - 63/511) and 0.924 LSB from the loop on nominal weights (tests/test_sar.py). Not built yet: the dacp, dacn pins of sar_core (later issue) | `signoff run signoff/sar_core.toml`, faults check (`make test`, 2026-12-23) |
| 4. Idling a coarse preamp after cycle 2 dumps charge on a top plate | Bias of a top-plate device changes only while sampling; carry run at the cycle-1 and cycle-2 region boundaries (architecture, sections 6.3, 7) | Not built yet: the comparator and the carry bench on sar_core (later issues) | none yet |
| 5. R extraction of the array does not fit CI | "c" on cells holding the array, "rc" on comparator, switch and driver; the array signed off once, in sar_core (architecture, section 12) | "c" on dac_array and dac (the array with its drivers), "rc" on sample_switch and dac_driver: Magic's "c" extraction of the 1156-unit array takes 0.9 s; a loop sample about 4 s (45 runs in 23 s on 8 cores); all four faults re-run in 79 s. Not built yet: the array inside sar_core and the rc run outside CI (later issues) | `signoff run signoff/sar_core.toml` (`make test`, 2026-12-23) |
| 6. The tolerance bench measured a different case than its row | Error injected on the six cycle-2 coarse comparisons only, cycle 1 ideal, exhaustive ramp (architecture, section 7) | The loop injects an error on the six cycle-2 comparisons only, cycle 1 ideal (walledcap.sar.tolerance; `python -m walledcap.sar.tolerance` prints cycle2_mv, the largest error for which every code of an exhaustive ramp of 16 inputs a code is right); tests/test_sar.py::test_cycle2_tolerance_matches_the_exact_figure holds it to the exact table tolerance, vref/64. Not built yet: the tolerance bench on sar_core (later issue) | pytest (`make test`, 2026-12-23): cycle2_mv = 31.3 mV at alpha = 1 |
| 7. C3b at the C5b size fails INL through C3's weight | Fault expects INL through the weight; lift shortfall run apart at the extracted alpha, a listed miss if no decision leaves tolerance (architecture, section 11) | Run apart in docs/study.md, section 5 (`python -m walledcap.sar.study`): the lift shortfall alone (93.75 mV at alpha = 1, 90.9 mV at 0.97) changes no code of the ramp; C3's weight alone gives INL -40.7 LSB and the whole fault -28.1 LSB. The fault c3b_at_c5b_size (layout and schematic, 8 units of C3b a side) fails inl in all 40 samples of signoff's fault run, 27.8 to 28.3 LSB. No decision leaves tolerance, so it is caught through the weight only: listed as miss:c3b_lift_shortfall_tolerated | `signoff run signoff/sar_core.toml`, faults check (`make test`, 2026-12-23); `python -m walledcap.sar.study` |
| 8. The half-width input device raises noise only 6 to 20 % | Noise band fs/4096 to 1 GHz; trip search +-150 mV; fault ratio against the intact margin at the worst corner, else a listed miss (architecture, sections 6.3, 7, 11) | Not built yet: the comparator, its noise bench and this fault (later issues) | none yet |
| 9. An analog configuration without a row cannot run its spec check | The gallery holds two rows: mirror ratio error <= 1 %, pair offset <= 0.5 mV (architecture, section 10) | signoff/primitives.toml includes the locked gallery limits with their two rows, so its spec check runs and names each row's missing bench (open in signoff/pending as primitives:spec:*); drc, lvs and pex pass for the gallery's 14 cells. Not built yet: the mirror and the differential pair and the benches of the two rows (later issue) | `signoff run signoff/primitives.toml` (`make test`, 2026-12-23) |

Figures of row 1, by calculation from the kit's model (cmim_core, CJ = 1.5 fF/um2, CJSW = 40 aF/um, typical corner): Cu = 1.5 fF/um2 x 6.25 um2 + 0.04 fF/um x 10 um = 9.775 fF.
512 Cu a side is 5.00 pF; against the estimate of about 100 fF on each top plate (Design review of the plan, finding 1) that gives alpha = 0.980, by calculation, not from extraction.

## Second review of the plan

Cases found by reading the plan and the specification (nothing was simulated by that review).
Each was run here at the shortest level that shows it, or worked by hand where its part is not
built yet.

| case | held for the plan? | what was run | status |
|---|---|---|---|
| 1. Input common mode away from Vcm gives gross code errors | Yes, by hand from the schedule of architecture, section 6.2: vinp = 1.3 V, vinn = 1.1 V (CM 1.2 V, d = 0.2 V). Cycle 1 lifted plates 1.425 V and 1.225 V pass only the 1.0 V level, so no step; cycle 2 plates 1.331 V and 1.131 V both pass 0.875, 1.0 and 1.125 V, the same cell as the swapped input, so no entry of the correction table serves both. With CM at Vcm (1.1 V, 0.9 V) cycle 2 gives plates 1.131 V and 0.931 V in different regions and the right step. | Not built yet: the allowed input common mode is to be derived in the loop with worst-case offsets (study), stated in the pin list and datasheet of sar_core, and the carry bench run at both ends of it. Listed in signoff/pending as miss:review2_input_common_mode. |
| 2. Logic levels of the digital pins are undefined | Yes. benches/sizing/logic_1v2.py (pre-layout, three corners): with clk = 1.2 V, clkb = 0 the sample switch's Ron is 250 MOhm at tt, 3.3 V (345 Ohm with vss-to-vdd levels); with ctl = 1.2 V the driver's out sits at 34 mV and 14 uA flows from vref (61 mV, 15 uA at ss, 2.7 V, 125 C). | Fixed for the cells built: README (pin levels) and the cells' descriptions state that digital pins swing from vss to vdd and that 1.2 V logic needs level shifters; the benches drive clk, clkb and ctl from {vdd}. Not built yet for sar_core's pin list, LEF, Verilog model header and datasheet: listed in signoff/pending as miss:review2_logic_levels. |
