# Drawn blocks, their LVS schematics, and their pictures

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
DRAWN := $(filter-out draw,$(basename $(notdir $(wildcard layout/*.tcl))))

.PHONY: layout layout-plot

layout: $(DRAWN:%=build/layout/%.gds) build/core_lvs.spice

# Build the layouts with everything else, because the sign-off configurations read them
all: layout

# Draw one block in Magic and write its GDS
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	@rm -f $@
	LAYOUT_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; echo "magic wrote no $@"; exit 1; }

# Gather core and the cells below it into the schematic that LVS reads
build/core_lvs.spice: build/bitcell.spice build/replica_port.spice build/clamp.spice cells/core.spice
	cat $^ > $@

# Plot each built layout for the documentation
layout-plot: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $< $@
