#include "size/sizer.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <future>
#include <stdexcept>

namespace sh::size {
namespace {

double round2(double v) { return std::round(v * 100) / 100; }

double interp(const std::vector<double>& x, const std::vector<double>& y, double at) {
    if (at <= x.front()) return y.front();
    for (size_t i = 1; i < x.size(); ++i)
        if (at <= x[i]) return y[i - 1] + (y[i] - y[i - 1]) * (at - x[i - 1]) / (x[i] - x[i - 1]);
    return y.back();
}

// Candidate geometries, weakest first: minimum width with L from 4 um down to 0.15, then
// L = 0.15 with growing width. Vx (the diode's |VGS| at IB) falls along the list.
std::vector<Geom> coarse_candidates() {
    std::vector<Geom> c;
    for (double l : {8.0, 6.0, 5.0, 4.0, 3.0, 2.0, 1.5, 1.2, 1.0, 0.8, 0.6, 0.5, 0.4, 0.3, 0.25, 0.2, 0.15}) c.push_back({0.42, l});
    for (double w : {0.5, 0.6, 0.7, 0.85, 1.0, 1.2, 1.5, 2.0, 2.5, 3.0, 4.0}) c.push_back({w, 0.15});
    return c;
}

// Eleven geometries between two neighbouring candidates (same W or same L), on 0.01 um.
std::vector<Geom> refine(const Geom& a, const Geom& b) {
    std::vector<Geom> r;
    for (int i = 0; i <= 10; ++i) {
        double t = i / 10.0;
        Geom g{round2(a.w + (b.w - a.w) * t), round2(a.l + (b.l - a.l) * t)};
        if (r.empty() || r.back().w != g.w || r.back().l != g.l) r.push_back(g);
    }
    return r;
}

double mean_vx(const std::vector<StaticPoint>& pts, const std::vector<unsigned>& rows) {
    double s = 0;
    for (unsigned r : rows) s += pts[r].vx;
    return s / rows.size();
}
double mean_ib(const std::vector<StaticPoint>& pts, const std::vector<unsigned>& rows) {
    double s = 0;
    for (unsigned r : rows) s += std::fabs(pts[r].ib);
    return s / rows.size();
}

// The admissible geometry whose Vx is closest to the target. Admissible: IB >= kIbMin of
// nominal. On SKY130 the target leaves M5 only VDD - Vx ~ 0.26 V at tt, and M5's channel-length
// modulation alone costs ~10 % of IB there (L = 0.5 mirror, diode at VSD ~ 0.7 V); W5 is
// widened afterwards to restore IB (step 4b). A candidate below 80 % means M5 is pushed into
// triode, which no W5 correction makes a current source again.
constexpr double kIbMin = 0.80;
// W5 on a 0.04 um grid, so that it folds into equal fingers on the 5 nm grid (<= 1 % of IB).
double round_w5(double w) { return std::round(w / 0.04) * 0.04; }
size_t closest(const std::vector<double>& vx, const std::vector<double>& ib, double ib_nom, double target) {
    size_t b = vx.size();
    for (size_t i = 0; i < vx.size(); ++i)
        if (ib[i] >= kIbMin * ib_nom && (b == vx.size() || std::fabs(vx[i] - target) < std::fabs(vx[b] - target))) b = i;
    if (b == vx.size()) throw std::runtime_error("no candidate keeps M5 a current source (IB below 80 % of nominal everywhere)");
    return b;
}

}  // namespace

SizeResult size_gate(const CsGate& g, const Mirror& m, const SizeOptions& o) {
    using clock = std::chrono::steady_clock;
    const auto t0 = clock::now();
    auto el = [&] { return std::chrono::duration<double>(clock::now() - t0).count(); };
    const auto& K = chr::corners("sizing");
    const size_t T = chr::typical_index(K);  // "tt" below: the spec's typical corner
    const std::string cell = g.sub.name;
    SizeResult R;

    // 1. VT of M1 (against VSB) and M2 at every corner, then the self-consistent target.
    std::vector<double> vsb;
    for (int i = 0; i <= 12; ++i) vsb.push_back(0.1 * i);
    if (g.dev("M2").s != "VGND")
        std::fprintf(stderr, "%s: M2 source is %s, not VGND: VT2 taken at VSB = 0 (stack node at the rail when on)\n",
                     cell.c_str(), g.dev("M2").s.c_str());
    std::vector<std::future<CornerVt>> fv;
    for (size_t c = 0; c < K.size(); ++c)
        fv.push_back(std::async(std::launch::async, [&, c] {
            CornerVt v;
            v.corner = K[c].name;
            v.vdd = K[c].vdd;
            v.vsb = vsb;
            v.vt1 = extract_vt(g.dev("M1"), K[c], vsb, o.work, cell + "_vt1_" + K[c].name, o.lib);
            v.vt2 = extract_vt(g.dev("M2"), K[c], {0.0}, o.work, cell + "_vt2_" + K[c].name, o.lib)[0];
            // Vx = |VT1(VSB = VDD - Vx)| + VT2: contraction (dVT1/dVSB < 1), fixed point.
            double x = v.vt1[0] + v.vt2;
            for (int it = 0; it < 100; ++it) x = interp(vsb, v.vt1, v.vdd - x) + v.vt2;
            v.vx_target = x;
            v.vsb1 = v.vdd - x;
            v.vt1_at = interp(vsb, v.vt1, v.vsb1);
            return v;
        }));
    for (size_t c = 0; c < K.size(); ++c) {
        R.vt.push_back(fv[c].get());
        std::fprintf(stderr, "%s: VT %s: |VT1| = %.3f V at VSB %.3f, VT2 = %.3f V, Vx target %.3f V (%.1f s)\n",
                     cell.c_str(), K[c].name.c_str(), R.vt.back().vt1_at, R.vt.back().vsb1, R.vt.back().vt2,
                     R.vt.back().vx_target, el());
    }

    // 2. M5 mirrors the bias-mirror diode at the same L: W5 = Wd * IB / IREF.
    const auto& d = m.diode_dev();
    R.m5 = {round_w5(d.w_um * g.ib / m.iref), d.l_um};
    if (R.m5.w < 0.42) throw std::runtime_error(g.sub.file + ": IB too small for the mirror (W5 < 0.42 um)");

    auto variant = [&](const Geom& a3, const Geom& a4) {
        return Overrides{{g.dev("M3").name, a3}, {g.dev("M4").name, a4}, {g.dev("M5").name, R.m5}};
    };
    auto mean_state = [&](const std::vector<StaticPoint>& p, bool low, bool ib) {
        return ib ? mean_ib(p, low ? R.low_rows : R.high_rows) : mean_vx(p, low ? R.low_rows : R.high_rows);
    };
    // Output state of each input combination, from a mid-size variant at tt.
    {
        auto p = static_points(g, m, {variant({0.42, 0.5}, {0.42, 0.5})}, K[T], o.work, cell + "_states", o.lib)[0];
        for (unsigned r = 0; r < p.size(); ++r) (p[r].vout > 0.5 * p[r].vx ? R.high_rows : R.low_rows).push_back(r);
        if (R.low_rows.empty() || R.high_rows.empty())
            throw std::runtime_error(g.sub.file + ": output never low or never high in the static states");
    }

    // 3-4. Coarse then fine sweep at corner k: the geometry whose Vx in `low` (M3 the diode) or
    // high (M4 the diode) state is closest to that corner's own target.
    auto size_state = [&](size_t k, bool low, const std::string& tag, Geom other, bool keep_sweep, double* vx_at) {
        const double target = R.vt[k].vx_target;
        auto cand = coarse_candidates();
        std::vector<Overrides> vars;
        for (auto& c : cand) vars.push_back(variant(c, c));
        auto pts = static_points(g, m, vars, K[k], o.work, cell + "_sweep_" + tag, o.lib);
        std::vector<double> v, ib;
        for (auto& p : pts) v.push_back(mean_state(p, low, false)), ib.push_back(mean_state(p, low, true));
        if (keep_sweep) {  // the first pass's tt sweep goes into the report
            auto& sw = low ? R.sweep3 : R.sweep4;
            for (size_t i = 0; i < cand.size(); ++i) sw.push_back({cand[i], v[i], ib[i]});
        }
        size_t c = closest(v, ib, g.ib, target);
        size_t nb = (v[c] > target) ? std::min(c + 1, v.size() - 1) : (c ? c - 1 : 0);  // Vx falls along the list
        auto fine = refine(cand[std::min(c, nb)], cand[std::max(c, nb)]);
        vars.clear();
        for (auto& f : fine) vars.push_back(low ? variant(f, other) : variant(other, f));
        pts = static_points(g, m, vars, K[k], o.work, cell + "_fine_" + tag, o.lib);
        v.clear(), ib.clear();
        for (auto& p : pts) v.push_back(mean_state(p, low, false)), ib.push_back(mean_state(p, low, true));
        size_t b = closest(v, ib, g.ib, target);
        *vx_at = v[b];
        return fine[b];
    };
    // Vx per state and corner of the current sizing.
    auto evaluate = [&](const std::string& tag) {
        std::vector<std::future<std::vector<StaticPoint>>> fp;
        for (size_t c = 0; c < K.size(); ++c)
            fp.push_back(std::async(std::launch::async, [&, c] {
                return static_points(g, m, {variant(R.m3, R.m4)}, K[c], o.work, cell + "_" + tag + "_" + K[c].name, o.lib)[0];
            }));
        std::vector<std::vector<StaticPoint>> out;
        for (auto& f : fp) out.push_back(f.get());
        return out;
    };

    // Each state's diode is sized at its binding corner: the corner where that state's Vx
    // stands highest above the corner's own target (above it the core crowbars, below it only
    // hysteresis and delay are added), so that no corner exceeds the condition. Start at tt;
    // move to the worst corner while one exceeds by more than kExceed. M5 is widened after
    // each step so that IB at tt is the chosen IB: the target leaves M5 little headroom and
    // its channel-length modulation costs ~10 % of IB there.
    constexpr double kExceed = 0.005;
    R.m3 = R.m4 = {0.42, 0.5};
    size_t k3 = T, k4 = T;
    std::vector<std::vector<StaticPoint>> at;
    for (int it = 0;; ++it) {
        if (it >= 8) throw std::runtime_error(g.sub.file + ": sizing does not converge");
        const std::string tag = std::to_string(it + 1);
        double v3 = 0, v4 = 0;
        // The two states side by side (each sweep holds the other diode at its last size).
        auto f3 = std::async(std::launch::async, size_state, k3, true, "low" + tag, R.m4, it == 0, &v3);
        auto f4 = std::async(std::launch::async, size_state, k4, false, "high" + tag, R.m3, it == 0, &v4);
        R.m3 = f3.get();
        R.m4 = f4.get();
        std::fprintf(stderr, "%s: pass %d: M3 %.2f/%.2f (Vx low %.3f at %s), M4 %.2f/%.2f (Vx high %.3f at %s), M5 %.2f/%.2f (%.1f s)\n",
                     cell.c_str(), it + 1, R.m3.w, R.m3.l, v3, K[k3].name.c_str(), R.m4.w, R.m4.l, v4, K[k4].name.c_str(),
                     R.m5.w, R.m5.l, el());
        at = evaluate("pass" + tag);
        // 4b. W5 for the chosen IB at tt (mean over both states).
        const double ib_tt = 0.5 * (mean_state(at[T], true, true) + mean_state(at[T], false, true));
        const Geom w5{round_w5(R.m5.w * g.ib / ib_tt), R.m5.l};
        size_t n3 = k3, n4 = k4;
        double e3 = kExceed, e4 = kExceed;
        for (size_t c = 0; c < K.size(); ++c) {
            const double d3 = mean_state(at[c], true, false) - R.vt[c].vx_target;
            const double d4 = mean_state(at[c], false, false) - R.vt[c].vx_target;
            if (d3 > e3) e3 = d3, n3 = c;
            if (d4 > e4) e4 = d4, n4 = c;
        }
        std::fprintf(stderr, "%s: pass %d: IB at %s %.2f uA; binding corners low %s, high %s\n", cell.c_str(), it + 1,
                     K[T].section.c_str(), ib_tt * 1e6, K[n3].name.c_str(), K[n4].name.c_str());
        const bool w5_same = std::fabs(w5.w - R.m5.w) < 1e-9;
        if (w5_same && n3 == k3 && n4 == k4) break;
        R.m5 = w5, k3 = n3, k4 = n4;
    }
    R.corner3 = k3, R.corner4 = k4;
    R.tt_low = mean_state(at[k3], true, false), R.tt_high = mean_state(at[k4], false, false);

    // 5. The sized gate at every corner.
    for (size_t c = 0; c < K.size(); ++c) {
        const auto& p = at[c];
        auto state = [&](const std::vector<unsigned>& rows) {
            StateVx s{1e9, -1e9, 0};
            for (unsigned r : rows) s.lo = std::min(s.lo, p[r].vx), s.hi = std::max(s.hi, p[r].vx), s.ib += p[r].ib / rows.size();
            return s;
        };
        R.low.push_back(state(R.low_rows));
        R.high.push_back(state(R.high_rows));
        std::fprintf(stderr, "%s: corner %zu of %zu %s: Vx low %.3f..%.3f, high %.3f..%.3f, target %.3f (%.1f s)\n",
                     cell.c_str(), c + 1, K.size(), K[c].name.c_str(), R.low.back().lo, R.low.back().hi, R.high.back().lo,
                     R.high.back().hi, R.vt[c].vx_target, el());
    }
    return R;
}

}  // namespace sh::size
