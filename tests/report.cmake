include(${CMAKE_CURRENT_LIST_DIR}/spec.cmake)  # the typical corner (SPEC_TYPICAL)
# The comparison report (doc/report.md, `make report`, use case UC3). generated_files_equal
# (tests/cells.cmake) holds the committed report equal to the fresh one.
#
# report_compare: an ngspice bench of its own (tests/checks/report_indep.py, written apart from
# flow/report/) re-measures one figure of each kind at ${SPEC_TYPICAL} and compares it with the report.
sh_check(report_compare python3 tests/checks/report_indep.py doc/report.md)
# Damaged copies of the report (build/planted/report/) that it must fail, each for its reason:
# a figure x2, a rise given for a fall, a least given for a greatest; and a table removed (exit 2).
sh_check(report_compare_planted_double bash tests/checks/report_indep_planted.sh double doc/report.md)
sh_check(report_compare_planted_swap_clk2q bash tests/checks/report_indep_planted.sh swap_clk2q doc/report.md)
sh_check(report_compare_planted_swap_static bash tests/checks/report_indep_planted.sh swap_static doc/report.md)
sh_check(report_compare_planted_no_supply_table bash tests/checks/report_indep_planted.sh no_supply_table tests/cases/report/sample_report.md)
# The report bench fails a reduced-swing output 1 mV past its stated level (spec/swings.txt, one row
# of one flop changed in a copy), on the high and on the low side, and passes one 1 mV inside.
sh_check(report_swing_high_past bash tests/checks/report_swing_planted.sh high_past)
sh_check(report_swing_low_past bash tests/checks/report_swing_planted.sh low_past)
sh_check(report_swing_inside bash tests/checks/report_swing_planted.sh inside)
if(DEFINED ENV{PDK_ROOT})
  set(REPORT_PDK_ROOT $ENV{PDK_ROOT})
else()
  set(REPORT_PDK_ROOT /opt/pdk)
endif()
# Bad input: one line naming the file and the cause, a non-zero exit, no result written.
sh_check(report_bench_bad_input bash -c "rm -rf build/planted/report_bad && tests/checks/expect_fail.sh -p 'error: build/planted/report_bad/none.pex.spice: netlist not found' -- python3 flow/report/bench.py --corner ${SPEC_TYPICAL} --out build/planted/report_bad/r.json --work build/planted/report_bad/w --mirror build/ext/sky130_sh_sc_12t__biasmirror_1.pex.spice --flop sky130_sh_sc_12t__dfbbp_1=build/planted/report_bad/none.pex.spice && test ! -e build/planted/report_bad/r.json")
sh_check(report_write_bad_input bash -c "mkdir -p build/planted/report_bad && head -c 200 build/report/${SPEC_TYPICAL}.json > build/planted/report_bad/${SPEC_TYPICAL}.json && tests/checks/expect_fail.sh -p 'error: build/planted/report_bad/${SPEC_TYPICAL}.json: cannot read' -- python3 flow/report/write.py --md build/planted/report_bad/report.md --png-dir build/planted/report_bad/png --lef lib/sky130_sh_sc_12t.lef --kit-lef ${REPORT_PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef build/planted/report_bad/${SPEC_TYPICAL}.json && test ! -e build/planted/report_bad/report.md")
# A committed report that differs from the fresh one is caught (a figure changed in a copy of HEAD's).
sh_check(planted_generated_report bash -c "rm -rf build/planted/committed_report && mkdir -p build/planted/committed_report/doc && git show HEAD:doc/report.md | sed '0,/| dfbbp_1 | [0-9]/s//| dfbbp_1 | 9/' > build/planted/committed_report/doc/report.md && tests/checks/expect_fail.sh -p 'doc/report.md: regenerated file differs' -- tests/checks/generated_equal.sh build/planted/committed_report")
