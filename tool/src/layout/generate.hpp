// Turns a hand-written schematic into a row cell on the 12-track template.
// Issue 2 scope: physical cells (tap, fill) and single-stage cells with one
// n device and one p device on a shared gate (inverter, tie-high, tie-low).
#pragma once
#include "layout/geometry.hpp"
#include "layout/synth.hpp"
#include "netlist/spice.hpp"
#include "template/template12t.hpp"

namespace sh::layout {

// Throws std::runtime_error("<cell>: <cause>") if the schematic cannot be drawn.
Cell generate(const netlist::Subckt& sc, const tmpl::Template& t, const SynthOptions& opt = {}, SynthReport* rep = nullptr);

// The well-tap cell (also the tap column inside composed cells wider than the tap pitch).
Cell tap_cell(const std::string& name, const tmpl::Template& t);

// Short cell name without the library prefix, e.g. "inv_1".
std::string short_name(const std::string& cell);

}  // namespace sh::layout
