#include "write/mag.hpp"

#include <algorithm>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace sh::write {
namespace {
using layout::Layer;
using layout::Rect;

// Magic keeps one tile type per point of a plane: each plane is decomposed
// into non-overlapping rectangles, the higher-priority type winning.
struct Typed { std::string type; Rect r; int prio; };

std::vector<std::pair<std::string, Rect>> decompose(const std::vector<Typed>& in) {
    std::vector<std::pair<std::string, Rect>> out;
    if (in.empty()) return out;
    std::set<long> xs, ys;
    for (auto& t : in) { xs.insert(t.r.x1); xs.insert(t.r.x2); ys.insert(t.r.y1); ys.insert(t.r.y2); }
    std::vector<long> X(xs.begin(), xs.end()), Y(ys.begin(), ys.end());
    const size_t nx = X.size() - 1, ny = Y.size() - 1;
    std::vector<int> grid(nx * ny, -1);
    for (size_t j = 0; j < ny; ++j)
        for (size_t i = 0; i < nx; ++i) {
            int best = -1;
            for (size_t k = 0; k < in.size(); ++k) {
                const Rect& r = in[k].r;
                if (r.x1 <= X[i] && X[i + 1] <= r.x2 && r.y1 <= Y[j] && Y[j + 1] <= r.y2)
                    if (best < 0 || in[k].prio > in[best].prio) best = static_cast<int>(k);
            }
            grid[j * nx + i] = best;
        }
    // Merge horizontal runs of one type, then stack equal runs vertically.
    struct Run { std::string type; long x1, x2, y1, y2; };
    std::vector<Run> open, done;
    for (size_t j = 0; j < ny; ++j) {
        std::vector<Run> row;
        for (size_t i = 0; i < nx;) {
            int k = grid[j * nx + i];
            if (k < 0) { ++i; continue; }
            size_t e = i;
            while (e + 1 < nx && grid[j * nx + e + 1] >= 0 && in[grid[j * nx + e + 1]].type == in[k].type) ++e;
            row.push_back({in[k].type, X[i], X[e + 1], Y[j], Y[j + 1]});
            i = e + 1;
        }
        std::vector<Run> next;
        for (auto& r : row) {
            auto it = std::find_if(open.begin(), open.end(), [&](const Run& o) {
                return o.type == r.type && o.x1 == r.x1 && o.x2 == r.x2 && o.y2 == r.y1; });
            if (it != open.end()) { Run m = *it; m.y2 = r.y2; next.push_back(m); open.erase(it); }
            else next.push_back(r);
        }
        for (auto& o : open) done.push_back(o);
        open = next;
    }
    for (auto& o : open) done.push_back(o);
    for (auto& d : done) out.push_back({d.type, Rect{d.x1, d.y1, d.x2, d.y2}});
    return out;
}

long u(long nm) {
    if (nm % 5 != 0) throw std::runtime_error("coordinate " + std::to_string(nm) + " nm is off the 5 nm grid");
    return nm / 5;
}

}  // namespace

