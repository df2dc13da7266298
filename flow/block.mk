# Routed test block: OpenROAD place and route on the library's SITE, Magic merge to GDS,
# Magic + KLayout DRC, Magic extraction + netgen LVS, timing at every characterised corner with
# the constraints of spec/block.txt, summary in build/reports/block.txt.
.PHONY: block
all: block
block: $(BUILD)/reports/block.txt

BLOCK_DIR := $(BUILD)/block
BLOCK_SRC := flow/block
BLOCK_TOP := block
BLOCK_ROWS ?= 4
BLOCK_SITES ?= 60
# Cell pins the Verilog leaves implicit and the net each joins (wells tie to the rails
# through the tap cells). Used by both place and route and the LVS reference.
BLOCK_SUPPLIES := VPWR=VPWR VGND=VGND VBP=VBP VPB=VPWR VNB=VGND
TECH_LEF := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
BLOCK_STEP := $(BLOCK_SRC)/run_step.sh
# Timing corners: those with a Liberty file (uses `char`), each with the kit's OpenRCX rules it
# is paired with in spec/corners.txt; passed to sta.tcl as NAME|LIBERTY|RULES words.
BLOCK_CORNERS := $(shell python3 flow/spec/spec.py corners --use char)
BLOCK_RCS := $(shell python3 flow/spec/spec.py corners --use char --field rc)
BLOCK_LIBERTY := $(BLOCK_CORNERS:%=lib/$(LIB)__%.lib)
BLOCK_RULES := $(BLOCK_RCS:%=$(PDK_ROOT)/$(PDK)/libs.tech/openlane/rules.openrcx.$(PDK).%.calibre)
BLOCK_STA_CORNERS := $(join $(BLOCK_CORNERS:%=%|),$(join $(BLOCK_LIBERTY:%=%|),$(BLOCK_RULES)))

$(BLOCK_DIR)/$(BLOCK_TOP).def: $(BLOCK_SRC)/$(BLOCK_TOP).v $(BLOCK_SRC)/block.tcl lib/$(LIB).lef $(SHGEN)
	@mkdir -p $(BLOCK_DIR)
	@tap_max=$$($(SHGEN) template | awk -F'|' '/max tap-cell to tap-cell/ {gsub(/ /, "", $$3); print $$3}'); \
	  test -n "$$tap_max" || { echo "block: '$(SHGEN) template' gives no max tap-cell distance" >&2; exit 1; }; \
	  TECH_LEF=$(TECH_LEF) LIB_LEF=lib/$(LIB).lef VERILOG=$(BLOCK_SRC)/$(BLOCK_TOP).v TOP=$(BLOCK_TOP) \
	  OUT=$(BLOCK_DIR) TAP_MAX=$$tap_max ROWS=$(BLOCK_ROWS) SITES=$(BLOCK_SITES) JOBS=$(JOBS) \
	  SUPPLIES="$(BLOCK_SUPPLIES)" \
	  $(BLOCK_STEP) pnr $(BLOCK_DIR)/or.log $@ openroad -exit -no_splash $(BLOCK_SRC)/block.tcl

$(BLOCK_DIR)/$(BLOCK_TOP).gds: $(BLOCK_DIR)/$(BLOCK_TOP).def $(BLOCK_SRC)/merge.tcl $(MAGS)
	@mkdir -p $(BLOCK_DIR)/magic
	@cd $(BLOCK_DIR)/magic && TECH_LEF=$(TECH_LEF) DEF=../$(BLOCK_TOP).def TOP=$(BLOCK_TOP) \
	  CELLDIRS="$(CELLS:%=$(CURDIR)/cells/%)" GDS_OUT=$(abspath $@) \
	  $(abspath $(BLOCK_STEP)) merge ../merge.log $(abspath $@) \
	  $(MAGIC) $(abspath $(BLOCK_SRC)/merge.tcl) </dev/null

$(BLOCK_DIR)/drc_magic.rpt: $(BLOCK_DIR)/$(BLOCK_TOP).gds $(BLOCK_SRC)/drc_magic.tcl
	@cd $(BLOCK_DIR)/magic && GDS=../$(BLOCK_TOP).gds TOP=$(BLOCK_TOP) OUT=$(abspath $@) \
	  $(abspath $(BLOCK_STEP)) drc_magic ../drc_magic.log $(abspath $@) \
	  $(MAGIC) $(abspath $(BLOCK_SRC)/drc_magic.tcl) </dev/null

