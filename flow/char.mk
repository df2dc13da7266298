# Characterisation (area char): ngspice on the extracted netlists -> one Liberty file per
# corner (committed), and a short report. Finished (cell, corner) runs are cached in
# $(BUILD)/char/<corner>/<cell>.res and reused while their inputs are unchanged.
SHCHAR := $(BUILD)/tool/shchar
CHAR_CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95
LIBERTY := $(CHAR_CORNERS:%=lib/$(LIB)__%.lib)
KIT_LIB := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: liberty char-summary
all: liberty char-summary

# The tool rule of the top Makefile builds every CMake target, shchar included.
$(SHCHAR): $(SHGEN)
	@test -x $@ || cmake --build $(BUILD)/tool -j $(JOBS) --target shchar
	@touch $@

liberty: $(LIBERTY)
$(LIBERTY) &: $(SHCHAR) $(SCHEMATICS) $(wildcard cells/*/*.func) $(CELLS:%=$(BUILD)/ext/%.pex.spice) lib/$(LIB).lef
	@mkdir -p lib $(BUILD)/char
	$(SHCHAR) --lib $(LIB) --cells cells --ext $(BUILD)/ext --lef lib/$(LIB).lef \
	  --work $(BUILD)/char --out lib --jobs $(JOBS) $(CELLS)

char-summary: $(BUILD)/reports/char_summary.txt
$(BUILD)/reports/char_summary.txt: lib/$(LIB)__tt_025C_1v80.lib flow/char/summary.py flow/char/liberty.py
	python3 flow/char/summary.py $@ $< $(LIB)__inv_1 $(KIT_LIB) sky130_fd_sc_hd__inv_1
