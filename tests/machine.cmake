# Area machine: no result depends on seconds. Work is bounded by counts; the one hang guard
# (SH_HANG_GUARD_S) reports a machine fault (exit 75) naming its stage, never a cell or check result.
set(C ${CMAKE_CURRENT_SOURCE_DIR}/checks)
set(MF ${BUILD}/checks/machine_fault)
include(${CMAKE_CURRENT_LIST_DIR}/spec.cmake)  # the typical corner (SPEC_TYPICAL, its section)
# No wall-clock limit is written anywhere outside the guard; the planted cases (a subprocess
# timeout, a ctest TIMEOUT, a solver's wall limit) must each be found.
sh_check(machine_no_wall_limits bash ${C}/machine_no_wall_limits.sh)
sh_check(machine_no_wall_limits_planted bash ${C}/expect_fail.sh
  -p "WALL-CLOCK LIMIT .*ngspice_timeout.py:3:" -p "WALL-CLOCK LIMIT .*ctest_timeout.cmake:2:"
  -p "WALL-CLOCK LIMIT .*solver_limit.cpp:2:" -- bash ${C}/machine_no_wall_limits.sh tests/cases/machine_planted)
# A slow machine planted: the guard set far below what the work takes. Each outcome must be a
# machine fault naming the stage: not a pass, not a failed cell, no output half-written.
sh_check(machine_fault_shgen bash ${C}/machine_fault.sh 0.001 "placement of sky130_sh_sc_12t__inv_1"
  --absent ${MF}/inv_1.mag -- build/tool/shgen cell
  cells/sky130_sh_sc_12t__inv_1/sky130_sh_sc_12t__inv_1.spice ${MF}/inv_1.mag)
sh_check(machine_fault_func_spice bash ${C}/machine_fault.sh 0.01 "(iverilog|ngspice) in .*dfrtp_1"
  -- python3 ${C}/func_spice.py --cells dfrtp_1 --corners ${SPEC_TYPICAL_SECTION} --out ${MF}/func)
sh_check(machine_fault_clk2q bash ${C}/machine_fault.sh 0.01 "ngspice for sky130_sh_sc_12t__dfrtp_1 ${SPEC_TYPICAL}"
  --absent ${MF}/clk2q/dfrtp_1.csv -- python3 flow/bench/clk2q.py
  --netlist build/ext/sky130_sh_sc_12t__dfrtp_1.pex.spice --cell sky130_sh_sc_12t__dfrtp_1
  --corner ${SPEC_TYPICAL} --func cells/sky130_sh_sc_12t__dfrtp_1 --out ${MF}/clk2q/dfrtp_1.csv
  --work ${MF}/clk2q/work)
sh_check(machine_fault_char_resim bash ${C}/machine_fault.sh 0.01 "ngspice on .*"
  -- python3 ${C}/char_resim.py --only sky130_sh_sc_12t__inv_1 lib/${SPEC_LIB}__${SPEC_TYPICAL}.lib)
# A planted-fault harness must not count a machine fault as a catch.
sh_check(machine_fault_planted_harness bash ${C}/machine_fault.sh 0.01 "(iverilog|ngspice) in .*dfrtp_1"
  -- python3 ${C}/func_faults.py dfrtp_dclk)
