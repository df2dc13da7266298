// The C++ tool's reader of spec/ (the brief as data; flow/spec/spec.py reads it for the Python
// flow): the PVT corners and the reduced-swing cells. The folder is $SH_SPEC_DIR, else
// $SH_SPEC_ROOT/spec (a planted copy, as the Python reader takes it), else this repository's spec/
// (compiled in). A missing or malformed file throws one line naming the file, the line and the cause.
#pragma once
#include <set>
#include <string>
#include <vector>

namespace sh::spec {

struct Corner {
    std::string name;     // e.g. the file and library suffix of the Liberty
    std::string section;  // section of sky130.lib.spice
    double temp_c = 0, vdd = 0;
    std::string rc, role;
    std::set<std::string> uses;  // the steps that run at this corner (char, sizing, ...)
};

std::string dir();
// corners.txt, in file order.
const std::vector<Corner>& corners();
// The corners a step runs at, in file order; throws if no corner names the step (a misspelling).
std::vector<Corner> corners_for(const std::string& use);
// The one corner of role `typical`: a step that runs at one corner takes it.
const Corner& typical();
// The cells with rows in swings.txt (short names, without the library prefix): reduced swing.
const std::set<std::string>& swing_cells();

}  // namespace sh::spec
