// Device placement as a CP-SAT model: each unit takes a gate column (0.23 um
// grid) in its row and an orientation. Gates two columns apart share the
// diffusion between them and must agree on that net (and on width); a
// diffusion break needs five columns from gate to gate (diff/tap.3 with
// licon.5a/licon.11/poly.7 at both island ends), so three columns are never
// used and four only between the first and third gates of one island.
// Objective: cell width first, then diffusion breaks, then estimated wiring
// (net spans in slots) and gate alignment of complementary pairs.
#pragma once
#include <string>
#include <vector>

#include "place/units.hpp"
#include "solve/hang_guard.hpp"

namespace sh::place {

struct Placed {
    int col = 0;                  // gate column, x = 0.23 um * col
    bool flip = false;            // true: right net is the unit's `left`
    const std::string& left_net(const Unit& u) const { return flip ? u.right : u.left; }
    const std::string& right_net(const Unit& u) const { return flip ? u.left : u.right; }
};

struct Placement {
    std::vector<Placed> at;       // per unit
    int sites = 0;                // cell width in sites
    int breaks[2] = {0, 0};       // diffusion breaks per row (n, p)
    double solve_seconds = 0;
    bool optimal = false;
};

struct PlaceOptions {
    double time_limit_s = solve::hang_guard_s();  // hang guard only: hitting it is a machine fault
    double deterministic_limit = 10;    // CP-SAT deterministic time: the reproducible budget
    int workers = 8;
    long narrow_w_nm = 420;                   // widest finger that leaves tracks 3 and 7 to poly contacts
    std::vector<std::vector<int>> exclude;    // gate columns of placements that failed to route
    int min_sites = 0;                        // widen the cell on a retry
    int max_density = 5;                      // nets crossing any column cut
    long poly_space_nm = 210;                 // poly.2
};

// The placements the search found, best first (the last one it found, then the earlier ones).
// Throws "<cell>: <cause>" when no placement is found in the deterministic budget,
// solve::MachineFault when the hang guard stopped the solver.
std::vector<Placement> place_units(const std::string& cell, const std::vector<Unit>& units, const PlaceOptions& opt);

}  // namespace sh::place
