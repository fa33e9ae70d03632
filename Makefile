# silver-tally build: leaf netlists from xschem, the logic's gate netlist, tests
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
LEAF_NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlists test clean
all: netlists

netlists: $(LEAF_NETLISTS)

# xschem comments out the top cell's .subckt and .ends lines, so we restore them
# to let benches include the leaf directly.
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(abspath $(@D)) -N $*.raw.spice $< >/dev/null
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' $(@D)/$*.raw.spice > $@
	rm -f $(@D)/$*.raw.spice

include $(wildcard mk/*.mk)

test: all
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
