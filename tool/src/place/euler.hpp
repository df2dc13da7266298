// Lower bound on diffusion breaks in one row: the diffusion graph (nets as
// vertices, devices as edges) needs max(1, odd/2) trails per connected
// component; every trail after the first costs one break. Fingers share
// diffusion only with fingers of the same width, so widths count apart.
#pragma once
#include <vector>
#include "place/units.hpp"

namespace sh::place {
int euler_break_lower_bound(const std::vector<Unit>& units, Row row);

// Fewest sites a cell of these fingers can take in the template: in each row a finger takes
// 2h columns, sharing fingers stand h + h' apart, each Euler-bound break adds 3 columns, and
// the outer gates keep 2 columns to the cell edge (h + 2 from it). Rows that long gates keep
// apart and tap columns only add to it.
int width_lower_bound(const std::vector<Unit>& units);
}
