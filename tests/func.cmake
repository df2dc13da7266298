# func: behavioural Verilog (lib/sky130_sh_sc_12t.v) and its agreement with the layout.
set(C ${CMAKE_CURRENT_SOURCE_DIR}/checks)
include(${CMAKE_CURRENT_LIST_DIR}/spec.cmake)  # the typical corner's section (SPEC_TYPICAL_SECTION)
sh_check(func_verilog_fresh bash ${C}/func_verilog_fresh.sh)
sh_check(func_verilog_ports python3 ${C}/func_verilog_ports.py)
sh_check(func_spice python3 ${C}/func_spice.py)
# Planted faults: each passes only if the check above reports the damage.
sh_check(func_fault_fresh python3 ${C}/func_faults.py fresh)
sh_check(func_fault_ports python3 ${C}/func_faults.py ports)
sh_check(func_fault_verilog_inv python3 ${C}/func_faults.py verilog_inv)
sh_check(func_fault_netlist_gate python3 ${C}/func_faults.py netlist_gate)
# The hand schematics are not simulated on their own: every cell of the release has a layout, which LVS ties to its schematic and whose extraction func_spice checks at tt and ss.
# (func_spice.py --schematics [--pending-only] still runs them, for a cell whose layout is pending.)
sh_check(func_fault_dfbbp_setreset python3 ${C}/func_faults.py dfbbp_setreset)
sh_check(func_fault_dfrtp_dclk python3 ${C}/func_faults.py dfrtp_dclk)
# CS-CMOS: the extracted cs_dfbbp_1 (VBP from an extracted biasmirror_1) with SET_B and RESET_B swapped.
sh_check(func_fault_cs_dfbbp_setreset python3 ${C}/func_faults.py cs_dfbbp_setreset)
# CSL and CBL: SET_B and RESET_B swapped in each extracted *_dfbbp_1, and a weakened
# load (4x longer) in the extracted inverter, whose high level then misses the stated swing.
foreach(fam csl cbl)
  sh_check(func_fault_${fam}_dfbbp_setreset python3 ${C}/func_faults.py ${fam}_dfbbp_setreset)
  sh_check(func_fault_${fam}_weak_load python3 ${C}/func_faults.py ${fam}_weak_load)
endforeach()
