#include "layout/generate.hpp"

#include <algorithm>
#include <stdexcept>

namespace sh::layout {
namespace {

using tmpl::Template;
constexpr long kHalfCut = Template::kCut / 2;

[[noreturn]] void fail(const std::string& cell, const std::string& why) {
    throw std::runtime_error(cell + ": " + why);
}

// Rails, their li1 strips and mcons, the VBP track and the wells shared by every row cell.
void draw_frame(Cell& c, const Template& t, bool label_wells) {
    const long W = c.width, H = c.height, rh = Template::kRailWidth / 2;
    c.add(Layer::metal1, {0, -rh, W, rh});
    c.add(Layer::metal1, {0, H - rh, W, H + rh});
    c.add(Layer::locali, {0, -t.li_rail_half, W, t.li_rail_half});
    c.add(Layer::locali, {0, H - t.li_rail_half, W, H + t.li_rail_half});
    for (long x = Template::kSite / 2; x < W; x += Template::kSite) {
        c.add(Layer::viali, {x - kHalfCut, -kHalfCut, x + kHalfCut, kHalfCut});
        c.add(Layer::viali, {x - kHalfCut, H - kHalfCut, x + kHalfCut, H + kHalfCut});
    }
    Rect vbp{0, t.vbp_y - t.vbp_width / 2, W, t.vbp_y + t.vbp_width / 2};
    c.add(Layer::metal1, vbp);
    Rect nw{-t.nwell_overhang, t.nwell_bottom, W + t.nwell_overhang, H + t.nwell_overhang};
    c.add(Layer::nwell, nw);
    c.pins.push_back({"VGND", PinUse::ground, PinDir::inout, Layer::metal1, {{0, -rh, W, rh}}});
    c.pins.push_back({"VPWR", PinUse::power, PinDir::inout, Layer::metal1, {{0, H - rh, W, H + rh}}});
    c.pins.push_back({"VBP", PinUse::bias, PinDir::input, Layer::metal1, {vbp}});
    if (label_wells) {
        Rect pw{0, 0, W, t.ndiff_top_max};
        c.add(Layer::pwell, pw);
        c.pins.push_back({"VNB", PinUse::ground, PinDir::inout, Layer::pwell, {pw}});
        c.pins.push_back({"VPB", PinUse::power, PinDir::inout, Layer::nwell, {nw}});
    }
}

// licon cut centres stacked along y inside [lo, hi] with `end` enclosure at both ends.
std::vector<long> contact_stack(long lo, long hi, long end, long pitch) {
    std::vector<long> ys;
    long span = hi - lo - 2 * end - Template::kCut;
    if (span < 0) return ys;
    long n = span / pitch + 1;
    long used = (n - 1) * pitch + Template::kCut;
    long first = lo + (hi - lo - used) / 2 + kHalfCut;
    first -= first % 5;
    for (long i = 0; i < n; ++i) ys.push_back(first + i * pitch);
    return ys;
}

// Contacts a vertical diffusion strip at column x; returns the li1 strip over them.
Rect contact_column(Cell& c, Layer cut, long x, long y_lo, long y_hi, long end_enc, long pitch, const std::string& cell) {
    auto ys = contact_stack(y_lo, y_hi, end_enc, pitch);
    if (ys.empty()) fail(cell, "diffusion too short for one contact");
    for (long y : ys) c.add(cut, {x - kHalfCut, y - kHalfCut, x + kHalfCut, y + kHalfCut});
    return Rect{x - kHalfCut, ys.front() - kHalfCut - tmpl::kLiEncLicon.nm, x + kHalfCut, ys.back() + kHalfCut + tmpl::kLiEncLicon.nm};
}

Cell tap_cell(const netlist::Subckt& sc, const Template& t) {
    Cell c;
    c.name = sc.name;
    c.width = Template::kSite;
    c.height = Template::kHeight;
    c.lef_class = "CORE WELLTAP";
    draw_frame(c, t, false);
    const long x = t.tap_contact_x, pitch = Template::kCut + t.rules.nm("licon.2");
    const long half = std::max<long>(kHalfCut, (t.rules.nm("difftap.1") + 1) / 2);
    // p-tap below the nwell, tied to VGND; n-tap inside it, tied to VPWR.
    Rect ptap{x - half, t.ndiff_bottom - 60, x + half, t.ptap_top_max - 470};
    Rect ntap{x - half, t.ntap_bottom_min + 220, x + half, t.pdiff_top + 60};
    c.add(Layer::psubdiff, ptap);
    c.add(Layer::nsubdiff, ntap);
    Rect lp = contact_column(c, Layer::psubdiffcont, x, ptap.y1, ptap.y2, tmpl::kTapEncLicon.nm, pitch, c.name);
    Rect ln = contact_column(c, Layer::nsubdiffcont, x, ntap.y1, ntap.y2, tmpl::kTapEncLicon.nm, pitch, c.name);
    lp.y1 = 0;
    ln.y2 = Template::kHeight;
    c.add(Layer::locali, lp);
    c.add(Layer::locali, ln);
    return c;
}

Cell fill_cell(const netlist::Subckt& sc, const Template& t, int sites) {
    Cell c;
    c.name = sc.name;
    c.width = sites * Template::kSite;
    c.height = Template::kHeight;
    c.lef_class = "CORE SPACER";
    draw_frame(c, t, true);
    return c;
}

// One n device (source on VGND) and one p device (source on VPWR) sharing a gate column.
Cell single_stage(const netlist::Subckt& sc, const Template& t) {
    using netlist::DevType;
    const netlist::Device *n = nullptr, *p = nullptr;
    for (auto& d : sc.devices) {
        if (d.type == DevType::nfet) { if (n) fail(sc.name, "more than one nfet; this cell needs the placement generator (issue 3)"); n = &d; }
        else { if (p) fail(sc.name, "more than one pfet; this cell needs the placement generator (issue 3)"); p = &d; }
    }
    if (!n || !p) fail(sc.name, "needs one nfet and one pfet");
    if (n->g != p->g) fail(sc.name, "n and p gates are on different nets; not a single-stage cell");
    if (n->b != "VNB" || p->b != "VPB") fail(sc.name, "bodies must be VNB (nfet) and VPB (pfet)");
    if (std::abs(n->l_um - 0.15) > 1e-9 || std::abs(p->l_um - 0.15) > 1e-9) fail(sc.name, "only L=0.15 is drawn by this generator");
    // Orient each device so its source is the rail.
    std::string nd = n->d, ns = n->s, pd = p->d, ps = p->s;
    if (nd == "VGND") std::swap(nd, ns);
    if (pd == "VPWR") std::swap(pd, ps);
    if (ns != "VGND") fail(sc.name, "nfet has no terminal on VGND");
    if (ps != "VPWR") fail(sc.name, "pfet has no terminal on VPWR");
    const std::string gate = n->g;
    if (gate != nd && gate != pd && !sc.has_port(gate)) fail(sc.name, "gate net '" + gate + "' is floating");

    Cell c;
    c.name = sc.name;
    c.width = 3 * Template::kSite;
    c.height = Template::kHeight;
    c.lef_class = "CORE";
    draw_frame(c, t, true);
    auto um = [](double v) { return static_cast<long>(v * 1000.0 + 0.5); };
    const long wn = um(n->w_um), wp = um(p->w_um);
    const long src_x = Template::kSite, gate_x = Template::kSite * 3 / 2, drn_x = 2 * Template::kSite;
    const long enc = tmpl::kDiffEncLicon.nm;
    Rect ndiff{src_x - kHalfCut - enc, t.ndiff_bottom, drn_x + kHalfCut + enc, t.ndiff_bottom + wn};
    Rect pdiff{src_x - kHalfCut - enc, t.pdiff_top - wp, drn_x + kHalfCut + enc, t.pdiff_top};
    if (ndiff.y2 > t.ndiff_top_max) fail(sc.name, "nfet W too large for the template (diff/tap.9)");
    if (pdiff.y1 < t.pdiff_bottom_min) fail(sc.name, "pfet W too large for the template (diff/tap.8)");
    if (ndiff.x1 < t.edge_margin || c.width - ndiff.x2 < t.edge_margin) fail(sc.name, "diffusion too close to the cell edge (diff/tap.3)");
    if (gate_x - Template::kCut / 2 - (src_x + kHalfCut) < t.rules.nm("licon.11") + 75 - Template::kCut / 2)
        fail(sc.name, "contact too close to gate (licon.11)");
    c.add(Layer::ndiff, ndiff);
    c.add(Layer::pdiff, pdiff);
    const long pitch = Template::kCut + t.rules.nm("licon.2");
    const long end = tmpl::kDiffEncLiconEnd.nm;
    Rect n_src = contact_column(c, Layer::ndiffc, src_x, ndiff.y1, ndiff.y2, end, pitch, c.name);
    Rect n_drn = contact_column(c, Layer::ndiffc, drn_x, ndiff.y1, ndiff.y2, end, pitch, c.name);
    Rect p_src = contact_column(c, Layer::pdiffc, src_x, pdiff.y1, pdiff.y2, end, pitch, c.name);
    Rect p_drn = contact_column(c, Layer::pdiffc, drn_x, pdiff.y1, pdiff.y2, end, pitch, c.name);
    n_src.y1 = 0;
    p_src.y2 = Template::kHeight;
    c.add(Layer::locali, n_src);
    c.add(Layer::locali, p_src);

    // Gate: one poly column, contacted in the gate row over the source column.
    const long half_l = 75, endcap = t.rules.nm("poly.8");
    c.add(Layer::poly, {gate_x - half_l, ndiff.y1 - endcap, gate_x + half_l, pdiff.y2 + endcap});
    const long gy = t.gate_contact_y;
    Rect pc{src_x - kHalfCut, gy - kHalfCut, src_x + kHalfCut, gy + kHalfCut};
    c.add(Layer::polycont, pc);
    c.add(Layer::poly, {pc.x1 - tmpl::kPolyEncLiconEnd.nm, pc.y1 - tmpl::kPolyEncLicon.nm, gate_x + half_l, pc.y2 + tmpl::kPolyEncLicon.nm});
    Rect gpad{pc.x1 - tmpl::kLiEncLicon.nm, pc.y1, pc.x2 + tmpl::kLiEncLicon.nm, pc.y2};

    // Drains: joined (output), or one of them tied back to the gate (tie cells).
    std::vector<Rect> gate_net{gpad};
    if (nd == pd) {
        Rect out{n_drn.x1, n_drn.y1, n_drn.x2, p_drn.y2};
        c.add(Layer::locali, out);
        if (!sc.has_port(nd)) fail(sc.name, "output net '" + nd + "' is not a port");
        c.pins.push_back({nd, PinUse::signal, PinDir::output, Layer::locali, {out}});
    } else {
        Rect nstrip = n_drn, pstrip = p_drn;
        if (gate == nd) nstrip.y2 = gpad.y2;
        if (gate == pd) pstrip.y1 = gpad.y1;
        c.add(Layer::locali, nstrip);
        c.add(Layer::locali, pstrip);
        if (gate == nd || gate == pd) {
            Rect bridge{gpad.x1, gpad.y1, n_drn.x2, gpad.y2};
            gate_net.push_back(bridge);
        }
        for (auto [net, strip] : {std::pair{nd, nstrip}, std::pair{pd, pstrip}}) {
            if (net == gate) continue;
            if (!sc.has_port(net)) fail(sc.name, "drain net '" + net + "' is floating");
            c.pins.push_back({net, PinUse::signal, PinDir::output, Layer::locali, {strip}});
        }
    }
    if (sc.has_port(gate)) {
        // Input pad reaches a second routing track for pin access.
        gate_net[0].y2 = t.track_y(5) + kHalfCut;
        c.pins.push_back({gate, PinUse::signal, PinDir::input, Layer::locali, {gate_net[0]}});
        c.gate_area.emplace_back(gate, (n->w_um + p->w_um) * 0.15);
    }
    for (auto& r : gate_net) c.add(Layer::locali, r);
    for (auto& pin : c.pins)
        if (pin.dir == PinDir::output) c.diff_area.emplace_back(pin.name, 0.0);
    for (auto& [name, a] : c.diff_area) {
        if (name == nd) a += n->w_um * 0.41;
        if (name == pd) a += p->w_um * 0.41;
    }
    // Every port must appear in the layout.
    for (auto& port : sc.ports) {
        bool have = std::any_of(c.pins.begin(), c.pins.end(), [&](const Pin& p) { return p.name == port; });
        if (!have) fail(sc.name, "port '" + port + "' is not connected to any device");
    }
    return c;
}

}  // namespace

std::string short_name(const std::string& cell) {
    auto pos = cell.find("__");
    return pos == std::string::npos ? cell : cell.substr(pos + 2);
}

Cell generate(const netlist::Subckt& sc, const Template& t) {
    const std::string s = short_name(sc.name);
    Cell c;
    if (s.rfind("tapvpwrvgnd_", 0) == 0) c = tap_cell(sc, t);
    else if (s.rfind("fill_", 0) == 0) c = fill_cell(sc, t, std::stoi(s.substr(5)));
    else c = single_stage(sc, t);
    if (c.lef_class != "CORE" && !sc.devices.empty()) fail(sc.name, "physical-only cell has devices");
    // The schematic's port list and the drawn pins must agree.
    for (auto& port : sc.ports) {
        bool have = std::any_of(c.pins.begin(), c.pins.end(), [&](const Pin& p) { return p.name == port; });
        if (!have) fail(sc.name, "schematic port '" + port + "' has no pin in the layout");
    }
    for (auto& p : c.pins)
        if (!sc.has_port(p.name)) fail(sc.name, "layout pin '" + p.name + "' is not a schematic port");
    return c;
}

}  // namespace sh::layout
