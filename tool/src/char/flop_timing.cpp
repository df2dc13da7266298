#include <algorithm>
#include <cmath>
#include <set>
#include <stdexcept>

#include "char/cell_bench.hpp"
#include "char/ngspice.hpp"
#include "char/sequential.hpp"

namespace sh::chr {
namespace {

struct Event {
    std::string pin;
    bool rise;
    std::string tag;  // init, d, clkq, quiet, async, release, or "" (preparation)
    bool q;           // flop state after the event
    // Only there for the energy of a clock edge that changes nothing (its rise and the fall
    // after it): the runs at larger loads, which feed only the arc tables, leave them out.
    bool power_only = false;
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
    s[s.size() - 2].power_only = s.back().power_only = true;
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

// The time line of one run: a slot per event, the input ramp then time for the output to
// settle (and its supply current to die out), 2.5 ns plus 30 ns per pF of load where an
// output switches. Events whose energy and delay this run does not measure are fast
// (the first slew): only the measured ones need the run's slew. A slot may hold two
// events (below); both name it.
struct Slot { size_t e; double start, ramp, len; bool measured; };

std::vector<Slot> timeline(const FlopSpec& f, const std::vector<Event>& seq, size_t si, size_t li) {
    const auto& S = slew_index();
    const auto& L = load_index();
    std::vector<Slot> out;
    double t = 0.1;
    bool prev = false;
    for (size_t e = 0; e < seq.size(); ++e) {
        const Event& ev = seq[e];
        if (li > 0 && ev.power_only) continue;
        // Input power and pin capacitance come from the smallest load; delay and arc energy
        // from every point.
        bool measured = ev.tag == "clkq" || ev.tag == "async" || (li == 0 && !ev.tag.empty() && ev.tag != "init");
        bool switches = e == 0 || ev.q != prev;
        prev = ev.q;
        // An unmeasured data edge goes with an unmeasured clock fall before it: the flop
        // captures nothing while the clock falls, so the two need not wait for each other.
        const Slot* host = out.empty() ? nullptr : &out.back();
        if (!measured && host && !host->measured && ev.pin == f.data && seq[host->e].pin == f.clock && !seq[host->e].rise) {
            Slot with = *host;
            with.e = e;
            out.push_back(with);
            continue;
        }
        double ramp = ramp_of(S[measured ? si : 0]);
        double len = ramp + 2.5 + (switches ? 30.0 * L[li] : 0.0);
        out.push_back({e, t, ramp, len, measured});
        t += len;
    }
    // At larger loads nothing after the last measured event is needed.
    if (li > 0)
        while (!out.back().measured) out.pop_back();
    return out;
}

}  // namespace

void timing_bench(CellBench& b, CellResult& r) {
    const CellInfo& c = b.cell;
    const FlopSpec& f = c.flop;
    const double V = b.corner.vdd;
    const auto& S = slew_index();
    const auto& L = load_index();
    const auto seq = timing_sequence(f);
    auto t50 = [](const Slot& s) { return s.start + s.ramp / 2 + 0.05; };
    const size_t capS = std::min<size_t>(2, S.size() - 1);
    const std::string h = fmt(kDelayTh * V), lo = fmt(kSlewLo * V), hi = fmt(kSlewHi * V);

    std::vector<Run> runs, arc_runs;  // arc_runs: the larger loads, arcs only
    for (size_t si = 0; si < S.size(); ++si)
        for (size_t li = 0; li < L.size(); ++li) {
            std::string id = "s" + std::to_string(si) + "l" + std::to_string(li);
            const auto tl = timeline(f, seq, si, li);
            Run run;
            run.load = L[li];
            run.tstop = tl.back().start + tl.back().len + 0.1;
            for (auto& in : c.inputs) run.drv[in].v0 = !(in == f.clock || in == f.data);  // async pins idle high
            for (auto& s : tl) run.drv[seq[s.e].pin].edges.push_back({t50(s), s.ramp});
            auto m = [&](const std::string& x) { run.meas.push_back(x); };
            bool prev = false;
            for (auto& s : tl) {
                const Event& ev = seq[s.e];
                std::string ts = sec(s.start), te = sec(s.start + s.len);
                std::string sx = std::to_string(s.e) + "_" + id;
                std::string in = node_in(ev.pin), ie = ev.rise ? "RISE" : "FALL";
                for (size_t oi = 0; oi < f.outs.size(); ++oi) {
                    std::string out = node_out(f.outs[oi].first);
                    m("f" + std::to_string(oi) + "_" + sx + " FIND " + out + " AT=" + te);
                    if (s.e == 0 || (ev.tag != "clkq" && ev.tag != "async")) continue;
                    bool was = out_level(f.outs[oi], prev), now = out_level(f.outs[oi], ev.q);
                    if (was == now) continue;
                    std::string oe = now ? "RISE" : "FALL";
                    m("d" + std::to_string(oi) + "_" + sx + " TRIG " + in + " VAL=" + h + " TD=" + ts + " " + ie + "=1 TARG " + out + " VAL=" + h +
                      " TD=" + ts + " " + oe + "=1");
                    m("t" + std::to_string(oi) + "_" + sx + " TRIG " + out + " VAL=" + (now ? lo : hi) + " TD=" + ts + " " + oe + "=1 TARG " + out +
                      " VAL=" + (now ? hi : lo) + " TD=" + ts + " " + oe + "=1");
                }
                prev = ev.q;
                if (s.measured) {
                    m("e_" + sx + " INTEG " + supply() + " FROM=" + ts + " TO=" + te);
                    m(leakage_before("q_" + sx, s.start));
                    if (si == capS && li == 0) m("c_" + sx + " INTEG " + input_current(ev.pin) + " FROM=" + ts + " TO=" + te);
                }
            }
            (li == 0 ? runs : arc_runs).push_back(run);
        }
    // Leakage: one run at the fastest slew through the events, pausing kLeakSettle after the
    // first time each quiet state is reached; the mean supply current over the pause's last
    // 100 ns. Internal nodes of series stacks settle through leakage: 2 ns after RESET_B
    // falls, dfrtp_1 still draws 37 nA; after 1 us, 0.58 nA; its DC operating point is 0.53 nA.
    std::vector<size_t> leak_events;
    {
        std::map<std::string, bool> lv;
        for (auto& in : c.inputs) lv[in] = !(in == f.clock || in == f.data);
        std::set<std::string> seen;
        Run run;
        run.load = L[0];
        run.maxstep_ns = 2.0;
        for (auto& in : c.inputs) run.drv[in].v0 = !(in == f.clock || in == f.data);
        const auto tl = timeline(f, seq, 0, 0);  // every event, all at the first slew
        double pause = 0;                        // of the pauses so far
        for (size_t e = 0; e < seq.size(); ++e) {
            lv[seq[e].pin] = seq[e].rise;
            if (!seen.insert(state_when(c, lv, seq[e].q)).second) continue;
            for (size_t x = leak_events.empty() ? 0 : leak_events.back() + 1; x <= e; ++x)
                run.drv[seq[x].pin].edges.push_back({t50(tl[x]) + pause, tl[x].ramp});
            leak_events.push_back(e);
            double end = tl[e].start + tl[e].len + pause + kLeakSettle;
            run.meas.push_back("l_" + std::to_string(e) + " AVG " + supply() + " FROM=" + sec(end - 100.0) + " TO=" + sec(end));
            run.tstop = end + 0.1;
            pause += kLeakSettle;
        }
        runs.push_back(run);
    }
    auto res = b.run(runs, Accuracy::tables);
    auto arc_res = b.run(arc_runs, Accuracy::arcs);
    res.insert(arc_res.begin(), arc_res.end());
    const std::string& log = b.log();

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
            for (auto& s : timeline(f, seq, si, li)) {
                const size_t e = s.e;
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
                if (s.measured) {
                    double q = need(res, "e_" + sx, log) - need(res, "q_" + sx, log) * s.len * 1e-9;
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

}  // namespace sh::chr
