#include "char/characterize.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>
#include <stdexcept>

#include "char/cell_bench.hpp"
#include "char/deck.hpp"
#include "char/ngspice.hpp"
#include "char/sequential.hpp"

namespace sh::chr {
namespace {

std::string when_text(const std::vector<std::string>& ins, unsigned row) {
    std::string s;
    for (size_t b = 0; b < ins.size(); ++b) s += (s.empty() ? "" : "&") + std::string(row >> b & 1 ? "" : "!") + ins[b];
    return s;
}

struct Vec { size_t in; unsigned row0; bool positive; };  // row0: input `in` = 0, side inputs set

}  // namespace

std::string job_key(const CellInfo& c, const Corner& k) {
    std::ostringstream o;
    o << kBenchVersion << "|" << k.name << "|" << k.section << "|" << k.temp_c << "|" << k.vdd << "|";
    for (double v : slew_index()) o << v << ",";
    for (double v : load_index()) o << v << ",";
    if (c.is_flop) {
        o << "|flop|";
        for (double v : constraint_slew_index()) o << v << ",";
    }
    o << "|" << c.input_text;
    return hash_hex(o.str());
}

CellResult characterize(const CellInfo& c, const Corner& k, const Paths& p) {
    if (c.is_flop) {
        CellResult r = characterize_flop(c, k, p);
        r.key = job_key(c, k);
        return r;
    }
    if (c.uses_vbp)
        throw std::runtime_error(c.schematic + ": cell uses VBP as a bias; the characteriser has no bias bench yet");
    CellResult r;
    r.key = job_key(c, k);
    const size_t n = c.inputs.size();
    if (n > 10) throw std::runtime_error(c.schematic + ": too many inputs for exhaustive DC evaluation");
    const unsigned rows = 1u << n;
    const double V = k.vdd;

    // --- DC bench: every input state, one instance each.
    std::ostringstream dc;
    dc << deck_header(c, k, p, "DC states and leakage");
    for (unsigned row = 0; row < rows; ++row) {
        std::map<std::string, std::string> sig;
        std::string id = "s" + std::to_string(row);
        for (size_t b = 0; b < n; ++b) sig[c.inputs[b]] = (row >> b & 1) ? "vdd" + id : "0";
        dc << deck_instance(c, id, V, sig);
    }
    dc << ".control\nop\n";
    for (unsigned row = 0; row < rows; ++row) {
        dc << "print i(vdds" << row << ")\n";
        for (auto& o : c.outputs) dc << "print v(os" << row << "_" << o << ")\n";
    }
    dc << ".endc\n.end\n";
    auto dcr = run_ngspice(p.work, "dc", dc.str());
    const std::string dclog = p.work + "/dc.log";

    std::map<std::string, std::vector<bool>> table;  // output -> value per row
    double leak_sum = 0;
    for (unsigned row = 0; row < rows; ++row) {
        double i = need(dcr, "i(vdds" + std::to_string(row) + ")", dclog);
        double nw = -i * V * 1e9;
        leak_sum += nw;
        if (c.kind == CellKind::logic) r.leaks.push_back({when_text(c.inputs, row), nw});
        for (auto& o : c.outputs) {
            double v = need(dcr, "v(os" + std::to_string(row) + "_" + o + ")", dclog);
            if (v > 0.8 * V) table[o].push_back(true);
            else if (v < 0.2 * V) table[o].push_back(false);
            else
                throw std::runtime_error(dclog + ": " + c.name + " output " + o + " settles at " + fmt(v) + " V for " +
                                         (n ? when_text(c.inputs, row) : std::string("no inputs")) +
                                         " (not a static CMOS level; sequential/analog cells need a .func-driven bench)");
        }
    }
    if (c.kind == CellKind::tie) r.leaks.push_back({"", leak_sum});

    // Function: the .func if present (checked against DC), else from the DC truth table.
    for (auto& o : c.outputs) {
        const OutputFunc* f = nullptr;
        for (auto& x : c.funcs) if (x.pin == o) f = &x;
        if (f) {
            for (unsigned row = 0; row < rows; ++row) {
                std::map<std::string, bool> in;
                for (size_t b = 0; b < n; ++b) in[c.inputs[b]] = row >> b & 1;
                if (eval(f->expr, in) != table[o][row])
                    throw std::runtime_error(c.func_file + ": " + o + " = " + to_liberty(f->expr) + " disagrees with DC simulation at " +
                                             k.name + " for " + (n ? when_text(c.inputs, row) : "no inputs") + " (see " + dclog + ")");
            }
            r.funcs.push_back({o, to_liberty(f->expr)});
        } else {
            r.funcs.push_back({o, sop_from_table(c.inputs, table[o])});
        }
    }
    if (c.kind == CellKind::tie) return r;

    // --- Arcs: for each input/output pair, the first sensitising side-input state of
    // each polarity (a non-unate arc gets both, merged by worst case).
    struct Arc { size_t in; std::string out; std::vector<Vec> vecs; };
    std::vector<Arc> arcs;
    for (size_t i = 0; i < n; ++i)
        for (auto& o : c.outputs) {
            Arc a{i, o, {}};
            bool have_pos = false, have_neg = false;
            for (unsigned row = 0; row < rows; ++row) {
                if (row >> i & 1) continue;
                bool v0 = table[o][row], v1 = table[o][row | 1u << i];
                if (v0 == v1) continue;
                bool pos = v1;
                if ((pos && have_pos) || (!pos && have_neg)) continue;
                (pos ? have_pos : have_neg) = true;
                a.vecs.push_back({i, row, pos});
            }
            if (!a.vecs.empty()) arcs.push_back(a);
        }

    std::map<size_t, size_t> first_arc;  // input -> arc whose bench gives its pin capacitance
    for (size_t a = arcs.size(); a-- > 0;) first_arc[arcs[a].in] = a;
    const auto& S = slew_index();
    const auto& L = load_index();
    const double settle = 15.0;  // ns after the ramp for the output to settle
    // A run per (arc vector, slew, load): the input rises at t1 and falls a window W later;
    // each edge's energy is integrated over its window, less the leakage at its start.
    const double t1 = 0.2;
    auto window = [&](size_t si) { return 2 * ramp_of(S[si]) + settle; };
    const size_t capS = std::min<size_t>(2, S.size() - 1);  // pin cap: moderate slew, smallest load

    CellBench bench(c, k, p);
    std::vector<Run> runs;
    const std::string h = fmt(kDelayTh * V), lo = fmt(kSlewLo * V), hi = fmt(kSlewHi * V);
    for (size_t a = 0; a < arcs.size(); ++a)
        for (size_t v = 0; v < arcs[a].vecs.size(); ++v)
            for (size_t si = 0; si < S.size(); ++si)
                for (size_t li = 0; li < L.size(); ++li) {
                    const Vec& vec = arcs[a].vecs[v];
                    std::string id = "a" + std::to_string(a) + "v" + std::to_string(v) + "s" + std::to_string(si) + "l" + std::to_string(li);
                    const double T = ramp_of(S[si]), W = window(si), t2 = t1 + W;
                    Run run;
                    run.load = L[li];
                    run.tstop = t2 + W + 0.1;
                    for (size_t b = 0; b < n; ++b) run.drv[c.inputs[b]].v0 = vec.row0 >> b & 1;
                    // Each ramp starts 50 ps into its window: the leakage is read before it.
                    run.drv[c.inputs[vec.in]] = Drive{false, {{t1 + 0.05 + T / 2, T}, {t2 + 0.05 + T / 2, T}}};
                    const std::string in = node_in(c.inputs[vec.in]), out = node_out(arcs[a].out);
                    auto m = [&](const std::string& x) { run.meas.push_back(x); };
                    for (int e = 0; e < 2; ++e) {  // e=0 input rise, e=1 input fall
                        std::string ie = e ? "FALL" : "RISE";
                        bool orise = (e == 0) == vec.positive;
                        std::string oe = orise ? "RISE" : "FALL";
                        std::string sfx = id + (e ? "f" : "r");
                        double ts = e ? t2 : t1;
                        m("d" + sfx + " TRIG " + in + " VAL=" + h + " " + ie + "=1 TARG " + out + " VAL=" + h + " " + oe + "=1");
                        m("t" + sfx + " TRIG " + out + " VAL=" + (orise ? lo : hi) + " " + oe + "=1 TARG " + out + " VAL=" +
                          (orise ? hi : lo) + " " + oe + "=1");
                        m("e" + sfx + " INTEG " + supply() + " FROM=" + sec(ts) + " TO=" + sec(ts + W));
                        m(leakage_before("q" + sfx, ts));
                        m("f" + sfx + " FIND " + out + " AT=" + sec(ts + W));
                        if (v == 0 && si == capS && li == 0 && first_arc[vec.in] == a)
                            m("c" + sfx + " INTEG " + input_current(c.inputs[vec.in]) + " FROM=" + sec(ts) + " TO=" + sec(ts + W));
                    }
                    runs.push_back(run);
                }
    auto res = bench.run(runs, Accuracy::tables);
    const std::string& log = bench.log();

    std::map<size_t, PinCap> caps;
    for (size_t a = 0; a < arcs.size(); ++a) {
        ArcResult ar;
        ar.from = c.inputs[arcs[a].in];
        ar.to = arcs[a].out;
        bool pos = false, neg = false;
        for (auto& v : arcs[a].vecs) (v.positive ? pos : neg) = true;
        ar.sense = pos && neg ? "non_unate" : pos ? "positive_unate" : "negative_unate";
        const size_t N = S.size() * L.size();
        for (auto* t : {&ar.cell_rise, &ar.cell_fall, &ar.rise_tr, &ar.fall_tr, &ar.rise_pow, &ar.fall_pow})
            t->assign(N, -1e30);
        for (size_t v = 0; v < arcs[a].vecs.size(); ++v)
            for (size_t si = 0; si < S.size(); ++si)
                for (size_t li = 0; li < L.size(); ++li) {
                    std::string id = "a" + std::to_string(a) + "v" + std::to_string(v) + "s" + std::to_string(si) + "l" + std::to_string(li);
                    size_t x = si * L.size() + li;
                    for (int e = 0; e < 2; ++e) {
                        std::string sfx = id + (e ? "f" : "r");
                        bool orise = (e == 0) == arcs[a].vecs[v].positive;
                        double fin = need(res, "f" + sfx, log);
                        const double W = window(si);
                        if (std::fabs(fin - (orise ? V : 0)) > 0.05 * V)
                            throw std::runtime_error(log + ": " + c.name + " " + ar.from + "->" + ar.to + " output not settled at the end of the " +
                                                     fmt(W) + " ns window (slew " + fmt(S[si]) + " ns, load " + fmt(L[li]) + " pF)");
                        double d = need(res, "d" + sfx, log) * 1e9;
                        double t = need(res, "t" + sfx, log) * 1e9;
                        // Energy drawn from VPWR over the event, leakage removed, minus the
                        // C*V^2 the supply spends charging the load on a rising output.
                        double q = need(res, "e" + sfx, log) - need(res, "q" + sfx, log) * W * 1e-9;
                        double ej = -q * V - (orise ? L[li] * 1e-12 * V * V : 0.0);
                        double pj = ej * 1e12;
                        auto put = [&](std::vector<double>& tab, double val) { tab[x] = std::max(tab[x], val); };
                        put(orise ? ar.cell_rise : ar.cell_fall, d);
                        put(orise ? ar.rise_tr : ar.fall_tr, t);
                        put(orise ? ar.rise_pow : ar.fall_pow, pj);
                        if (v == 0 && si == capS && li == 0 && first_arc[arcs[a].in] == a) {
                            double qi = std::fabs(need(res, "c" + sfx, log));
                            (e == 0 ? caps[arcs[a].in].rise_pf : caps[arcs[a].in].fall_pf) = qi / V * 1e12;
                        }
                    }
                }
        for (auto* t : {&ar.cell_rise, &ar.cell_fall, &ar.rise_tr, &ar.fall_tr, &ar.rise_pow, &ar.fall_pow})
            for (double& d : *t)
                if (d < -1e29) throw std::runtime_error(log + ": arc " + ar.from + "->" + ar.to + " lacks an output edge");
        r.arcs.push_back(ar);
        if (first_arc[arcs[a].in] == a) caps[arcs[a].in].pin = ar.from;
    }
    for (size_t i = 0; i < n; ++i) {
        if (!caps.count(i)) throw std::runtime_error(c.schematic + ": input " + c.inputs[i] + " controls no output (no arc)");
        r.caps.push_back(caps[i]);
    }
    return r;
}

}  // namespace sh::chr
