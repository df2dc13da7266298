// Flop characterisation on the extracted netlist (cells with an `ff` line):
//  - timing runs, one per (clock slew, load), that walk the flop through
//    capture of 1 and 0, clock edges that change nothing, and assertion and release of
//    each asynchronous pin: CLK->Q and set/reset->Q tables, internal and clock power,
//    pin capacitance, state-dependent leakage, and the function after every event;
//  - bisection of every constraint probe, the probes of a round one batch, for setup,
//    hold, recovery and removal tables and minimum pulse widths (a setup or hold point
//    starting at what its found neighbours predict), then a check that the
//    setup and hold found for each point also hold together (the interdependence).
// All of it in one ngspice session for the cell and corner (cell_bench.hpp).
// Pass criterion of a constraint: the flop ends in the right state and, where the
// clock edge captures, CLK->Q is at most kDegrade over its value with a generous margin.
#pragma once
#include "char/cellinfo.hpp"
#include "char/corner.hpp"
#include "char/deck.hpp"
#include "char/result.hpp"

namespace sh::chr {

constexpr double kDegrade = 0.10;       // allowed CLK->Q push-out at a constraint
constexpr double kSearchResolution = 0.005;  // ns: the search stops below this bracket
constexpr double kSearchLo = 2.0, kSearchHi = 2.5;  // ns: offsets searched in [-lo, hi]
// ns: a setup/hold value predicted from its neighbours is simulated first; the other end of
// the bracket is sought this far away, then twice, four times ... as far (the predictions
// are mostly within 10-30 ps; a 10 ps bracket needs one halving to reach 5 ps).
constexpr double kSeedStep = 0.01;
// ns: the first step out from a typical value (0, or a pulse's narrowest width) where there
// is no neighbour to predict from; the values lie mostly within a few hundred ps of it.
constexpr double kFirstStep = 0.04;
constexpr double kWindowGrowth = 0.3;   // ns: the most extra time the joint check searches
constexpr double kJointResolution = 0.02;   // ns: resolution of that extra time (reported only)
constexpr double kConstraintLoad = 0.003;    // pF on every output of a constraint probe
constexpr double kLeakSettle = 2000.0;  // ns of quiet before a state's leakage is read

CellResult characterize_flop(const CellInfo& c, const Corner& k, const Paths& p);

class CellBench;
// Output level for flop state q (both async pins inactive).
inline bool out_level(const std::pair<std::string, bool>& o, bool q) { return o.second ? !q : q; }
// CLK->Q and set/reset->Q tables, internal and input power, pin capacitance, leakage.
void timing_bench(CellBench& b, CellResult& r);
// Setup, hold, recovery, removal, minimum pulse widths, and the joint setup/hold check.
void constraint_search(CellBench& b, CellResult& r);

}  // namespace sh::chr
