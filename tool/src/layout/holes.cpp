#include "layout/holes.hpp"

#include <boost/polygon/polygon.hpp>

namespace sh::layout {

namespace gtl = boost::polygon;
using Set = gtl::polygon_90_set_data<long>;
using namespace boost::polygon::operators;

int fill_small_holes(Cell& c, Layer l, long long min_area_nm2) {
    Set metal;
    auto put = [&](const Rect& r) { if (!r.empty()) metal.insert(gtl::rectangle_data<long>(r.x1, r.y1, r.x2, r.y2)); };
    for (auto& s : c.shapes) if (s.layer == l) put(s.r);
    for (auto& p : c.pins) {
        if (p.layer == l) for (auto& r : p.shapes) put(r);
        for (auto& s : p.extra) if (s.layer == l) put(s.r);
    }
    std::vector<gtl::polygon_90_with_holes_data<long>> pieces;
    metal.get(pieces);
    int filled = 0;
    for (auto& piece : pieces) {
        if (piece.size_holes() == 0) continue;
        // The holes are the piece's outline, filled solid, less the metal.
        gtl::polygon_90_data<long> outline;
        outline.set(piece.begin(), piece.end());
        Set solid;
        solid.insert(outline);
        Set holes = solid - metal;
        std::vector<gtl::polygon_90_data<long>> each;
        holes.get(each);
        for (auto& h : each) {
            if (static_cast<long long>(gtl::area(h)) >= min_area_nm2) continue;
            Set one;
            one.insert(h);
            std::vector<gtl::rectangle_data<long>> rects;
            one.get_rectangles(rects);
            for (auto& r : rects) c.add(l, {gtl::xl(r), gtl::yl(r), gtl::xh(r), gtl::yh(r)});
            ++filled;
        }
    }
    return filled;
}

}  // namespace sh::layout
