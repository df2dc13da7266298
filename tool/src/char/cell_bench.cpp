#include "char/cell_bench.hpp"

#include <algorithm>
#include <cstdio>
#include <sstream>
#include <stdexcept>

namespace sh::chr {
namespace {

std::string pwl_values(const std::string& who, const Drive& d, double V) {
    std::ostringstream o;
    o << "0 " << fmt(d.v0 ? V : 0);
    bool v = d.v0;
    double last = 0;
    std::vector<Edge> e = d.edges;
    std::sort(e.begin(), e.end(), [](const Edge& a, const Edge& b) { return a.t50 < b.t50; });
    for (auto& x : e) {
        double a = x.t50 - x.ramp / 2, b = x.t50 + x.ramp / 2;
        if (a <= last) throw std::logic_error("bench " + who + ": edges overlap at " + fmt(a) + " ns");
        o << " " << sec(a) << " " << fmt(v ? V : 0);
        v = !v;
        o << " " << sec(b) << " " << fmt(v ? V : 0);
        last = b;
    }
    return o.str();
}

// The instance with a source on every input (held low until a run drives it) and a load on
// every output.
std::string circuit(const CellInfo& c, const Corner& k, const Paths& p) {
    std::ostringstream d;
    d << deck_header(c, k, p, "transient benches (runs sent by shchar: see the .cmd file)");
    std::map<std::string, std::string> sig;
    for (auto& in : c.inputs) {
        sig[in] = "n_" + in;
        d << "Vs_" << in << " n_" << in << " 0 PWL(0 0 1e-9 0)\n";
    }
    d << deck_instance(c, "0", k.vdd, sig);
    for (auto& o : c.outputs) d << "Cl_" << o << " o0_" << o << " 0 1f\n";
    d << ".end\n";
    return d.str();
}

}  // namespace

double ramp_of(double slew) { return slew / (kSlewHi - kSlewLo); }

std::string sec(double ns) {
    char b[32];
    std::snprintf(b, sizeof b, "%.6e", ns * 1e-9);
    return b;
}

std::string node_in(const std::string& pin) { return "v(n_" + pin + ")"; }
std::string node_out(const std::string& pin) { return "v(o0_" + pin + ")"; }
std::string supply() { return "i(vdd0)"; }
std::string leakage_before(const std::string& name, double ts_ns) {
    return name + " AVG " + supply() + " FROM=" + sec(ts_ns - 0.2) + " TO=" + sec(ts_ns);
}
std::string input_current(const std::string& pin) { return "i(vs_" + pin + ")"; }

CellBench::CellBench(const CellInfo& c, const Corner& k, const Paths& p)
    : cell(c), corner(k), session_(p.work, "tran", circuit(c, k, p)) {}

std::map<std::string, double> CellBench::run(const std::vector<Run>& runs, Accuracy acc) {
    const double V = corner.vdd;
    std::ostringstream d;
    // Each class sets all three options any class changes.
    if (acc != acc_)
        d << (acc == Accuracy::tables ? "option reltol=1e-4 chgtol=1e-16 trtol=1\n"
              : acc == Accuracy::arcs ? "option reltol=3e-4 chgtol=1e-16 trtol=1\n"
                                      : "option reltol=1e-3 chgtol=1e-14 trtol=1\n");
    acc_ = acc;
    const bool fine = acc != Accuracy::probes;
    for (auto& r : runs) {
        for (auto& in : cell.inputs) d << "alter @vs_" << in << "[pwl] = [ " << pwl_values(in, r.drv.at(in), V) << " ]\n";
        for (auto& o : cell.outputs) d << "alter cl_" << o << " = " << fmt(r.load * 1e-12) << "\n";
        d << "tran 1e-12 " << sec(r.tstop) << " 0 "
          << (r.maxstep_ns > 0 ? sec(r.maxstep_ns) : fine ? "5e-11" : "1e-10") << "\n";
        for (auto& m : r.meas) d << "meas tran " << m << "\n";
        d << "destroy all\n";
    }
    return session_.run(d.str());
}

}  // namespace sh::chr
