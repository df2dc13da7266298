// One (cell, corner) characterisation job: a DC bench (function per input state and
// state-dependent leakage) and a transient bench (NLDM delay, slew, internal energy and
// pin capacitance) on the extracted netlist.
#pragma once
#include <string>

#include "char/cellinfo.hpp"
#include "char/corner.hpp"
#include "char/deck.hpp"
#include "char/result.hpp"

namespace sh::chr {


// Cache key: bench version, corner, grid and the cell's input files.
std::string job_key(const CellInfo& c, const Corner& k);
CellResult characterize(const CellInfo& c, const Corner& k, const Paths& p);

}  // namespace sh::chr
