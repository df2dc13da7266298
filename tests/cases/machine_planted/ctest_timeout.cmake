# Planted case for machine_no_wall_limits: a ctest TIMEOUT must be found.
set_tests_properties(a_check PROPERTIES TIMEOUT 1800)
