# Characterisation / Liberty checks (area char).
# The Liberty files: one per corner spec/corners.txt marks `char`.
include(${CMAKE_CURRENT_LIST_DIR}/spec.cmake)
sh_spec(CHAR_CORNERS corners --use char)
list(TRANSFORM CHAR_CORNERS PREPEND lib/${SPEC_LIB}__ OUTPUT_VARIABLE CHAR_LIBS)
list(TRANSFORM CHAR_LIBS APPEND .lib)
# OpenSTA reads each file and times a chain of library cells.
sh_check(char_sta python3 tests/checks/char_sta.py ${CHAR_LIBS})
sh_check(char_sta_planted bash tests/checks/char_sta_planted.sh)
# Fresh ngspice at an off-grid point vs. bilinear interpolation of the tables (10 %).
sh_check(char_resim python3 tests/checks/char_resim.py ${CHAR_LIBS})
sh_check(char_resim_planted python3 tests/checks/char_resim_planted.py)
# Yosys reads each file and maps a small design with reset and set flops to the library.
sh_check(char_yosys python3 tests/checks/char_yosys.py ${CHAR_LIBS})
sh_check(char_yosys_planted bash tests/checks/char_yosys_planted.sh)
