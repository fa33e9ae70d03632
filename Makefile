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

# bench stimulus from the pattern files
CASES := build/cases/main.spice build/cases/mac.spice build/cases/ripple.spice \
	build/cases/energy.spice build/cases/latency.spice
netlists: $(CASES)
build/cases/main.spice: tests/cases/main_patterns.txt scripts/stimulus.py scripts/conversions.py
	$(PYTHON) scripts/stimulus.py --patterns $< --out $(basename $@) --write --late-act 1=0000000000000001
build/cases/mac.spice: tests/cases/mac_patterns.txt scripts/stimulus.py scripts/conversions.py
	$(PYTHON) scripts/stimulus.py --patterns $< --out $(basename $@) --lsb --gain --stack
build/cases/ripple.spice: tests/cases/ripple_patterns.txt scripts/stimulus.py scripts/conversions.py
	$(PYTHON) scripts/stimulus.py --patterns $< --out $(basename $@) --ripple
build/cases/energy.spice: tests/cases/energy_patterns.txt scripts/stimulus.py scripts/conversions.py
	$(PYTHON) scripts/stimulus.py --patterns $< --out $(basename $@)
build/cases/latency.spice: tests/cases/latency_patterns.txt scripts/stimulus.py scripts/conversions.py
	$(PYTHON) scripts/stimulus.py --patterns $< --out $(basename $@)
