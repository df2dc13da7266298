// Library LEF: the SITE and one MACRO per cell, pins and obstructions from the
// same geometry the .mag is written from.
#pragma once
#include <string>
#include <vector>
#include "layout/geometry.hpp"

namespace sh::write {
std::string lef_text(const std::vector<layout::Cell>& cells, const std::string& site, long site_w, long row_h);
}
