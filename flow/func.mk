# Behavioural Verilog of every cell, generated from cells/<c>/<c>.func and the schematics
# (committed; the check func_verilog_fresh compares it with a fresh run).
.PHONY: verilog
all: verilog
verilog: lib/$(LIB).v
FUNCS := $(wildcard $(foreach c,$(CELLS),cells/$(c)/$(c).func))
lib/$(LIB).v: $(SCHEMATICS) $(FUNCS) flow/func/verilog_gen.py flow/func/cellfunc.py
	python3 flow/func/verilog_gen.py $@ $(LIB) $(CELLS:%=cells/%)
