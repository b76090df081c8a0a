# FIRCA column build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
BENCH ?= dp8
CORNER ?= tt
JOBS ?= $(shell nproc)

CELLS := bitcell replica_port bias wl_buf wl_driver write_driver clamp mirror integrator comparator
NETLISTS := $(CELLS:%=build/%.spice)

HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE := $(HD)/spice/sky130_fd_sc_hd.spice

.PHONY: all netlists ctrl test sim convert clean

all: netlists ctrl

netlists: $(NETLISTS)

# Netlist one xschem cell as a subcircuit
build/%.spice: cells/%.sch
	@mkdir -p build/home/.xschem
	HOME=$(abspath build/home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath build) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

ctrl: build/firca_ctrl.spice build/firca_ctrl_cosim.spice build/firca_ctrl_cosim.vvp

# Synthesise the controller to kit cells
build/firca_ctrl.json: rtl/firca_ctrl.sv scripts/synth_ctrl.tcl
	@mkdir -p build
	LIBERTY=$(LIBERTY) TMPDIR=/tmp yosys -q -l build/firca_ctrl.synth.log -c scripts/synth_ctrl.tcl

# Write the controller as kit-cell SPICE, the kit cells with estimated junction areas
build/firca_ctrl.spice: build/firca_ctrl.json scripts/spice_netlist.py
	$(PYTHON) scripts/spice_netlist.py $< firca_ctrl $(KIT_SPICE) --junctions -o $@

# Write the co-simulated controller: bridges, kit output buffers and the Verilog top for Icarus
build/firca_ctrl_cosim.spice build/firca_ctrl_cosim.v &: build/firca_ctrl.json scripts/cosim_netlist.py scripts/spice_netlist.py
	$(PYTHON) scripts/cosim_netlist.py $< firca_ctrl $(KIT_SPICE) -o build/firca_ctrl_cosim.spice --verilog build/firca_ctrl_cosim.v

# Compile the synthesised netlist on the kit's functional cell models for d_cosim
build/firca_ctrl_cosim.vvp: build/firca_ctrl_cosim.v build/firca_ctrl.v
	iverilog -o $@ -DFUNCTIONAL -DUNIT_DELAY=#1 -s firca_ctrl_cosim \
	  $(HD)/verilog/primitives.v $(HD)/verilog/sky130_fd_sc_hd.v build/firca_ctrl.v build/firca_ctrl_cosim.v

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Cores for each configuration but the column's. The column's power bench, its longest run, starts
# only once the mismatch samples are through and then runs alone on one core. The other
# configurations start when its run folder appears, at the lowest priority, so that they take
# cores that the column leaves idle and never slow the power bench. If the folder never appears
# they start when the column's run ends.
SIDE_JOBS ?= 2
POWER_RUN := build/signoff/firca/spec/power

# Run the Python and Icarus tests, then sign off every configuration, and print each one's report
# whole
test: all
	$(PYTHON) -m pytest -v tests
	@echo "open items, from signoff/pending:"; cat signoff/pending
	@mkdir -p build; rm -rf build/signoff/firca build/signoff.*.status
	@echo "signoff run signoff/firca.toml -j $(JOBS), report in build/signoff.firca.log"; \
	( signoff run signoff/firca.toml -j $(JOBS) > build/signoff.firca.log 2>&1; echo $$? > build/signoff.firca.status ) & \
	column=$$!; \
	while [ ! -d $(POWER_RUN) ] && kill -0 $$column 2>/dev/null; do sleep 5; done; \
	for config in $(filter-out signoff/firca.toml,$(CONFIGS)); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config -j $(SIDE_JOBS), report in build/signoff.$$name.log"; \
	  ( nice -n 19 signoff run $$config -j $(SIDE_JOBS) > build/signoff.$$name.log 2>&1; echo $$? > build/signoff.$$name.status ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "=== signoff run $$config"; cat build/signoff.$$name.log; \
	  [ "$$(cat build/signoff.$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

# Run one bench at one corner
sim: all
	signoff sim signoff/firca.toml $(BENCH) --corner $(CORNER)

# Convert once at tt with eight rows active and print COUNT
convert: all
	signoff sim signoff/firca.toml dp8 --corner tt | tee build/convert.log
	@grep -E '^dp8 tt:' build/convert.log | tr ',' '\n' | grep -E '(^| )count[12]?=' | sed 's/.*count/COUNT/' || { echo "no COUNT printed"; exit 1; }

clean:
	rm -rf build

# Layout, margins and crossings rules
-include mk/*.mk
