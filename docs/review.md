# Review table

The table names each finding of the Design review of the plan, the fix that the finding asks
for, the test or run that covers it now, and the run that last showed it. Where the part is not
built yet, the row says what will cover it.

## Design review of the plan

| finding | fix | covers it now | last shown by |
|---|---|---|---|
| 1. Top-plate parasitic shrinks the coarse tolerance and clips full scale | Cu of 4 to 9 um2, alpha at or above 0.97 from the extracted weights, and a loop that models C_top | In part. cap_unit is a 2.5 um x 2.5 um MIM of 9.775 fF from the kit's model, inside 4 to 9 um2. dac_array extracted with "c" (`make weights`) has 5005 fF of devices a side, 45.1 fF from the p top plate to ground, 22.9 fF from the n top plate and 26.4 fF between the top plates. The loop models c_top, and docs/study.md, section 4, restates every tolerance at alpha = 1 and 0.97. Not built yet is alpha from the extracted weights with the switches and comparators on the top plates, which comes with the comparator and sar_core. | `make test` (signoff run, make weights), 2026-12-23, and `python -m walledcap.sar.study` |
| 2. The loop had no source for comparator offsets and noise | One deck a sample measures the group weights, the seven trip points and the fine comparator's .noise | In part. The loop bench (benches/loop.py) measures every group's weight on dacp and dacn and alpha in one ngspice run of the extracted dac a sample, in its own folder, and feeds walledcap.sar.loop. Its weights agree with an .ac run on the extracted array within 0.006 % (`make crosscheck`). Not built yet are the seven trip points and the fine comparator's .noise in the same deck, which come with the comparator. Until then the offsets are drawn from 5 mV sigma with the sample's seed and the noise is the 1 mV bound (unbuilt:cell:comparator in signoff/pending). | `make test` (signoff run with the rows dnl, inl and enob over 40 samples, and make crosscheck), 2026-12-23 |
| 3. The C2 fault in the layout alone fails LVS before DNL runs | Patch the layout and the schematic together, and label the top plates dacp and dacn | The fault c2_missing_unit takes the unit out of the layout (cells/dac_array.py) and the schematic (m = 63) together, so LVS passes and the loop runs on the faulted DAC. dnl fails in all 40 samples, at 0.77 to 1.06 LSB. The DNL expected of the fault is in row 16. The dac cell carries the dacp and dacn labels. Not built yet are the dacp and dacn pins of sar_core. | `signoff run signoff/sar_core.toml`, faults check (`make test`, 2026-12-23) |
| 4. Idling a coarse preamp after cycle 2 dumps charge on a top plate | The bias of a device on a top plate changes only while sampling, and the carry run adds inputs at the cycle-1 and cycle-2 region boundaries | In part. The comparator's description (docs/comparator.md, Enable) states that en may change only while the top plates sample. The kickback bench puts the extracted comparator on a 5 pF plate and prints the step when en falls or rises with the plate floating: at most 0.145 LSB at the five corners in `make long`. The charge left on the plate by a decision is at most 0.0011 LSB. Not built yet is the carry run on sar_core with inputs at the cycle-1 and cycle-2 region boundaries. | kickback bench in `make long`, 2026-12-23 |
| 5. R extraction of the array does not fit CI | "c" on the cells that hold the array, "rc" on the comparator, switch and driver, and the array signed off once inside sar_core | dac_array and dac extract with "c", sample_switch and dac_driver with "rc". Magic's "c" extraction of the 1156-unit array takes 0.9 s. A loop sample takes about 4 s (45 runs in 23 s on 8 cores), and all four faults re-run in 79 s. Finding 13 replaces this fix with "rc" everywhere. Not built yet are the array inside sar_core and the rc run outside CI. | `signoff run signoff/sar_core.toml` (`make test`, 2026-12-23) |
| 6. The tolerance bench measured a different case than its row | Inject the error on the six cycle-2 coarse comparisons only, with cycle 1 ideal, over an exhaustive ramp | walledcap.sar.tolerance injects the error on the six cycle-2 comparisons only, with cycle 1 ideal. `python -m walledcap.sar.tolerance` prints cycle2_mv, the largest error of the weaker sign for which every code of an exhaustive ramp of 16 inputs a code is right. tests/test_sar.py::test_cycle2_tolerance_matches_the_exact_figure holds it to the exact table tolerance, vref/64, and two tests hold the choice of the weaker sign with either sign weaker. Not built yet is the tolerance bench on sar_core. | pytest (`make test`, 2026-12-23), and `python -m walledcap.sar.tolerance` |
| 7. C3b at the C5b size fails INL through C3's weight | The fault expects INL through the weight, the lift shortfall is run apart at the extracted alpha, and it is a listed miss if no decision leaves tolerance | docs/study.md, section 5, runs the two apart (`python -m walledcap.sar.study`). The lift shortfall alone changes no code of the ramp, and C3's weight alone fails INL. The fault c3b_at_c5b_size (layout and schematic, 8 units of C3b a side) fails inl in all 40 samples of signoff's fault run, at 27.8 to 28.3 LSB. No decision leaves tolerance, so the fault is caught through the weight only and is listed as miss:c3b_lift_shortfall_tolerated. | `signoff run signoff/sar_core.toml`, faults check (`make test`, 2026-12-23), and `python -m walledcap.sar.study` |
| 8. The half-width input device raises noise only 6 to 20 % | A noise band of fs/4096 to 1 GHz, a trip search of +-150 mV, and the fault's ratio judged against the intact margin at the worst corner, else a listed miss | The noise bench's preamplifier part integrates from fs/4096 to 1 GHz at the trip point of a DC search over +-150 mV, and finding 17 replaced the rest of its method. The fault half_width_input (half A of the pMOS input pair at half width in the layout and the schematic) raises vn_rms_mv by 1.22 to 1.34 times over the corners, to at most 0.370 mV at ff_3v6_m40 against the 1 mV limit, so it is not caught and stands in signoff/pending as sar_core:faults:half_width_input with its figures. Its trip point moves to -85.7 to -120.4 mV, inside the search. That shift is a coarse-to-fine offset far past the cycle-2 tolerance, which a second fault entry failing inl or dnl will catch once the loop runs on the core's own comparators. | `signoff run signoff/sar_core.toml`, faults check, 2026-12-23 |
| 9. An analog configuration without a row cannot run its spec check | The gallery holds two rows, mirror ratio error and pair offset | signoff/primitives.toml includes the locked gallery limits with their two rows. The gallery's twelve mirrors and eight differential pairs, extracted with wiring resistance, hold both rows at its three corners (docs/benches.md), and the fault mirror_1to8_at_1to7 fails the mirror row. The run ends SIGNOFF PASS with drc, lvs and pex passing for all 37 gallery cells. | `signoff run signoff/primitives.toml` (`make test`, 2026-12-23) |
| 10. The array's own top-plate parasitic leaves little room for the comparators | A floorplan with both sides equally exposed to the dummy ring and the ring on its own pin, and the comparator printing its input capacitance | In part. `make weights` prints the top-plate capacitances of row 1, and the loop bench prints alpha of each side. The comparator_cin bench prints the extracted comparator's input capacitance against v(inp) from 0.85 to 1.85 V, with inn at 1.0 V for the fine bias and at each threshold level for the coarse bias, with the preamplifier amplifying and with en low. An input takes 17.2 to 22.5 fF and the fine comparator's varies by up to 5.3 fF over the range, so four inputs take 86 to 90 fF of a top plate, well over the about 54 fF left (miss:comparator_input_capacitance in signoff/pending). On the schematic an input takes 5.7 to 11.6 fF. Not built yet are the floorplan with equal exposure and the ring's own pin, which come with the next layout of the dac. | `make long`, comparator_cin bench, and the same bench with --schematic, 2026-12-23 |
| 11. The top plates end on opposite sides of the array | Both top-plate spines end at one edge near the centre line, with the drivers on the far side | Not built yet. The next layout of the dac will cover it, and sar_core's floorplan will place the switches and comparators at that edge. | none yet |
| 12. Solid group stripes leave a symmetric gradient uncancelled | Interleaved columns for the large groups, and a test with linear and quadratic gradients | Not built yet. Interleaved columns in walledcap.primitives.caparray, with a placement test under linear and quadratic gradients, will cover it. | none yet |
| 13. "c" extraction is neither cheap to avoid nor a bound on settling | "rc" extraction on every cell, and the loop's weights by .ac or .op where a transient is too slow | In part. benches/loop_crosscheck.py compares the loop's weights with an .ac run on the extracted array (`make crosscheck`). Not built yet is "rc" extraction of dac_array and dac, which signoff/sar_core.toml still extracts with "c". | `make crosscheck` (`make test`, 2026-12-23) |
| 14. The slowest drivers are the small groups', through their wiring | Drivers sized for their group's units plus the extracted wiring, and settling measured in the dac | In part. The dac_settle bench measures every group's settling in the extracted dac, with its figures in docs/benches.md. The drivers are not yet resized for their wiring. | `signoff sim signoff/sar_core.toml dac_settle` (docs/benches.md) |
| 15. Neither input pair type covers the comparator's common-mode range | Complementary inputs or a level shift, weighed against the input capacitance | The comparator has complementary inputs, a pMOS pair that carries the gain and the noise and a small nMOS pair folded into the same loads, which keeps the input capacitance near that of the pMOS pair alone. The comparator_range bench decides at half an LSB either side of the trip point at a common mode of 0.85, 1.0, 1.5 and 1.85 V, with the fine and the coarse bias, at every corner. Every decision is right, the slowest takes 15.4 ns of the 30 ns budget (ss_2v7_125, fine bias), and a wrong or late decision voids the run. | `make long`, comparator_range bench, 2026-12-23 |
| 16. The C2 fault's expectation was its shortfall, not its DNL | The fault states the DNL expected | C2 falls 0.877 LSB short (1 - 63/511), but the dnl row takes the largest DNL with an endpoint fit. `python -m walledcap.sar.study` prints the expected DNL from unit counts with ideal comparators, +1.018 LSB at code 704 (docs/study.md, section 6), and tests/test_sar.py::test_c2_missing_unit_dnl holds it. From the faulted array's extracted weights with ideal comparators the expected DNL is 0.921 LSB at code 576, printed as dnl_lsb by `signoff sim signoff/sar_core.toml loop --corner tt_3v3_27` in a copy of the tree after `patch -p1 < tests/faults/c2_missing_unit.patch` and `make all`. | `python -m walledcap.sar.study` and the patched `signoff sim`, 2026-12-23 |
| 17. The noise row integrates an input-referred density to 1 GHz | The preamp's output noise referred by its low-frequency gain, the latch's part by transient noise, their root sum of squares, the fine bias sized to it with a stated margin, and the half-width fault as a listed miss | benches/noise.py prints the preamplifier's output noise over its low-frequency gain (0.160 to 0.207 mV over the corners) and the latch's own noise from 200 decisions with noise currents across its devices (0.083 to 0.258 mV), and vn_rms_mv, their root sum of squares, 0.181 to 0.304 mV with the worst at ff_3v6_m40, a margin of 3.3 to the 1 mV limit. `make noisecheck` holds each part at ss_2v7_125 to a hand figure, 1.28 times for the preamplifier within 1.0 to 1.6 and 1.76 times for the latch within 1.1 to 2.1. benches/sizing/fine_bias.py shows that the noise hardly moves from 0.4 to 1.6 uA and that recovery sets the fine bias, now 1.2 uA, which leaves 8 % of half an LSB at clk's rise after the cycle-3 step at ss_2v7_125. The fine comparator takes 34.4 to 39.1 uA instead of 44.1 to 49.1 uA. The half-width fault is in row 8. | `signoff run signoff/sar_core.toml` and make noisecheck, `make long` (comparator_power), `benches/sizing/fine_bias.py`, 2026-12-23 |
| 18. The corners leave the extracted wiring at typical | A margin for the spread of the wiring on rows that hang on it, one run with scaled wire R and C at ss_2v7_125, and a pending row that says what the corners leave out | Not built yet. | none yet |
| 19. CI is three quarters characterisation before the core exists | A time table per part, short forms in CI for benches that no row reads, long forms in `make long`, trip searches from the preamp's DC trip point, every row and fault whole | The README's section CI time gives each part's minutes on 2 cores. `make benches` runs the benches that no row reads at ss_2v7_125 and ff_3v6_m40 with the ends of their sweeps, and `make long` runs every corner, the whole sweeps and the offset bench's 40 samples, the figures that the documents give. The offset and range benches start each trip search from the preamplifier's DC trip point and bisect a few mV about it with both ends checked. signoff run, with every row and fault, is unchanged in CI. tests/test_bench_forms.py holds the short and long forms of the decks. | `make test` in a clean clone on 2 cores, and `make long`, 2026-12-23 |
| 20. A large step is not recovered from after extraction | A recovery case in the range bench, and the comparator drawn compact with the latch as one block | In part. The range bench steps each comparator by the largest step between two of its decisions, from the schedule's levels and top-plate voltages, and then decides at half an LSB the other way 59 ns later, at every corner in `make long` and at ss_2v7_125 and ff_3v6_m40 in `make test`. The fine comparator recovers at every corner at 1.2 uA. A coarse comparator at 0.4 uA recovers on the schematic but not after extraction, two or three of its five cases the wrong way at every corner, listed as miss:comparator_coarse_recovery. Not built yet is the compact layout that mends it. | `make long` (comparator_range), 2026-12-23 |

