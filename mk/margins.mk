# Headroom margins from device values, on the schematics only, outside CI

MARGIN_CONFIG := studies/margins.toml
MARGIN_CORNERS := tt ss_cold ff_hot sf_cold fs_cold
MARGIN_BENCHES := margins_bitline margins_discharge
MARGIN_LOGS := $(foreach bench,$(MARGIN_BENCHES),$(MARGIN_CORNERS:%=build/margins/$(bench).%.log))

.PHONY: margins margin-runs margin-force

# Tabulate every margin at every corner; a missing or negative margin fails after the table is written
margins: margin-runs
	$(PYTHON) scripts/margins_table.py --logs build/margins --benches "$(MARGIN_BENCHES)" \
	  --corners "$(MARGIN_CORNERS)" -o doc/margins.rst

margin-runs: $(MARGIN_LOGS)

# Run one bench at one corner on the schematics in its own folder
build/margins/%.log: margin-force | netlists
	@bench=$(word 1,$(subst ., ,$*)); corner=$(word 2,$(subst ., ,$*)); \
	scripts/study_run.sh $@ signoff sim $(MARGIN_CONFIG) $$bench --corner $$corner --schematic \
	  --out build/signoff/margins.$$bench.$$corner

margin-force:
