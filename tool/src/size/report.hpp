// Sizing report (markdown with a machine-readable `size-data` block) and the sized schematic.
#pragma once
#include <string>

#include "size/sizer.hpp"

namespace sh::size {

std::string report_md(const CsGate& g, const Mirror& m, const SizeResult& r);
// The schematic text with the W/L of M3, M4 and M5 replaced and a header saying so; the
// subckt renamed `name` when given (the library cell made from this topology).
std::string sized_schematic(const CsGate& g, const SizeResult& r, const std::string& name = "");

}  // namespace sh::size
