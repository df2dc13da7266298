# Layout generator: Euler cross-check, bad input, planted faults in generated flops.
set(C ${CMAKE_CURRENT_SOURCE_DIR}/checks)
set(CASES ${CMAKE_CURRENT_SOURCE_DIR}/cases/gen)
sh_check(gen_euler python3 ${C}/gen_euler.py)
# Planted: a copy of the generator patched never to share diffusion (tests/cases/gen/no_sharing.patch).
sh_check(gen_euler_planted bash -c "mkdir -p build/planted/euler && shgen=$(${C}/patched_shgen.sh tests/cases/gen/no_sharing.patch) && $shgen cell cells/sky130_sh_sc_12t__nand2_1/sky130_sh_sc_12t__nand2_1.spice build/planted/euler/nand2_1.mag 2> build/planted/euler/nand2_1.log && tests/checks/expect_fail.sh -p 'nand2_1: breaks n/p .*MISMATCH' -- python3 ${C}/gen_euler.py build/planted/euler/nand2_1.log")
sh_check(gen_bad_unknown_device ${C}/gen_bad_input.sh ${CASES}/unknown_device.spice "unknown_device.spice:[0-9]+: unknown device model")
sh_check(gen_bad_floating_net ${C}/gen_bad_input.sh ${CASES}/floating_net.spice "floating_net.spice: net 'N1' .* is floating")
sh_check(gen_bad_malformed ${C}/gen_bad_input.sh ${CASES}/no_ends.spice "no_ends.spice: .* has no .ends")
sh_check(gen_bad_undrawable ${C}/gen_bad_input.sh ${CASES}/offgrid_length.spice "bad_offgrid_length: device XMN has L = 0.155")
sh_check(gen_bad_unroutable ${C}/gen_bad_input.sh ${CASES}/gate_on_rail.spice "bad_gate_on_rail: a gate is tied to VPWR")
sh_check(gen_bad_timeout ${C}/gen_bad_input.sh cells/sky130_sh_sc_12t__buf_2/sky130_sh_sc_12t__buf_2.spice "buf_2: placement found no solution within its deterministic budget of 0.001" --place-budget 0.001)
# One damaged generation, caught by LVS and by simulation against the Verilog model.
sh_check(gen_cut_node ${C}/gen_cut_node.sh both dfrtp_1 tests/cases/gen/cut_node_m1.patch)
# CSL: the only poly contact of one current-source finger on VBP left out must fail
# LVS. (CBL's counterpart, cbl_inv_1's tie-low contact removed, is planted_lvs_tie_low in cells.cmake.)
sh_check(gen_no_vbp_contact_csl ${C}/gen_no_vbp_contact.sh csl_inv_1)
# Determinism: a static flop and a composed flop generated again on one core equal the
# committed .mag that make generated on every core. Planted: a different CP-SAT worker count (the
# setting a machine-dependent tool would change: two instead of one) must make nand2_1 differ.
sh_check(gen_deterministic_static ${C}/gen_deterministic.sh dfrtp_1)
sh_check(gen_deterministic_composed ${C}/gen_deterministic.sh cs_dfrtp_1)
sh_check(gen_deterministic_planted ${C}/expect_fail.sh -p "nand2_1: DIFFERS on CPU" --
  ${C}/gen_deterministic.sh nand2_1 --workers 2)
