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
