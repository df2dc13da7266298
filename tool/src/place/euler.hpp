// Lower bound on diffusion breaks in one row: the diffusion graph (nets as
// vertices, devices as edges) needs max(1, odd/2) trails per connected
// component; every trail after the first costs one break. Fingers share
// diffusion only with fingers of the same width, so widths count apart.
#pragma once
#include <vector>
#include "place/units.hpp"

namespace sh::place {
int euler_break_lower_bound(const std::vector<Unit>& units, Row row);
}
