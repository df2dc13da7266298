# supply-hush: sky130_sh_sc_12t standard-cell library.
#   make setup   install what this machine lacks, configure the C++ tool
#   make         every cell, every view, the routed block and the reports
#   make test    everything above, then every check (ctest)
SHELL := /bin/bash
.DELETE_ON_ERROR:
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK
# The brief as data (spec/, read by flow/spec/spec.py): library name, corners, cells, limits.
include flow/spec.mk
BUILD := build
JOBS ?= $(shell nproc)
# Independent targets side by side on every core (the README's commands stay `make`, `make test`).
# Every job has its own scratch folder; every ngspice runs one thread.
MAKEFLAGS += -j$(JOBS)
# Cost of every stage (CPU and wall), read by flow/machine/cost_report.py into
# build/reports/ci_cost.md. SH_COST_DIR tells scripts that run their own steps (block) where.
COST_DIR := $(abspath $(BUILD))/cost
export SH_COST_DIR := $(COST_DIR)
ifndef SH_RUN_START
export SH_RUN_START := $(shell date +%s)
endif
COST = python3 $(CURDIR)/flow/machine/run_stage.py $(COST_DIR)
# One `shgen cell` stays under 1 GiB (spec/figures.txt gen_peak_rss, measured by make bench-gen):
# at most one generator job per 1 GiB of memory.
GEN_SLOTS ?= $(shell awk '/^MemTotal/ {n = int($$2 / 1048576); print (n < 1 ? 1 : n)}' /proc/meminfo)
GEN_SLOT := flow/machine/slot.sh $(BUILD)/slots/gen $(GEN_SLOTS)
SHGEN := $(BUILD)/tool/shgen
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
# Row cells in LEF order: physical cells last.
LOGIC_CELLS := $(filter-out %tapvpwrvgnd_1 %fill_1 %fill_2,$(CELLS))
SCHEMATICS := $(foreach c,$(CELLS),cells/$(c)/$(c).spice)
GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
EXT := $(CELLS:%=$(BUILD)/ext/%.lvs.spice)

.PHONY: all setup tool mag views lef cdl test cost clean
all: views

setup:
	$(COST) setup -- bash flow/setup.sh
	cmake -S tool -B $(BUILD)/tool -DCMAKE_BUILD_TYPE=Release

tool: $(SHGEN)
$(SHGEN): $(shell find tool -name '*.cpp' -o -name '*.hpp' -o -name CMakeLists.txt)
	@test -f $(BUILD)/tool/CMakeCache.txt || cmake -S tool -B $(BUILD)/tool -DCMAKE_BUILD_TYPE=Release
	$(COST) tool -- cmake --build $(BUILD)/tool -j $(JOBS)
	@touch $@

# Generated .mag source (committed; a test checks it equals this output) and
# each cell's LEF MACRO, from one generator run per cell.
MAGS := $(foreach c,$(CELLS),cells/$(c)/$(c).mag)
MACROS := $(CELLS:%=$(BUILD)/lef/%.lef)
mag: $(MAGS)
define CELL_GEN
# (the .func names the outputs, so it sets the LEF pin directions)
cells/$(1)/$(1).mag $(BUILD)/lef/$(1).lef &: cells/$(1)/$(1).spice $(wildcard cells/$(1)/$(1).func) $(SHGEN)
	@mkdir -p $(BUILD)/lef $(BUILD)/gen
	$(GEN_SLOT) $(COST) gen/$(1) -- \
	  $(SHGEN) cell --lef $(BUILD)/lef/$(1).lef $$< cells/$(1)/$(1).mag 2>$(BUILD)/gen/$(1).log || { cat $(BUILD)/gen/$(1).log; exit 1; }
	@cat $(BUILD)/gen/$(1).log
endef
$(foreach c,$(CELLS),$(eval $(call CELL_GEN,$(c))))

