#include "layout/geometry.hpp"

#include <algorithm>

namespace sh::layout {

const char* magic_name(Layer l) {
    switch (l) {
        case Layer::nwell: return "nwell";
        case Layer::pwell: return "pwell";
        case Layer::ndiff: return "ndiff";
        case Layer::pdiff: return "pdiff";
        case Layer::psubdiff: return "psubdiff";
        case Layer::nsubdiff: return "nsubdiff";
        case Layer::poly: return "poly";
        case Layer::ndiffc: return "ndiffc";
        case Layer::pdiffc: return "pdiffc";
        case Layer::psubdiffcont: return "psubdiffcont";
        case Layer::nsubdiffcont: return "nsubdiffcont";
        case Layer::polycont: return "polycont";
        case Layer::locali: return "locali";
        case Layer::viali: return "viali";
        case Layer::metal1: return "metal1";
        case Layer::via1: return "via1";
        case Layer::metal2: return "metal2";
    }
    return "?";
}

Rect Rect::intersect(const Rect& o) const {
    return Rect{std::max(x1, o.x1), std::max(y1, o.y1), std::min(x2, o.x2), std::min(y2, o.y2)};
}

std::vector<Rect> Cell::on(Layer l) const {
    std::vector<Rect> v;
    for (auto& s : shapes) if (s.layer == l) v.push_back(s.r);
    return v;
}

double Cell::gate_area_um2_of(const std::string& pin) const {
    for (auto& [n, a] : gate_area) if (n == pin) return a;
    return 0.0;
}

}  // namespace sh::layout
