# Characterisation / Liberty checks (area char).
set(CHAR_LIBS
  lib/sky130_sh_sc_12t__tt_025C_1v80.lib
  lib/sky130_sh_sc_12t__ss_100C_1v60.lib
  lib/sky130_sh_sc_12t__ff_n40C_1v95.lib)
# OpenSTA reads each file and times a chain of library cells.
sh_check(char_sta python3 tests/checks/char_sta.py ${CHAR_LIBS})
sh_check(char_sta_planted bash tests/checks/char_sta_planted.sh)
# Fresh ngspice at an off-grid point vs. bilinear interpolation of the tables (10 %).
sh_check(char_resim python3 tests/checks/char_resim.py ${CHAR_LIBS})
sh_check(char_resim_planted python3 tests/checks/char_resim_planted.py)
# Yosys reads each file and maps a small design with reset and set flops to the library.
sh_check(char_yosys python3 tests/checks/char_yosys.py ${CHAR_LIBS})
sh_check(char_yosys_planted bash tests/checks/char_yosys_planted.sh)
