// What every row cell carries: rails with their li1 strips and mcons, the VBP
// track, the nwell (and the pwell with the VNB/VPB body labels).
#pragma once
#include "layout/geometry.hpp"
#include "template/template12t.hpp"

namespace sh::layout {
void draw_frame(Cell& c, const tmpl::Template& t, bool label_wells);
}
