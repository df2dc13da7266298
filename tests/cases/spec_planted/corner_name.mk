# Planted for spec_corners_one_place: a corner name written outside spec/, which the check must find.
PLANTED_LIBERTY := lib/sky130_sh_sc_12t__ss_100C_1v60.lib
