# Behavioural Verilog of every cell, generated from cells/<c>/<c>.func, the schematics and
# the Liberty file of the typical corner (spec/corners.txt)
# (committed; the check func_verilog_fresh compares it with a fresh run). It covers the
# cells whose layout is still pending too (LAYOUT_PENDING_CELLS): their function is known.
.PHONY: verilog
all: verilog
verilog: lib/$(LIB).v
include flow/spec.mk
FUNC_CELLS := $(sort $(CELLS) $(LAYOUT_PENDING_CELLS))
FUNC_SCHEMATICS := $(foreach c,$(FUNC_CELLS),cells/$(c)/$(c).spice)
FUNCS := $(wildcard $(foreach c,$(FUNC_CELLS),cells/$(c)/$(c).func))
# Specify values from the typical Liberty file (cells it lacks keep placeholders).
FUNC_LIBERTY := lib/$(LIB)__$(SPEC_TYPICAL).lib
lib/$(LIB).v: $(FUNC_SCHEMATICS) $(FUNCS) flow/func/verilog_gen.py flow/func/cellfunc.py flow/char/liberty.py $(FUNC_LIBERTY)
	$(COST) verilog -- python3 flow/func/verilog_gen.py --liberty $(FUNC_LIBERTY) $@ $(LIB) $(FUNC_CELLS:%=cells/%)
