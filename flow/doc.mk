# Per-cell READMEs and the library index (area doc), generated from the cells' own data
# (.func, hand schematic, LEF, Liberty) and committed; generated_files_equal checks them.
# Every cell folder gets one, layout-pending cells (no LEF macro yet) included.
DOC_CELLS := $(sort $(notdir $(wildcard cells/$(LIB)__*)))
DOC_READMES := $(DOC_CELLS:%=cells/%/README.md)
# The Liberty files of the corners spec/corners.txt marks `doc`, each labelled by its model section.
include flow/spec.mk
DOC_LIB_ARGS := $(call spec_libs,doc)
DOC_LIBS := $(foreach a,$(DOC_LIB_ARGS),$(lastword $(subst =, ,$(a))))
DOC_SRC := $(wildcard $(foreach c,$(DOC_CELLS),cells/$(c)/$(c).spice cells/$(c)/$(c).func \
  cells/$(c)/vt_justification.md)) $(wildcard flow/doc/*.py) $(SPEC_FILES)

.PHONY: docs
all: docs
docs: doc/library.md $(DOC_READMES)
doc/library.md $(DOC_READMES) &: lib/$(LIB).lef $(DOC_LIBS) $(DOC_SRC) $(SIZE_REPORTS) $(CS_FLOP_REPORTS) $(LS_REPORTS)
	$(COST) docs -- python3 flow/doc/gen_docs.py --lef lib/$(LIB).lef --libname $(LIB) \
	  $(addprefix --lib ,$(DOC_LIB_ARGS)) \
	  --size-reports $(BUILD)/reports --pending "$(LAYOUT_PENDING_CELLS)" --index doc/library.md $(DOC_CELLS:%=cells/%)
