# Own checks

Two of the project's figures are checked against a second calculation of the project's own. The
array weight check compares the extracted capacitor array with the hand calculation of the kit's
model, and the loop cross-check compares the loop bench's weights and ENOB with a second
simulation and an ideal quantiser. Both read the netlists that `signoff run signoff/sar_core.toml`
extracts into build/signoff/sar_core/netlists, so they run after it. Each prints its figures and
exits 1 when a figure misses its limit or when the check cannot run.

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
