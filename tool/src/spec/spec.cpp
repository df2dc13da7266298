#include "spec/spec.hpp"

#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

#ifndef SH_SPEC_DIR_DEFAULT
#error "SH_SPEC_DIR_DEFAULT (the repository's spec/) must be set by CMake"
#endif

namespace sh::spec {
namespace {

struct Row { int line; std::vector<std::string> f; };

// The rows of a spec file: `ncols` whitespace-separated columns, `#` starts a comment.
std::vector<Row> rows(const std::string& path, size_t ncols) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": cannot read");
    std::vector<Row> out;
    std::string ln;
    for (int i = 1; std::getline(in, ln); ++i) {
        std::istringstream s(ln.substr(0, ln.find('#')));
        Row r{i, {}};
        for (std::string w; s >> w;) r.f.push_back(w);
        if (r.f.empty()) continue;
        if (r.f.size() != ncols)
            throw std::runtime_error(path + ":" + std::to_string(i) + ": expected " + std::to_string(ncols) + " columns, found " +
                                     std::to_string(r.f.size()));
        out.push_back(r);
    }
    return out;
}

double number(const std::string& w, const std::string& where, const char* what) {
    char* end = nullptr;
    double v = std::strtod(w.c_str(), &end);
    if (w.empty() || *end) throw std::runtime_error(where + ": " + what + " '" + w + "' is not a number");
    return v;
}

}  // namespace

std::string dir() {
    const char* d = std::getenv("SH_SPEC_DIR");
    if (d && *d) return d;
    const char* r = std::getenv("SH_SPEC_ROOT");  // a planted copy, as flow/spec/spec.py reads it
    if (r && *r) return std::string(r) + "/spec";
    return SH_SPEC_DIR_DEFAULT;
}

const std::vector<Corner>& corners() {
    static const std::vector<Corner> c = [] {
        const std::string p = dir() + "/corners.txt";
        std::vector<Corner> v;
        for (auto& r : rows(p, 7)) {
            const std::string at = p + ":" + std::to_string(r.line);
            Corner k{r.f[0], r.f[1], number(r.f[2], at, "temperature"), number(r.f[3], at, "VDD"), r.f[4], r.f[5], {}};
            std::istringstream u(r.f[6]);
            for (std::string w; std::getline(u, w, ',');) k.uses.insert(w);
            v.push_back(k);
        }
        if (v.empty()) throw std::runtime_error(p + ": no corner");
        return v;
    }();
    return c;
}

std::vector<Corner> corners_for(const std::string& use) {
    std::vector<Corner> v;
    for (auto& k : corners())
        if (k.uses.count(use)) v.push_back(k);
    if (v.empty()) throw std::runtime_error(dir() + "/corners.txt: no corner is used by '" + use + "'");
    return v;
}

const Corner& typical() {
    const Corner* t = nullptr;
    for (auto& k : corners())
        if (k.role == "typical") {
            if (t) throw std::runtime_error(dir() + "/corners.txt: more than one corner of role typical");
            t = &k;
        }
    if (!t) throw std::runtime_error(dir() + "/corners.txt: no corner of role typical");
    return *t;
}

const std::set<std::string>& swing_cells() {
    static const std::set<std::string> s = [] {
        const std::string p = dir() + "/swings.txt";
        std::set<std::string> names, c;
        for (auto& k : corners()) names.insert(k.name);
        for (auto& r : rows(p, 5)) {
            const std::string at = p + ":" + std::to_string(r.line);
            if (!names.count(r.f[1])) throw std::runtime_error(at + ": corner " + r.f[1] + " is not in corners.txt");
            number(r.f[3], at, "vol_max"), number(r.f[4], at, "voh_min");
            c.insert(r.f[0]);
        }
        return c;
    }();
    return s;
}

}  // namespace sh::spec
