# Semlina: build the leaf-cell netlists, run the tests and the sign-off.
SHELL := /bin/bash
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
# xschem wants a HOME with .xschem, or some runs exit 1 with no netlist (tool notes).
XHOME := $(abspath build/xhome)
LAYOUTS := $(filter-out draw,$(basename $(notdir $(wildcard layout/*.tcl))))
GDS := $(LAYOUTS:%=build/gds/%.gds)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PROBED := build/probed/semlina_probed.spice

.PHONY: netlist layout layout-png test signoff crossings model-sweeps plots clean deps
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(XHOME)/.xschem build/netlist
	HOME=$(XHOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(abspath build/netlist) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }

# The macro with 0 V probes at the cmfb_amp outputs, for benches/cmloop.sp
$(PROBED): spice/semlina.spice build/netlist/cmfb_amp.spice tools/probe_macro.py
	python3 tools/probe_macro.py spice/semlina.spice build/netlist/cmfb_amp.spice $@

# Drawn cells: each layout/CELL.tcl is a Magic batch script that writes build/gds/CELL.gds.
layout: $(GDS)

build/gds/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# A PNG of every built layout, for doc/layout.
layout-png:
	@mkdir -p doc/layout
	@for gds in $(wildcard build/gds/*.gds); do \
	    png=doc/layout/$$(basename $$gds .gds).png; \
	    klayout -zz -r tools/layout_png.py -rd gds=$$gds -rd png=$$png && echo "wrote $$png" || exit 1; \
	done

# The Python packages the tester and its tests import (numpy, pytest), from PyPI if missing.
deps:
	@python3 -c "import numpy, pytest" 2>/dev/null || python3 -m pip install --quiet --disable-pip-version-check numpy pytest

test: deps netlist $(PROBED)
	python3 -m pytest -q tests

# Every configuration in signoff/, each ending on its verdict. The drawn cells' own runs are
# short and run beside the macro's, one core each, their output printed after it.
MACRO_CONFIG := signoff/semlina.toml
CELL_CONFIGS := $(filter-out %.limits.toml $(MACRO_CONFIG),$(wildcard signoff/*.toml))
CELL_LOGS := build/signoff-cells
signoff: deps netlist layout $(PROBED)
	@rm -rf $(CELL_LOGS); mkdir -p $(CELL_LOGS); status=0; pids=""; \
	for config in $(CELL_CONFIGS); do \
	    signoff run -j 1 $$config > $(CELL_LOGS)/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run $(MACRO_CONFIG) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CELL_CONFIGS); do cat $(CELL_LOGS)/$$(basename $$config .toml).log; done; \
	exit $$status

# Each block's shortest bench at the crossings of the specification's ranges (outside CI).
crossings: deps netlist layout $(PROBED)
	signoff run benches/crossings.toml --out build/crossings

# The model's long records at the four corners (outside CI): build/model-sweeps/*.csv,
# recorded in doc/model.md. Three corners at once, one thread an ngspice.
model-sweeps: deps netlist layout $(PROBED)
	signoff run benches/model_sweeps.toml -j 3 --out build/model-sweeps/signoff

# The trim register: its logic bench (Icarus testbenches and the d_cosim run at tt) and its
# routed flow on sky130hd, each alone.
.PHONY: logic flow
logic: deps netlist layout
	signoff sim signoff/semlina.toml logic --out build/logic

flow:
	bash flow/run.sh build/flow

# The datasheet's plots (outside CI): tt noise and offset runs, the response at codes 0, 16
# and 31, and HD3 against amplitude from the model's long records.
RUN ?= run at $(shell git rev-parse --short HEAD)
plots: deps netlist layout $(PROBED)
	@python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install --quiet --disable-pip-version-check matplotlib
	@test -f build/model-sweeps/tt.csv || $(MAKE) model-sweeps
	signoff sim signoff/semlina.toml noise offset --corner tt -j 2 --out build/plots/sim
	python3 tools/plots.py "$(RUN)" build/plots/sim build/model-sweeps doc/plots

clean:
	rm -rf build