$(BLOCK_DIR)/drc_klayout.lyrdb: $(BLOCK_DIR)/$(BLOCK_TOP).gds
	@$(BLOCK_STEP) drc_klayout $(BLOCK_DIR)/drc_klayout.log $@.tmp \
	  klayout -b -r $(PDK_ROOT)/$(PDK)/libs.tech/klayout/drc/$(PDK)_mr.drc \
	  -rd input=$(abspath $<) -rd top_cell=$(BLOCK_TOP) -rd report=$(abspath $@.tmp) \
	  -rd feol=true -rd beol=true -rd offgrid=true -rd thr=$(JOBS) && mv $@.tmp $@

$(BLOCK_DIR)/$(BLOCK_TOP).lvs.spice: $(BLOCK_DIR)/$(BLOCK_TOP).gds $(BLOCK_SRC)/extract.tcl
	@cd $(BLOCK_DIR)/magic && GDS=../$(BLOCK_TOP).gds TOP=$(BLOCK_TOP) OUT=$(abspath $@) \
	  $(abspath $(BLOCK_STEP)) extract ../extract.log $(abspath $@) \
	  $(MAGIC) $(abspath $(BLOCK_SRC)/extract.tcl) </dev/null

$(BLOCK_DIR)/$(BLOCK_TOP).ref.spice: $(BLOCK_SRC)/$(BLOCK_TOP).v lib/$(LIB).cdl $(BLOCK_SRC)/v2spice.py
	@mkdir -p $(BLOCK_DIR)
	@python3 $(BLOCK_SRC)/v2spice.py $< lib/$(LIB).cdl $@ $(BLOCK_SUPPLIES)

# netgen exits 0 on a mismatch: the result is judged by tests/checks/block_lvs.sh.
$(BLOCK_DIR)/lvs.out: $(BLOCK_DIR)/$(BLOCK_TOP).lvs.spice $(BLOCK_DIR)/$(BLOCK_TOP).ref.spice $(BLOCK_SRC)/lvs_setup.tcl
	@LIB_CDL=lib/$(LIB).cdl $(BLOCK_STEP) lvs $(BLOCK_DIR)/netgen.log $@ \
	  netgen -batch lvs "$(BLOCK_DIR)/$(BLOCK_TOP).lvs.spice $(BLOCK_TOP)" \
	  "$(BLOCK_DIR)/$(BLOCK_TOP).ref.spice $(BLOCK_TOP)" $(BLOCK_SRC)/lvs_setup.tcl $@

# The SDC the timing reads, from the spec alone.
$(BLOCK_DIR)/$(BLOCK_TOP).sdc: spec/block.txt $(BLOCK_SRC)/sdc.py flow/spec/spec.py
	@mkdir -p $(BLOCK_DIR)
	@python3 $(BLOCK_SRC)/sdc.py $@

# used.json: what OpenROAD reports it used at each corner, with the slacks and rule violations.
$(BLOCK_DIR)/used.json: $(BLOCK_DIR)/$(BLOCK_TOP).def $(BLOCK_DIR)/$(BLOCK_TOP).sdc $(BLOCK_LIBERTY) $(BLOCK_RULES) \
  $(BLOCK_SRC)/sta.tcl spec/corners.txt
	@test -n "$(BLOCK_CORNERS)" || { echo "block: spec/corners.txt gives no corner with a Liberty (uses char)" >&2; exit 1; }
	@ODB=$(BLOCK_DIR)/$(BLOCK_TOP).odb SDC=$(BLOCK_DIR)/$(BLOCK_TOP).sdc OUT=$(BLOCK_DIR) \
	  CORNERS="$(BLOCK_STA_CORNERS)" \
	  $(BLOCK_STEP) sta $(BLOCK_DIR)/sta.log $@ openroad -exit -no_splash $(BLOCK_SRC)/sta.tcl

$(BUILD)/reports/block.txt: $(BLOCK_DIR)/drc_magic.rpt $(BLOCK_DIR)/drc_klayout.lyrdb $(BLOCK_DIR)/lvs.out $(BLOCK_DIR)/used.json $(BLOCK_SRC)/report.py
	@python3 $(BLOCK_SRC)/report.py $(BLOCK_DIR) $@
	@cat $@

# For the LVS planted fault, which rebuilds a reference with the same implicit connections.
.PHONY: block-supplies
block-supplies:
	@echo $(BLOCK_SUPPLIES)
