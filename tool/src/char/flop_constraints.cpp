#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

#include "char/cell_bench.hpp"
#include "char/ngspice.hpp"
#include "char/sequential.hpp"

namespace sh::chr {
namespace {

enum class Kind { setup, hold, recovery, removal, width, window };

// A search for the pass/fail border of one constraint in [span_lo, span_hi]. The bracket
// [lo, hi] holds it once lo is seen to fail and hi to pass; an end seen on the wrong side
// moves out by `grow` (doubling each time) toward the span's end. A seeded search starts
// from one predicted point.
struct Probe {
    Kind kind;
    std::string pin;   // constrained pin (width: the pulsed pin)
    bool pol = true;   // setup/hold: D's edge is a rise; width: a high pulse
    size_t ci = 0, ri = 0;  // constrained / related slew index (width: ci only)
    double lo = -kSearchLo, hi = kSearchHi;  // lo fails, hi passes (once seen)
    double ref = 0;    // CLK->Q with a generous margin (at span_hi)
    bool done = false;
    // Kind::window: D valid from tc - (win_setup + x) to tc + (win_hold + x), x >= 0.
    double win_setup = 0, win_hold = 0;
    double span_lo = -kSearchLo, span_hi = kSearchHi;
    bool lo_fails = false, hi_passes = false, top_seen = false;
    bool seeded = false;  // lo = hi = a prediction not simulated yet
    double grow = 0;
};

// A run's time line: preparation edges at ta, tb (and tc0), then the edges that move with
// the offset around the critical edge at tc.
struct Timeline { double Tm, ta, tb, tc0, tc; };

// Every run of a probe has the same history up to its first edge that moves with the
// offset x (the D edge of a setup run, its return for hold, the async edge for recovery and
// removal), which comes one gap after the preparation edges; the critical clock edge tc
// follows as x says. Near the border CLK->Q changes by ~1 ps per 10 ps of offset, so
// run-to-run noise from a history that moved with the bracket (~1 % of CLK->Q) moved the
// border by tens of ps; and no run waits through the whole span before tc.
Timeline timeline_of(const FlopSpec& f, const Probe& pr, double x) {
    const auto& CS = constraint_slew_index();
    Timeline t;
    t.Tm = std::max(ramp_of(CS[pr.ci]), ramp_of(CS[pr.ri]));
    double G = t.Tm + 1.5;  // ns between preparation edges: ramp plus settling
    t.ta = 0.1 + t.Tm / 2;
    t.tb = t.ta + G;
    t.tc0 = t.tb + G;
    // Only hold and the clock's high pulse have an edge at tc0.
    const bool uses_tc0 = pr.kind == Kind::hold || (pr.kind == Kind::width && pr.pol && pr.pin == f.clock);
    double lead = 0;  // how long before tc the first edge that moves with x comes
    switch (pr.kind) {
        case Kind::setup: case Kind::recovery: lead = x; break;
        case Kind::window: lead = pr.win_setup + x; break;
        case Kind::hold: case Kind::removal: lead = -x; break;
        case Kind::width: break;
    }
    t.tc = (uses_tc0 ? t.tc0 : t.tb) + G + t.Tm / 2 + std::max(lead, 0.0);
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

// The flop in state q before a setup or hold run's edges: held there by its clear (q = 0)
// or preset (q = 1) pin from the start and released at ta, where it has that pin (one edge,
// the latches stay put); else captured from D (= q from the start) by a clock pulse at
// ta..tb.
void prepare(Bench& b, const FlopSpec& f, bool q, const Timeline& t, double ramp) {
    const std::string& pin = q ? f.preset : f.clear;
    if (!pin.empty()) {
        b.drv[pin] = Drive{false, {{t.ta, ramp}}};
        return;
    }
    auto& C = b.drv[f.clock].edges;
    C.insert(C.begin(), {{t.ta, ramp}, {t.tb, ramp}});
}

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
            C.edges = {{t.tc, rr}};
            prepare(b, f, !pr.pol, t, rr);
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
            C.edges = {{t.tc, rr}};
            prepare(b, f, pr.pol, t, rr);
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

// One batch, a run per (probe, offset): the final state right, and CLK->Q (ns, or -1).
struct Outcome { bool state_ok; double delay; };

std::vector<Outcome> run_probes(CellBench& fb, const std::vector<const Probe*>& probes, const std::vector<double>& xs) {
    const CellInfo& c = fb.cell;
    const FlopSpec& f = c.flop;
    const double V = fb.corner.vdd;
    const auto& o0 = f.outs.front();
    std::vector<Run> runs;
    std::vector<Bench> benches;
    for (size_t i = 0; i < probes.size(); ++i) {
        std::string id = "p" + std::to_string(i);
        Timeline t = timeline_of(f, *probes[i], xs[i]);
        Bench b = bench_of(c, *probes[i], xs[i], t);
        // The end: the last edge's ramp and time for the outputs to settle (simulation is
        // causal, so a run's length does not move what is measured before its end): 1 ns
        // where CLK->Q within 10 % of its reference has shown the capture, else 2.5 ns.
        double last = t.tc;
        for (auto& [pin, d] : b.drv)
            for (auto& e : d.edges) last = std::max(last, e.t50);
        const double tend = last + t.Tm + (b.check == 'd' ? 1.0 : 2.5);
        Run run;
        run.drv = b.drv;
        run.load = kConstraintLoad;
        run.tstop = tend + 0.1;
        std::string out = node_out(o0.first);
        bool lvl = out_level(o0, b.q);
        run.meas.push_back("f_" + id + " FIND " + out + " AT=" + sec(tend));
        if (b.check == 'd')
            run.meas.push_back("d_" + id + " TRIG " + node_in(f.clock) + " VAL=" + fmt(V / 2) + " TD=" + sec(t.tc - t.Tm) + " RISE=1 TARG " + out +
                               " VAL=" + fmt(V / 2) + " TD=" + sec(t.tc - t.Tm) + " " + (lvl ? "RISE" : "FALL") + "=1");
        if (b.check == 'm')
            run.meas.push_back("m_" + id + " " + (lvl ? "MIN " : "MAX ") + out + " FROM=" + sec(t.tc - t.Tm) + " TO=" + sec(tend));
        runs.push_back(run);
        benches.push_back(b);
    }
    auto res = fb.run(runs, Accuracy::probes);
    std::vector<Outcome> out;
    for (size_t i = 0; i < probes.size(); ++i) {
        std::string id = "p" + std::to_string(i);
        const Bench& b = benches[i];
        bool lvl = out_level(o0, b.q);
        double fin, v, dl = -1;
        if (!have(res, "f_" + id, fin)) throw std::runtime_error(fb.log() + ": measurement f_" + id + " missing");
        bool ok = std::fabs(fin - (lvl ? V : 0)) < 0.1 * V;
        if (b.check == 'd') {
            if (have(res, "d_" + id, v) && v > 0) dl = v * 1e9;
            else ok = false;
        }
        // Removal: the clock edge must not switch the output (it never crosses 50 %). A
        // dip short of that is no capture: dfstp_1 at ss dips 0.33 V on every clock edge
        // while SET_B is low, however late SET_B is released.
        if (b.check == 'm') ok = ok && have(res, "m_" + id, v) && (lvl ? v > kDelayTh * V : v < kDelayTh * V);
        out.push_back({ok, dl});
    }
    return out;
}

// Pass: the right final state and, where the probe captures, CLK->Q at most kDegrade over
// the reference (CLK->Q at span_hi).
bool passes(const Probe& pr, const Outcome& o) {
    return o.state_ok && (pr.ref <= 0 || o.delay <= (1 + kDegrade) * pr.ref);
}

// Every probe's border, all probes of a round in one batch. A probe's first round
// simulates span_hi (the reference CLK->Q: it must pass, else the cell is broken or the
// span too short) and its starting point (seeded) or both bracket ends; an end seen on the
// wrong side moves the bracket out by `grow`, doubling. Then the bracket is halved until it
// is at most `resolution` wide, and hi is the value. A probe whose lo is span_lo and passes there
// has the value span_lo (passes across the whole span). The pass/fail border is taken to
// be single; where two runs of a round disagree with that, the later border is kept. A
// probe that fails even at span_hi is an error.
void search(CellBench& fb, std::vector<Probe*> probes, double resolution) {
    const CellInfo& c = fb.cell;
    for (int round = 0; round < 80; ++round) {
        struct Ask { Probe* pr; double x; char end; };  // end: t(op of the span), h(i), l(o), i(nside)
        std::vector<Ask> asks;
        for (Probe* pr : probes) {
            if (pr->done) continue;
            if (!pr->top_seen && pr->hi != pr->span_hi) asks.push_back({pr, pr->span_hi, 't'});
            if (pr->seeded) {  // the prediction first, alone: it tells which end to look for
                asks.push_back({pr, pr->lo, 's'});
                continue;
            }
            if (!pr->hi_passes) asks.push_back({pr, pr->hi, pr->hi == pr->span_hi ? 't' : 'h'});
            if (!pr->lo_fails) asks.push_back({pr, pr->lo, 'l'});
            if (!pr->lo_fails || !pr->hi_passes) continue;
            const double w = pr->hi - pr->lo;
            if (w <= resolution * (1 + 1e-9)) { pr->done = true; continue; }
            asks.push_back({pr, (pr->lo + pr->hi) / 2, 'i'});
        }
        if (asks.empty()) return;
        std::vector<const Probe*> pp;
        std::vector<double> xs;
        for (auto& a : asks) { pp.push_back(a.pr); xs.push_back(a.x); }
        auto res = run_probes(fb, pp, xs);
        // The top of the span first: it gives the reference the other runs are judged by.
        for (size_t i = 0; i < asks.size(); ++i) {
            Probe& pr = *asks[i].pr;
            if (asks[i].end != 't') continue;
            if (!res[i].state_ok)
                throw std::runtime_error(fb.log() + ": " + c.name + " constraint probe on " + pr.pin + " fails even at offset " +
                                         fmt(pr.span_hi) + " ns");
            pr.top_seen = true;
            if (res[i].delay > 0) pr.ref = res[i].delay;
        }
        // Failing runs before passing ones: a pass at or below a failing run of the same
        // round is dropped (the later border is kept).
        for (int pass_now = 0; pass_now < 2; ++pass_now)
            for (size_t i = 0; i < asks.size(); ++i) {
                Probe& pr = *asks[i].pr;
                if (pr.done || asks[i].end == 't') continue;
                const bool ok = passes(pr, res[i]);
                if (ok != (pass_now == 1)) continue;
                const double x = asks[i].x;
                if (ok && pr.lo_fails && x <= pr.lo) continue;
                char end = asks[i].end;
                if (end == 's') {  // the prediction is the bracket's hi if it passes, its lo if not
                    pr.seeded = false;
                    end = ok ? 'l' : 'h';
                }
                if (end == 'i') {
                    if (!ok && x > pr.lo) pr.lo = x;
                    if (ok && x < pr.hi && x > pr.lo) pr.hi = x;
                } else if (end == 'h') {
                    if (ok) { pr.hi_passes = true; continue; }
                    // The border is above: move the bracket up.
                    pr.lo = x, pr.lo_fails = true;
                    pr.hi = std::min(pr.span_hi, x + pr.grow);
                    pr.grow *= 2;
                } else if (!ok) {
                    pr.lo_fails = true;
                } else {  // lo passes: the border is below
                    pr.hi = x, pr.hi_passes = true;
                    if (x <= pr.span_lo) { pr.done = true; continue; }
                    pr.lo = std::max(pr.span_lo, x - pr.grow);
                    pr.grow *= 2;
                }
            }
        for (Probe* pr : probes)  // a bracket grown to the top of the span: the top run passed
            if (!pr->done && !pr->hi_passes && pr->hi == pr->span_hi && pr->top_seen) pr->hi_passes = true;
    }
    throw std::logic_error(fb.log() + ": constraint search did not converge");
}

// The first guess of a setup or hold value at (ci, ri) from the points already found: the
// sum of the steps from the neighbours where both are known, else a straight line in
// slew along the row or column (4x slew steps make the next step several times the last).
double predict(const std::map<std::pair<size_t, size_t>, double>& found, size_t ci, size_t ri) {
    const auto& CS = constraint_slew_index();
    auto v = [&](size_t a, size_t b) { return found.at({a, b}); };
    if (ci > 0 && ri > 0) return v(ci - 1, ri) + v(ci, ri - 1) - v(ci - 1, ri - 1);
    auto line = [&](double y1, double y2, double s0, double s1, double s2) { return y2 + (y2 - y1) * (s2 - s1) / (s1 - s0); };
    if (ci >= 2) return line(v(ci - 2, ri), v(ci - 1, ri), CS[ci - 2], CS[ci - 1], CS[ci]);
    if (ri >= 2) return line(v(ci, ri - 2), v(ci, ri - 1), CS[ri - 2], CS[ri - 1], CS[ri]);
    return ci > 0 ? v(ci - 1, ri) : v(ci, ri - 1);
}

// Interdependence: is D, valid only from tc - setup(pol) to tc + hold(!pol), still
// captured? Of the pairs that are not, only how many and the largest extra time x >= 0 on
// both sides that makes them so are reported: every pair is tried at x = 0, then the
// largest is halved down to kJointResolution, each round trying only the pairs that
// failed in the last round that had a failure (the others need less); if no round passed,
// a pair failing at the top of the span (kWindowGrowth) makes it infinite. Reported, not
// folded into the tables: the growth differs from point to point, and interpolating
// grown values put setup 20 ps or more above the border between grid points
// (char_resim's 10 % bracket failed on it).
void joint_check(CellBench& fb, const std::vector<Probe>& probes, CellResult& r) {
    const FlopSpec& f = fb.cell.flop;
    const auto& CS = constraint_slew_index();
    auto found = [&](Kind kd, bool pol, size_t ci, size_t ri) {
        for (auto& pr : probes)
            if (pr.kind == kd && pr.pol == pol && pr.ci == ci && pr.ri == ri && pr.pin == f.data) return pr.hi;
        throw std::logic_error("probe missing");
    };
    std::vector<Probe> win;
    for (size_t ci = 0; ci < CS.size(); ++ci)
        for (size_t ri = 0; ri < CS.size(); ++ri)
            for (bool pol : {true, false}) {
                Probe w{Kind::window, f.data, pol, ci, ri, 0, kWindowGrowth};
                w.win_setup = found(Kind::setup, pol, ci, ri);
                w.win_hold = found(Kind::hold, !pol, ci, ri);
                w.span_lo = 0;
                w.span_hi = kWindowGrowth;
                win.push_back(w);
            }
    auto failing = [&](const std::vector<const Probe*>& pp, double x) {
        std::vector<const Probe*> out;
        auto res = run_probes(fb, pp, std::vector<double>(pp.size(), x));
        for (size_t i = 0; i < pp.size(); ++i)
            if (!res[i].state_ok) out.push_back(pp[i]);
        return out;
    };
    std::vector<const Probe*> all;
    for (auto& w : win) all.push_back(&w);
    r.joint_total = static_cast<int>(win.size());
    auto fail = failing(all, 0.0);
    r.joint_fail = static_cast<int>(fail.size());
    r.joint_max = 0;
    if (fail.empty()) return;
    double lo = 0, hi = kWindowGrowth;
    bool passed = false;  // a round in which every pair passed (then the top passes too)
    while (hi - lo > kJointResolution) {
        const double x = (lo + hi) / 2;
        auto still = failing(fail, x);
        if (still.empty()) hi = x, passed = true;
        else lo = x, fail = still;
    }
    if (!passed && !failing(fail, kWindowGrowth).empty()) r.joint_max = std::numeric_limits<double>::infinity();
    else r.joint_max = hi;
}

}  // namespace

void constraint_search(CellBench& fb, CellResult& r) {
    const CellInfo& c = fb.cell;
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
        w.span_lo = wmin;
        probes.push_back(w);
    }
    for (auto* a : {&f.clear, &f.preset})
        if (!a->empty()) {
            Probe w{Kind::width, *a, false, 0, 0, wmin, kSearchHi};
            w.span_lo = wmin;
            probes.push_back(w);
        }

