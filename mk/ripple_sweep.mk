# Eight-phase ripple sweep at three corners, written to doc/ (about an hour
# on three cores, so not part of CI)
SWEEP_CONFIG ?= signoff/silver_tally.toml
SWEEP_CORNERS := tt,ss_cold,ff_hot
SWEEP_PHASES := 8
SWEEP_RUN = signoff sim $(SWEEP_CONFIG) ripple_sweep --corner $(SWEEP_CORNERS) -j 3
SWEEP_RUNS = build/signoff/$(basename $(notdir $(SWEEP_CONFIG))).sim.ripple_sweep/spec/ripple_sweep

netlists: build/cases/ripple_sweep.spice
build/cases/ripple_sweep.spice: tests/cases/ripple_patterns.txt scripts/stimulus.py scripts/conversions.py
	$(PYTHON) scripts/stimulus.py --patterns $< --out $(basename $@) --max-step 0.5n --ripple \
	  --levels quiet ripple20 --phases $(SWEEP_PHASES)

# The record is written whatever the run gave, so a failed corner is on the page.
.PHONY: ripple-sweep
ripple-sweep: build/cases/ripple_sweep.spice
	date '+%Y-%m-%d %H:%M' > build/ripple_sweep.started
	-$(SWEEP_RUN) 2>&1 | tee build/ripple_sweep.log
	$(PYTHON) scripts/ripple_sweep_record.py --patterns tests/cases/ripple_patterns.txt \
	  --runs $(SWEEP_RUNS) --corners $(SWEEP_CORNERS) --phases $(SWEEP_PHASES) \
	  --started "$$(cat build/ripple_sweep.started)" --command '$(SWEEP_RUN)' --out doc/ripple_sweep.rst
