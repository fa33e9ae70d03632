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

# bench stimulus from the pattern files; the decks with sar_ctrl in d_cosim
# take time steps of up to 1 ns (doc/cpu_time.rst)
COSIM_STEP := --max-step 1n
CASES := build/cases/main.spice build/cases/mac.spice build/cases/ripple.spice \
	build/cases/energy.spice build/cases/latency.spice build/cases/mismatch.spice
netlists: $(CASES)
build/cases/main.spice: tests/cases/main_patterns.txt scripts/stimulus.py scripts/conversions.py
	$(PYTHON) scripts/stimulus.py --patterns $< --out $(basename $@) $(COSIM_STEP) --write --residue --late-act 1=0000000000000001
build/cases/mac.spice: tests/cases/mac_patterns.txt scripts/stimulus.py scripts/conversions.py
	$(PYTHON) scripts/stimulus.py --patterns $< --out $(basename $@) $(COSIM_STEP) --lsb --residue --gain --stack
build/cases/ripple.spice: tests/cases/ripple_patterns.txt scripts/stimulus.py scripts/conversions.py
	$(PYTHON) scripts/stimulus.py --patterns $< --out $(basename $@) $(COSIM_STEP) --ripple
build/cases/mismatch.spice: tests/cases/mismatch_patterns.txt scripts/stimulus.py scripts/conversions.py
	$(PYTHON) scripts/stimulus.py --patterns $< --out $(basename $@) $(COSIM_STEP)
build/cases/energy.spice: tests/cases/energy_patterns.txt scripts/stimulus.py scripts/conversions.py
	$(PYTHON) scripts/stimulus.py --patterns $< --out $(basename $@)
build/cases/latency.spice: tests/cases/latency_patterns.txt scripts/stimulus.py scripts/conversions.py
	$(PYTHON) scripts/stimulus.py --patterns $< --out $(basename $@)

# Whole conversions with mismatch at tt, ten seeds, written to doc/ (about
# 100 CPU-minutes, so not part of CI)
MISMATCH_RUN := signoff sim signoff/silver_tally.toml mismatch --corner tt --samples 10 -j 4
.PHONY: mismatch
mismatch: build/cases/mismatch.spice
	$(MISMATCH_RUN) | tee build/mismatch.log
	$(PYTHON) scripts/mismatch_record.py --patterns tests/cases/mismatch_patterns.txt \
	  --runs build/signoff/silver_tally.sim.mismatch/spec/mismatch --samples 10 \
	  --command '$(MISMATCH_RUN)' --out doc/mismatch.rst

# Crossed corners: the short block benches once at the crossings of the
# specification's ranges (not part of CI; the record is doc/crossed_corners.rst)
CROSSED := ss_cold_hv,ss_hot_lv,ff_hot_lv,ff_cold_hv,ss_cold_lowcap,ff_hot_highcap
CROSSED_BENCHES := write_busy read_port tgate_track shift_add_residue shift_add_skew rwl_droop sar_ctrl_check
.PHONY: crossed
crossed: all
	signoff sim signoff/crossed/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED) -j 2 | tee build/crossed.log
	signoff sim signoff/crossed/comparator.toml decision --corner $(CROSSED) -j 2 | tee -a build/crossed.log
