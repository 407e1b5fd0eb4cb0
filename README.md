# walledcap-primitives

A Python library, `walledcap`, that draws thick-oxide layout primitives for IHP SG13G2 with
klayout.db and its own device code for `sg13_hv_nmos`, `sg13_hv_pmos` and `cap_cmim` (no kit
PCell, no kit macro): switch, guard ring, and in later steps current mirror, differential pair
with dummies and a common-centroid unit-capacitor array with a dummy ring. Each primitive has
an xschem symbol and schematic. The library is proved on one block, `sar_core`, the analog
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
| Python | 3.13 (Debian) with numpy, scipy, gdstk, pytest from PyPI | library, tests |
| IHP SG13G2 kit | 0.3.0 in `$PDK_ROOT/ihp-sg13g2` | models, layout rules, DRC deck, Magic and netgen set-up |

## Layout

    src/walledcap/   tech.py (layers, rule values with their rule names), draw.py,
                     devices/ (hvmos.py, mim.py, params.py), primitives/ (switch.py, guardring.py)
    cells/           one script a signed-off cell; each writes build/gds/CELL.gds
    xschem/          symbols and schematics of every primitive and cell; xschemrc
    benches/         ngspice decks that signoff runs; sizing/ holds the sizing runs
    signoff/         sar_core.toml, the locked *.limits.toml, pending
    docs/            review.md (the review table)
    tests/           pytest; cases/ (inputs the project writes), fixtures/ (from elsewhere)

## Cells signed off so far

| cell | what | extraction |
|---|---|---|
| sample_switch | top-plate sampling transmission gate, ports vin vtop clk clkb vdd vss | rc |
| dac_driver | bottom-plate driver between vref and vss, ports ctl out vref vss | rc |
| cap_unit | unit capacitor, cap_cmim 2.5 um x 2.5 um (9.775 fF from the kit's model), ports top bot | c |

Each transistor sits in its own guard ring: p+ substrate tie around the nMOS, n+ NWell tie
around the pMOS.
