# Own checks

Two of the project's figures are checked against a second calculation of the project's own. The
array weight check compares the extracted capacitor array with the hand calculation of the kit's
model, and the loop cross-check compares the loop bench's weights and ENOB with a second
simulation and an ideal quantiser. Both read the netlists that `signoff run signoff/sar_core.toml`
extracts into build/signoff/sar_core/netlists, so they run after it. Each prints its figures and
exits 1 when a figure misses its limit or when the check cannot run.

A third check holds every layout that the project builds to the kit's own KLayout LVS deck, in
addition to the LVS of `signoff run`. It is described in the last section.

## Array weights

`make weights` runs benches/array_weights.py on the extracted dac_array. For the groups C1a and
C9 of each side it sums the cap_cmim devices between the side's top plate and the group's bottom
pin, and the wiring capacitors that the extraction adds between the same two nets. The device sum
is compared with the hand figure, which is the number of units times 9.775 fF. That unit value is
the kit's typical cmim_core model, 1.5 fF/um² of area and 0.04 fF/um of perimeter, on the
2.5 um × 2.5 um unit.

The device figure applies the hand formula to the w and l that the netlist gives each device.
It can therefore catch only a wrong number of units or a wrong unit size, and never an error of
the model. The check prints a note saying so beside the figures. The extracted wiring is printed
beside the device figure and is not part of the limit.

| figure | meaning |
|---|---|
| `G_S_units` | cap_cmim devices between the top plate of side S and the bottom pin of group G |
| `G_S_device_ff` | their capacitance by the hand formula on each device's w and l |
| `G_S_wiring_ff` | extracted wiring capacitance between the same two nets |
| `G_S_hand_ff` | the hand figure of the group |
| `G_S_device_err_pct` | the device figure against the hand figure |
| `G_S_total_err_pct` | the device and wiring figures together against the hand figure |
| `dacp_to_ground_ff`, `dacn_to_ground_ff` | the top plate to vss, untied_substrate and 0 together |
| `dacp_array_ff`, `dacn_array_ff` | every cap_cmim device of the top plate by the hand formula |
| `dacp_to_dacn_ff` | between the two top plates |

The check fails when a device figure lies 2 % or more above or below the hand figure.

### Lines of the netlist

The reader takes exactly the lines that signoff's "c" extraction writes for dac_array and fails
on any other line, so that nothing is passed over unread.

| line | taken as |
|---|---|
| `*` comment, or blank | skipped |
| `.subckt` | the port list, once |
| `.ends` | the end of the cell |
| `X plus minus cap_cmim w=.. l=..` with an optional `m=` | devices |
| `C a b value` | wiring capacitance between a and b |
| `R a b value` with both nets among vss, untied_substrate and 0 | the substrate's ties to ground, skipped |

A continuation line, any other element or subcircuit and a resistor between other nets fail the
read. A resistor between signal nets means an "rc" extraction, whose split nets the sums would
miss. A net that is neither a port nor a ground net fails, and so does a top plate whose
capacitance to ground comes to 0 fF. Both catch a substrate net under a name that the ground list
does not hold.

## Loop cross-check

`make crosscheck` runs benches/loop_crosscheck.py. It checks the loop bench at the typical corner
(mos_tt, cap_typ, 27 °C, vdd 3.3 V, vref 2.0 V) without mismatch, once for the weights and once
for the ENOB.

### Weights

The loop bench takes each group's weight from a transient of the extracted dac. Every control is
toggled in turn with the top plates floating, and the weight is the top plate's step over the
bottom plate's. The cross-check takes the weights a second way, by an .ac analysis at 1 MHz of
the extracted dac_array alone. Each switched group's bottom pin is driven in turn by 1 V of AC
while every other pin is AC-grounded at its sampling level, and the weight is the magnitude of
the top plate's voltage.

The top plates are held at 1 V through 1 GΩ each, because a floating node has no operating point.
A top plate of about 5 pF is about 32 kΩ at 1 MHz, so the resistor is about 3e4 times the plate's
impedance and lowers the magnitude by about 5e-10 of itself.

Each group's two weights are printed in LSB of 1/512 with their difference in percent of the .ac
weight.

### ENOB

The behavioural loop converts the loop bench's coherent sine, 4096 samples near fs/10 and 0.1 dB
below full scale, with the transient weights, ideal comparators and the noise off. An ideal
10-bit quantiser converts the same sine. The quantisation formula, 6.02 × 10 + 1.76 dB less the
sine's 0.1 dB below full scale, is printed beside them as a third ENOB.

