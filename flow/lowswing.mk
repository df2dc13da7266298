# CSL and CBL flops (issue 5): each flop's gate-level topology (flow/lowswing/<function>.gates)
# built from the family's hand-written gates by flow/lowswing/nand_flop.py. The schematics are
# committed; generated_files_equal checks them.
LS_FAMILIES := csl cbl
LS_FLOPS := dfrtp dfstp dfbbp
define LS_FLOP
cells/$(LIB)__$(1)_$(2)_1/$(LIB)__$(1)_$(2)_1.spice: flow/lowswing/$(2).gates flow/lowswing/nand_flop.py \
    cells/$(LIB)__$(1)_inv_1/$(LIB)__$(1)_inv_1.spice cells/$(LIB)__$(1)_nand2_1/$(LIB)__$(1)_nand2_1.spice study/$(1)/$(1)_nand3_1.spice
	@mkdir -p $$(@D)
	python3 flow/lowswing/nand_flop.py $(1) flow/lowswing/$(2).gates cells/$(LIB)__$(1)_inv_1/$(LIB)__$(1)_inv_1.spice \
	  cells/$(LIB)__$(1)_nand2_1/$(LIB)__$(1)_nand2_1.spice study/$(1)/$(1)_nand3_1.spice $$@ $(LIB)__$(1)_$(2)_1
endef
$(foreach f,$(LS_FAMILIES),$(foreach g,$(LS_FLOPS),$(eval $(call LS_FLOP,$(f),$(g)))))

# Operating points of every CSL and CBL cell with a layout, on its extraction (output levels and the cell's own
# static current in every held state, at the corners spec/corners.txt marks `ops`), for the datasheets
# and the issue's figures.
LS_CELLS := $(patsubst $(LIB)__%,%,$(filter $(foreach f,$(LS_FAMILIES),$(LIB)__$(f)_%),$(CELLS)))
LS_REPORTS := $(LS_CELLS:%=$(BUILD)/reports/lowswing_%.md)
all: $(LS_REPORTS)
define LS_REPORT
$(BUILD)/reports/lowswing_$(1).md: $(BUILD)/ext/$(LIB)__$(1).pex.spice $(BUILD)/ext/$(LIB)__biasmirror_1.pex.spice \
    cells/$(LIB)__$(1)/$(LIB)__$(1).func flow/lowswing/operating_points.py flow/char/held_states.py spec/corners.txt
	@mkdir -p $$(@D)
	$(COST) report/lowswing_$(1) -- python3 flow/lowswing/operating_points.py $$< $(BUILD)/ext/$(LIB)__biasmirror_1.pex.spice cells/$(LIB)__$(1) \
	  --report $$@ >$$@.log 2>&1 || { cat $$@.log; exit 1; }
endef
$(foreach c,$(LS_CELLS),$(eval $(call LS_REPORT,$(c))))
