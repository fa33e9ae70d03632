# shift_add core: layout from the Magic script, LVS schematic, PNG on request
SHIFT_ADD_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout-shift-add layout-shift-add-png
all: build/layout/shift_add.gds build/netlist/shift_add_lvs.spice
layout-shift-add: build/layout/shift_add.gds build/netlist/shift_add_lvs.spice

build/layout/shift_add.gds: layout/shift_add.tcl
	@mkdir -p $(@D)
	rm -f $@
	PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(SHIFT_ADD_RC) $< \
	  > build/layout/shift_add.log 2>&1 </dev/null || { tail -20 build/layout/shift_add.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/shift_add.log; exit 1; }
	@grep 'Magic DRC errors' build/layout/shift_add.log

# The schematic without its estimated loads, and with both switch leaves, so
# that netgen reads one file.
build/netlist/shift_add_lvs.spice: spice/shift_add.spice build/netlist/tgate.spice build/netlist/sum_switch.spice
	@mkdir -p $(@D)
	awk '/^\* estimated plate and wire loads/ { skip = 1 } /^\.ends shift_add/ { skip = 0 } !skip' $< > $@
	sed '/^\.end$$/d' build/netlist/tgate.spice build/netlist/sum_switch.spice >> $@

layout-shift-add-png: doc/layout_shift_add.png
doc/layout_shift_add.png: build/layout/shift_add.gds scripts/layout_png.py
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) scripts/layout_png.py --width 1000 --no-labels $< $@

# The benches of the whole circuit simulate the drawn core. Magic's netlist
# has one device a finger; scripts/merge_parallel.py joins the fingers of each
# switch (and the units of each capacitor) into one instance with m, which
# keeps every junction area and every parasitic capacitance.
all: build/extracted/shift_add_merged.spice
build/extracted/shift_add.spice: build/layout/shift_add.gds build/netlist/shift_add_lvs.spice
	signoff extract layout/shift_add_names.toml shift_add > build/layout/shift_add_extract.log 2>&1 \
	  || { tail -20 build/layout/shift_add_extract.log; exit 1; }
	@test -s $@
# The project's own extraction, with distributed junction areas; the nets take
# the names of the sign-off's extraction above.
build/extracted/shift_add_distrib.spice: build/layout/shift_add.gds layout/extract_shift_add.tcl
	@mkdir -p $(@D)
	rm -f $@
	PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(SHIFT_ADD_RC) layout/extract_shift_add.tcl \
	  > build/layout/shift_add_distrib.log 2>&1 </dev/null || { tail -20 build/layout/shift_add_distrib.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/shift_add_distrib.log; exit 1; }
build/extracted/shift_add_merged.spice: build/extracted/shift_add_distrib.spice build/extracted/shift_add.spice scripts/merge_parallel.py
	$(PYTHON) scripts/merge_parallel.py $< $@ --names build/extracted/shift_add.spice
