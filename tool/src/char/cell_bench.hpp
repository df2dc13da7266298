// The transient benches' common ground: one instance of the extracted cell in one ngspice
// session for the cell and corner, driven through many runs. A run sets every input's
// piecewise-linear drive and the output load with `alter`, then `tran` and its `meas`.
// (One instance at a time: a deck of many instances steps all of them at the finest step
// any one needs.)
#pragma once
#include <map>
#include <string>
#include <vector>

#include "char/cellinfo.hpp"
#include "char/corner.hpp"
#include "char/deck.hpp"
#include "char/session.hpp"

namespace sh::chr {

// One driven input: its level at t = 0 and its toggles (50 % time and 0-100 % ramp, ns).
struct Edge { double t50, ramp; };
struct Drive { bool v0 = false; std::vector<Edge> edges; };

struct Run {
    std::map<std::string, Drive> drv;  // every input
    double load = 0;                   // pF on every output
    double tstop = 0;                  // ns
    std::vector<std::string> meas;     // `meas tran ...` bodies, names unique over one batch
    double maxstep_ns = 0;             // 0: the accuracy class's step ceiling
};

// Transient accuracy. Tables (delay, slew, energy, capacitance): a 50 ps step ceiling with a
// tight truncation error (trtol=1, chgtol=1e-16) and reltol 1e-4 keeps delays within
// 0.04 %, 20-80 % slews within 0.7 %, energies within 0.07 fJ and pin capacitance within
// 0.8 % of a 2 ps ceiling at reltol 1e-5 (dfbbp_1, ss). Arcs (a flop's timing runs at the
// larger loads: delay, slew and energy only) at reltol 3e-4: 0.1 %, 1.1 % and 0.26 fJ, in
// four fifths of the time. Constraint probes only compare a 50 % delay and a final level: reltol
// 1e-3, trtol=1 and a 100 ps ceiling keep CLK->Q within 0.3 % of a 10 ps ceiling. (A
// 200 ps ceiling with the default trtol was 3 % fast and moved setup by 45 ps, since
// near the border CLK->Q changes only ~1 % per 10 ps of setup.)
enum class Accuracy { none, tables, arcs, probes };

class CellBench {
public:
    CellBench(const CellInfo& c, const Corner& k, const Paths& p);
    // One batch of runs; every `meas` result of it by lower-case name.
    std::map<std::string, double> run(const std::vector<Run>& runs, Accuracy acc);
    const CellInfo& cell;
    const Corner& corner;
    const std::string& log() const { return session_.log(); }

private:
    Session session_;
    Accuracy acc_ = Accuracy::none;
};

double ramp_of(double slew);
std::string sec(double ns);  // ns as seconds, for ngspice
std::string node_in(const std::string& pin);
std::string node_out(const std::string& pin);
std::string supply();  // the instance's supply current
// A `meas` body: the mean supply current over the 0.2 ns before ts, the leakage an event's
// energy is read against. (One point would do in theory, but trapezoidal integration
// rings in the branch currents of a quiet circuit, +-0.6 uA from step to step on a
// nand2_1: over whole steps the ringing averages out.)
std::string leakage_before(const std::string& name, double ts_ns);
std::string input_current(const std::string& pin);  // the current its source draws

}  // namespace sh::chr
