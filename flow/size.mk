# CS-CMOS sizing (area size): shsize extracts VT of M1/M2 at tt/ss/ff, sizes M3/M4/M5 so that
# the static Vx sits on |VT1| + VT2 at tt, and writes a report per gate plus the sized
# schematic copy study/cs/<cell>.sized.spice (committed; generated_equal-style check in tests).
SHSIZE := $(BUILD)/tool/shsize
CS_GATES := cs_inv_1 cs_nand2_1
CS_MIRROR := study/cs/biasmirror_1.spice
SIZE_REPORTS := $(CS_GATES:%=$(BUILD)/reports/size_%.md)

.PHONY: size
all: size
size: $(SIZE_REPORTS)

$(SHSIZE): $(SHGEN)
	@test -x $@ || cmake --build $(BUILD)/tool -j $(JOBS) --target shsize
	@touch $@

$(BUILD)/reports/size_%.md study/cs/%.sized.spice &: study/cs/%.spice $(CS_MIRROR) $(SHSIZE)
	@mkdir -p $(BUILD)/reports $(BUILD)/size/$*
	$(SHSIZE) --mirror $(CS_MIRROR) --work $(BUILD)/size/$* --report $(BUILD)/reports/size_$*.md \
	  --sized study/cs/$*.sized.spice $<
