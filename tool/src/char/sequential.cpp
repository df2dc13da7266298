#include "char/sequential.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <set>
#include <sstream>
#include <stdexcept>

#include "char/ngspice.hpp"

namespace sh::chr {
namespace {

// One driven input: its level at t = 0 and its toggles (50 % time and 0-100 % ramp, ns).
struct Edge { double t50, ramp; };
struct Drive { bool v0 = false; std::vector<Edge> edges; };

double ramp_of(double slew) { return slew / (kSlewHi - kSlewLo); }

bool have(const std::map<std::string, double>& r, const std::string& k, double& v) {
    std::string l = k;
    for (auto& ch : l) ch = static_cast<char>(std::tolower(static_cast<unsigned char>(ch)));
    auto it = r.find(l);
    if (it == r.end()) return false;
    v = it->second;
    return true;
}

// Output level for flop state q (both async pins inactive).
bool out_level(const std::pair<std::string, bool>& o, bool q) { return o.second ? !q : q; }

// ---------------------------------------------------------------- multi-run decks
// Loading the kit's models costs ngspice several seconds, far more than one transient
// of a single flop, so every bench here is one instance driven through many runs in
// one ngspice session: `alter` sets the sources and loads, then `tran` and `meas`.
struct Run {
    std::map<std::string, Drive> drv;  // every input
    double load = 0;                   // pF on every output
    double tstop = 0;                  // ns
    std::vector<std::string> meas;     // `meas tran ...` bodies, names unique over the deck
    double maxstep_ns = 0;             // 0: the accuracy class's step ceiling
};

std::string sec(double ns) {
    char b[32];
    std::snprintf(b, sizeof b, "%.6e", ns * 1e-9);
    return b;
}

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

// Transient accuracy. Tables: a 50 ps step ceiling with a tight truncation error
// (trtol=1, chgtol=1e-16) keeps 20-80 % slews within ~2 % of a 10 ps ceiling at a fifth
// of the cost. Constraint probes only compare a 50 % delay and a final level: reltol
// 1e-3, trtol=1 and a 100 ps ceiling keep CLK->Q within 0.3 % of a 10 ps ceiling. (A
// 200 ps ceiling with the default trtol was 3 % fast and moved setup by 45 ps, since
// near the border CLK->Q changes only ~1 % per 10 ps of setup.)
enum class Accuracy { tables, probes };

std::map<std::string, double> run_multi(const CellInfo& c, const Corner& k, const Paths& p, const std::string& name,
                                        const char* what, const std::vector<Run>& runs, Accuracy acc) {
    const double V = k.vdd;
    const bool tab = acc == Accuracy::tables;
    std::ostringstream d;
    d << deck_header(c, k, p, what) << (tab ? ".options chgtol=1e-16 trtol=1\n" : ".options reltol=1e-3 trtol=1\n");
    std::map<std::string, std::string> sig;
    for (auto& in : c.inputs) {
        sig[in] = "n_" + in;
        d << "Vs_" << in << " n_" << in << " 0 PWL(" << pwl_values(in, runs.front().drv.at(in), V) << ")\n";
    }
    d << deck_instance(c, "0", V, sig);
    for (auto& o : c.outputs) d << "Cl_" << o << " o0_" << o << " 0 1f\n";
    d << ".control\n";
    for (size_t r = 0; r < runs.size(); ++r) {
        for (auto& in : c.inputs) d << "alter @vs_" << in << "[pwl] = [ " << pwl_values(in, runs[r].drv.at(in), V) << " ]\n";
        for (auto& o : c.outputs) d << "alter cl_" << o << " = " << fmt(runs[r].load * 1e-12) << "\n";
        d << "tran 1e-12 " << sec(runs[r].tstop) << " 0 "
          << (runs[r].maxstep_ns > 0 ? sec(runs[r].maxstep_ns) : tab ? "5e-11" : "1e-10") << "\n";
        for (auto& m : runs[r].meas) d << "meas tran " << m << "\n";
        d << "destroy all\n";
    }
    d << ".endc\n.end\n";
    return run_ngspice(p.work, name, d.str());
}

std::string node_in(const std::string& pin) { return "v(n_" + pin + ")"; }
std::string node_out(const std::string& pin) { return "v(o0_" + pin + ")"; }
std::string supply() { return "i(vdd0)"; }

// ---------------------------------------------------------------- timing bench
struct Event {
    std::string pin;
    bool rise;
    std::string tag;  // init, d, clkq, quiet, async, release, or "" (preparation)
    bool q;           // flop state after the event
};

std::vector<Event> timing_sequence(const FlopSpec& f) {
    std::vector<Event> s;
    bool q = false;
    auto add = [&](const std::string& pin, bool rise, const std::string& tag) { s.push_back({pin, rise, tag, q}); };
    add(f.clock, true, "init");                  // D = 0: q = 0
    add(f.clock, false, "");
    add(f.data, true, "d");
    q = true;  add(f.clock, true, "clkq");
    add(f.clock, false, "quiet");
    add(f.data, false, "d");
    q = false; add(f.clock, true, "clkq");
    add(f.clock, false, "");
    add(f.clock, true, "quiet");                 // D = Q = 0: nothing changes
    add(f.clock, false, "");
    if (!f.preset.empty()) {
        q = true; add(f.preset, false, "async");
        add(f.preset, true, "release");
    }
    if (!f.clear.empty()) {
        if (!q) {
            add(f.data, true, "");
            q = true; add(f.clock, true, "");
            add(f.clock, false, "");
        }
        q = false; add(f.clear, false, "async");
        add(f.clear, true, "release");
    }
    return s;
}

// Liberty `when` of a quiet state: every input and the first output.
std::string state_when(const CellInfo& c, const std::map<std::string, bool>& lv, bool q) {
    std::string s;
    for (auto& p : c.inputs) s += (s.empty() ? "" : "&") + std::string(lv.at(p) ? "" : "!") + p;
    auto& o = c.flop.outs.front();
    return s + "&" + (out_level(o, q) ? "" : "!") + o.first;
}

void timing_bench(const CellInfo& c, const Corner& k, const Paths& p, CellResult& r) {
    const FlopSpec& f = c.flop;
    const double V = k.vdd;
    const auto& S = slew_index();
    const auto& L = load_index();
    const auto seq = timing_sequence(f);
    // A slot per event: the input ramp, then time for the output to settle (and its
    // supply current to die out): 2.5 ns plus 30 ns per pF of load.
    auto slot = [&](size_t si, size_t li) { return ramp_of(S[si]) + 2.5 + 30.0 * L[li]; };
    auto start = [&](size_t si, size_t li, size_t e) { return 0.1 + e * slot(si, li); };
    auto t50 = [&](size_t si, size_t li, size_t e) { return start(si, li, e) + ramp_of(S[si]) / 2 + 0.05; };
    const size_t capS = std::min<size_t>(2, S.size() - 1);
    const std::string h = fmt(kDelayTh * V), lo = fmt(kSlewLo * V), hi = fmt(kSlewHi * V);

    std::vector<Run> runs;
    for (size_t si = 0; si < S.size(); ++si)
        for (size_t li = 0; li < L.size(); ++li) {
            std::string id = "s" + std::to_string(si) + "l" + std::to_string(li);
            Run run;
            run.load = L[li];
            run.tstop = start(si, li, seq.size()) + 0.1;
            for (auto& in : c.inputs) run.drv[in].v0 = !(in == f.clock || in == f.data);  // async pins idle high
            for (size_t e = 0; e < seq.size(); ++e) run.drv[seq[e].pin].edges.push_back({t50(si, li, e), ramp_of(S[si])});
            auto m = [&](const std::string& x) { run.meas.push_back(x); };
            bool prev = false;
            for (size_t e = 0; e < seq.size(); ++e) {
                const Event& ev = seq[e];
                std::string ts = sec(start(si, li, e)), te = sec(start(si, li, e) + slot(si, li));
                std::string sx = std::to_string(e) + "_" + id;
                std::string in = node_in(ev.pin), ie = ev.rise ? "RISE" : "FALL";
                for (size_t oi = 0; oi < f.outs.size(); ++oi) {
                    std::string out = node_out(f.outs[oi].first);
                    m("f" + std::to_string(oi) + "_" + sx + " FIND " + out + " AT=" + te);
                    if (e == 0 || (ev.tag != "clkq" && ev.tag != "async")) continue;
                    bool was = out_level(f.outs[oi], prev), now = out_level(f.outs[oi], ev.q);
                    if (was == now) continue;
                    std::string oe = now ? "RISE" : "FALL";
                    m("d" + std::to_string(oi) + "_" + sx + " TRIG " + in + " VAL=" + h + " TD=" + ts + " " + ie + "=1 TARG " + out + " VAL=" + h +
                      " TD=" + ts + " " + oe + "=1");
                    m("t" + std::to_string(oi) + "_" + sx + " TRIG " + out + " VAL=" + (now ? lo : hi) + " TD=" + ts + " " + oe + "=1 TARG " + out +
                      " VAL=" + (now ? hi : lo) + " TD=" + ts + " " + oe + "=1");
                }
                prev = ev.q;
                if (!ev.tag.empty() && ev.tag != "init") {
                    m("e_" + sx + " INTEG " + supply() + " FROM=" + ts + " TO=" + te);
                    m("q_" + sx + " FIND " + supply() + " AT=" + ts);
                    if (si == capS && li == 0) m("c_" + sx + " INTEG i(vs_" + ev.pin + ") FROM=" + ts + " TO=" + te);
                }
            }
            runs.push_back(run);
        }
    // Leakage: for the first time each quiet state is reached (fastest run), the events up
    // to it, then kLeakSettle of nothing and the mean supply current over its last 100 ns.
    // Internal nodes of series stacks settle through leakage: 2 ns after RESET_B falls,
    // dfrtp_1 still draws 37 nA; after 1 us, 0.58 nA; its DC operating point is 0.53 nA.
    std::vector<size_t> leak_events;
    {
        std::map<std::string, bool> lv;
        for (auto& in : c.inputs) lv[in] = !(in == f.clock || in == f.data);
        std::set<std::string> seen;
        for (size_t e = 0; e < seq.size(); ++e) {
            lv[seq[e].pin] = seq[e].rise;
            if (!seen.insert(state_when(c, lv, seq[e].q)).second) continue;
            leak_events.push_back(e);
            Run run;
            run.load = L[0];
            for (auto& in : c.inputs) run.drv[in].v0 = !(in == f.clock || in == f.data);
            for (size_t x = 0; x <= e; ++x) run.drv[seq[x].pin].edges.push_back({t50(0, 0, x), ramp_of(S[0])});
            double end = start(0, 0, e + 1) + kLeakSettle;
            run.tstop = end + 0.1;
            run.maxstep_ns = 2.0;
            run.meas.push_back("l_" + std::to_string(e) + " AVG " + supply() + " FROM=" + sec(end - 100.0) + " TO=" + sec(end));
            runs.push_back(run);
        }
    }
    auto res = run_multi(c, k, p, "flop_timing", "flop timing: CLK->Q, set/reset->Q, power, capacitance, leakage", runs,
                         Accuracy::tables);
    const std::string log = p.work + "/flop_timing.log";

    // Arcs: CLK -> each output (rising_edge), each async pin -> each output.
    std::map<std::string, ArcResult> arcs;  // key from|to
    std::vector<std::string> order;
    const size_t N = S.size() * L.size();
    auto arc = [&](const std::string& from, const std::string& to) -> ArcResult& {
        std::string key = from + "|" + to;
        if (!arcs.count(key)) {
            ArcResult a;
            a.from = from;
            a.to = to;
            arcs[key] = a;
            order.push_back(key);
        }
        return arcs[key];
    };
    std::map<std::string, PinCap> caps;
    std::map<std::string, InputPower> inpow;
    for (size_t si = 0; si < S.size(); ++si)
        for (size_t li = 0; li < L.size(); ++li) {
            std::string id = "s" + std::to_string(si) + "l" + std::to_string(li);
            size_t x = si * L.size() + li;
            bool prev = false;
            std::map<std::string, bool> lv;
            for (auto& in : c.inputs) lv[in] = !(in == f.clock || in == f.data);
            for (size_t e = 0; e < seq.size(); ++e) {
                const Event& ev = seq[e];
                std::string sx = std::to_string(e) + "_" + id;
                lv[ev.pin] = ev.rise;
                for (size_t oi = 0; oi < f.outs.size(); ++oi) {
                    double fin = need(res, "f" + std::to_string(oi) + "_" + sx, log);
                    bool want = out_level(f.outs[oi], ev.q);
                    if (std::fabs(fin - (want ? V : 0)) > 0.1 * V)
                        throw std::runtime_error(log + ": " + c.name + " " + f.outs[oi].first + " = " + fmt(fin) + " V after " + ev.pin +
                                                 (ev.rise ? " rises" : " falls") + " (event " + std::to_string(e) + ", slew " + fmt(S[si]) +
                                                 " ns, load " + fmt(L[li]) + " pF); the .func expects " + (want ? "1" : "0"));
                }
                double energy = 0;
                if (!ev.tag.empty() && ev.tag != "init") {
                    double q = need(res, "e_" + sx, log) - need(res, "q_" + sx, log) * slot(si, li) * 1e-9;
                    energy = -q * V * 1e12;  // pJ
                    if (si == capS && li == 0) {
                        double qi = std::fabs(need(res, "c_" + sx, log));
                        auto& pc = caps[ev.pin];
                        pc.pin = ev.pin;
                        (ev.rise ? pc.rise_pf : pc.fall_pf) = qi / V * 1e12;
                    }
                }
                if (ev.tag == "clkq" || ev.tag == "async") {
                    std::vector<size_t> changed;
                    for (size_t oi = 0; oi < f.outs.size(); ++oi)
                        if (out_level(f.outs[oi], prev) != out_level(f.outs[oi], ev.q)) changed.push_back(oi);
                    // The event's energy, less C*V^2 per rising output, shared evenly by the
                    // outputs that switch (Q and Q_N switch together).
                    double ej = energy;
                    for (size_t oi : changed)
                        if (out_level(f.outs[oi], ev.q)) ej -= L[li] * V * V;
                    ej /= changed.empty() ? 1 : changed.size();
                    for (size_t oi : changed) {
                        bool now = out_level(f.outs[oi], ev.q);
                        ArcResult& a = arc(ev.pin, f.outs[oi].first);
                        a.type = ev.tag == "clkq" ? "rising_edge" : now ? "preset" : "clear";
                        a.sense = ev.tag == "clkq" ? "non_unate" : now ? "negative_unate" : "positive_unate";
                        auto& cell = now ? a.cell_rise : a.cell_fall;
                        auto& tr = now ? a.rise_tr : a.fall_tr;
                        auto& pw = now ? a.rise_pow : a.fall_pow;
                        for (auto* t : {&cell, &tr, &pw}) if (t->empty()) t->assign(N, -1e30);
                        cell[x] = need(res, "d" + std::to_string(oi) + "_" + sx, log) * 1e9;
                        tr[x] = need(res, "t" + std::to_string(oi) + "_" + sx, log) * 1e9;
                        pw[x] = ej;
                    }
                } else if ((ev.tag == "quiet" || ev.tag == "d" || ev.tag == "release") && li == 0) {
                    auto& ip = inpow[ev.pin];
                    ip.pin = ev.pin;
                    auto& t = ev.rise ? ip.rise : ip.fall;
                    if (t.empty()) t.assign(S.size(), 0.0);
                    t[si] = energy;
                }
                prev = ev.q;
                if (si == 0 && li == 0 && std::count(leak_events.begin(), leak_events.end(), e))
                    r.leaks.push_back({state_when(c, lv, ev.q), -need(res, "l_" + std::to_string(e), log) * V * 1e9});
            }
        }
    for (auto& key : order) {
        ArcResult& a = arcs[key];
        for (auto* t : {&a.cell_rise, &a.cell_fall, &a.rise_tr, &a.fall_tr, &a.rise_pow, &a.fall_pow})
            for (double v : *t)
                if (v < -1e29) throw std::runtime_error(log + ": arc " + a.from + "->" + a.to + " lacks an output edge");
        r.arcs.push_back(a);
    }
    for (auto& in : c.inputs) {
        if (!caps.count(in)) throw std::runtime_error(c.schematic + ": input " + in + " has no edge in the flop bench");
        r.caps.push_back(caps[in]);
    }
    for (auto& in : c.inputs)
        if (inpow.count(in)) r.in_power.push_back(inpow[in]);
}

// ---------------------------------------------------------------- constraint search
enum class Kind { setup, hold, recovery, removal, width, window };

struct Probe {
    Kind kind;
    std::string pin;   // constrained pin (width: the pulsed pin)
    bool pol = true;   // setup/hold: D's edge is a rise; width: a high pulse
    size_t ci = 0, ri = 0;  // constrained / related slew index (width: ci only)
    double lo = -kSearchLo, hi = kSearchHi;  // lo fails, hi passes
    double ref = 0;    // CLK->Q with a generous margin
    bool done = false;
    // Kind::window: D valid from tc - (win_setup + x) to tc + (win_hold + x), x >= 0.
    double win_setup = 0, win_hold = 0;
};

// A probe's own time line: two preparation clock edges and a data edge, then the
// critical edge at tc with room for the whole search span on either side.
struct Timeline { double Tm, ta, tb, tc0, tc, tend; };

// Only as long as the probe's current bracket needs: `extent` bounds every offset.
Timeline timeline_of(const Probe& pr) {
    const auto& CS = constraint_slew_index();
    double extent = std::max(std::fabs(pr.lo), std::fabs(pr.hi));
    if (pr.kind == Kind::window) extent = std::max(std::fabs(pr.win_setup), std::fabs(pr.win_hold)) + pr.hi;
    Timeline t;
    t.Tm = std::max(ramp_of(CS[pr.ci]), ramp_of(CS[pr.ri]));
    double G = t.Tm + 1.5;  // ns between preparation edges: ramp plus settling
    t.ta = 0.1 + t.Tm / 2;
    t.tb = t.ta + G;
    t.tc0 = t.tb + G;
    t.tc = t.tc0 + G + extent + t.Tm / 2;
    t.tend = t.tc + extent + t.Tm + 2.5;
    return t;
}

// What a probe checks at the end: 'd' right state and CLK->Q within the degrade limit,
// 'f' right final state, 'm' the output never crosses 50 % away from the asserted level
// (removal).
struct Bench {
    std::map<std::string, Drive> drv;
    bool q;     // expected final state
    char check;
};

Bench bench_of(const CellInfo& c, const Probe& pr, double x, const Timeline& t) {
    const FlopSpec& f = c.flop;
    const auto& CS = constraint_slew_index();
    double rc = ramp_of(CS[pr.ci]), rr = ramp_of(CS[pr.ri]);
    Bench b;
    for (auto& in : c.inputs) b.drv[in].v0 = !(in == f.clock || in == f.data);
    auto& C = b.drv[f.clock];
    auto& D = b.drv[f.data];
    bool is_clear = pr.pin == f.clear;
    switch (pr.kind) {
        case Kind::setup:
        case Kind::window:
            D.v0 = !pr.pol;
            C.edges = {{t.ta, rr}, {t.tb, rr}, {t.tc, rr}};
            D.edges = {{t.tc - x, rc}};
            // A D pulse cannot be narrower than its ramp: the hold edge waits for that.
            b.q = pr.pol;
            b.check = 'd';
            // The joint check asks for the right captured state only: the returning D edge
            // lands during the output transition and moves CLK->Q either way, so a delay
            // criterion there is not monotonic in the window.
            if (pr.kind == Kind::window) {
                D.edges = {{t.tc - (pr.win_setup + x), rc}, {t.tc + std::max(pr.win_hold + x, -(pr.win_setup + x) + rc + 0.01), rc}};
                b.check = 'f';
            }
            break;
        case Kind::hold:
            D.v0 = pr.pol;
            C.edges = {{t.ta, rr}, {t.tb, rr}, {t.tc, rr}};
            D.edges = {{t.tc0, rc}, {t.tc + x, rc}};
            b.q = !pr.pol;
            b.check = 'd';
            break;
        case Kind::recovery:
        case Kind::removal: {
            auto& A = b.drv[pr.pin];
            A.v0 = false;     // asserted from the start
            D.v0 = is_clear;  // the edge would capture the opposite of the asserted state
            C.edges = {{t.tc, rr}};
            A.edges = {{pr.kind == Kind::recovery ? t.tc - x : t.tc + x, rc}};
            b.q = pr.kind == Kind::recovery ? is_clear : !is_clear;
            b.check = pr.kind == Kind::recovery ? 'd' : 'm';
            break;
        }
        case Kind::width:
            b.check = 'f';
            if (pr.pin == f.clock && pr.pol) {  // high pulse captures D = 1
                C.edges = {{t.ta, rc}, {t.tb, rc}, {t.tc, rc}, {t.tc + x, rc}};
                D.edges = {{t.tc0, rc}};
                b.q = true;
            } else if (pr.pin == f.clock) {     // low pulse lets the master take D = 1
                C.edges = {{t.ta, rc}, {t.tc, rc}, {t.tc + x, rc}};
                D.edges = {{t.tb, rc}};
                b.q = true;
            } else {                             // async low pulse against the captured state
                D.v0 = is_clear;
                C.edges = {{t.ta, rc}, {t.tb, rc}};
                b.drv[pr.pin].edges = {{t.tc, rc}, {t.tc + x, rc}};
                b.q = !is_clear;
            }
            break;
    }
    return b;
}

// One ngspice session, a run per (probe, offset); pass and CLK->Q (ns, or -1) per run.
std::vector<std::pair<bool, double>> run_probes(const CellInfo& c, const Corner& k, const Paths& p, const std::string& name,
                                                const std::vector<const Probe*>& probes, const std::vector<double>& xs) {
    const FlopSpec& f = c.flop;
    const double V = k.vdd;
    const auto& o0 = f.outs.front();
    std::vector<Run> runs;
    std::vector<Bench> benches;
    for (size_t i = 0; i < probes.size(); ++i) {
        std::string id = "p" + std::to_string(i);
        Timeline t = timeline_of(*probes[i]);
        Bench b = bench_of(c, *probes[i], xs[i], t);
        Run run;
        run.drv = b.drv;
        run.load = kConstraintLoad;
        run.tstop = t.tend + 0.1;
        std::string out = node_out(o0.first);
        bool lvl = out_level(o0, b.q);
        run.meas.push_back("f_" + id + " FIND " + out + " AT=" + sec(t.tend));
        if (b.check == 'd')
            run.meas.push_back("d_" + id + " TRIG " + node_in(f.clock) + " VAL=" + fmt(V / 2) + " TD=" + sec(t.tc - t.Tm) + " RISE=1 TARG " + out +
                               " VAL=" + fmt(V / 2) + " TD=" + sec(t.tc - t.Tm) + " " + (lvl ? "RISE" : "FALL") + "=1");
        if (b.check == 'm')
            run.meas.push_back("m_" + id + " " + (lvl ? "MIN " : "MAX ") + out + " FROM=" + sec(t.tc - t.Tm) + " TO=" + sec(t.tend));
        runs.push_back(run);
        benches.push_back(b);
    }
    auto res = run_multi(c, k, p, name, "flop constraint probes", runs, Accuracy::probes);
    std::vector<std::pair<bool, double>> out;
    for (size_t i = 0; i < probes.size(); ++i) {
        std::string id = "p" + std::to_string(i);
        const Bench& b = benches[i];
        bool lvl = out_level(o0, b.q);
        double fin, v, dl = -1;
        if (!have(res, "f_" + id, fin)) throw std::runtime_error(p.work + "/" + name + ".log: measurement f_" + id + " missing");
        bool ok = std::fabs(fin - (lvl ? V : 0)) < 0.1 * V;
        if (b.check == 'd') {
            if (have(res, "d_" + id, v) && v > 0) dl = v * 1e9;
            else ok = false;
            if (ok && probes[i]->ref > 0) ok = dl <= (1 + kDegrade) * probes[i]->ref;
        }
        // Removal: the clock edge must not switch the output (it never crosses 50 %). A
        // dip short of that is no capture: dfstp_1 at ss dips 0.33 V on every clock edge
        // while SET_B is low, however late SET_B is released.
        if (b.check == 'm') ok = ok && have(res, "m_" + id, v) && (lvl ? v > kDelayTh * V : v < kDelayTh * V);
        out.push_back({ok, dl});
    }
    return out;
}

// Bisection of every probe's bracket, all probes of a round in one ngspice session.
// Round 0 tries both ends: the passing end must pass (else the cell is broken or the
// span too short) and gives the reference CLK->Q; a passing low end ends the search
// there. The pass/fail border is taken to be single.
// A probe that fails even at its high end is an error unless `report_only`; then its
// value becomes +infinity (more than the span).
void search(const CellInfo& c, const Corner& k, const Paths& p, const std::string& name, std::vector<Probe>& probes,
            double resolution, bool report_only) {
    {
        std::vector<const Probe*> pp;
        std::vector<double> xs;
        for (auto& pr : probes) { pp.push_back(&pr); xs.push_back(pr.hi); pp.push_back(&pr); xs.push_back(pr.lo); }
        auto res = run_probes(c, k, p, name + "0", pp, xs);
        for (size_t i = 0; i < probes.size(); ++i) {
            Probe& pr = probes[i];
            auto [okh, dh] = res[2 * i];
            if (!okh && report_only) {
                pr.hi = std::numeric_limits<double>::infinity();
                pr.done = true;
                continue;
            }
            if (!okh)
                throw std::runtime_error(p.work + "/" + name + "0.log: " + c.name + " constraint probe on " + pr.pin + " fails even at offset " +
                                         fmt(pr.hi) + " ns");
            if (pr.ref <= 0) pr.ref = dh;
            bool okl = res[2 * i + 1].first && (dh <= 0 || res[2 * i + 1].second <= (1 + kDegrade) * pr.ref);
            if (okl) { pr.hi = pr.lo; pr.done = true; }
        }
    }
    for (int round = 1; round < 60; ++round) {
        std::vector<const Probe*> pp;
        std::vector<Probe*> mod;
        std::vector<double> xs;
        for (auto& pr : probes)
            if (!pr.done && pr.hi - pr.lo > resolution) { pp.push_back(&pr); mod.push_back(&pr); xs.push_back((pr.lo + pr.hi) / 2); }
        if (pp.empty()) return;
        auto res = run_probes(c, k, p, name + std::to_string(round), pp, xs);
        for (size_t i = 0; i < mod.size(); ++i) (res[i].first ? mod[i]->hi : mod[i]->lo) = xs[i];
    }
}

void constraint_search(const CellInfo& c, const Corner& k, const Paths& p, CellResult& r) {
    const FlopSpec& f = c.flop;
    const auto& CS = constraint_slew_index();
    const size_t mid = CS.size() / 2;
    std::vector<Probe> probes;
    for (size_t ci = 0; ci < CS.size(); ++ci)
        for (size_t ri = 0; ri < CS.size(); ++ri)
            for (bool pol : {true, false}) {
                probes.push_back({Kind::setup, f.data, pol, ci, ri});
                probes.push_back({Kind::hold, f.data, pol, ci, ri});
            }
    // Recovery and removal: one value each, at the middle slews (scalar in the Liberty).
    for (auto* a : {&f.clear, &f.preset}) {
        if (a->empty()) continue;
        probes.push_back({Kind::recovery, *a, true, mid, mid});
        probes.push_back({Kind::removal, *a, true, mid, mid});
    }
    const double wmin = ramp_of(CS[0]) + 0.005;  // narrowest full-swing pulse
    for (bool pol : {true, false}) {
        Probe w{Kind::width, f.clock, pol, 0, 0, wmin, kSearchHi};
        probes.push_back(w);
    }
    for (auto* a : {&f.clear, &f.preset})
        if (!a->empty()) probes.push_back({Kind::width, *a, false, 0, 0, wmin, kSearchHi});

    search(c, k, p, "flop_search", probes, kSearchResolution, false);

    // Interdependence: is D, valid only from tc - setup(pol) to tc + hold(!pol), still
    // captured? Where it is not, the smallest extra x >= 0 on both sides that makes it so
    // is searched the same way.
    auto find = [&](Kind kd, bool pol, size_t ci, size_t ri) -> Probe& {
        for (auto& pr : probes)
            if (pr.kind == kd && pr.pol == pol && pr.ci == ci && pr.ri == ri && pr.pin == f.data) return pr;
        throw std::logic_error("probe missing");
    };
    std::vector<Probe> win;
    for (size_t ci = 0; ci < CS.size(); ++ci)
        for (size_t ri = 0; ri < CS.size(); ++ri)
            for (bool pol : {true, false}) {
                Probe w = find(Kind::setup, pol, ci, ri);
                w.kind = Kind::window;
                w.done = false;
                w.win_setup = w.hi;
                w.win_hold = find(Kind::hold, !pol, ci, ri).hi;
                w.lo = 0;
                w.hi = kWindowGrowth;
                win.push_back(w);
            }
    search(c, k, p, "flop_window", win, kJointResolution, true);
    // Reported, not folded into the tables: the growth differs from point to point, and
    // interpolating grown values put setup 20 ps or more above the border between grid
    // points (char_resim's 10 % bracket failed on it).
    r.joint_total = static_cast<int>(win.size());
    for (auto& w : win)
        if (w.hi > 0) { ++r.joint_fail; r.joint_max = std::max(r.joint_max, w.hi); }

    auto table = [&](Kind kd, const std::string& pin, bool pol) {
        std::vector<double> t;
        for (auto& pr : probes)
            if (pr.kind == kd && pr.pin == pin && pr.pol == pol) t.push_back(pr.hi);
        return t;  // probes were made index_1 (constrained slew) major
    };
    r.constraints.push_back({f.data, f.clock, "setup_rising", table(Kind::setup, f.data, true), table(Kind::setup, f.data, false)});
    r.constraints.push_back({f.data, f.clock, "hold_rising", table(Kind::hold, f.data, true), table(Kind::hold, f.data, false)});
    for (auto* a : {&f.clear, &f.preset}) {
        if (a->empty()) continue;
        r.constraints.push_back({*a, f.clock, "recovery_rising", table(Kind::recovery, *a, true), {}});
        r.constraints.push_back({*a, f.clock, "removal_rising", table(Kind::removal, *a, true), {}});
    }
    PulseWidth cw{f.clock, -1, -1};
    for (auto& pr : probes)
        if (pr.kind == Kind::width && pr.pin == f.clock) (pr.pol ? cw.high : cw.low) = pr.hi;
    r.pulses.push_back(cw);
    for (auto& pr : probes)
        if (pr.kind == Kind::width && pr.pin != f.clock) r.pulses.push_back({pr.pin, -1, pr.hi});
}

}  // namespace

CellResult characterize_flop(const CellInfo& c, const Corner& k, const Paths& p) {
    if (c.uses_vbp) throw std::runtime_error(c.schematic + ": flop uses VBP as a bias; the flop benches have no bias source yet");
    CellResult r;
    for (auto& o : c.flop.outs) r.funcs.push_back({o.first, o.second ? c.flop.iqn : c.flop.iq});
    timing_bench(c, k, p, r);
    constraint_search(c, k, p, r);
    return r;
}

}  // namespace sh::chr
