// Small holes in a metal layer, filled (met1.7 / met2.7: a hole of a metal must have a
// minimum area). A router that stops before optimality may leave a net's metal as a ring.
#pragma once
#include "layout/geometry.hpp"

namespace sh::layout {

// Fills every hole of layer `l` (cell shapes and pin shapes together) whose area is below
// `min_area_nm2`, with rectangles added to the cell. Returns the number of holes filled.
// Safe: a hole is enclosed by one net's metal (a ring of two nets would be a short), and one
// this small cannot hold another net's shape at the layer's spacing.
int fill_small_holes(Cell& c, Layer l, long long min_area_nm2);

}  // namespace sh::layout
