# Routed block (make block): DRC (Magic full, KLayout kit deck) and LVS of the merged GDS,
# each read from the step's own output, with a planted fault for each.
sh_check(block_drc_magic bash tests/checks/block_drc_magic.sh)
sh_check(block_drc_klayout bash tests/checks/block_drc_klayout.sh)
sh_check(block_lvs bash tests/checks/block_lvs.sh)
sh_check(block_drc_magic_planted bash tests/checks/block_faults.sh drc_magic)
sh_check(block_drc_klayout_planted bash tests/checks/block_faults.sh drc_klayout)
sh_check(block_lvs_planted bash tests/checks/block_faults.sh lvs)
# The block was timed with the spec's constraints and corner-RC pairs (as OpenROAD reported
# them in build/block/used.json); planted copies of the spec, each value one step off, must
# each fail it by name.
sh_check(block_spec python3 tests/checks/block_spec.py)
sh_check(block_spec_planted python3 tests/checks/block_spec_planted.py)
