#include "place/euler.hpp"

#include <algorithm>
#include <boost/graph/adjacency_list.hpp>
#include <boost/graph/connected_components.hpp>
#include <map>
#include <set>
#include <string>

namespace sh::place {

namespace {
int trails_of(const std::vector<Unit>& units, Row row, long w) {
    using Graph = boost::adjacency_list<boost::vecS, boost::vecS, boost::undirectedS>;
    std::map<std::string, int> id;
    auto vid = [&](const std::string& n) {
        auto it = id.find(n);
        if (it != id.end()) return it->second;
        int v = static_cast<int>(id.size());
        id[n] = v;
        return v;
    };
    std::vector<std::pair<int, int>> edges;
    for (auto& u : units)
        if (u.row == row && u.w_nm == w) edges.emplace_back(vid(u.left), vid(u.right));
    if (edges.empty()) return 0;
    Graph g(id.size());
    for (auto [a, b] : edges) boost::add_edge(a, b, g);
    std::vector<int> comp(boost::num_vertices(g));
    int ncomp = boost::connected_components(g, comp.data());
    std::vector<int> odd(ncomp, 0);
    for (size_t v = 0; v < boost::num_vertices(g); ++v)
        if (boost::degree(v, g) % 2) ++odd[comp[v]];
    int trails = 0;
    for (int c = 0; c < ncomp; ++c) trails += std::max(1, odd[c] / 2);
    return trails;
}
}  // namespace

int euler_break_lower_bound(const std::vector<Unit>& units, Row row) {
    // Only fingers of equal width may share diffusion (a width step beside a
    // gate breaks poly.7/poly.4 at the 0.46 um gate pitch), so each width
    // class is its own graph.
    std::set<long> widths;
    for (auto& u : units) if (u.row == row) widths.insert(u.w_nm);
    int trails = 0;
    for (long w : widths) trails += trails_of(units, row, w);
    return trails == 0 ? 0 : trails - 1;
}

int width_lower_bound(const std::vector<Unit>& units) {
    int best = 3;  // the placer's narrowest cell
    for (auto row : {Row::n, Row::p}) {
        int cols = 0, k = 0;
        for (auto& u : units)
            if (u.row == row) cols += 2 * u.h, ++k;
        if (!k) continue;
        cols += 4 + 3 * euler_break_lower_bound(units, row);
        best = std::max(best, (cols + 1) / 2);
    }
    return best;
}

}  // namespace sh::place
