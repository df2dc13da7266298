#include "layout/generate.hpp"

#include "layout/frame.hpp"
#include "layout/synth.hpp"
#include "layout/compose.hpp"
#include "layout/holes.hpp"

#include <algorithm>
#include <stdexcept>

namespace sh::layout {
namespace {

using tmpl::Template;
constexpr long kHalfCut = Template::kCut / 2;

[[noreturn]] void fail(const std::string& cell, const std::string& why) {
    throw std::runtime_error(cell + ": " + why);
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

}  // namespace

Cell tap_cell(const std::string& name, const Template& t) {
    Cell c;
    c.name = name;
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

namespace {

Cell fill_cell(const netlist::Subckt& sc, const Template& t, int sites) {
    Cell c;
    c.name = sc.name;
    c.width = sites * Template::kSite;
    c.height = Template::kHeight;
    c.lef_class = "CORE SPACER";
    draw_frame(c, t, true);
    return c;
}

}  // namespace

std::string short_name(const std::string& cell) {
    auto pos = cell.find("__");
    return pos == std::string::npos ? cell : cell.substr(pos + 2);
}

Cell generate(const netlist::Subckt& sc, const Template& t, const SynthOptions& opt, SynthReport* rep) {
    const std::string s = short_name(sc.name);
    Cell c;
    if (s.rfind("tapvpwrvgnd_", 0) == 0) c = tap_cell(sc.name, t);
    else if (s.rfind("fill_", 0) == 0) c = fill_cell(sc, t, std::stoi(s.substr(5)));
    else if (needs_slices(sc, t)) c = compose(sc, t, opt, rep);
    else c = synthesize(sc, t, opt, rep);
    if (c.lef_class != "CORE" && !sc.devices.empty()) fail(sc.name, "physical-only cell has devices");
    // A net routed as a ring (a solution stopped before optimality) can leave a hole below
    // met1.7 / met2.7: filled with the same net's metal.
    fill_small_holes(c, Layer::metal1, t.rules.nm("met1.7"));
    fill_small_holes(c, Layer::metal2, t.rules.nm("met2.7"));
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