# GDS and extracted netlists, one Magic run per cell in its own scratch folder.
define CELL_VIEWS
# The netlist with parasitic C is put in canonical order: ext2spice's order varies between
# runs and would move the last digits of every characterised figure.
$(BUILD)/gds/$(1).gds $(BUILD)/ext/$(1).lvs.spice $(BUILD)/ext/$(1).pex.spice &: cells/$(1)/$(1).mag flow/magic/cell_views.tcl flow/magic/canon_pex.py
	@mkdir -p $(BUILD)/gds $(BUILD)/ext $(BUILD)/scratch/$(1)
	cd $(BUILD)/scratch/$(1) && CELL=$(1) MAG=$$(abspath $$<) OUT=$$(abspath $(BUILD)) \
	  $(COST) views/$(1) -- $(MAGIC) $$(abspath flow/magic/cell_views.tcl) </dev/null >magic.log 2>&1 \
	  || { echo "magic failed on $(1): see $(BUILD)/scratch/$(1)/magic.log"; exit 1; }
	python3 flow/magic/canon_pex.py $(BUILD)/ext/$(1).pex.spice
endef
$(foreach c,$(CELLS),$(eval $(call CELL_VIEWS,$(c))))

lef: lib/$(LIB).lef
lib/$(LIB).lef: $(MACROS) $(SHGEN)
	@mkdir -p lib
	$(COST) lef -- $(SHGEN) lef $@ $(MACROS)

# CDL: the hand schematics, concatenated.
cdl: lib/$(LIB).cdl
lib/$(LIB).cdl: $(SCHEMATICS)
	@mkdir -p lib
	{ echo "* $(LIB): hand-written transistor-level schematics (LVS references)"; \
	  for f in $^; do echo; cat $$f; done; } > $@.tmp && mv $@.tmp $@

views: mag $(GDS) $(EXT) lef cdl

# doc.mk last: its rule lists the reports the other areas define (SIZE_REPORTS, CS_FLOP_REPORTS,
# LS_REPORTS).
-include $(filter-out flow/doc.mk,$(wildcard flow/*.mk)) flow/doc.mk

# After the checks: the generator's statistics (every cell of the brief: CPU, memory, width beside
# its limits), the cost table (every stage's CPU and wall time, the projection for the whole
# brief), then ctest's summary line again, so that the run ends with it.
test: all bench-gen-pending
	cmake -S tests -B $(BUILD)/tests >/dev/null
	@set -o pipefail; mkdir -p $(BUILD)/reports; \
	  (cd $(BUILD)/tests && ctest --output-on-failure -j $(JOBS) --output-junit $(abspath $(BUILD))/reports/ctest.xml) 2>&1 \
	    | tee $(BUILD)/reports/ctest.txt; rc=$$?; \
	  python3 flow/machine/bench_gen_report.py --build $(BUILD) --lef lib/$(LIB).lef --from-make \
	    --out $(BUILD)/reports/generation.md $(BENCH_GEN_CELLS) && cat $(BUILD)/reports/generation.md; \
	  python3 flow/machine/cost_report.py --cost $(COST_DIR) --make-pid $$PPID --shell-pid $$$$ \
	    --out $(BUILD)/reports/ci_cost.md && cat $(BUILD)/reports/ci_cost.md; \
	  grep -E '^[0-9]+% tests passed' $(BUILD)/reports/ctest.txt | tail -1; exit $$rc

# The unmet list: what the brief (spec/) asks that this build and the last `make test` do not meet
# (flow/spec/unmet.py). `make release` refuses while it holds a row.
.PHONY: unmet release
unmet:
	@python3 flow/spec/unmet.py --out $(BUILD)/reports/unmet.txt
release:
	@python3 flow/spec/unmet.py --out $(BUILD)/reports/unmet.txt --release

# The cost table from the stages recorded so far (`make test` writes and prints it at its end).
cost:
	@python3 flow/machine/cost_report.py --cost $(COST_DIR) --out $(BUILD)/reports/ci_cost.md && cat $(BUILD)/reports/ci_cost.md

clean:
	rm -rf $(BUILD)
