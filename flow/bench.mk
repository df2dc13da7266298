# Flop timing bench (area bench): clock-to-Q (and SET_B/RESET_B-to-Q) of our flops beside
# the kit's, one common ngspice bench (flow/bench/clk2q.py), at the corners spec/corners.txt
# marks `bench`.
#   make clk2q  ->  $(BUILD)/reports/clk2q_<corner>.md and .csv
# Our flops: every cell whose .func has an `ff` line. DUT: the extraction
# $(BUILD)/ext/<c>.pex.spice when the cell has a layout (in CELLS), else the hand schematic
# (flagged 'schematic'); a flop with neither is skipped with a note. Kit: its SPICE netlist
# (pre-layout) and its own layout extracted with C (build only; nothing copied to the repo).
include flow/spec.mk
BENCH_CORNERS := $(call spec_corners,bench)
BENCH_DIR := $(BUILD)/bench
KIT_SC := sky130_fd_sc_hd
KIT_SC_SPICE := $(PDK_ROOT)/$(PDK)/libs.ref/$(KIT_SC)/spice/$(KIT_SC).spice
KIT_SC_MAG := $(PDK_ROOT)/$(PDK)/libs.ref/$(KIT_SC)/mag
BENCH_PY := flow/bench/clk2q.py flow/func/cellfunc.py flow/bench.mk spec/corners.txt
FLOPS := $(sort $(foreach f,$(shell grep -l '^[[:space:]]*ff[[:space:]]' cells/$(LIB)__*/*.func 2>/dev/null),$(notdir $(patsubst %/,%,$(dir $(f))))))
KIT_SUBCKTS := $(shell grep -o '^\.subckt $(KIT_SC)__[^ ]*' $(KIT_SC_SPICE) 2>/dev/null | cut -d' ' -f2)
# The kit cell of the same function: our name after '__' without a style prefix (cs_, csl_, cbl_).
kitof = $(KIT_SC)__$(patsubst cs_%,%,$(patsubst csl_%,%,$(patsubst cbl_%,%,$(lastword $(subst __, ,$(1))))))
# The DUT netlist of our flop $(1): extraction, schematic, or empty.
bench_net = $(if $(filter $(1),$(CELLS)),$(BUILD)/ext/$(1).pex.spice,$(wildcard cells/$(1)/$(1).spice))
bench_src = $(if $(filter $(1),$(CELLS)),extracted,schematic)
# A flop with a gate on VBP (CS, CSL): VBP from the extracted bias cell (fed its stated IREF),
# as in a row.
MIRROR_CELL := $(LIB)__biasmirror_1
bench_vbp = $(if $(shell grep -lE '^X\S+ \S+ VBP ' cells/$(1)/$(1).spice 2>/dev/null),--vbp cell=$(BUILD)/ext/$(MIRROR_CELL).pex.spice:$(MIRROR_CELL))
# A reduced-swing flop (rows in spec/swings.txt: CS, CSL, CBL) has bias-limited rising edges:
# 20 ns cycle.
bench_step = $(if $(filter $(1),$(SPEC_SWING_CELLS)),--step 20)
bench_vbp_dep = $(if $(call bench_vbp,$(1)),$(BUILD)/ext/$(MIRROR_CELL).pex.spice)

.PHONY: clk2q
clk2q: $(foreach k,$(BENCH_CORNERS),$(BUILD)/reports/clk2q_$(k).md)
all: clk2q

# $(1) corner, $(2) our flop (only flops with a netlist; the others get a note in the report)
define BENCH_OURS
$(BENCH_DIR)/$(1)/ours/$(2).csv: $(call bench_net,$(2)) $(wildcard cells/$(2)/$(2).func) $(BENCH_PY) $(call bench_vbp_dep,$(2)) \
    spec/swings.txt
	@mkdir -p $$(@D)
	@rm -f $$(basename $$@).skip
	$(COST) bench/$(1)/$(2) -- python3 flow/bench/clk2q.py --netlist $$< --cell $(2) --corner $(1) \
	  --source $(call bench_src,$(2)) --func cells/$(2) --out $$@ $(call bench_vbp,$(2)) $(call bench_step,$(2)) \
	  --work $(BENCH_DIR)/$(1)/work/$(2) >$$(basename $$@).log 2>&1 \
	  && tail -1 $$(basename $$@).log || { tail -1 $$(basename $$@).log; exit 1; }
endef

# $(1) corner, $(2) kit cell: from the kit SPICE, and from the kit layout extraction.
define BENCH_KIT
$(BENCH_DIR)/$(1)/kit/$(2).csv: $(KIT_SC_SPICE) $(BENCH_PY)
	@mkdir -p $$(@D)
	$(COST) bench/$(1)/kit_$(2) -- python3 flow/bench/clk2q.py --netlist $$< --cell $(2) --corner $(1) --source kit --out $$@ \
	  --work $(BENCH_DIR)/$(1)/work/kit_$(2) >$$(basename $$@).log 2>&1 \
	  && tail -1 $$(basename $$@).log || { tail -1 $$(basename $$@).log; exit 1; }
$(BENCH_DIR)/$(1)/kitext/$(2).csv: $(BENCH_DIR)/kitext/$(2).pex.spice $(BENCH_PY)
	@mkdir -p $$(@D)
	$(COST) bench/$(1)/kitext_$(2) -- python3 flow/bench/clk2q.py --netlist $$< --cell $(2) --corner $(1) --source kit --out $$@ \
	  --work $(BENCH_DIR)/$(1)/work/kitext_$(2) >$$(basename $$@).log 2>&1 \
	  && tail -1 $$(basename $$@).log || { tail -1 $$(basename $$@).log; exit 1; }
endef

define BENCH_KITEXT
$(BENCH_DIR)/kitext/$(1).pex.spice: $(KIT_SC_MAG)/$(1).mag flow/bench/kit_extract.tcl
	@mkdir -p $$(@D) $(BENCH_DIR)/kitext/scratch_$(1)
	cd $(BENCH_DIR)/kitext/scratch_$(1) && CELL=$(1) MAGDIR=$(KIT_SC_MAG) OUT=$$(abspath $$@).tmp \
	  $(COST) bench/kit_extract/$(1) -- $(MAGIC) $$(abspath flow/bench/kit_extract.tcl) </dev/null >magic.log 2>&1 \
	  && test -s $$(abspath $$@).tmp && mv $$(abspath $$@).tmp $$(abspath $$@) \
	  || { echo "kit extraction failed for $(1): see $(BENCH_DIR)/kitext/scratch_$(1)/magic.log"; exit 1; }
endef

BENCH_FLOPS := $(foreach f,$(FLOPS),$(if $(call bench_net,$(f)),$(f)))
BENCH_KITS := $(sort $(filter $(KIT_SUBCKTS),$(foreach f,$(FLOPS),$(call kitof,$(f)))))
$(foreach k,$(BENCH_CORNERS),$(foreach f,$(BENCH_FLOPS),$(eval $(call BENCH_OURS,$(k),$(f)))))
$(foreach k,$(BENCH_CORNERS),$(foreach c,$(BENCH_KITS),$(eval $(call BENCH_KIT,$(k),$(c)))))
$(foreach c,$(BENCH_KITS),$(eval $(call BENCH_KITEXT,$(c))))

# Report of one corner. A flop without netlist or kit counterpart gets a note.
define BENCH_REPORT
$(BUILD)/reports/clk2q_$(1).md $(BUILD)/reports/clk2q_$(1).csv &: flow/bench/report.py \
    $(foreach f,$(BENCH_FLOPS),$(BENCH_DIR)/$(1)/ours/$(f).csv) \
    $(foreach c,$(BENCH_KITS),$(BENCH_DIR)/$(1)/kit/$(c).csv $(BENCH_DIR)/$(1)/kitext/$(c).csv)
	@mkdir -p $(BUILD)/reports $(BENCH_DIR)/$(1)/ours $(BENCH_DIR)/$(1)/kit $(BENCH_DIR)/$(1)/kitext
	@$(foreach f,$(filter-out $(BENCH_FLOPS),$(FLOPS)),rm -f $(BENCH_DIR)/$(1)/ours/$(f).csv; \
	  echo "netlist missing (no $(BUILD)/ext/$(f).pex.spice nor cells/$(f)/$(f).spice)" \
	  >$(BENCH_DIR)/$(1)/ours/$(f).skip; echo "clk2q: skip $(f) at $(1): netlist missing";)
	@$(foreach f,$(FLOPS),$(if $(filter $(call kitof,$(f)),$(BENCH_KITS)),,\
	  echo "the kit has no $(call kitof,$(f))" >$(BENCH_DIR)/$(1)/kit/$(call kitof,$(f)).skip; \
	  echo "the kit has no $(call kitof,$(f))" >$(BENCH_DIR)/$(1)/kitext/$(call kitof,$(f)).skip;))
	$(COST) report/clk2q_$(1) -- python3 flow/bench/report.py --corner $(1) --dir $(BENCH_DIR)/$(1) --kit-lib $(KIT_SC) \
	  --md $(BUILD)/reports/clk2q_$(1).md --csv $(BUILD)/reports/clk2q_$(1).csv $(FLOPS)
endef
$(foreach k,$(BENCH_CORNERS),$(eval $(call BENCH_REPORT,$(k))))
