# The spec's answers the Makefile needs (spec/, read by flow/spec/spec.py, its one reader): the
# library name, the cells, the corners each step runs at and the reduced-swing cells. The top
# Makefile includes it first; an area .mk that needs it includes it too, hence the guard.
ifndef SPEC_MK
SPEC_MK := 1
# $(call spec_query,ARGS): spec.py's answer; a malformed spec (its one line on stderr) stops make.
spec_query = $(strip $(eval spec_answer := $(shell python3 flow/spec/spec.py $(1)))$(if $(filter 0,$(.SHELLSTATUS)),$(spec_answer),$(error flow/spec/spec.py $(1) failed (the line above))))
SPEC_FILES := spec/corners.txt spec/swings.txt
LIB := $(call spec_query,lib)
# The cells whose layout is built, and the brief's cells whose layout is still pending (a hand
# schematic and .func, no .mag and no views; only the Verilog and the schematic-level function
# check see them; why, in spec/cells.txt and `make unmet`).
CELLS := $(sort $(call spec_query,cells --with mag --full))
LAYOUT_PENDING_CELLS := $(sort $(call spec_query,cells --release brief --without mag --full))
# The corner a one-corner step takes (the typical Liberty feeds the Verilog and the summary).
SPEC_TYPICAL := $(call spec_query,corners --role typical)
# Full names of the reduced-swing cells (rows in spec/swings.txt).
SPEC_SWING_CELLS := $(call spec_query,swings --full)
# $(call spec_corners,USE): the corners a step runs at.
spec_corners = $(call spec_query,corners --use $(1))
# $(call spec_libs,USE): `SECTION=lib/<lib>__<corner>.lib` for every corner of USE.
spec_libs = $(join $(addsuffix =,$(call spec_query,corners --use $(1) --field section)),$(patsubst %,lib/$(LIB)__%.lib,$(call spec_corners,$(1))))
endif
