# Crossings of process, supply and passives, outside CI

CROSSING_CONFIG := studies/crossings.toml
CROSSINGS := ss_cold_hi ff_hot_lo ss_rclo ff_rchi
CROSSING_BLOCK_BENCHES := bitline margins_bitline clamp_loop wlbuf testpad margins_discharge
CROSSING_COLUMN_BENCHES := dp0 dp1 dp16
CROSSING_BENCHES ?= $(CROSSING_BLOCK_BENCHES) $(CROSSING_COLUMN_BENCHES)
CROSSING_FIGURES ?=
CROSSING_LOGS := $(foreach bench,$(CROSSING_BENCHES),$(CROSSINGS:%=build/crossings/$(bench).%.log))

# The margins read device values, which only the schematics keep
CROSSING_SCHEMATIC := margins_bitline margins_discharge

.PHONY: crossings crossing-runs crossing-force

# Tabulate every run, failed ones too
crossings: crossing-runs
	$(PYTHON) scripts/crossings_table.py --config $(CROSSING_CONFIG) --logs build/crossings \
	  --benches "$(CROSSING_BENCHES)" --crossings "$(CROSSINGS)" --figures "$(CROSSING_FIGURES)" \
	  -o doc/crossings.rst

crossing-runs: $(CROSSING_LOGS)

# Run one bench at one crossing in its own folder
build/crossings/%.log: crossing-force | all
	@bench=$(word 1,$(subst ., ,$*)); crossing=$(word 2,$(subst ., ,$*)); \
	schematic=; case " $(CROSSING_SCHEMATIC) " in *" $$bench "*) schematic=--schematic;; esac; \
	scripts/study_run.sh $@ signoff sim $(CROSSING_CONFIG) $$bench --corner $$crossing $$schematic \
	  --out build/signoff/crossings.$$bench.$$crossing

crossing-force:
