// Magic .mag text (tech sky130A, magscale 1 2: one unit = 5 nm).
#pragma once
#include <string>
#include "layout/geometry.hpp"

namespace sh::write {
std::string mag_text(const layout::Cell& c, const std::string& site);
// Writes to a temporary file then renames, so a failure leaves nothing behind.
void write_file_atomic(const std::string& path, const std::string& text);
}
