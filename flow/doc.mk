# Per-cell READMEs and the library index (area doc), generated from the cells' own data
# (.func, hand schematic, LEF, Liberty) and committed; generated_files_equal checks them.
# Every cell folder gets one, layout-pending cells (no LEF macro yet) included.
DOC_CELLS := $(sort $(notdir $(wildcard cells/$(LIB)__*)))
DOC_READMES := $(DOC_CELLS:%=cells/%/README.md)
DOC_LIBS := lib/$(LIB)__tt_025C_1v80.lib lib/$(LIB)__ss_100C_1v60.lib
DOC_SRC := $(wildcard $(foreach c,$(DOC_CELLS),cells/$(c)/$(c).spice cells/$(c)/$(c).func \
  cells/$(c)/vt_justification.md cells/$(c)/$(c).swing)) $(wildcard flow/doc/*.py)

.PHONY: docs
all: docs
docs: doc/library.md $(DOC_READMES)
doc/library.md $(DOC_READMES) &: lib/$(LIB).lef $(DOC_LIBS) $(DOC_SRC) $(SIZE_REPORTS) $(CS_FLOP_REPORTS) $(LS_REPORTS)
	$(COST) docs -- python3 flow/doc/gen_docs.py --lef lib/$(LIB).lef --libname $(LIB) \
	  --lib tt=lib/$(LIB)__tt_025C_1v80.lib --lib ss=lib/$(LIB)__ss_100C_1v60.lib \
	  --size-reports $(BUILD)/reports --pending "$(LAYOUT_PENDING_CELLS)" --index doc/library.md $(DOC_CELLS:%=cells/%)
