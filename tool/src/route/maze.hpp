// A constructive router used to seed the CP-SAT routing model: poly-contact
// tracks from a small CP-SAT model, then nets one at a time by A* on the
// li1/met1 grid under the same spacing rules, with rip-up and re-route.
#pragma once
#include <optional>

#include "route/occupancy.hpp"
#include "route/router.hpp"

namespace sh::route {

// Poly-contact track per gate piece; empty if the pads cannot be placed.
std::vector<int> assign_gate_tracks(const Problem& p, const Occupancy& o);

// A complete routing (every net a tree from its first terminal, access points
// chosen), or nothing if the heuristic gives up.
std::optional<Solution> maze_route(const Problem& p, const Occupancy& o, const std::vector<int>& gate_tracks);

}  // namespace sh::route
