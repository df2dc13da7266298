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

// The admissible geometry (M5 still a current source: IB >= kIbMin of nominal) whose Vx is
// closest to the target.
constexpr double kIbMin = 0.95;
size_t closest(const std::vector<double>& vx, const std::vector<double>& ib, double ib_nom, double target) {
    size_t b = vx.size();
    for (size_t i = 0; i < vx.size(); ++i)
        if (ib[i] >= kIbMin * ib_nom && (b == vx.size() || std::fabs(vx[i] - target) < std::fabs(vx[b] - target))) b = i;
    if (b == vx.size()) throw std::runtime_error("no candidate keeps M5 in saturation (IB below 95 % of nominal everywhere)");
    return b;
}

}  // namespace

SizeResult size_gate(const CsGate& g, const Mirror& m, const SizeOptions& o) {
    using clock = std::chrono::steady_clock;
    const auto t0 = clock::now();
    auto el = [&] { return std::chrono::duration<double>(clock::now() - t0).count(); };
    const auto& K = chr::corners();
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
    const double target = R.vt[0].vx_target;  // sizing corner: tt (first)

    // 2. M5 mirrors the bias-mirror diode at the same L: W5 = Wd * IB / IREF.
    const auto& d = m.diode_dev();
    R.m5 = {round2(d.w_um * g.ib / m.iref), d.l_um};
    if (R.m5.w < 0.42) throw std::runtime_error(g.sub.file + ": IB too small for the mirror (W5 < 0.42 um)");

    auto variant = [&](const Geom& a3, const Geom& a4) {
        return Overrides{{g.dev("M3").name, a3}, {g.dev("M4").name, a4}, {g.dev("M5").name, R.m5}};
    };
    // 3. Coarse sweep at tt: variant k has M3 = M4 = candidate k.
    auto cand = coarse_candidates();
    std::vector<Overrides> vars;
    for (auto& c : cand) vars.push_back(variant(c, c));
    auto pts = static_points(g, m, vars, K[0], o.work, cell + "_sweep", o.lib);
    // Output state of each input combination, from the middle candidate.
    const auto& mid = pts[cand.size() / 2];
    for (unsigned r = 0; r < mid.size(); ++r)
        (mid[r].vout > 0.5 * mid[r].vx ? R.high_rows : R.low_rows).push_back(r);
    if (R.low_rows.empty() || R.high_rows.empty())
        throw std::runtime_error(g.sub.file + ": output never low or never high in the static states");
    std::vector<double> v3, v4, i3, i4;  // low state: M3 is the diode; high state: M4
    for (auto& p : pts) {
        v3.push_back(mean_vx(p, R.low_rows)), v4.push_back(mean_vx(p, R.high_rows));
        i3.push_back(mean_ib(p, R.low_rows)), i4.push_back(mean_ib(p, R.high_rows));
    }
    std::fprintf(stderr, "%s: coarse sweep %zu geometries at tt done (%.1f s)\n", cell.c_str(), cand.size(), el());
    for (size_t i = 0; i < cand.size(); ++i)
        R.sweep3.push_back({cand[i], v3[i], i3[i]}), R.sweep4.push_back({cand[i], v4[i], i4[i]});
    // Refine between the closest admissible candidate and its neighbour towards the target.
    auto pair_of = [&](const std::vector<double>& v, const std::vector<double>& ib) {
        size_t c = closest(v, ib, g.ib, target);
        size_t nb = (v[c] > target) ? std::min(c + 1, v.size() - 1) : (c ? c - 1 : 0);  // Vx falls along the list
        return refine(cand[std::min(c, nb)], cand[std::max(c, nb)]);
    };
    auto f3 = pair_of(v3, i3), f4 = pair_of(v4, i4);

    // 4. Fine sweep (0.01 um steps), pick the closest admissible.
    vars.clear();
    size_t nf = std::max(f3.size(), f4.size());
    for (size_t i = 0; i < nf; ++i) vars.push_back(variant(f3[std::min(i, f3.size() - 1)], f4[std::min(i, f4.size() - 1)]));
    pts = static_points(g, m, vars, K[0], o.work, cell + "_fine", o.lib);
    std::vector<double> w3, w4, j3, j4;
    for (size_t i = 0; i < f3.size(); ++i) w3.push_back(mean_vx(pts[i], R.low_rows)), j3.push_back(mean_ib(pts[i], R.low_rows));
    for (size_t i = 0; i < f4.size(); ++i) w4.push_back(mean_vx(pts[i], R.high_rows)), j4.push_back(mean_ib(pts[i], R.high_rows));
    size_t c3 = closest(w3, j3, g.ib, target), c4 = closest(w4, j4, g.ib, target);
    R.m3 = f3[c3];
    R.m4 = f4[c4];
    R.tt_low = w3[c3], R.tt_high = w4[c4];
    std::fprintf(stderr, "%s: M3 %.2f/%.2f (Vx low %.3f), M4 %.2f/%.2f (Vx high %.3f), M5 %.2f/%.2f (%.1f s)\n", cell.c_str(),
                 R.m3.w, R.m3.l, R.tt_low, R.m4.w, R.m4.l, R.tt_high, R.m5.w, R.m5.l, el());

    // 5. The sized gate at every corner.
    std::vector<std::future<std::vector<std::vector<StaticPoint>>>> fp;
    for (size_t c = 0; c < K.size(); ++c)
        fp.push_back(std::async(std::launch::async, [&, c] {
            return static_points(g, m, {variant(R.m3, R.m4)}, K[c], o.work, cell + "_sized_" + K[c].name, o.lib);
        }));
    for (size_t c = 0; c < K.size(); ++c) {
        auto p = fp[c].get()[0];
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
