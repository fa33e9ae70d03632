# comparator layout: Magic draws it from the script, the PNG is made on request
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png
all: layout
layout: build/layout/comparator.gds

# The kit's magicrc finds the kit through PDK_ROOT in the environment only, and
# Magic waits on its console after a script error unless stdin is closed.
build/layout/comparator.gds: layout/comparator.tcl
	@mkdir -p $(@D)
	rm -f $@
	PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(MAGICRC) $< \
	  > build/layout/comparator.log 2>&1 </dev/null || { tail -20 build/layout/comparator.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/comparator.log; exit 1; }
	@grep 'Magic DRC errors' build/layout/comparator.log

layout-png: doc/layout_comparator.png
doc/layout_comparator.png: build/layout/comparator.gds scripts/layout_png.py
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) scripts/layout_png.py $< $@
