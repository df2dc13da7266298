// Library LEF: the SITE and one MACRO per cell, pins and obstructions from the
// same geometry the .mag is written from.
#pragma once
#include <string>
#include <vector>
#include "layout/geometry.hpp"

namespace sh::write {
// One MACRO block.
std::string lef_macro(const layout::Cell& c, const std::string& site);
// Header, SITE and the given MACRO blocks, then END LIBRARY.
std::string lef_library(const std::vector<std::string>& macros, const std::string& site, long site_w, long row_h);
}
