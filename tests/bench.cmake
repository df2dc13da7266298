# Flop timing bench (area bench): flow/bench/clk2q.py validated against the kit's Liberty, on the
# results make clk2q wrote for the kit's extracted flops at the typical corner.
set(C ${CMAKE_CURRENT_SOURCE_DIR}/checks)
sh_check(bench_kit_liberty python3 ${C}/bench_kit_liberty.py)
# Planted fault: a copy of the bench patched to drive the clock pin 0.15 ns late
# (tests/cases/planted/clk2q_clock_late.patch) must shift CLK->Q out of the same window while
# the async arc (not clocked) stays in it.
sh_check(bench_kit_liberty_planted bash -c "${C}/patched_copy.sh tests/cases/planted/clk2q_clock_late.patch build/planted/clk2q_clock_late flow spec && ${C}/expect_fail.sh -p 'CLK->Q .*OUT OF WINDOW' -p 'RESET_B->Q .* ok$' -- python3 ${C}/bench_kit_liberty.py --cells dfrtp_1 --tag planted --bench build/planted/clk2q_clock_late/flow/bench/clk2q.py")
