# The spec's cells and the unmet list (issue 13). A laid-out cell's .mag removed fails every check
# that loops over laid-out cells unless spec/cells.txt marks it not built; `make release` refuses
# while the unmet list holds a row, and allows a planted spec whose every row is met.
set(C ${CMAKE_CURRENT_SOURCE_DIR}/checks)
sh_check(spec_mag_removed bash ${C}/spec_mag_removed.sh)
sh_check(unmet_release bash ${C}/unmet_release.sh)
# The generation limits (issue 14) on made-up records: every cell at its limit holds them, one cell
# one step past any of them (laid-out or pending) is a row naming it, as is a cell not measured or
# whose generation failed.
sh_check(unmet_gen_limits python3 ${C}/unmet_gen_limits.py)
# The CI-cost figures (issue 15) on made-up totals and records: ci_2core_wall (measured on 2 cores,
# or CPU / 2 on more), char_cpu (every characterisation job, summed) and brief_cpu_projected (the
# cost table's projection) each at its limit hold and one step past it is a row naming it, as is a
# figure not measured, a missing or failed job; the budgets of spec/budgets.txt fit the CI budget,
# and the cost table marks a kind just over its budget.
sh_check(unmet_ci_budget python3 ${C}/unmet_ci_budget.py)
