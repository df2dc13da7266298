# CS-CMOS sizing: shsize extracts VT of M1/M2 at the corners spec/corners.txt marks `sizing`,
# sizes M3/M4/M5 so that the static Vx sits on |VT1| + VT2 at each diode's binding corner, and
# writes a report per gate plus the library cell's schematic cells/<cell>/<cell>.spice from the
# hand-written topology study/cs/<gate>.spice (committed; generated_files_equal checks it).
SHSIZE := $(BUILD)/tool/shsize
CS_GATES := cs_inv_1 cs_nand2_1
CS_MIRROR := cells/$(LIB)__biasmirror_1/$(LIB)__biasmirror_1.spice
SIZE_REPORTS := $(CS_GATES:%=$(BUILD)/reports/size_%.md)

.PHONY: size
all: size
size: $(SIZE_REPORTS)

$(SHSIZE): $(SHGEN)
	@test -x $@ || cmake --build $(BUILD)/tool -j $(JOBS) --target shsize
	@touch $@

define CS_SIZE
$(BUILD)/reports/size_$(1).md cells/$(LIB)__$(1)/$(LIB)__$(1).spice &: study/cs/$(1).spice $(CS_MIRROR) $(SHSIZE) spec/corners.txt
	@mkdir -p $(BUILD)/reports $(BUILD)/size/$(1) cells/$(LIB)__$(1)
	$(COST) size/$(1) -- $(SHSIZE) --mirror $(CS_MIRROR) --work $(BUILD)/size/$(1) --report $(BUILD)/reports/size_$(1).md \
	  --sized cells/$(LIB)__$(1)/$(LIB)__$(1).spice --name $(LIB)__$(1) $$<
endef
$(foreach g,$(CS_GATES),$(eval $(call CS_SIZE,$(g))))

# CS-CMOS flops: the library's static flop (topology) with every gate made a CS gate of the
# sized cs_inv_1 / cs_nand2_1 (flow/cs/cs_flop.py; committed, generated_files_equal checks it).
CS_FLOPS := dfrtp_1 dfstp_1 dfbbp_1
CS_INV_SCH := cells/$(LIB)__cs_inv_1/$(LIB)__cs_inv_1.spice
CS_NAND2_SCH := cells/$(LIB)__cs_nand2_1/$(LIB)__cs_nand2_1.spice
define CS_FLOP
cells/$(LIB)__cs_$(1)/$(LIB)__cs_$(1).spice: cells/$(LIB)__$(1)/$(LIB)__$(1).spice $(CS_INV_SCH) $(CS_NAND2_SCH) flow/cs/cs_flop.py
	@mkdir -p $$(@D)
	python3 flow/cs/cs_flop.py $$< $(CS_INV_SCH) $(CS_NAND2_SCH) $$@ $(LIB)__cs_$(1)
endef
$(foreach f,$(CS_FLOPS),$(eval $(call CS_FLOP,$(f))))

# CS flops' operating points on the extracted netlist (Vx of every gate per held state, static
# current), for their datasheets; the ctest size_vx_<flop> checks the same run against the bands
# (its measured values, recorded with each corner's deck in cs_flop_cs_<flop>.vx.json).
CS_FLOP_REPORTS := $(CS_FLOPS:%=$(BUILD)/reports/cs_flop_cs_%.md)
all: $(CS_FLOP_REPORTS) $(CS_FLOPS:%=$(BUILD)/reports/cs_flop_cs_%.vx.json)
define CS_FLOP_REPORT
$(BUILD)/reports/cs_flop_cs_$(1).md $(BUILD)/reports/cs_flop_cs_$(1).vx.json &: $(BUILD)/ext/$(LIB)__cs_$(1).pex.spice \
    $(BUILD)/ext/$(LIB)__biasmirror_1.pex.spice $(BUILD)/reports/size_cs_inv_1.md $(BUILD)/reports/size_cs_nand2_1.md \
    flow/cs/flop_vx.py flow/char/held_states.py spec/corners.txt
	@mkdir -p $$(@D)
	$(COST) report/cs_flop_$(1) -- python3 flow/cs/flop_vx.py $$< $(BUILD)/ext/$(LIB)__biasmirror_1.pex.spice \
	  $(BUILD)/reports/size_cs_inv_1.md $(BUILD)/reports/size_cs_nand2_1.md --report $(BUILD)/reports/cs_flop_cs_$(1).md \
	  --record $(BUILD)/reports/cs_flop_cs_$(1).vx.json >$(BUILD)/reports/cs_flop_cs_$(1).md.log 2>&1 \
	  || { cat $(BUILD)/reports/cs_flop_cs_$(1).md.log; exit 1; }
endef
$(foreach f,$(CS_FLOPS),$(eval $(call CS_FLOP_REPORT,$(f))))
