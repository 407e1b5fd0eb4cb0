# walledcap-primitives: `make` builds every layout and netlist into build/;
# `make test` builds, runs the tests, runs `signoff run` on each configuration and prints
# signoff/pending. Both create the Python environment on a fresh machine.

SHELL := /bin/bash
.DEFAULT_GOAL := all

ifndef PDK_ROOT
$(error PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2)
endif
export PDK := ihp-sg13g2
export PYTHONDONTWRITEBYTECODE := 1
# The library runs from this tree (also in signoff's copies under a planted fault).
export PYTHONPATH := $(CURDIR)/src:$(CURDIR)/cells

# Debian's Python makes the venv (a pyenv shim would need the caller's HOME).
PYTHON3 ?= /usr/bin/python3
VENV   := .venv
PY     := $(VENV)/bin/python
CELLS  := sample_switch dac_driver cap_unit dac_array dac
CONFIGS := signoff/sar_core.toml signoff/primitives.toml
GDS     := $(CELLS:%=build/gds/%.gds)
NETLIST := $(CELLS:%=build/netlist/%.spice)
LIB_SRC := $(shell find src/walledcap -name '*.py')

BENCHES := ron driver_settle

.PHONY: all venv gds netlists pytest signoff benches test pending clean check-correction study rules weights crosscheck gallery

all: gds netlists gallery

# The primitive gallery: its layouts and its netlists from one table of sizes (cells/gallery.py).
gallery: build/gallery.done
build/gallery.done: cells/gallery.py cells/_build.py $(LIB_SRC) $(VENV)/done
	$(PY) cells/gallery.py layouts
	$(PY) cells/gallery.py netlists
	@touch $@

# The Python environment: Debian's python3 with venv, packages from PyPI (requirements.txt).
$(VENV)/done: requirements.txt
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --upgrade pip
	$(VENV)/bin/python -m pip install -q -r requirements.txt
	touch $@
venv: $(VENV)/done

gds: $(GDS)
build/gds/%.gds: cells/%.py cells/_build.py cells/cap_unit.py cells/dac_array.py $(LIB_SRC) $(VENV)/done
	$(PY) cells/$*.py

# xschem writes each cell's netlist (xschem/xschemrc makes the top a .subckt and keeps the
# devices as calls of the kit's subcircuits); it needs $HOME/.xschem to exist. The
# sch_path and sym_path comments name the machine's folders and are dropped; LVS needs numeric sizes.
netlists: $(NETLIST)
build/netlist/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
	    -o build/netlist -N $*.spice $< > build/netlist/$*.xschem.log 2>&1 || { cat build/netlist/$*.xschem.log; exit 1; }
	@sed -i '/^\*\* s[cy][hm]_path:/d' $@
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }
	@! grep -q '[{}]' $@ || { echo "parameter expression in $@: LVS needs numbers"; exit 1; }

pytest: $(VENV)/done
	$(PY) -m pytest -q tests

# The library's own layout rules (walledcap.rules) on every built layout: dummy rings of the
# cap arrays, guard rings of the marked transistor groups.
rules: gds gallery
	$(PY) -m walledcap.rules $(GDS) $(wildcard build/gds/gal_*.gds)

# The exhaustive test of the correction table (Python against the thresholds, Verilog against
# Python); the fault correction_swap runs it.
check-correction: $(VENV)/done
	$(PY) -m pytest -q tests/test_sar.py tests/test_verilog.py -k "exhaustive or truth_table or correction"

# Every figure of docs/study.md (about 90 s; not part of `make test`).
study: $(VENV)/done
	$(PY) -m walledcap.sar.study

# Each configuration whole; the last line of each run is its verdict. A FAIL fails make.
signoff: all
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

# The array's weights at one point against the hand calculation, on the netlist that
# `signoff run` extracted (run `make signoff` first; a missing netlist fails).
weights: $(VENV)/done
	$(PY) benches/array_weights.py build/signoff/sar_core/netlists/dac_array.spice

# The loop bench at one point against a second simulation (.ac weights) and the quantiser's
# ENOB, on the netlists that `signoff run` extracted.
crosscheck: $(VENV)/done
	$(PY) benches/loop_crosscheck.py

# Benches that no row of the specification reads yet: signoff's own simulation of each at
# every corner, on the extracted netlists. They print figures and gate nothing but a failed run.
benches: all
	@for b in $(BENCHES); do echo "== signoff sim $$b"; signoff sim signoff/sar_core.toml $$b || exit 1; done

pending:
	@echo "== signoff/pending (open rows, unbuilt parts and listed misses)"
	@grep -vE '^\s*(#|$$)' signoff/pending

# Each part of the test in order, with its wall time (CI prints them).
define timed
	@start=$$(date +%s); $(MAKE) --no-print-directory $(1); rc=$$?; \
	echo "== make $(1) took $$(( $$(date +%s) - start )) s on $$(nproc) cores"; exit $$rc
endef

test:
	$(call timed,all)
	$(call timed,pytest)
	$(call timed,rules)
	$(call timed,signoff)
	$(call timed,weights)
	$(call timed,crosscheck)
	$(call timed,benches)
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build
