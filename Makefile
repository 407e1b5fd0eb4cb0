SHELL := /bin/bash
.DEFAULT_GOAL := all
.DELETE_ON_ERROR:

ifndef PDK_ROOT
$(error PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2)
endif
export PDK := ihp-sg13g2
export PYTHONDONTWRITEBYTECODE := 1

# Debian's Python makes the venv, because a pyenv shim would need the caller's HOME.
PYTHON3 ?= /usr/bin/python3
VENV   := .venv
PY     := $(VENV)/bin/python
SITE   := $(VENV)/lib/python$(shell $(PYTHON3) -c 'import sys; print("%d.%d" % sys.version_info[:2])')/site-packages
TREE   := $(SITE)/walledcap-tree.pth
CELLS  := sample_switch dac_driver cap_unit dac_array dac comparator
CONFIGS := signoff/sar_core.toml signoff/primitives.toml
GDS     := $(CELLS:%=build/gds/%.gds)
NETLIST := $(CELLS:%=build/netlist/%.spice)
KLVS_NETLIST := $(CELLS:%=build/klvs/netlist/%.spice)
KLVS_JOBS ?= $(shell nproc)
LIB_SRC := $(shell find src/walledcap -name '*.py')

BENCHES := ron driver_settle dac_settle offset comparator_range comparator_cin kickback comparator_power

# benches whose decks take their whole sweeps from --at long=1
LONG_FORM := comparator_range comparator_cin
EXTREMES := ss_2v7_125,ff_3v6_m40
BENCH_JOBS ?= $(shell nproc)
SIM := signoff sim -j $(BENCH_JOBS)

.PHONY: all venv gds netlists klvs-netlists klvs views pytest signoff benches long test pending clean check-correction study rules weights crosscheck noisecheck gallery

all: gds netlists gallery klvs-netlists

# primitive gallery
gallery: build/gallery.done
build/gallery.done: cells/gallery.py cells/_build.py $(LIB_SRC) $(TREE)
	$(PY) cells/gallery.py layouts
	$(PY) cells/gallery.py netlists
	@touch $@

# python environment
$(VENV)/done: requirements.txt
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --upgrade pip
	$(VENV)/bin/python -m pip install -q -r requirements.txt
	touch $@

# The library is found through this .pth alone. Its path is relative to site-packages, so a
# copy of the tree with its .venv (signoff's fault copies) runs its own src/, not this one.
$(TREE): $(VENV)/done
	echo ../../../../src > $@
venv: $(TREE)

gds: $(GDS)
build/gds/%.gds: cells/%.py cells/_build.py cells/cap_unit.py cells/dac_array.py cells/driver_sizes.py cells/comparator_sizes.py $(LIB_SRC) $(TREE)
	$(PY) cells/$*.py

# xschem needs $HOME/.xschem to exist. The sch_path and sym_path comments name the machine's
# folders and are dropped. LVS needs numeric sizes.
netlists: $(NETLIST)
build/netlist/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
	    -o build/netlist -N $*.spice $< > build/netlist/$*.xschem.log 2>&1 || { cat build/netlist/$*.xschem.log; exit 1; }
	@sed -i '/^\*\* s[cy][hm]_path:/d' $@
	@! grep -q 'IS MISSING' $@ || { echo "a symbol is missing in $<"; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }
	@! grep -q '[{}]' $@ || { echo "parameter expression in $@: LVS needs numbers"; exit 1; }

# The kit's KLayout LVS deck reads xschem's LVS form, whose devices take the kit symbols'
# lvs_format (M and C lines). The gallery writes its own from its table of sizes.
klvs-netlists: $(KLVS_NETLIST) build/klvs/gallery.done
build/klvs/netlist/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p build/klvs/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set lvs_netlist 1' \
	    -o build/klvs/netlist -N $*.spice $< > build/klvs/netlist/$*.xschem.log 2>&1 || { cat build/klvs/netlist/$*.xschem.log; exit 1; }
	@sed -i '/^\*\* s[cy][hm]_path:/d' $@
	@! grep -q 'IS MISSING' $@ || { echo "a symbol is missing in $<"; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }
	@! grep -q '[{}]' $@ || { echo "parameter expression in $@: LVS needs numbers"; exit 1; }
	@! grep -q '^X[^ ]* .* sg13_\|^X[^ ]* .* cap_cmim' $@ || { echo "kit device called as a subcircuit in $@"; exit 1; }

build/klvs/gallery.done: cells/gallery.py $(TREE)
	$(PY) cells/gallery.py lvs-netlists
	@touch $@

