#include "layout/frame.hpp"

namespace sh::layout {

using tmpl::Template;

// Rails, their li1 strips and mcons, the VBP track and the wells shared by every row cell.
void draw_frame(Cell& c, const Template& t, bool label_wells) {
    const long W = c.width, H = c.height, rh = Template::kRailWidth / 2;
    c.add(Layer::metal1, {0, -rh, W, rh});
    c.add(Layer::metal1, {0, H - rh, W, H + rh});
    c.add(Layer::locali, {0, -t.li_rail_half, W, t.li_rail_half});
    c.add(Layer::locali, {0, H - t.li_rail_half, W, H + t.li_rail_half});
    for (long x = Template::kSite / 2; x < W; x += Template::kSite) {
        c.add(Layer::viali, {x - Template::kCut / 2, -Template::kCut / 2, x + Template::kCut / 2, Template::kCut / 2});
        c.add(Layer::viali, {x - Template::kCut / 2, H - Template::kCut / 2, x + Template::kCut / 2, H + Template::kCut / 2});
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

}  // namespace sh::layout
