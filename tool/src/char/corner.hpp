// Process/voltage/temperature corners (from spec/corners.txt) and the NLDM grid used for every cell.
#pragma once
#include <string>
#include <vector>

namespace sh::chr {

struct Corner {
    std::string name;     // file and library suffix
    std::string section;  // section of sky130.lib.spice
    double temp_c, vdd;
};

// The corners a step runs at (spec/corners.txt `uses`: char, sizing), in the spec's order.
const std::vector<Corner>& corners(const std::string& use);
// Index in `k` of the spec's typical corner (the one a one-corner step takes).
size_t typical_index(const std::vector<Corner>& k);

// Input slew (20-80 %, ns) and output load (pF) indices. Geometric steps of ~2.5x cover
// a fast on-chip edge up to a badly loaded net, and loads from one small gate pin
// (~2 fF) to ~60 pins of this library; same span as the kit's hd tables for
// comparable drive.
const std::vector<double>& slew_index();
const std::vector<double>& load_index();
// Constrained- and related-pin slews of the flop constraint tables (setup, hold,
// removal; ns): 4x steps from a fast edge to a slow one. Setup moves non-linearly with
// the data slew; three points (0.025, 0.15, 1.0) left the bilinear interpolation off by
// more than 10 % between them.
const std::vector<double>& constraint_slew_index();

// Delay/slew thresholds (fraction of VDD).
constexpr double kDelayTh = 0.5, kSlewLo = 0.2, kSlewHi = 0.8;
// Bumped whenever benches or measurements change: invalidates cached results.
constexpr const char* kBenchVersion = "bench-14";  // -14: one ngspice session a cell and corner, seeded searches (issue 15)

}  // namespace sh::chr
