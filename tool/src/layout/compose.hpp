// Cells too large for one placement and routing model (the CS-CMOS flops, ~80 fingers)
// are drawn as slices: the schematic is cut at its logic nodes into channel-connected
// groups, each group is synthesised as its own row cell, the slices abut in a row, and
// the nets between slices run on horizontal met2 tracks with one via stack per slice.
// A composed cell wider than the tap pitch carries tap columns between its slices.
#pragma once
#include <optional>
#include <string>
#include <vector>

#include "layout/geometry.hpp"
#include "layout/synth.hpp"
#include "netlist/spice.hpp"
#include "template/template12t.hpp"

namespace sh::layout {

// Above this many fingers a cell is composed from slices.
constexpr int kMaxFlatUnits = 40;

// li1 to add at an access node so that its li1 piece reaches li.6's area (the node itself when
// other li1 joins it already), or nothing if no way is clear of other li1 by `space`.
std::optional<Rect> li_landing(const Cell& c, const Rect& node, long space, long min_area);

bool needs_slices(const netlist::Subckt& sc, const tmpl::Template& t);

// Throws "<cell>: <cause>" when a slice cannot be drawn or the met2 tracks do not suffice.
Cell compose(const netlist::Subckt& sc, const tmpl::Template& t, const SynthOptions& opt, SynthReport* rep);

}  // namespace sh::layout
