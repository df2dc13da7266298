# The comparison report (use case UC3): the four dfbbp_1 topologies, the reset and set flops of each
# style and the kit's dfbbp_1, each its extracted layout, at the corners spec/corners.txt marks
# `report`: one ngspice session per corner (flow/report/bench.py), then doc/report.md and its plots
# in doc/report/ (flow/report/write.py), committed; generated_files_equal compares them.
#   make report
include flow/spec.mk
REPORT_CORNERS := $(call spec_corners,report)
REPORT_DIR := $(BUILD)/report
# Our flops of the report: every laid-out flop of the three functions, drive 1.
REPORT_FLOPS := $(filter $(foreach s,_ _cs_ _csl_ _cbl_,$(foreach f,dfbbp_1 dfrtp_1 dfstp_1,%_$(s)$(f))),$(CELLS))
REPORT_KIT := sky130_fd_sc_hd__dfbbp_1
REPORT_KIT_NET := $(BUILD)/bench/kitext/$(REPORT_KIT).pex.spice
REPORT_MIRROR := $(BUILD)/ext/$(LIB)__biasmirror_1.pex.spice
REPORT_PY := flow/report/bench.py flow/report/session.py flow/bench/clk2q.py flow/char/kitmodels.py \
  flow/func/cellfunc.py spec/corners.txt spec/swings.txt
KIT_LEF := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef

.PHONY: report
report: doc/report.md
all: report

define REPORT_CORNER
$(REPORT_DIR)/$(1).json: $(REPORT_PY) $(REPORT_FLOPS:%=$(BUILD)/ext/%.pex.spice) $(REPORT_MIRROR) $(REPORT_KIT_NET) \
    $(foreach f,$(REPORT_FLOPS),cells/$(f)/$(f).func)
	@mkdir -p $(REPORT_DIR)
	$(COST) compare/$(1) -- python3 flow/report/bench.py --corner $(1) --out $$@ --work $(REPORT_DIR)/work_$(1) \
	  --mirror $(REPORT_MIRROR) $(foreach f,$(REPORT_FLOPS),--flop $(f)=$(BUILD)/ext/$(f).pex.spice) \
	  --kit $(REPORT_KIT)=$(REPORT_KIT_NET) >$(REPORT_DIR)/$(1).log 2>&1 \
	  && tail -1 $(REPORT_DIR)/$(1).log || { tail -3 $(REPORT_DIR)/$(1).log; exit 1; }
endef
$(foreach k,$(REPORT_CORNERS),$(eval $(call REPORT_CORNER,$(k))))

doc/report.md: $(REPORT_CORNERS:%=$(REPORT_DIR)/%.json) flow/report/write.py flow/report/claims.py lib/$(LIB).lef \
    spec/swings.txt
	$(COST) compare/write -- python3 flow/report/write.py --md $@ --png-dir doc/report --lef lib/$(LIB).lef \
	  --kit-lef $(KIT_LEF) $(REPORT_CORNERS:%=$(REPORT_DIR)/%.json)
