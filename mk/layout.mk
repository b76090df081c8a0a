# Core layout, its LVS schematic, and its picture

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-plot

layout: build/layout/core.gds build/core_lvs.spice

# Build the layout with everything else, because signoff/core.toml reads it
all: layout

# Draw the core in Magic and write its GDS
build/layout/core.gds: layout/core.tcl
	@mkdir -p build/layout
	@rm -f $@
	CORE_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/layout/core.log 2>&1
	@test -s $@ || { tail -20 build/layout/core.log; echo "magic wrote no $@"; exit 1; }

# Gather core and the cells below it into the schematic that LVS reads
build/core_lvs.spice: build/bitcell.spice build/replica_port.spice build/clamp.spice cells/core.spice
	cat $^ > $@

# Plot the built layout for the documentation
layout-plot: doc/core_layout.png

doc/core_layout.png: build/layout/core.gds layout/plot_core.py
	$(PYTHON_EXE) layout/plot_core.py $< $@
