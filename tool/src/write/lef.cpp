#include "write/lef.hpp"

#include <cstdio>
#include <sstream>

namespace sh::write {
namespace {
using layout::Layer;

std::string um(long nm) {
    char b[32];
    std::snprintf(b, sizeof b, "%.3f", nm / 1000.0);
    return b;
}
const char* lef_layer(Layer l) {
    switch (l) {
        case Layer::nwell: return "nwell";
        case Layer::pwell: return "pwell";
        case Layer::locali: return "li1";
        case Layer::metal1: return "met1";
        case Layer::metal2: return "met2";
        default: return nullptr;
    }
}
void rect(std::ostringstream& o, const layout::Rect& r, const char* ind) {
    o << ind << "RECT " << um(r.x1) << " " << um(r.y1) << " " << um(r.x2) << " " << um(r.y2) << " ;\n";
}
bool inside(const layout::Rect& a, const layout::Rect& b) {
    return a.x1 >= b.x1 && a.y1 >= b.y1 && a.x2 <= b.x2 && a.y2 <= b.y2;
}
}  // namespace

std::string lef_library(const std::vector<std::string>& macros, const std::string& site, long site_w, long row_h) {
    std::ostringstream o;
    o << "VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n";
    o << "SITE " << site << "\n  SYMMETRY Y ;\n  CLASS CORE ;\n  SIZE " << um(site_w) << " BY " << um(row_h) << " ;\nEND " << site << "\n\n";
    for (auto& m : macros) o << m;
    o << "END LIBRARY\n";
    return o.str();
}

std::string lef_macro(const layout::Cell& c, const std::string& site) {
    std::ostringstream o;
    {
        o << "MACRO " << c.name << "\n  CLASS " << c.lef_class << " ;\n  FOREIGN " << c.name << " ;\n";
        o << "  ORIGIN 0.000 0.000 ;\n  SIZE " << um(c.width) << " BY " << um(c.height) << " ;\n";
        o << "  SYMMETRY X Y ;\n  SITE " << site << " ;\n";
        for (auto& p : c.pins) {
            o << "  PIN " << p.name << "\n";
            switch (p.use) {
                case layout::PinUse::power: o << "    DIRECTION INOUT ;\n    USE POWER ;\n"; break;
                case layout::PinUse::ground: o << "    DIRECTION INOUT ;\n    USE GROUND ;\n"; break;
                case layout::PinUse::bias: o << "    DIRECTION INPUT ;\n    USE ANALOG ;\n"; break;
                case layout::PinUse::signal:
                    o << "    DIRECTION " << (p.dir == layout::PinDir::input ? "INPUT" : p.dir == layout::PinDir::output ? "OUTPUT" : "INOUT") << " ;\n    USE SIGNAL ;\n";
                    break;
            }
            for (auto& [n, a] : c.gate_area) if (n == p.name) { char b[48]; std::snprintf(b, sizeof b, "%.4f", a); o << "    ANTENNAGATEAREA " << b << " ;\n"; }
            for (auto& [n, a] : c.diff_area) if (n == p.name) { char b[48]; std::snprintf(b, sizeof b, "%.4f", a); o << "    ANTENNADIFFAREA " << b << " ;\n"; }
            if (p.layer == Layer::metal1 && p.use != layout::PinUse::signal && p.use != layout::PinUse::bias) o << "    SHAPE ABUTMENT ;\n";
            o << "    PORT\n      LAYER " << lef_layer(p.layer) << " ;\n";
            for (auto& r : p.shapes) rect(o, r, "        ");
            for (Layer l : {Layer::locali, Layer::metal1, Layer::metal2}) {
                bool first = true;
                for (auto& s : p.extra) {
                    if (s.layer != l) continue;
                    if (first) { o << "      LAYER " << lef_layer(l) << " ;\n"; first = false; }
                    rect(o, s.r, "        ");
                }
            }
            o << "    END\n  END " << p.name << "\n";
        }
        // Obstructions: li1 and met1 not covered by a pin shape of that layer.
        std::ostringstream obs;
        for (Layer l : {Layer::locali, Layer::metal1, Layer::metal2}) {
            std::ostringstream part;
            for (auto& s : c.shapes) {
                if (s.layer != l) continue;
                bool pin = false;
                for (auto& p : c.pins) {
                    if (p.layer == l) for (auto& r : p.shapes) if (inside(s.r, r)) pin = true;
                    for (auto& e : p.extra) if (e.layer == l && inside(s.r, e.r)) pin = true;
                }
                if (!pin) rect(part, s.r, "      ");
            }
            if (!part.str().empty()) obs << "    LAYER " << lef_layer(l) << " ;\n" << part.str();
        }
        if (!obs.str().empty()) o << "  OBS\n" << obs.str() << "  END\n";
        o << "END " << c.name << "\n\n";
    }
    return o.str();
}

}  // namespace sh::write