    // Setup and hold tables in waves of equal ci + ri: each later point starts at what its
    // found neighbours predict, the first point and the single values at a typical value.
    for (size_t wave = 0; wave + 1 < 2 * CS.size(); ++wave) {
        std::vector<Probe*> now;
        for (auto& pr : probes) {
            const bool grid = pr.kind == Kind::setup || pr.kind == Kind::hold;
            if (grid ? pr.ci + pr.ri != wave : wave != 0) continue;
            if (!grid || wave == 0) {  // nothing to predict from: walk out from a typical value
                pr.lo = pr.hi = pr.kind == Kind::width ? pr.span_lo : std::clamp(0.0, pr.span_lo, pr.span_hi);
                pr.seeded = true;
                pr.grow = kFirstStep;
            } else {
                std::map<std::pair<size_t, size_t>, double> found;
                for (auto& q : probes)
                    if (q.kind == pr.kind && q.pol == pr.pol && q.done) found[{q.ci, q.ri}] = q.hi;
                double g = predict(found, pr.ci, pr.ri);
                if (g > pr.span_lo && g < pr.span_hi) pr.lo = pr.hi = g, pr.seeded = true;  // else the whole span
                pr.grow = kSeedStep;
            }
            now.push_back(&pr);
        }
        search(fb, now, kSearchResolution);
    }

    joint_check(fb, probes, r);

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


}  // namespace sh::chr
