#include "route/occupancy.hpp"

#include <stdexcept>

#include "route/grid.hpp"

namespace sh::route {

Occupancy Occupancy::build(const Problem& P) {
    Occupancy o;
    for (size_t i = 0; i < P.straps.size(); ++i) {
        const Strap& s = P.straps[i];
        int lo = s.to_rail_below ? kLiTrackLo : s.t_lo, hi = s.to_rail_above ? kLiTrackHi : s.t_hi;
        for (int t = lo; t <= hi; ++t) {
            Node v{s.c, t};
            auto it = o.fixed.find(v);
            if (it != o.fixed.end() && it->second != s.net)
                throw std::runtime_error(P.cell + ": diffusion contacts of " + it->second + " and " + s.net + " overlap");
            o.fixed[v] = s.net;
        }
        for (int t = s.t_lo; t <= s.t_hi; ++t) o.licon.insert({s.c, t});
        auto reserve = [&](int t) {
            if (t < kLiTrackLo || t > kLiTrackHi) return;
            for (int c = s.c - 1; c <= s.c + 1; ++c) o.reserved_for[{c, t}].insert(s.net);
            for (int c : {s.c - 1, s.c + 1}) o.diag_needs[{c, t}].push_back({s.c, t});
        };
        if (!s.to_rail_below) reserve(s.t_lo - 1);
        if (!s.to_rail_above) reserve(s.t_hi + 1);
        o.straps_of[s.net].push_back(static_cast<int>(i));
    }
    for (size_t i = 0; i < P.gates.size(); ++i) o.gates_of[P.gates[i].net].push_back(static_cast<int>(i));
    for (auto& [n, v] : o.straps_of) if (!is_rail(n)) o.nets.insert(n);
    for (auto& [n, v] : o.gates_of) {
        if (is_rail(n)) throw std::runtime_error(P.cell + ": a gate is tied to " + n + " directly (use a tie cell)");
        o.nets.insert(n);
    }
    for (auto& p : P.ports)
        if (!o.nets.count(p)) throw std::runtime_error(P.cell + ": port " + p + " touches no device");
    return o;
}

bool Occupancy::allowed(const std::string& n, const Node& v) const {
    auto f = fixed.find(v);
    if (f != fixed.end()) return f->second == n;
    auto r = reserved_for.find(v);
    if (r != reserved_for.end()) return r->second.count(n) > 0 && r->second.size() == 1;
    return true;
}

}  // namespace sh::route