# The kit's KLayout LVS deck on every cell and every gallery cell, one run a core. The gallery's
# cells are those whose LVS netlists it wrote.
klvs: all
	$(PY) -m walledcap.klvs --jobs $(KLVS_JOBS) $(CELLS) $(sort $(notdir $(basename $(wildcard build/klvs/netlist/gal_*.spice))))

# The driver's and the comparator's views are written from their tables and committed.
views: $(TREE)
	$(PY) cells/driver_sizes.py xschem
	$(PY) cells/comparator_sizes.py xschem

pytest: $(TREE)
	$(PY) -m pytest -q tests

# library's own layout rules
rules: gds gallery
	$(PY) -m walledcap.rules $(GDS) $(wildcard build/gds/gal_*.gds)

# exhaustive correction table, run by the fault correction_swap
check-correction: $(TREE)
	$(PY) -m pytest -q tests/test_sar.py tests/test_verilog.py -k "exhaustive or truth_table or correction"

# every figure of docs/study.md, about 90 s and not part of make test
study: $(TREE)
	$(PY) -m walledcap.sar.study

# each configuration whole, a FAIL fails make
signoff: all
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

# These read the netlists that signoff run extracted, and a missing netlist fails.
weights: $(TREE)
	$(PY) benches/array_weights.py build/signoff/sar_core/netlists/dac_array.spice

crosscheck: $(TREE)
	$(PY) benches/loop_crosscheck.py

noisecheck: $(TREE)
	$(PY) benches/noise_check.py

# Benches that no row of the specification reads yet print figures and gate nothing but a failed
# run. Their short form runs in make test, at the two extreme corners with the short sweeps.
# Each call has a folder of its own, so build/signoff/sar_core keeps the report of signoff run.
benches: all
	$(SIM) --out build/benches/short --corner $(EXTREMES) signoff/sar_core.toml $(BENCHES)

# the long form, whose figures the documents give: every corner, the whole sweeps and 40 samples
long: all
	$(SIM) --out build/benches/long/corners signoff/sar_core.toml $(filter-out $(LONG_FORM),$(BENCHES))
	$(SIM) --out build/benches/long/sweeps --at long=1 signoff/sar_core.toml $(LONG_FORM)
	$(SIM) --out build/benches/long/samples --samples 40 signoff/sar_core.toml offset

pending:
	@echo "== signoff/pending (open rows, unbuilt parts and listed misses)"
	@grep -vE '^\s*(#|$$)' signoff/pending

# each part of the test with its wall time
define timed
	@start=$$(date +%s); $(MAKE) --no-print-directory $(1); rc=$$?; \
	echo "== make $(1) took $$(( $$(date +%s) - start )) s on $$(nproc) cores"; exit $$rc
endef

test:
	$(call timed,all)
	$(call timed,pytest)
	$(call timed,rules)
	$(call timed,klvs)
	$(call timed,signoff)
	$(call timed,weights)
	$(call timed,crosscheck)
	$(call timed,noisecheck)
	$(call timed,benches)
	$(call timed,mismatch)
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build

# xschem views of the parameterised primitives, netlisted with their parameters, and the
# gallery picture (not part of make test). xschem writes a top-level .subckt without parameters,
# so the symbol's template defaults are appended to it, as xschem writes the line below a parent.
PRIMITIVE_VIEWS := switch_n switch_p switch_tg driver cap_array mirror_n mirror_p diff_pair_n diff_pair_p
PRIMITIVE_NETLISTS := $(PRIMITIVE_VIEWS:%=build/netlist/%.spice)
.PHONY: picture
all: $(PRIMITIVE_NETLISTS)

$(PRIMITIVE_NETLISTS): build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
	    -o build/netlist -N $*.part $< > build/netlist/$*.xschem.log 2>&1 || { cat build/netlist/$*.xschem.log; exit 1; }
	@sed -i '/^\*\* s[cy][hm]_path:/d' build/netlist/$*.part
	@! grep -q 'IS MISSING' build/netlist/$*.part || { echo "a symbol is missing in $<"; exit 1; }
	@defaults=$$(sed -n 's/^template="name=[^ ]* \(.*\)"}$$/\1/p' xschem/$*.sym); \
	    test -n "$$defaults" || { echo "no parameter defaults in xschem/$*.sym"; exit 1; }; \
	    sed -i "s/^\.subckt $* .*/& $$defaults/" build/netlist/$*.part
	@grep -q '^\.subckt $* .* [a-z_]*=[^ ]*' build/netlist/$*.part || { echo "no .subckt $* with its parameters"; exit 1; }
	@mv build/netlist/$*.part $@

picture: gallery
	$(PY) cells/picture.py docs/gallery.png

# spread of each gallery mirror's ratio error and pair's offset over mismatch samples at the
# typical corner
.PHONY: mismatch
mismatch: all
	$(PY) benches/mismatch.py
