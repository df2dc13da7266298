# Cell-level layout checks: DRC on placed arrays, LVS per cell, planted faults.
sh_check(drc_arrays tests/checks/drc_arrays.sh cells build/checks/drc)
# LVS of the extractions make wrote (build/ext: the same cell_views.tcl on the same .mag).
sh_check(lvs_cells tests/checks/lvs_cells.sh cells build/checks/lvs build/ext)
sh_check(latchup_limit tests/checks/latchup_limit.sh)
sh_check(planted_drc_spacing bash -c "python3 tests/checks/plant.py spacing cells build/planted/spacing && DRC_ONLY=sandwich_sky130_sh_sc_12t__inv_1 tests/checks/expect_fail.sh -p 'DRCCOUNT sandwich_sky130_sh_sc_12t__inv_1 [1-9]' -p 'li.3' -p 'KLAYOUT sandwich_sky130_sh_sc_12t__inv_1 [1-9]' -- tests/checks/drc_arrays.sh build/planted/spacing build/checks/planted_drc")
sh_check(planted_lvs_contact bash -c "python3 tests/checks/plant.py contact cells build/planted/contact && LVS_ONLY=sky130_sh_sc_12t__inv_1 tests/checks/expect_fail.sh -p 'inv_1: FAIL' -- tests/checks/lvs_cells.sh build/planted/contact build/checks/planted_lvs")
# CBL: the only poly contact of cbl_inv_1's load gate removed in a copy (its tie-low
# node TL no longer reaches the load): LVS must fail on that cell.
sh_check(planted_lvs_tie_low bash -c "python3 tests/checks/plant.py tie_low cells build/planted/tie_low && LVS_ONLY=sky130_sh_sc_12t__cbl_inv_1 tests/checks/expect_fail.sh -p 'cbl_inv_1: FAIL' -- tests/checks/lvs_cells.sh build/planted/tie_low build/checks/planted_lvs_tie_low")
sh_check(generated_files_equal tests/checks/generated_equal.sh)
sh_check(planted_generated_lef bash -c "rm -rf build/planted/committed && mkdir -p build/planted/committed/lib && git show HEAD:lib/sky130_sh_sc_12t.lef | sed '0,/RECT 0.000 -0.240/s//RECT 0.010 -0.240/' > build/planted/committed/lib/sky130_sh_sc_12t.lef && tests/checks/expect_fail.sh -p 'lib/sky130_sh_sc_12t.lef: regenerated file differs' -- tests/checks/generated_equal.sh build/planted/committed")
