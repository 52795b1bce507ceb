# Semlina: build the leaf-cell netlists, run the tests and the sign-off.
SHELL := /bin/bash
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
# xschem wants a HOME with .xschem, or some runs exit 1 with no netlist (tool notes).
XHOME := $(abspath build/xhome)

.PHONY: netlist test signoff clean deps
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(XHOME)/.xschem build/netlist
	HOME=$(XHOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(abspath build/netlist) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }

# The Python packages the tester and its tests import (numpy, pytest), from PyPI if missing.
deps:
	@python3 -c "import numpy, pytest" 2>/dev/null || python3 -m pip install --quiet --disable-pip-version-check numpy pytest

test: deps netlist
	python3 -m pytest -q tests

signoff: deps netlist
	signoff run signoff/semlina.toml

clean:
	rm -rf build
