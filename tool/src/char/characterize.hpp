// One (cell, corner) characterisation job: a DC bench (function per input state and
// state-dependent leakage) and a transient bench (NLDM delay, slew, internal energy and
// pin capacitance) on the extracted netlist.
#pragma once
#include <string>

#include "char/cellinfo.hpp"
#include "char/corner.hpp"
#include "char/result.hpp"

namespace sh::chr {

struct Paths {
    std::string spice_lib;  // $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
    std::string work;       // scratch folder for this job's decks and logs
};

// Cache key: bench version, corner, grid and the cell's input files.
std::string job_key(const CellInfo& c, const Corner& k);
CellResult characterize(const CellInfo& c, const Corner& k, const Paths& p);

}  // namespace sh::chr
