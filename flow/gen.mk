# Generator statistics: every cell placed and routed again, one after another,
# with per-cell devices, widths against the lower bound, solve times, and the
# whole library's generation time. Not part of `all` (it repeats the work of `mag`).
.PHONY: bench-gen
bench-gen: $(SHGEN)
	@mkdir -p $(BUILD)/reports
	$(SHGEN) bench $(BUILD)/reports/bench_gen.md $(SCHEMATICS)
