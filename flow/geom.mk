# Layout geometry views and reports (area geom): cell pictures, XOR against the kit cells,
# LEF-against-layout agreement.
GEOM_LYP := $(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/$(PDK).lyp
GEOM_KIT_GDS := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
PNGS := $(CELLS:%=$(BUILD)/png/%.png)

.PHONY: png geom-inputs geom-reports
all: png

# One picture per cell; the kit's layer colours when the PDK ships them.
png: $(PNGS)
$(BUILD)/png/%.png: $(BUILD)/gds/%.gds flow/geom_png.py
	@mkdir -p $(@D)
	@$(COST) png/$* -- klayout -zz -r flow/geom_png.py -rd gds=$< -rd png=$@ \
	  $(if $(wildcard $(GEOM_LYP)),-rd lyp=$(GEOM_LYP)) >/dev/null \
	  && test -s $@ || { echo "png: klayout failed on $<"; rm -f $@; exit 1; }
	@echo "png: $@"

# What the geom checks read (tests/geom.cmake): the cell layouts and the LEF, nothing else.
geom-inputs: $(GDS) lib/$(LIB).lef

# The same reports the checks write, for reading without ctest.
geom-reports: $(BUILD)/reports/xor.txt $(BUILD)/reports/lef_layout.txt
$(BUILD)/reports/xor.txt: $(GDS)
	python3 tests/checks/geom_xor.py --kit $(GEOM_KIT_GDS) --report $@ $(GDS)
$(BUILD)/reports/lef_layout.txt: $(GDS) lib/$(LIB).lef
	python3 tests/checks/geom_lef.py --report $@ lib/$(LIB).lef $(BUILD)/gds
