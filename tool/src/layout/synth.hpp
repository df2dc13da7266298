// Generated row cells: schematic -> units -> CP-SAT placement -> CP-SAT
// routing -> geometry on the 12-track template.
#pragma once
#include <map>
#include <set>
#include <string>
#include "layout/geometry.hpp"
#include "netlist/spice.hpp"
#include <memory>
#include "place/memo.hpp"
#include "place/placer.hpp"
#include "route/router.hpp"
#include "template/template12t.hpp"

namespace sh::layout {

struct SynthReport {
    int devices = 0, units = 0, slots = 0, sites = 0;
    int breaks[2] = {0, 0}, euler_bound[2] = {0, 0};
    double place_s = 0, route_s = 0;
    int slices = 0, taps = 0;  // composed cells: slices in the row, tap columns among them
    int width_bound = 0;       // place::width_lower_bound of the whole cell's fingers (sites)
    bool place_optimal = false, route_optimal = false, route_seeded = false;
};

struct SynthOptions {
    // CP-SAT deterministic time budgets: at most these, and less for fewer fingers (synth.cpp)
    double place_det_limit = 6, route_det_limit = 8;
    double place_det_floor = 1;  // ... and at least this (a slice, whose width adds to its cell's, gets its whole budget)
    int workers = 1;             // fixed, not the machine's core count: results must not depend on it
    std::map<std::string, int> access_track;  // nets reached from outside (a slice): one access point on this track
    std::shared_ptr<place::PlacementMemo> memo;  // shared by the slices of a composed cell (none: one of its own)
};

// Finger widths the template's rows hold (for folding devices into units).
place::RowLimits row_limits(const tmpl::Template& t);

// Output pins named by the .func file beside the schematic (have_func: whether one exists).
std::set<std::string> func_outputs(const netlist::Subckt& sc, bool* have_func);

Cell synthesize(const netlist::Subckt& sc, const tmpl::Template& t, const SynthOptions& opt = {}, SynthReport* rep = nullptr);

}  // namespace sh::layout
