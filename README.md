# walledcap-primitives

A Python library, `walledcap`, that draws thick-oxide layout primitives for IHP SG13G2 with
klayout.db and its own device code for `sg13_hv_nmos`, `sg13_hv_pmos` and `cap_cmim` (no kit
PCell, no kit macro): switch, guard ring and a common-centroid unit-capacitor array with a
dummy ring; the current mirror and the differential pair with dummies come with the
comparator. Each primitive has an xschem symbol and schematic. The library is proved on one block, `sar_core`, the analog
core of a 10-bit 2.5-bit/cycle differential SAR converter with input level lifting: 1 MS/s,
Vref 2.0 V, supply 2.7 to 3.6 V, -40 to 125 C. The specification is
signoff/sar_core.limits.toml; what is still open is signoff/pending.

## Set-up and build, on a fresh machine

    make          # creates .venv, draws every layout (build/gds), netlists every schematic (build/netlist)
    make test     # builds, runs pytest, runs `signoff run` on each configuration, prints signoff/pending

`make` needs `PDK_ROOT` to name the folder that holds `ihp-sg13g2`. CI runs `.ci/run`, which
installs what is missing (Debian's make and python3-venv; Python packages from PyPI into .venv)
and calls `make test`.

## Tools

| tool | version used | use |
|---|---|---|
| `signoff` | 1.6c | the project's sign-off: DRC (the kit's KLayout deck), LVS (Magic, netgen), extraction, benches at corners, faults, lock. Only a last line of `SIGNOFF PASS` is signed off. |
| KLayout (Python module `klayout`) | 0.30.12 (module), 0.30.8 (program) | all layout |
| xschem | 3.4.7 | symbols, schematics, netlists |
| ngspice | 45 | benches, one thread a run |
| Magic | 8.3.629 | extraction, through `signoff` only |
| netgen | 1.5.321 | LVS, through `signoff` only |
| Python | 3.13 (Debian) with numpy, scipy, gdstk, pytest from PyPI | library, study, tests |
| Icarus Verilog | 13.0 | SAR logic test benches (tests/test_verilog.py) |
| IHP SG13G2 kit | 0.3.0 in `$PDK_ROOT/ihp-sg13g2` | models, layout rules, DRC deck, Magic and netgen set-up |

## Layout

    src/walledcap/   tech.py (layers, rule values with their rule names), draw.py,
                     devices/ (hvmos.py, mim.py, params.py), primitives/ (switch.py, guardring.py),
                     sar/ (schedule, thresholds, correction, loop, metrics, tolerance, study),
                     primitives/caparray.py, rules.py (the library's own layout rules)
    verilog/         sar_logic.v, correction.v; tb/ (Icarus test benches)
    cells/           one script a cell of the core; each writes build/gds/CELL.gds
    xschem/          symbols and schematics of every primitive and cell; xschemrc
    benches/         ngspice decks that signoff runs; sizing/ holds the sizing runs
    signoff/         sar_core.toml, primitives.toml (the gallery), the locked *.limits.toml, pending
    docs/            review.md (the review table), study.md (the 2.5-bit/cycle study)
    tests/           pytest; cases/ (inputs the project writes), fixtures/ (from elsewhere)

## Cells built so far

drc, lvs and pex pass for each in `signoff run signoff/sar_core.toml`; the run as a whole ends
SIGNOFF OPEN (every row of the specification waits for its bench, listed in signoff/pending),
so nothing is signed off yet.

| cell | what | extraction |
|---|---|---|
| sample_switch | top-plate sampling transmission gate, ports vin vtop clk clkb vdd vss | rc |
| dac_driver | bottom-plate driver between vref and vss, ports ctl out vref vss | rc |
| cap_unit | unit capacitor, cap_cmim 2.5 um x 2.5 um (9.775 fF from the kit's model), ports top bot | c |
| dac | dac_array with 28 bottom-plate drivers (dac_driver scaled with each group), ports dacp dacn vref vss ctl_c1a_p .. ctl_c9_n; 201.5 um x 161.8 um (bounding box of build/gds/dac.gds) | c |
| dac_array | the split DAC's capacitors, both sides in one common-centroid 32 x 32 grid of cap_unit with a ring of 132 dummies (1156 units, 156.2 um x 157.7 um), ports dacp dacn, c1a_p .. cd_p, c1a_n .. cd_n, vss | c |

Each transistor sits in its own guard ring: p+ substrate tie around the nMOS, n+ NWell tie
around the pMOS.

| cell | device | W (um) | L (um) | fingers |
|---|---|---|---|---|
| sample_switch | sg13_hv_nmos, gate clk | 6 | 0.45 (Gat.a3) | 4 |
| sample_switch | sg13_hv_pmos, gate clkb | 14 | 0.40 (Gat.a4) | 8 |
| dac_driver | sg13_hv_nmos, out to vss | 2 | 0.45 | 2 |
| dac_driver | sg13_hv_pmos, out to vref | 6 | 0.40 | 4 |

### Pin levels

All digital pins (clk, clkb of sample_switch; ctl of dac_driver; the later core's clocks,
enables, DAC controls and comparator outputs) swing from vss to vdd, 2.7 to 3.6 V. Logic in
the kit's 1.2 V standard cells needs level shifters. From 1.2 V logic the cells fail
(benches/sizing/logic_1v2.py, pre-layout): the switch with clk = 1.2 V, clkb = 0 has Ron of
250 MOhm at tt, 3.3 V instead of 345 Ohm, and the driver with ctl = 1.2 V leaves out at 34 mV
with 14 uA flowing from vref, because its pMOS (source at vref = 2.0 V) still conducts.

### Bench figures after extraction

`make benches` runs `signoff sim` of each bench at every corner on the extracted netlists.
Figures of the run of 2026-12-23 (this README's commit):

| corner | ron_max_ohm | ron_at_vcm_ohm | driver settle_ns (1 mV into 1.25 pF) |
|---|---|---|---|
| tt_3v3_27 | 470 | 374 | 13.6 |
| ss_2v7_125 | 1082 | 865 | 18.6 |
| ss_2v7_m40 | 948 | 435 | 14.5 |
| ff_3v6_m40 | 267 | 246 | 10.2 |
| ff_3v6_125 | 462 | 433 | 13.6 |

Targets of the foundation issue: Ron at or below 1.5 kOhm over vin 0 to 2.0 V at ss, 2.7 V
(worst 1082 Ohm, at ss_2v7_125); driver settling within 25 ns (worst 18.6 ns). No row of the
specification reads these benches yet; the sizing runs are in benches/sizing/README.md.

## The converter's algorithm

walledcap.sar holds the schedule as data, derives the coarse threshold levels and the
correction table from the weights, and converts through a charge-conserving behavioural loop
(per-group weights of both sides, top-plate parasitic, seven comparator offsets, seeded noise);
verilog/ holds the same logic for Icarus. docs/study.md gives the tolerance of each coarse
cycle; `make study` prints every table of it, and `.venv/bin/python -m walledcap.sar.tolerance`
prints the tolerance bench's figure, cycle2_mv (31.3 mV at alpha = 1: the common cycle-2 error
that every code of an exhaustive ramp tolerates).

## The capacitor array and the library's own rules

`walledcap.primitives.caparray` places named groups of both sides in one grid, each group on
pairs of slots that a half turn about the centre swaps (so every even group's centroid is the
array's centre), with the sides in row blocks p, n, n, p and a ring of dummy units whose plates
are tied to one net. `make rules` runs `walledcap.rules` on every built layout: ring.dummy (a
complete, tied ring of dummies round each array) and ring.guard (a closed ring of the right tie
type round each marked transistor group). Figures of dac_array from `make test` on 2026-12-23
(signoff's "c" extraction, 0.9 s in Magic; `make weights`):

| figure | p side | n side |
|---|---|---|
| array capacitance (cap_cmim devices) | 5005 fF | 5005 fF |
| top plate to ground (vss and substrate) | 45.1 fF | 22.9 fF |
| top plate to the other top plate | 26.4 fF | 26.4 fF |
| C1a: devices / extracted wiring between the same plates | 1251.2 fF / 34.6 fF | 1251.2 fF / 34.9 fF |

## The loop bench: DNL, INL, ENOB and SFDR on the DAC's extracted weights

`benches/loop.py` (a command bench on the cell dac) toggles each of the 28 controls of the
extracted DAC in one ngspice transient a corner and sample, reads each group's step on dacp and
dacn, and converts with those weights (cross-coupling between the sides folded in) through the
behavioural loop. Until the core's comparators exist, the loop's seven comparator offsets are
drawn from the plan's 5 mV sigma with the sample's seed and its noise is the specification's
1 mV rms bound: the rows below are met on stood-in comparators. Figures of `make test` on
2026-12-23 (40 Monte Carlo samples at tt_3v3_27; the corners without mismatch):

| row | limit | worst of 40 samples | corners (tt / ss 125 / ss -40 / ff -40 / ff 125) |
|---|---|---|---|
| dnl | <= 0.75 LSB | 0.333 LSB (sample 30) | 0.212 / 0.193 / 0.194 / 0.233 / 0.233 |
| inl | <= 1.0 LSB | 0.398 LSB (sample 39) | 0.290 / 0.265 / 0.265 / 0.320 / 0.320 |
| enob | >= 9.0 bit | 9.497 bit (sample 37) | 9.535 / 9.541 / 9.541 / 9.527 / 9.527 |
| sfdr (stretch) | >= 70 dB | - | 77.96 / 79.78 / 79.79 / 77.55 / 77.55 |
| alpha on d (array and drivers only) | - | - | 0.980 / 0.982 / 0.982 / 0.978 / 0.978 |

The fault c2_missing_unit (one unit out of C2a, p side, in layout and schematic; 0.88 LSB short
by hand) fails dnl in all 40 samples: 0.77 to 1.06 LSB. The fault c3b_at_c5b_size (C3b at 8
units a side) fails inl in all 40: 27.8 to 28.3 LSB. `make crosscheck` compares the weights
with an .ac run on the extracted array (largest difference 0.006 %) and the loop's ENOB with the
noise off, 9.911 bits, with an ideal quantiser's 9.978 bits on the same sine.

## The primitive gallery

`signoff run signoff/primitives.toml` holds every device and primitive at several sizes to the
kit's DRC, to LVS and to extraction: sg13_hv_nmos at w/l/ng 0.3/0.45/1 (the smallest the kit
allows), 2/0.45/2 and 10/1/5; sg13_hv_pmos at 0.3/0.40/1, 4/0.40/4 and 12/2/3; transmission
gates and drivers small and large; cap_cmim at 1.14 x 1.145 um (MIM.a, MIM.f), 4 x 4 and
20 x 10 um; a 4 x 4 cap_array with its ring. cells/gallery.py draws them and writes their
netlists from the same table of sizes without the layout code. drc, lvs and pex pass for all
14 (`make test`, 2026-12-23); the gallery's two rows (mirror ratio, pair offset) wait for the
mirror and the differential pair.
