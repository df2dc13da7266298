# Generator statistics (issue 14): every cell of the brief with a hand schematic, the
# layout-pending ones included, generated again into $(BUILD)/bench_gen/ (the committed .mag
# untouched), one make job each under the generator's memory slots, its CPU and peak memory
# recorded (build/cost/bench_gen/<cell>.tsv). The report sets each beside its limit
# (spec/figures.txt) and its width beside today's LEF. Not part of `all`: it repeats `mag`, and
# a pending flop costs minutes.
.PHONY: bench-gen
BENCH_GEN_CELLS := $(call spec_query,cells --release brief --with schematic --full)
BENCH_GEN_DIR := $(BUILD)/bench_gen
define BENCH_GEN
$(BENCH_GEN_DIR)/$(1).mag: cells/$(1)/$(1).spice $(SHGEN)
	@mkdir -p $(BENCH_GEN_DIR)
	@$(GEN_SLOT) $(COST) bench_gen/$(1) -- $(SHGEN) cell --lef $(BENCH_GEN_DIR)/$(1).lef $$< $$@ \
	  2>$(BENCH_GEN_DIR)/$(1).log || { tail -1 $(BENCH_GEN_DIR)/$(1).log; true; }
endef
$(foreach c,$(BENCH_GEN_CELLS),$(eval $(call BENCH_GEN,$(c))))
bench-gen: $(BENCH_GEN_CELLS:%=$(BENCH_GEN_DIR)/%.mag)
	@mkdir -p $(BUILD)/reports
	python3 flow/machine/bench_gen_report.py --build $(BUILD) --lef lib/$(LIB).lef \
	  --out $(BUILD)/reports/bench_gen.md $(BENCH_GEN_CELLS)
	@cat $(BUILD)/reports/bench_gen.md

# The layout-pending cells' generation runs in `make test` too (their CPU, memory and width feed
# the unmet list: every cell of the brief is measured, issue 14); the laid-out cells' are make's own.
.PHONY: bench-gen-pending
BENCH_GEN_PENDING := $(filter $(LAYOUT_PENDING_CELLS),$(BENCH_GEN_CELLS))
bench-gen-pending: $(BENCH_GEN_PENDING:%=$(BENCH_GEN_DIR)/%.mag)
