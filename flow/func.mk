# Behavioural Verilog of every cell, generated from cells/<c>/<c>.func, the schematics and
# the tt Liberty file
# (committed; the check func_verilog_fresh compares it with a fresh run). It covers the
# cells whose layout is still pending too (LAYOUT_PENDING_CELLS): their function is known.
.PHONY: verilog
all: verilog
verilog: lib/$(LIB).v
FUNC_CELLS := $(sort $(CELLS) $(LAYOUT_PENDING_CELLS))
FUNC_SCHEMATICS := $(foreach c,$(FUNC_CELLS),cells/$(c)/$(c).spice)
FUNCS := $(wildcard $(foreach c,$(FUNC_CELLS),cells/$(c)/$(c).func))
# Specify values from the tt Liberty file (cells it lacks keep placeholders).
lib/$(LIB).v: $(FUNC_SCHEMATICS) $(FUNCS) flow/func/verilog_gen.py flow/func/cellfunc.py flow/char/liberty.py lib/$(LIB)__tt_025C_1v80.lib
	$(COST) verilog -- python3 flow/func/verilog_gen.py --liberty lib/$(LIB)__tt_025C_1v80.lib $@ $(LIB) $(FUNC_CELLS:%=cells/%)