The capacitance of row 1 is calculated from the kit's model cmim_core at the typical corner,
with CJ = 1.5 fF/um2 and CJSW = 40 aF/um. A unit of 6.25 um2 and 10 um of edge gives
1.5 fF/um2 x 6.25 um2 + 0.04 fF/um x 10 um = 9.775 fF. Against the estimate of about 100 fF on
each top plate (Design review of the plan, finding 1), the 5.00 pF of 512 units a side gives
alpha = 0.980 by calculation, not from extraction.

## Second review of the plan

The second review read the design as planned and the specification, and simulated nothing.
Each of its cases was run at the shortest level that shows it, or worked by hand where its part
is not built yet.

| case | holds for this design | what was run | status |
|---|---|---|---|
| 1. Input common mode away from Vcm gives gross code errors | Yes, by hand | Worked by hand from the schedule (docs/study.md, section 1). With vinp = 1.3 V and vinn = 1.1 V (CM 1.2 V, d = 0.2 V), the cycle-1 lifted plates at 1.425 V and 1.225 V pass only the 1.0 V level, so there is no step. In cycle 2 the plates at 1.331 V and 1.131 V both pass 0.875, 1.0 and 1.125 V. That is the same cell as the swapped input gives, so no entry of the correction table serves both. With CM at Vcm (1.1 V and 0.9 V), cycle 2 puts the plates at 1.131 V and 0.931 V in different regions and takes the right step. | Not built yet. The allowed input common mode is to be derived in the loop with worst-case offsets, stated in the pin list and datasheet of sar_core, and the carry bench run at both ends of it. Listed in signoff/pending as miss:review2_input_common_mode. |
| 2. Logic levels of the digital pins are undefined | Yes | benches/sizing/logic_1v2.py (pre-layout, three corners) gives a sample switch Ron of 250 MOhm at tt and 3.3 V with clk = 1.2 V and clkb = 0, against 345 Ohm with vss-to-vdd levels. With ctl = 1.2 V the driver's out sits at 34 mV and 14 uA flows from vref, and at ss, 2.7 V and 125 C it sits at 61 mV with 15 uA. | Fixed for the cells built. The README (pin levels) and the cells' descriptions state that digital pins swing from vss to vdd and that 1.2 V logic needs level shifters, and the benches drive clk, clkb and ctl from {vdd}. Not built yet for sar_core's pin list, LEF, Verilog model header and datasheet. Listed in signoff/pending as miss:review2_logic_levels. |
