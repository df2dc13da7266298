# Routed block (make block): DRC (Magic full, KLayout kit deck) and LVS of the merged GDS,
# each read from the step's own output, with a planted fault for each.
sh_check(block_drc_magic bash tests/checks/block_drc_magic.sh)
sh_check(block_drc_klayout bash tests/checks/block_drc_klayout.sh)
sh_check(block_lvs bash tests/checks/block_lvs.sh)
sh_check(block_drc_magic_planted bash tests/checks/block_faults.sh drc_magic)
sh_check(block_drc_klayout_planted bash tests/checks/block_faults.sh drc_klayout)
sh_check(block_lvs_planted bash tests/checks/block_faults.sh lvs)
