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
