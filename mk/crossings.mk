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

# Run one bench at one crossing in its own folder. The recipe goes on when the bench fails,
# because the table reads the failure from the log's exit line.
build/crossings/%.log: crossing-force | all
	@mkdir -p $(@D)
	@bench=$(word 1,$(subst ., ,$*)); crossing=$(word 2,$(subst ., ,$*)); \
	command="signoff sim $(CROSSING_CONFIG) $$bench --corner $$crossing"; \
	case " $(CROSSING_SCHEMATIC) " in *" $$bench "*) command="$$command --schematic";; esac; \
	command="$$command --out build/signoff/crossings.$$bench.$$crossing"; \
	tree="commit $$(git rev-parse --short HEAD)"; \
	test -z "$$(git status --porcelain)" || tree="uncommitted tree of $$(date -u +%F) on $$tree"; \
	{ echo "command: $$command"; echo "date: $$(date -u '+%F %H:%M UTC')"; echo "tree: $$tree"; } > $@.part; \
	echo "$$command"; \
	$$command >> $@.part 2>&1; status=$$?; \
	echo "exit: $$status" >> $@.part; mv $@.part $@; \
	tail -n 4 $@

crossing-force:
