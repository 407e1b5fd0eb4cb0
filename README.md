# walledcap-primitives

A Python library, `walledcap`, that draws thick-oxide layout primitives for IHP SG13G2 with
klayout.db and its own device code for `sg13_hv_nmos`, `sg13_hv_pmos` and `cap_cmim` (no kit
PCell, no kit macro). It draws the switch, the guard ring, a common-centroid unit-capacitor
array with a dummy ring, the current mirror and the differential pair with dummies. Each
primitive has an xschem symbol and schematic. The library is proved on one
block, `sar_core`, the analog core of a 10-bit 2.5-bit/cycle differential SAR converter with
input level lifting, at 1 MS/s, Vref 2.0 V, a supply of 2.7 to 3.6 V and -40 to 125 C. The
specification is signoff/sar_core.limits.toml, and what is still open is signoff/pending.

## Set-up and build, on a fresh machine

    make          # creates .venv, draws every layout (build/gds), netlists every schematic (build/netlist)
    make test     # builds, runs pytest, the own layout rules, the kit's KLayout LVS deck,
                  # `signoff run` on each configuration, the checks on its extracted netlists
                  # and the short form of the benches, prints signoff/pending
    make long     # the long form of the benches that no row reads, for the documents' figures

`make` needs `PDK_ROOT` to name the folder that holds `ihp-sg13g2`. CI runs `.ci/run`, which
installs what is missing (Debian's make and python3-venv, Python packages from PyPI into .venv)
and calls `make test`. The library is found through one file, a .pth in the venv that make
writes with a path relative to the tree, so a copy of the tree runs its own source.

## CI time

`make test` must end within 60 minutes on 2 cores with an empty HOME, and prints the wall time
of each part. The table gives each part's minutes in two runs of `.ci/run` in a clean clone on
2 cores (`taskset -c 0,1`) with an empty HOME, both on 2026-12-23. The earlier one ran every
bench at every corner and the noise row on an AC noise deck. The later one runs the benches
that no row reads in their short form, the noise row on the noise bench with its transient of
noisy decisions, and the mismatch bench with 100 mirror samples.

| part of make test | minutes, every bench at every corner | minutes, short forms |
|---|---|---|
| all | 0.3 | 0.3 |
| pytest | 1.2 | 1.0 |
| rules | 0.0 | 0.0 |
| klvs | 1.5 | 1.2 |
| signoff | 6.1 | 23.8 |
| weights | 0.0 | 0.0 |
| crosscheck | 0.1 | 0.1 |
| noisecheck | 0.1 | 0.0 |
| benches | 35.7 | 5.6 |
| mismatch | 1.2 | 1.5 |
| total | 46.1 | 33.4 |

signoff's part grew because the noise bench runs about 3 to 4 minutes a corner on one core, at
the five corners of the row and again at the five of the fault half_width_input. noisecheck
now reads the bench's output instead of running a simulation.

`make benches` runs each bench that no row reads at ss_2v7_125 and ff_3v6_m40 only, and leaves
tt_3v3_27, ss_2v7_m40 and ff_3v6_125 to `make long`. The ron, driver_settle, dac_settle,
kickback and comparator_power benches leave nothing else, since they have no sweep to cut, and
ron's DC sweep of vin, under a second, runs whole in both forms. The offset bench also leaves
its 40 mismatch samples at tt_3v3_27. comparator_cin leaves the levels 1.0 V, 1.125 V and 1.5 V
of the coarse and the off instance and the 39 inner points of its v(inp) sweep, and
comparator_range the common modes inside its range that none of its recovery cases uses.
docs/benches.md, section Short and long runs, gives the mechanism. `make long` took 29.8
minutes on 2 cores (`time taskset -c 0,1 make long`, with the fine bias then at 1.6 uA), 8.5 for
every corner of the benches without a short sweep, 15.1 for the whole sweeps of
comparator_range and comparator_cin and 6.2 for the offset bench's 40 samples.

## Tools

| tool | version used | use |
|---|---|---|
| `signoff` | 1.6c | the project's sign-off: DRC (the kit's KLayout deck), LVS (Magic, netgen), extraction, benches at corners, faults, lock. Only a last line of `SIGNOFF PASS` is signed off. |
| KLayout (Python module `klayout`) | 0.30.12 (module), 0.30.8 (program) | all layout, and the kit's KLayout LVS deck (`make klvs`) |
| xschem | 3.4.7 | symbols, schematics, netlists |
| ngspice | 45 | benches, one thread a run |
| Magic | 8.3.629 | extraction, through `signoff` only |
| netgen | 1.5.321 | LVS, through `signoff` only |
| Python | 3.13 (Debian) with numpy, scipy, gdstk, pytest from PyPI | library, study, tests |
| Icarus Verilog | 13.0 | SAR logic testbenches (tests/test_verilog.py) |
| IHP SG13G2 kit | 0.3.0 in `$PDK_ROOT/ihp-sg13g2` | models, layout rules, DRC deck, Magic and netgen set-up |

## Layout

    src/walledcap/   tech.py (layers, rule values with their rule names), draw.py,
                     devices/ (hvmos.py, mim.py, params.py), primitives/ (switch.py, guardring.py,
                     caparray.py, mirror.py, diff_pair.py, row.py), rules.py (the library's own
                     layout rules), klvs.py (the kit's KLayout LVS deck on the built layouts),
                     bench.py (what the command benches share), sar/ (schedule, thresholds,
                     correction, loop, metrics, tolerance, study)
    verilog/         sar_logic.v, correction.v, tb/ (Icarus testbenches)
    cells/           one script a cell of the core, each writes build/gds/CELL.gds; gallery.py;
                     driver_sizes.py (the DAC's driver sizes, which write their xschem views);
                     picture.py (docs/gallery.png)
    xschem/          symbols and schematics of every primitive and cell, xschemrc
    benches/         benches that signoff runs, the own checks, sizing/ (the sizing runs)
    signoff/         sar_core.toml, primitives.toml (the gallery), the locked *.limits.toml, pending
    docs/            primitives.md, benches.md, checks.md, rules.md, study.md, review.md
    tests/           pytest; cases/ (inputs the project writes), faults/ (deliberate test bugs)

The documents in docs/ are reference manuals. primitives.md describes the current mirror and
the differential pair, and comparator.md the comparator cell. benches.md gives the method and figures of the loop bench, the driver
settling benches and the gallery's mirror and pair benches. checks.md covers the array weight
check, the loop cross-check and the kit's KLayout LVS deck, rules.md the library's own layout rules, study.md the 2.5-bit/cycle study,
and review.md the review table, which names what covers each finding of the design review.

## Cells built so far

drc, lvs and pex pass for each in `signoff run signoff/sar_core.toml`. The run as a whole ends
SIGNOFF OPEN, because the rows of the specification whose benches and cells are not built yet
are open in signoff/pending, so nothing is signed off yet.

| cell | what | extraction |
|---|---|---|
| sample_switch | top-plate sampling transmission gate, ports vin vtop clk clkb vdd vss | rc |
| dac_driver | bottom-plate driver between vref and vss, ports ctl out vref vss | rc |
| cap_unit | unit capacitor, cap_cmim 2.5 um x 2.5 um (9.775 fF from the kit's model), ports top bot | c |
| dac | dac_array with 28 bottom-plate drivers (dac_driver scaled with each group), ports dacp dacn vref vss ctl_c1a_p .. ctl_c9_n, 201.5 um x 161.8 um (bounding box of build/gds/dac.gds) | c |
| dac_array | the split DAC's capacitors, both sides in one common-centroid 32 x 32 grid of cap_unit with a ring of 132 dummies (1156 units, 156.2 um x 157.7 um), ports dacp dacn, c1a_p .. cd_p, c1a_n .. cd_n, vss | c |
| comparator | the converter's comparator, once fine and six times coarse: a static preamplifier with complementary inputs, a StrongARM latch and output inverters (docs/comparator.md), ports inp inn outp outn clk en ibias vdd vss, 176.9 um x 47.5 um (bounding box of build/gds/comparator.gds) | rc |

Each transistor sits in its own guard ring, a p+ substrate tie around the nMOS and an n+ NWell
tie around the pMOS.

| cell | device | W (um) | L (um) | fingers |
|---|---|---|---|---|
| sample_switch | sg13_hv_nmos, gate clk | 6 | 0.45 (Gat.a3) | 4 |
| sample_switch | sg13_hv_pmos, gate clkb | 14 | 0.40 (Gat.a4) | 8 |
| dac_driver | sg13_hv_nmos, out to vss | 2 | 0.45 | 2 |
| dac_driver | sg13_hv_pmos, out to vref | 6 | 0.40 | 4 |

The dac's smaller drivers take their sizes from the table in cells/driver_sizes.py, which also
writes their schematics and symbols (`make views`) and the dac's schematic. The comparator's
sizes and connections are the tables of cells/comparator_sizes.py, which writes its schematic
and symbol (`make views`) and which its layout reads. docs/comparator.md gives its sizes.

### Pin levels

All digital pins (clk, clkb of sample_switch, ctl of dac_driver, and the later core's clocks,
enables, DAC controls and comparator outputs) swing from vss to vdd, 2.7 to 3.6 V. Logic in
the kit's 1.2 V standard cells needs level shifters. From 1.2 V logic the cells fail
(benches/sizing/logic_1v2.py, pre-layout). The switch with clk = 1.2 V and clkb = 0 has an Ron
of 250 MOhm at tt, 3.3 V, instead of 345 Ohm. The driver with ctl = 1.2 V leaves out at 34 mV
with 14 uA flowing from vref, because its pMOS, with its source at vref = 2.0 V, still conducts.

### Bench figures after extraction

`make long` runs `signoff sim` of each bench at every corner on the extracted netlists, and it
printed the figures of the table. The ron bench reads the sampling switch's Ron over vin from 0
to 2.0 V. The driver_settle bench drives the dac_driver cell into an ideal 1.25 pF with no
wiring, the cell's own figure. The dac_settle bench switches every group of the extracted dac
in turn and times its bottom plate to 1 mV of its rail (docs/benches.md gives its method and
its figures of each group).

| corner | ron_max_ohm | ron_at_vcm_ohm | driver_settle settle_ns | dac_settle settle_max_ns |
|---|---|---|---|---|
| tt_3v3_27 | 470 | 374 | 14.1 | 36.5 |
| ss_2v7_125 | 1082 | 865 | 19.1 | 54.8 |
| ss_2v7_m40 | 948 | 435 | 15.0 | 38.9 |
| ff_3v6_m40 | 267 | 246 | 10.7 | 25.3 |
| ff_3v6_125 | 462 | 433 | 14.1 | 37.2 |

At every corner the slowest plate in the dac is C5b_p rising, 54.8 ns at ss_2v7_125 against
22.8 ns for C1a_p, because the small groups' bottom-plate wiring is large against their units.
The drivers are sized for their units only, which is listed in signoff/pending. The switch's
worst Ron, 1082 Ohm at ss_2v7_125, meets its sizing target of 1.5 kOhm. No row of the
specification reads these benches yet, and the sizing runs are in benches/sizing/README.md.

The comparator's noise bench feeds the row noise, which the extracted comparator meets at every
corner with a worst of 0.304 mV at ff_3v6_m40 (`signoff run signoff/sar_core.toml`,
2026-12-23). The figure is the root sum of squares of the preamplifier's output noise over its
gain and the latch's own noise from noisy decisions. Its other benches,
offset, common-mode range, input capacitance, kickback and supply current, run in `make long`
and print figures that docs/comparator.md, section Results, gathers.

## The converter's algorithm

walledcap.sar holds the schedule as data, derives the coarse threshold levels and the
correction table from the weights, and converts through a charge-conserving behavioural loop
with per-group weights of both sides, a top-plate parasitic, seven comparator offsets and
seeded noise. verilog/ holds the same logic for Icarus. docs/study.md gives the tolerance of
each coarse cycle, and `make study` prints every table of it. `.venv/bin/python -m
walledcap.sar.tolerance` prints the tolerance bench's figure cycle2_mv, 31.3 mV at alpha = 1,
the common cycle-2 error that every code of an exhaustive ramp tolerates.

The input common mode must be vref/2 (1.0 V). A shift of it moves both top plates together, so
it is an error common to all six coarse comparisons of both coarse cycles. They tolerate such
an error only up to 26.6 mV at alpha = 0.97, and the coarse comparators' own offsets take part
of that (The 2.5-bit/cycle study, section 4). The allowed range of the input common mode is not
derived yet.

## The capacitor array and the library's own rules

`walledcap.primitives.caparray` places named groups of both sides in one grid. Each group sits
on pairs of slots that a half turn about the centre swaps, so every even group's centroid is
the array's centre. The sides stand in row blocks p, n, n, p, and a ring of dummy units whose
plates are tied to one net surrounds them. `make rules` runs `walledcap.rules` on every built
layout with the rules ring.dummy and ring.guard (docs/rules.md). An array is found by its unit
cell, whose name ends in `__unit`, and units in any right-angle orientation are read.

`make weights` prints these figures of dac_array from signoff's "c" extraction in the run of
`make test` on 2026-12-23.

| figure | p side | n side |
|---|---|---|
| array capacitance (cap_cmim devices) | 5005 fF | 5005 fF |
| top plate to ground (vss and substrate) | 45.1 fF | 22.9 fF |
| top plate to the other top plate | 26.4 fF | 26.4 fF |
| C1a, devices and extracted wiring between the same plates | 1251.2 fF and 34.6 fF | 1251.2 fF and 34.9 fF |

The device figure applies the hand formula to the netlist's own w and l, so it catches a unit
count or a unit size only.

## The loop bench

`benches/loop.py` is a command bench on the cell dac (docs/benches.md). It toggles each of the
28 controls of the extracted DAC in one ngspice transient a corner and sample, reads each
group's step on dacp and dacn, and converts with those weights, with the cross-coupling between
the sides folded in, through the behavioural loop. Until the core's comparators exist, the
loop's seven comparator offsets are drawn with a 5 mV sigma, the offset budget of a comparator,
from the sample's seed, and its noise is the 1 mV rms bound of the specification's noise row.
The rows below are therefore met on stood-in comparators. The figures come from the run of
`make test` on 2026-12-23, with 40 Monte Carlo samples at tt_3v3_27 and the corners without
mismatch.

| row | limit | worst of 40 samples | corners (tt / ss 125 / ss -40 / ff -40 / ff 125) |
|---|---|---|---|
| dnl | <= 0.75 LSB | 0.333 LSB (sample 30) | 0.212 / 0.193 / 0.194 / 0.233 / 0.233 |
| inl | <= 1.0 LSB | 0.398 LSB (sample 39) | 0.290 / 0.265 / 0.265 / 0.320 / 0.320 |
| enob | >= 9.0 bit | 9.497 bit (sample 37) | 9.535 / 9.541 / 9.541 / 9.527 / 9.527 |
| sfdr (stretch) | >= 70 dB | - | 77.96 / 79.78 / 79.79 / 77.55 / 77.55 |
| alpha on d (array and drivers only) | - | - | 0.980 / 0.982 / 0.982 / 0.978 / 0.978 |

The fault c2_missing_unit takes one unit out of C2a on the p side, in the layout and the
schematic. Its expected DNL is +1.018 LSB from unit counts and 0.921 LSB from the faulted
array's extracted weights with ideal comparators (docs/study.md, section 6), and it fails dnl
in all 40 samples of signoff's fault run, at 0.77 to 1.06 LSB. The fault c3b_at_c5b_size draws
C3b at 8 units a side and fails inl in all 40, at 27.8 to 28.3 LSB. `make crosscheck` compares
the weights with an .ac run on the extracted array (largest difference 0.006 %) and the loop's
ENOB with the noise off, 9.911 bits, with an ideal quantiser's 9.978 bits on the same sine
(docs/checks.md).

## Using the library

A user's layout script imports the primitives, draws each one as a cell in its own layout
and places the cells where it needs them. Each call checks its parameters before it draws,
and a value it cannot draw legally raises an error that names the rule or the reason.
The script below draws one of each primitive and writes my_block.gds. It runs with
`.venv/bin/python` of the repository, which finds the library through the .pth that make
writes.

```python
import klayout.db as kdb

from walledcap.devices import hvmos
from walledcap.draw import new_layout
from walledcap.primitives import caparray, diff_pair, guardring, mirror, switch

layout = new_layout()
block = layout.create_cell("my_block")

# switch: a transmission gate, nMOS and pMOS as (w, l, ng), w and l in um
gate, _, _ = switch.transmission_gate(layout, "my_gate", (2.0, 0.45, 2), (4.0, 0.40, 4))

# guard ring: a p+ substrate tie around an nMOS of one's own
device = hvmos.draw(layout, "n", 2.0, 0.45, 2)
guarded = layout.create_cell(guardring.group_name("my_nmos", "p"))
guarded.insert(kdb.CellInstArray(device.cell.cell_index(), kdb.Trans()))
ring = guardring.around(guarded, "p")

# cap array: groups of 2.5 um x 2.5 um units, both sides equal
groups = [("a_p", "p", 4), ("b_p", "p", 4), ("a_n", "n", 4), ("b_n", "n", 4)]
array = caparray.draw(layout, "my_array", 2.5, 2.5, groups)

# current mirror 1:4 and differential pair in a cross-quad
bias = mirror.draw(layout, "my_mirror", "n", 1.0, 1.0, 4)
pair = diff_pair.draw(layout, "my_pair", "n", 1.0, 0.45, units=2, placement="quad")

# side by side, 10 um apart
x = 0.0
for cell in (gate, guarded, array.cell, bias.cell, pair.cell):
    box = cell.dbbox()
    block.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(x - box.left, -box.bottom)))
    x += box.width() + 10.0
layout.write("my_block.gds")
```

Each function that draws a new cell takes the layout and the cell's name first.
`guardring.around` draws into a cell that already holds what the ring surrounds, and
`guardring.group_name` gives such a cell the name that marks it. The other parameters are
these.

| function | parameter | meaning |
|---|---|---|
| `switch.single` | `kind` | `"n"` for sg13_hv_nmos, `"p"` for sg13_hv_pmos |
| | `dev` | (w, l, ng), the total width and the length in um and the number of fingers |
| | `pins` | labels of source, drain, gate and ring, default a, b, g, tie |
| `switch.group` | `kind`, `w`, `l`, `ng` | one transistor in its guard ring, w the total width |
| `switch.transmission_gate` | `n`, `p` | (w, l, ng) of the nMOS and of the pMOS |
| | `pins` | labels, default a, b, g (nMOS gate), gb (pMOS gate), vdd, vss |
| `switch.driver` | `n`, `p` | (w, l, ng) of the nMOS to vss and of the pMOS to vref |
| | `pins` | labels, default ctl, out, vref, vss |
| `guardring.around` | `cell` | the cell whose drawn shapes the ring surrounds |
| | `kind` | `"p"` for a p+ substrate tie around nMOS, `"n"` for an n+ NWell tie around pMOS |
| `guardring.group_name` | `base`, `ring_kind` | the name of a transistor group's cell, which marks it for the ring.guard rule |
| `caparray.draw` | `w`, `l` | the unit cap_cmim in um |
| | `groups` | list of (name, side, units), side `"p"` or `"n"`, the same total of units on both sides |
| | `top_names` | nets of the two top plates, default `{"p": "top_p", "n": "top_n"}` |
| | `ring_net` | net of the dummy ring, default vss |
| `mirror.draw` | `kind` | `"n"` or `"p"` |
| | `w`, `l`, `ng` | one unit |
| | `ratio` | N of 1:N, a whole number |
| | `reference` | units of the reference, default 1 for an even ratio and 2 for an odd one |
| | `pins` | labels of reference, output and rail, default ref, out, vss (nMOS) or vdd (pMOS) |
| `diff_pair.draw` | `kind` | `"n"` or `"p"` |
| | `w`, `l`, `ng` | one unit |
| | `units` | units of each half, an even number |
| | `placement` | `"row"` for ABBA along one row, `"quad"` for a cross-quad of two rows |
| | `pins` | labels, default inp, inn, outp, outn, tail and the rail, vss or vdd |

`switch.single` returns the top cell and its transistor group, and `transmission_gate` and
`driver` return the top cell and both groups. `guardring.around` returns the ring, with its
inner and outer Activ edges and its four Metal1 sides. `caparray.draw`, `mirror.draw` and
`diff_pair.draw` return an object whose `cell` is the top cell. Each pin is a shape on its
metal's pin datatype with its label, and the same label on the metal's text datatype, which
the kit's LVS deck reads.

### Schematics

The symbols and schematics are in xschem/. A user's xschemrc reaches them by adding that
folder to the symbol search path after the kit's own xschemrc, with the path of the
repository's xschem folder in place of the one shown.

```tcl
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :/home/user/walledcap-primitives/xschem
```

A schematic that places these symbols netlists hierarchically, each primitive a `.subckt`
that takes the symbol's parameters. `make` also netlists each parameterised primitive alone into
build/netlist, each `.subckt` with the symbol's defaults.
xschem/primitives_example.sch places the mirror and the pair at sizes of the primitive
gallery, and tests/test_views.py holds its netlist to the gallery's netlists of those cells.

| symbol | ports, in order | parameters |
|---|---|---|
| switch_n, switch_p | a b g vss, a b g vdd | w l ng |
| switch_tg | a b g gb vdd vss | w_n l_n ng_n w_p l_p ng_p |
| driver | ctl out vref vss | w_n l_n ng_n w_p l_p ng_p |
| guard_ring_n, guard_ring_p | tie | none |
| cap_array | top_p top_n a_p b_p a_n b_n dummy | w l ma mb md |
| mirror_n, mirror_p | ref out vss, ref out vdd | w l ng reference output |
| diff_pair_n, diff_pair_p | inp inn outp outn tail vss, inp inn outp outn tail vdd | w l ng units dummies |

The cap_array symbol is a two-group example of each side, groups a and b of ma and mb units
and md dummy units, while the layout takes a group table of any length. In the mirror,
reference and output are the unit counts of the diode-connected reference and of the output.
In the pair, units counts the units of each half, and dummies is 2 for a row
and 4 for a cross-quad, as the layout draws them. Their dummy fingers are one finger of w/ng
with every terminal on the rail.

![The five primitives](docs/gallery.png)

The picture is generated by `make picture` (cells/picture.py) from the gallery's GDS in
build/gds. From the left it shows gal_tg_big, gal_hvn_big, gal_array_4x4,
gal_mirror_n_1to4_small and gal_pair_n_quad_small, each at its own scale.

## The primitive gallery

`signoff run signoff/primitives.toml` holds every device and primitive at several sizes to the
kit's DRC, to LVS and to extraction. It draws sg13_hv_nmos at w/l/ng 0.3/0.45/1 (the smallest
the kit allows), 2/0.45/2 and 10/1/5, and sg13_hv_pmos at 0.3/0.40/1, 4/0.40/4 and 12/2/3. It
draws transmission gates and drivers small and large, and cap_cmim at 1.14 x 1.145 um (MIM.a,
MIM.f), 4 x 4 and 20 x 10 um. Three more MIMs sit at the edges of the Vmim count and off the
grid, 1.98 x 1.98, 1.975 x 2.82 and 2.5 x 1.985 um, because the kit's deck does not check Vmim
against the plates and tests/test_devices.py holds those cases. A 4 x 4 cap_array with its ring
completes the gallery. Twelve current mirrors, nMOS and pMOS at ratios 1:1, 1:4 and 1:8 with
units of 1/1/1 and 4/2/2, and eight differential pairs, nMOS and pMOS in a row and in a
cross-quad with units of 1/0.45/1 (1/0.40/1 for pMOS) and 4/1/2, follow. cells/gallery.py draws
them and writes their netlists from the same table of sizes without the layout code.

The mirrors and pairs are extracted with wiring resistance, and the gallery's two rows run on
them at the three corners. The mirror bench holds each output at its reference's voltage and
prints the ratio error. The pair bench finds the input offset with an ideal tail and equal
ideal loads. A fault draws one 1:8 mirror at 1:7 and must fail the mirror row.

`signoff run signoff/primitives.toml` ends SIGNOFF PASS for its 37 cells in the run of
`make test` on 2026-12-23 (drc, lvs, pex, both rows and the fault). Both rows hold at every
corner, and docs/benches.md gives each cell's figure at each corner and the hand checks of
both benches. `make klvs` holds the same 37 layouts and the five cells of the core to the
kit's KLayout LVS deck, and all 42 match.