std::string mag_text(const layout::Cell& c, const std::string& site) {
    // Planes of Magic's sky130A tech and their types, lowest priority first.
    std::vector<Typed> well, active, li, m1, m2;
    auto gates = [&](Layer diff, const char* type) {
        for (auto& d : c.on(diff))
            for (auto& p : c.on(Layer::poly)) {
                Rect g = d.intersect(p);
                if (!g.empty()) active.push_back({type, g, 2});
            }
    };
    for (auto& s : c.shapes) {
        const std::string t = layout::magic_name(s.layer);
        switch (s.layer) {
            case Layer::nwell: case Layer::pwell: well.push_back({t, s.r, s.layer == Layer::nwell ? 1 : 0}); break;
            case Layer::ndiff: case Layer::pdiff: case Layer::psubdiff: case Layer::nsubdiff: active.push_back({t, s.r, 1}); break;
            case Layer::poly: active.push_back({t, s.r, 0}); break;
            case Layer::ndiffc: case Layer::pdiffc: case Layer::psubdiffcont: case Layer::nsubdiffcont: case Layer::polycont:
                active.push_back({t, s.r, 3}); li.push_back({"", s.r, 3}); break;
            case Layer::locali: li.push_back({t, s.r, 0}); break;
            case Layer::viali: li.push_back({t, s.r, 2}); m1.push_back({"", s.r, 2}); break;
            case Layer::metal1: m1.push_back({t, s.r, 0}); break;
            case Layer::via1: m1.push_back({t, s.r, 3}); m2.push_back({"", s.r, 2}); break;  // over a viali: stacked
            case Layer::metal2: m2.push_back({t, s.r, 0}); break;
        }
    }
    gates(Layer::ndiff, "scnmos");
    gates(Layer::pdiff, "scpmos");
    std::map<std::string, std::vector<Rect>> by_type;
    for (auto* plane : {&well, &active, &li, &m1, &m2})
        for (auto& [type, r] : decompose(*plane))
            if (!type.empty()) by_type[type].push_back(r);
    // Section order as Magic writes it.
    const char* order[] = {"nwell", "pwell", "scnmos", "scpmos", "ndiff", "pdiff", "psubdiff", "nsubdiff",
                           "poly", "ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont", "polycont",
                           "locali", "viali", "metal1", "via1", "metal2"};
    std::ostringstream o;
    o << "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n";
    for (const char* t : order) {
        auto it = by_type.find(t);
        if (it == by_type.end()) continue;
        auto rects = it->second;
        std::sort(rects.begin(), rects.end(), [](const Rect& a, const Rect& b) {
            return std::tie(a.y1, a.x1, a.y2, a.x2) < std::tie(b.y1, b.x1, b.y2, b.x2); });
        o << "<< " << t << " >>\n";
        for (auto& r : rects) o << "rect " << u(r.x1) << " " << u(r.y1) << " " << u(r.x2) << " " << u(r.y2) << "\n";
    }
    o << "<< labels >>\n";
    int idx = 1;
    for (auto& p : c.pins) {
        // Magic reads a "port" line as belonging to the label just before it: every label of
        // the pin, the main one first, is followed by its own port line.
        std::string use;
        switch (p.use) {
            case layout::PinUse::power: use = "power bidirectional"; break;
            case layout::PinUse::ground: use = "ground bidirectional"; break;
            case layout::PinUse::bias: use = "signal input"; break;
            case layout::PinUse::signal:
                use = std::string("signal ") + (p.dir == layout::PinDir::input ? "input" : p.dir == layout::PinDir::output ? "output" : "bidirectional");
                break;
        }
        if (p.layer == Layer::metal1 && p.use != layout::PinUse::signal) use += " abutment";
        auto label = [&](Layer l, const Rect& r) {
            o << "flabel " << layout::magic_name(l) << " s " << u(r.x1) << " " << u(r.y1) << " " << u(r.x2) << " "
              << u(r.y2) << " 0 FreeSans 200 0 0 0 " << p.name << "\n";
            o << "port " << idx << " nsew " << use << "\n";
        };
        label(p.layer, p.shapes.front());
        for (auto& extra : p.more_labels) label(extra.layer, extra.r);
        ++idx;
    }
    o << "<< properties >>\n";
    o << "string FIXED_BBOX 0 0 " << u(c.width) << " " << u(c.height) << "\n";
    o << "string LEFclass " << c.lef_class << "\n";
    o << "string LEFsite " << site << "\n";
    o << "string LEFsymmetry X Y\n";
    o << "<< end >>\n";
    return o.str();
}

void write_file_atomic(const std::string& path, const std::string& text) {
    const std::string tmp = path + ".tmp";
    {
        std::ofstream out(tmp, std::ios::binary);
        if (!out) throw std::runtime_error(path + ": cannot write");
        out << text;
        if (!out) { std::remove(tmp.c_str()); throw std::runtime_error(path + ": write failed"); }
    }
    if (std::rename(tmp.c_str(), path.c_str()) != 0) {
        std::remove(tmp.c_str());
        throw std::runtime_error(path + ": cannot rename into place");
    }
}

}  // namespace sh::write
