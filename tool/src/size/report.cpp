#include "size/report.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <regex>
#include <sstream>
#include <tuple>

#include "spec/spec.hpp"

namespace sh::size {
namespace {

std::string f(const char* spec, double v) {
    char b[64];
    std::snprintf(b, sizeof b, spec, v);
    return b;
}
std::string geom(const Geom& g) { return f("%.2f", g.w) + "/" + f("%.2f", g.l); }

}  // namespace

std::string report_md(const CsGate& g, const Mirror& m, const SizeResult& r) {
    const auto& K = chr::corners("sizing");
    const size_t T = chr::typical_index(K);
    const std::string& tt = K[T].section;
    std::ostringstream o;
    const std::string c = g.sub.name;
    o << "# CS-CMOS sizing: " << c << "\n\nWritten by `shsize` from `" << g.sub.file << "` and the bias mirror `"
      << m.sub.file << "`.\n\n## Condition\n\n"
      << "Ref. 000 (Sec. III): with the pfet sources of the core on node X, the core's pfet M1 and nfet M2 turn\n"
      << "on and off at the same input voltage when Vx = |VT1| + VT2. Above it both conduct over an input range\n"
      << "(CMOS-like crowbar), below it the gate shows hysteresis and extra delay. In each static state the bias\n"
      << "current IB flows through a diode-connected device: M3 (pfet, X->VGND, gate = output = 0) when the\n"
      << "output is low, so Vx = |VGS3(IB)|; M4 (nfet, X->VGND, gate = output = Vx) when it is high, so\n"
      << "Vx = VGS4(IB). (The paper's text swaps \"input LOW/HIGH\" for these two; its Fig. 5 description is\n"
      << "what is used here.) So M3 sets Vx(out low) and M4 sets Vx(out high), independently.\n\n"
      << "Roles: M1 = " << g.dev("M1").name << " (" << geom({g.dev("M1").w_um, g.dev("M1").l_um}) << "), M2 = "
      << g.dev("M2").name << " (" << geom({g.dev("M2").w_um, g.dev("M2").l_um}) << "), M3 = " << g.dev("M3").name
      << ", M4 = " << g.dev("M4").name << ", M5 = " << g.dev("M5").name << "; X = `" << g.x << "`, output `" << g.out
      << "`.\n\n## VT extraction\n\n"
      << "Maximum-gm linear extrapolation (ELR) on the kit models, at each device's own W/L: |VDS| = 50 mV,\n"
      << "|VGS| swept 0..VDD in 2 mV steps, VT = |VGS|(gm max) - |ID|/gm - |VDS|/2. M1's body is on VPB = VPWR and\n"
      << "its source on X, so its VT is taken as a function of VSB = VDD - Vx (0..1.2 V, 0.1 V steps) and the target\n"
      << "solved self-consistently: Vx = |VT1(VDD - Vx)| + VT2 (fixed-point iteration, linear interpolation).\n"
      << "M2's source is on VGND (VSB = 0).\n\n"
      << "| corner | VDD | T (C) | |VT1| at VSB=0 | VSB1 | |VT1| at VSB1 | VT2 | Vx target |\n|---|---|---|---|---|---|---|---|\n";
    for (size_t i = 0; i < K.size(); ++i) {
        auto& v = r.vt[i];
        o << "| " << K[i].name << " | " << f("%.2f", K[i].vdd) << " | " << f("%.0f", K[i].temp_c) << " | "
          << f("%.3f", v.vt1[0]) << " | " << f("%.3f", v.vsb1) << " | " << f("%.3f", v.vt1_at) << " | " << f("%.3f", v.vt2)
          << " | **" << f("%.3f", v.vx_target) << "** |\n";
    }
    o << "\n## Bias current and M5\n\nIB = " << f("%.1f", g.ib * 1e6) << " uA (chosen in the schematic header `cs-ib`, "
      << "with its justification there). The bias mirror's diode " << m.diode_dev().name << " is "
      << geom({m.diode_dev().w_um, m.diode_dev().l_um}) << " at IREF = " << f("%.1f", m.iref * 1e6)
      << " uA; M5 mirrors it at the same L. W5 starts at W_diode * IB / IREF and is widened until the gate draws\n"
      << "IB at " << tt << " in its sized static states (mean of both): the condition leaves M5 only VDD - Vx of headroom\n"
      << "(" << f("%.2f", r.vt[T].vdd - r.vt[T].vx_target) << " V at " << tt << "), and M5's channel-length modulation against the diode (VSD = VSG) costs\n"
      << "about 10 % of IB there. M5 = **" << geom(r.m5) << "**.\n\n"
      << "## Sizing M3 and M4\n\nStatic operating points of the whole gate (inputs at 0 / VDD, biased from\n"
      << "biasmirror_1) for each candidate geometry; a fine sweep (0.01 um steps) inside the bracketing pair\n"
      << "picks the geometry whose Vx is closest to the target of the sizing corner.\n\n"
      << "Each diode is sized at its **binding corner**: the corner where its state's Vx stands highest above\n"
      << "that corner's own |VT1| + VT2. Above the condition the core crowbars during a transition (supply\n"
      << "current spikes: the noise this family exists to remove); below it only hysteresis and delay are\n"
      << "added. Sizing starts at " << tt << " and moves to the worst corner while any corner exceeds its target by more\n"
      << "than 5 mV; so Vx sits on the condition at the binding corner and below it at the others.\n"
      << "Binding corner: M3 (out low) " << K[r.corner3].name << ", M4 (out high) " << K[r.corner4].name << ".\n\n"
      << "Admissible: IB >= 80 % of nominal (below that M5 is in triode and no longer a current source).\n\n"
      << "Sweep at " << tt << " (first pass):\n\n"
      << "| candidate W/L | Vx out low, M3 = candidate (IB) | Vx out high, M4 = candidate (IB) |\n|---|---|---|\n";
    for (size_t i = 0; i < r.sweep3.size(); ++i)
        o << "| " << geom(r.sweep3[i].g) << " | " << f("%.3f", r.sweep3[i].vx) << " (" << f("%.2f", r.sweep3[i].ib * 1e6)
          << " uA) | " << f("%.3f", r.sweep4[i].vx) << " (" << f("%.2f", r.sweep4[i].ib * 1e6) << " uA) |\n";
    o << "\nChosen: M3 = **" << geom(r.m3) << "** (Vx out low " << f("%.3f", r.tt_low) << " V at " << K[r.corner3].name
      << ", target " << f("%.3f", r.vt[r.corner3].vx_target) << " V), M4 = **" << geom(r.m4) << "** (Vx out high "
      << f("%.3f", r.tt_high) << " V at " << K[r.corner4].name << ", target " << f("%.3f", r.vt[r.corner4].vx_target)
      << " V).\n";
    for (auto [st, v, k] : {std::tuple<const char*, double, size_t>{"out low", r.tt_low, r.corner3}, {"out high", r.tt_high, r.corner4}})
        if (std::fabs(v - r.vt[k].vx_target) > 0.01)
            o << "\n**Target not reached (" << st << "):** Vx = " << f("%.3f", v) << " V vs " << f("%.3f", r.vt[k].vx_target)
              << " V at " << K[k].name << ".\n";
    o << "\n## Vx of the sized gate\n\n"
      << "Input combinations with the output low: " << r.low_rows.size() << ", high: " << r.high_rows.size()
      << ". Predicted band per state and corner = the simulated Vx range over those combinations, widened by a\n"
      << "margin of " << f("%.0f", r.margin * 1e3) << " mV (inputs driven by a real CS gate at ~Vx instead of VDD, and\n"
      << "simulator tolerance; mismatch is not included). The per-state band over all corners is the spread of the\n"
      << "corner values plus the same margin.\n\n"
      << "| corner | Vx target | Vx out low | Vx out high | band out low | band out high | IB (uA) |\n|---|---|---|---|---|---|---|\n";
    double lmin = 1e9, lmax = -1e9, hmin = 1e9, hmax = -1e9;
    for (size_t i = 0; i < K.size(); ++i) {
        auto &L = r.low[i], &H = r.high[i];
        lmin = std::min(lmin, L.lo), lmax = std::max(lmax, L.hi), hmin = std::min(hmin, H.lo), hmax = std::max(hmax, H.hi);
        o << "| " << K[i].name << " | " << f("%.3f", r.vt[i].vx_target) << " | " << f("%.3f", L.lo) << ".." << f("%.3f", L.hi)
          << " | " << f("%.3f", H.lo) << ".." << f("%.3f", H.hi) << " | " << f("%.3f", L.lo - r.margin) << ".."
          << f("%.3f", L.hi + r.margin) << " | " << f("%.3f", H.lo - r.margin) << ".." << f("%.3f", H.hi + r.margin) << " | "
          << f("%.2f", -0.5 * (L.ib + H.ib) * 1e6) << " |\n";
    }
    // The notes name the spec's slow (hot) corner and the corner where Vx out high is lowest.
    const spec::Corner* slow = nullptr;
    for (auto& k : spec::corners())
        if (k.role == "slow") slow = &k;
    size_t hlow = 0;
    for (size_t i = 1; i < K.size(); ++i)
        if (r.high[i].lo < r.high[hlow].lo) hlow = i;
    o << "\nBand over corners: out low " << f("%.3f", lmin - r.margin) << ".." << f("%.3f", lmax + r.margin)
      << " V, out high " << f("%.3f", hmin - r.margin) << ".." << f("%.3f", hmax + r.margin) << " V.\n\n"
      << "Away from the binding corner Vx falls below that corner's own target: the diode's VGS at IB and\n"
      << "|VT1| + VT2 do not track across corners"
      << (slow ? " (at " + slow->section + " the diode loses mobility at " + f("%.0f", slow->temp_c) + " C while the VTs fall)" : "")
      << ".\nThe high output level equals Vx out high, so it is lowest at " << K[hlow].section << ".\n\n"
      << "## Data\n\n```size-data\n";
    o << "cell " << c << "\nmargin " << f("%.4f", r.margin) << "\n";
    o << "size M3 " << g.dev("M3").name << " " << geom(r.m3) << "\nsize M4 " << g.dev("M4").name << " " << geom(r.m4)
      << "\nsize M5 " << g.dev("M5").name << " " << geom(r.m5) << "\n";
    for (size_t i = 0; i < K.size(); ++i) {
        o << "target " << K[i].name << " " << f("%.4f", r.vt[i].vx_target) << "\n";
        o << "band low " << K[i].name << " " << f("%.4f", r.low[i].lo - r.margin) << " " << f("%.4f", r.low[i].hi + r.margin) << "\n";
        o << "band high " << K[i].name << " " << f("%.4f", r.high[i].lo - r.margin) << " " << f("%.4f", r.high[i].hi + r.margin)
          << "\n";
    }
    o << "```\n";
    return o.str();
}

std::string sized_schematic(const CsGate& g, const SizeResult& r, const std::string& name) {
    std::string t = g.text;
    if (!name.empty())
        t = std::regex_replace(t, std::regex("^(\\.subckt\\s+)" + g.sub.name + "\\b", std::regex::multiline | std::regex::icase),
                               "$1" + name);
    auto set = [&](const std::string& dev, const Geom& gm) {
        std::regex re("(^" + dev + "\\s[^\\n]*?)\\bw=\\S+\\s+l=\\S+", std::regex::multiline | std::regex::icase);
        t = std::regex_replace(t, re, "$1w=" + f("%.2f", gm.w) + " l=" + f("%.2f", gm.l));
    };
    set(g.dev("M3").name, r.m3);
    set(g.dev("M4").name, r.m4);
    set(g.dev("M5").name, r.m5);
    return "* GENERATED by shsize from " + g.sub.file + " (do not edit): M3 " + geom(r.m3) + ", M4 " + geom(r.m4) + ", M5 " +
           geom(r.m5) + ", sized at " + chr::corners("sizing")[r.corner3].name + " (M3) and " + chr::corners("sizing")[r.corner4].name +
           " (M4).\n" + t;
}

}  // namespace sh::size
