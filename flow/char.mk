# Characterisation (area char): ngspice on the extracted netlists -> one Liberty file per
# corner (committed), and a short report. Finished (cell, corner) runs are cached in
# $(BUILD)/char/<corner>/<cell>.res and reused while their inputs are unchanged.
# The corners: those spec/corners.txt marks `char` (shchar reads the same list).
include flow/spec.mk
SHCHAR := $(BUILD)/tool/shchar
CHAR_CORNERS := $(call spec_corners,char)
LIBERTY := $(CHAR_CORNERS:%=lib/$(LIB)__%.lib)
# The kit names its Liberty files by the same corners: the summary compares at the typical one.
KIT_LIB := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$(SPEC_TYPICAL).lib

.PHONY: liberty char-summary
all: liberty char-summary

# The tool rule of the top Makefile builds every CMake target, shchar included.
$(SHCHAR): $(SHGEN)
	@test -x $@ || cmake --build $(BUILD)/tool -j $(JOBS) --target shchar
	@touch $@

# One make job per (cell, corner): `shchar --only-corner` simulates it into the cache, so make runs
# them side by side (one thread each) and the cost table has each one. The Liberty rule then
# finds every job cached and only writes the files. Flops first: they take longest.
CHAR_FLOPS := $(foreach c,$(CELLS),$(if $(shell grep -ls '^[[:space:]]*ff[[:space:]]' cells/$(c)/$(c).func),$(c)))
CHAR_ORDER := $(CHAR_FLOPS) $(filter-out $(CHAR_FLOPS),$(CELLS))
CHAR_DONE := $(foreach c,$(CHAR_ORDER),$(foreach k,$(CHAR_CORNERS),$(BUILD)/char/done/$(k)/$(c)))
define CHAR_JOB
$(BUILD)/char/done/$(1)/$(2): $(SHCHAR) cells/$(2)/$(2).spice $(wildcard cells/$(2)/$(2).func) $(SPEC_FILES) \
    $(BUILD)/ext/$(2).pex.spice lib/$(LIB).lef
	@mkdir -p $$(@D)
	@$(COST) char/$(1)/$(2) -- $(SHCHAR) --lib $(LIB) --cells cells --ext $(BUILD)/ext --lef lib/$(LIB).lef \
	  --work $(BUILD)/char --out lib --jobs 1 --only-corner $(1) $(2) >$$@.log 2>&1 || { cat $$@.log; exit 1; }
	@grep -h -e '^shchar: \[' -e 'warning' $$@.log || true
	@touch $$@
endef
$(foreach c,$(CELLS),$(foreach k,$(CHAR_CORNERS),$(eval $(call CHAR_JOB,$(k),$(c)))))

liberty: $(LIBERTY)
$(LIBERTY) &: $(CHAR_DONE) $(SHCHAR) $(SCHEMATICS) $(wildcard cells/*/*.func) $(CELLS:%=$(BUILD)/ext/%.pex.spice) lib/$(LIB).lef $(SPEC_FILES)
	@mkdir -p lib $(BUILD)/char
	$(COST) char/liberty -- $(SHCHAR) --lib $(LIB) --cells cells --ext $(BUILD)/ext --lef lib/$(LIB).lef \
	  --work $(BUILD)/char --out lib --jobs $(JOBS) $(CELLS)

char-summary: $(BUILD)/reports/char_summary.txt
$(BUILD)/reports/char_summary.txt: lib/$(LIB)__$(SPEC_TYPICAL).lib flow/char/summary.py flow/char/liberty.py spec/corners.txt
	$(COST) report/char_summary -- python3 flow/char/summary.py $@ $< $(LIB)__inv_1 $(KIT_LIB) sky130_fd_sc_hd__inv_1