| figure | meaning |
|---|---|
| `w_G_S` | the .ac and transient weights of group G of side S, LSB, and their difference, % |
| `largest_difference_pct` | the largest magnitude of those differences |
| `enob_noise_off_bits` | the loop with the transient weights and the noise off |
| `enob_quantiser_bits` | the ideal quantiser on the same sine |
| `enob_formula_bits` | the quantisation formula |

### Limits

| limit | value | the check fails when |
|---|---|---|
| `LIMIT_PCT` | 0.5 % | `largest_difference_pct` reaches it |
| `ENOB_LIMIT_BITS` | 0.1 bit | the loop's ENOB lies that far above or below the quantiser's, or is not a number |
| `NGSPICE_TIMEOUT_S` | 300 s | an ngspice run lasts longer |

The check also fails when a netlist is missing or PDK_ROOT is not set, when ngspice does not
start, exits with an error or prints an error line, and when a reading is missing or is not a
number or a weight is not a positive finite number.

## The kit's LVS deck

`make klvs` holds every layout that the project builds to the kit's own KLayout LVS deck, beside
the LVS of `signoff run`. It runs `python -m walledcap.klvs` on the five cells of the core and on
every cell of the gallery, and compares each layout, build/gds/CELL.gds, with the netlist
build/klvs/netlist/CELL.spice. For the cells, xschem writes that netlist in its LVS form
(`set lvs_netlist 1`), in which the kit's devices are M and C lines by their symbols'
lvs_format. The simulation netlists in build/netlist keep their subcircuit calls, which the deck
does not read as devices. The gallery writes its LVS netlists from its table of sizes
(`python cells/gallery.py lvs-netlists`) without the layout code.

Each cell runs in its own folder, build/klvs/run/CELL, which is emptied first, and one run goes
on each core at a time (`make klvs KLVS_JOBS=N` sets the count). The folder keeps the deck's
logs, its extracted netlist CELL_extracted.cir, its database CELL.lvsdb and deck.out, which holds
what the deck printed.

### Run mode

The deck runs in its deep (hierarchical) mode, `--run_mode=deep`, because its default flat mode
cannot compare two forms of the project that are right. In flat mode the deck removes every
device whose terminals all share one net from the layout's netlist, in its RF MOS mapping step,
and keeps such devices in the schematic's. The dummy units of a cap array, whose plates are both
on vss, and the dummy fingers of the mirror and the differential pair, whose terminals are all on
the rail, then go missing from the layout. Flat mode also gives the top cell's pins the labels of
its subcells as well as its own, such as `cd_n,cd_p,vss` and `ctl,ctl_c1a_p` in dac, and its
strict port check fails them.

Deep mode keeps the dummies of the project's layouts, which place a transistor's guard ring and
an array's unit in subcells, and compares them. A netlist with one dummy short fails
(tests/test_klvs.py). The same layouts flattened into one cell lose their dummies in deep mode
as well and fail, as a flattened gal_pair_n_row_small and gal_array_4x4 did in a run that is not
committed. Since the flaw removes devices from the layout's side only, it fails such a layout
against its right netlist, and it would pass a netlist that leaves those dummies out.

### Verdict

The deck exits 0 also when the netlists differ, so the verdict comes from the Outcome line of
its run log, lvs_run_*.log. A cell passes only when the deck exits 0 and its one run log holds
one Outcome line, `Comparison mode: PASS (netlists match).` Every other case fails the cell.

| the cell fails when | printed reason |
|---|---|
| the layout or the netlist is missing | `no layout ...`, `no netlist ...` |
| the deck does not start or exits with a code other than 0 | `deck did not start`, `deck exit code N` |
| the deck runs longer than the time-out guard of 600 s | `time-out after 600 s` |
| the folder holds no run log or more than one | `N deck run logs` |
| the run log holds no Outcome line or more than one | `N Outcome lines` |
| the Outcome is any other, such as a mismatch | the Outcome's text |

The check prints a line a cell with its verdict (PASS, OPEN or FAIL) and its run time, then the
totals, and ends with KLVS PASS, KLVS OPEN or KLVS FAIL. A failed cell fails `make klvs` and
`make test`. When no cell is given, PDK_ROOT is not set, the kit holds no deck or the pending
list cannot be read, the check runs no cell, prints KLVS FAIL with the reason and exits 1.

### Tool faults

A cell that the deck itself cannot compare, with a netlist and a layout that are right, is listed
in signoff/pending as a row `klvs:CELL`, whose reason starts with `tool:` and says what was seen.
A `*` in CELL stands for any characters. A listed cell is still run and printed, as OPEN when the
deck finds a mismatch, and the check then ends KLVS OPEN with exit code 0. A listed cell that
cannot be compared (a missing input, a crash, a time-out) still fails. The check also fails on a
klvs row whose reason does not start with `tool:`, and on a row whose cells were run and none of
them is open, which must be removed. No cell is listed.
