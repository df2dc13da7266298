// CP-SAT settings shared by the placer and the router: a deterministic time
// budget with interleaved search, so a layout is the same on any machine; the
// wall-clock limit is only the hang guard (hang_guard.hpp: hitting it is a machine fault).
#pragma once
#include "ortools/sat/sat_parameters.pb.h"

namespace sh::solve {

inline operations_research::sat::SatParameters reproducible(double deterministic_limit, double wall_limit_s, int workers) {
    operations_research::sat::SatParameters p;
    p.set_max_time_in_seconds(wall_limit_s);
    p.set_max_deterministic_time(deterministic_limit);
    p.set_num_workers(workers);
    p.set_interleave_search(true);
    p.set_random_seed(1);
    return p;
}

}  // namespace sh::solve
