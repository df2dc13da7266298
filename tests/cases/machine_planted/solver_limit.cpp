// Planted case for machine_no_wall_limits: a solver's wall-clock limit must be found.
struct Options { double time_limit_s = 600; };
