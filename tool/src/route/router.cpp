#include "route/router.hpp"

#include <algorithm>
#include <chrono>
#include <cstdio>
#include <stdexcept>
#include <cstdlib>

#include "ortools/sat/cp_model.h"
#include "ortools/sat/cp_model.pb.h"
#include "ortools/sat/sat_parameters.pb.h"
#include "route/grid.hpp"
#include "route/maze.hpp"
#include "route/occupancy.hpp"
#include "solve/hang_guard.hpp"
#include "solve/reproducible.hpp"

namespace sh::route {

using operations_research::sat::BoolVar;
using operations_research::sat::CpModelBuilder;
using operations_research::sat::CpSolverStatus;
using operations_research::sat::IntVar;
using operations_research::sat::LinearExpr;

namespace {

// CP-SAT deterministic seconds for the check of the maze routing (all variables fixed: presolve
// decides it, far below this).
constexpr double kSeedCheckBudget = 5;

using Edge = std::pair<Node, Node>;

struct NetVars {
    std::string name;
    int c_lo = 0, c_hi = 0;
    std::map<Node, BoolVar> li, m1, via, acc;
    std::map<Edge, BoolVar> li_e, m1_e;
    std::map<Edge, IntVar> li_f, m1_f;  // directed flows, key (from, to)
    std::map<Node, IntVar> via_up, via_dn;
    std::map<Node, IntVar> supply;     // root terminal supply at chosen node
    std::map<Node, BoolVar> sink;      // gate-terminal sink at chosen node
    bool in_box(const Node& v) const { return v.c >= c_lo && v.c <= c_hi; }
};

// Hints every variable of the model from a complete routing: node, edge, via
// and access choices, and the flows along each net's tree from its root.
void hint(CpModelBuilder& m, const Problem& P, const Solution& s, std::map<std::string, NetVars>& nets,
          const std::vector<std::map<int, BoolVar>>& gsel, std::map<std::string, std::vector<int>>& strap_of,
          std::map<std::string, std::vector<int>>& gates_of) {
    for (size_t i = 0; i < gsel.size(); ++i)
        for (auto& [t, b] : gsel[i]) m.AddHint(b, s.gate_track[i] == t);
    auto has = [](const auto& mp, const std::string& n, const auto& key) {
        auto it = mp.find(n);
        return it != mp.end() && it->second.count(key) > 0;
    };
    for (auto& [n, nv] : nets) {
        for (auto& [v, b] : nv.li) m.AddHint(b, has(s.li, n, v));
        for (auto& [v, b] : nv.m1) m.AddHint(b, has(s.m1, n, v));
        for (auto& [v, b] : nv.via) m.AddHint(b, has(s.via, n, v));
        for (auto& [e, b] : nv.li_e) m.AddHint(b, has(s.li_edges, n, e));
        for (auto& [e, b] : nv.m1_e) m.AddHint(b, has(s.m1_edges, n, e));
        std::set<Node> acc;
        if (auto it = s.access.find(n); it != s.access.end()) acc.insert(it->second.begin(), it->second.end());
        for (auto& [v, a] : nv.acc) m.AddHint(a, acc.count(v) > 0);
        // Tree over (layer, node): BFS from the root terminal.
        using LN = std::pair<int, Node>;
        std::map<LN, std::vector<LN>> adj;
        auto link = [&](LN a, LN b) { adj[a].push_back(b); adj[b].push_back(a); };
        if (auto it = s.li_edges.find(n); it != s.li_edges.end()) for (auto& [a, b] : it->second) link({0, a}, {0, b});
        if (auto it = s.m1_edges.find(n); it != s.m1_edges.end()) for (auto& [a, b] : it->second) link({1, a}, {1, b});
        if (auto it = s.via.find(n); it != s.via.end()) for (auto& v : it->second) link({0, v}, {1, v});
        std::vector<LN> sinks;
        LN root{-1, {}};
        auto& straps = strap_of[n];
        auto& gates = gates_of[n];
        std::vector<LN> terms;
        for (int i : straps) terms.push_back({0, Node{P.straps[i].c, P.straps[i].t_lo}});
        for (int i : gates) terms.push_back({0, Node{P.gates[i].c, s.gate_track[i]}});
        if (terms.empty()) continue;
        root = terms[0];
        for (size_t k = 1; k < terms.size(); ++k) sinks.push_back(terms[k]);
        for (auto& v : acc) sinks.push_back({0, v});
        std::map<LN, LN> parent;
        std::vector<LN> order{root};
        parent[root] = root;
        for (size_t k = 0; k < order.size(); ++k)
            for (auto& w : adj[order[k]])
                if (!parent.count(w)) { parent[w] = order[k]; order.push_back(w); }
        std::map<LN, int> below;
        for (auto& x : sinks) below[x] += 1;
        for (size_t k = order.size(); k-- > 1;) below[parent[order[k]]] += below[order[k]];
        std::map<std::pair<LN, LN>, int> flow;  // directed parent -> child
        for (size_t k = 1; k < order.size(); ++k) flow[{parent[order[k]], order[k]}] = below[order[k]];
        auto f = [&](LN a, LN b) { auto it = flow.find({a, b}); return it == flow.end() ? 0 : it->second; };
        for (auto& [e, var] : nv.li_f) m.AddHint(var, f({0, e.first}, {0, e.second}));
        for (auto& [e, var] : nv.m1_f) m.AddHint(var, f({1, e.first}, {1, e.second}));
        for (auto& [v, var] : nv.via_up) m.AddHint(var, f({0, v}, {1, v}));
        for (auto& [v, var] : nv.via_dn) m.AddHint(var, f({1, v}, {0, v}));
        for (auto& [v, var] : nv.supply) m.AddHint(var, v == root.second ? static_cast<int64_t>(sinks.size()) : 0);
        for (auto& [v, var] : nv.sink) {
            bool is = false;
            for (size_t k = 1; k < terms.size(); ++k) if (terms[k].second == v) is = true;
            m.AddHint(var, is);
        }
    }
}

// Keeps only metal reachable from a net's terminals: a solution stopped before
// optimality may carry detached pieces that would be stray shapes.
void prune_unreachable(const Problem& P, Solution& s, std::map<std::string, std::vector<int>>& strap_of,
                       std::map<std::string, std::vector<int>>& gates_of) {
    for (auto& [n, nodes] : s.li) {
        using LN = std::pair<int, Node>;
        std::map<LN, std::vector<LN>> adj;
        auto link = [&](LN a, LN b) { adj[a].push_back(b); adj[b].push_back(a); };
        for (auto& [a, b] : s.li_edges[n]) link({0, a}, {0, b});
        for (auto& [a, b] : s.m1_edges[n]) link({1, a}, {1, b});
        for (auto& v : s.via[n]) link({0, v}, {1, v});
        std::vector<LN> todo;
        std::set<LN> seen;
        for (int i : strap_of[n]) for (int t = P.straps[i].t_lo; t <= P.straps[i].t_hi; ++t) todo.push_back({0, Node{P.straps[i].c, t}});
        for (int i : gates_of[n]) todo.push_back({0, Node{P.gates[i].c, s.gate_track[i]}});
        for (auto& x : todo) seen.insert(x);
        while (!todo.empty()) {
            LN x = todo.back();
            todo.pop_back();
            for (auto& y : adj[x]) if (seen.insert(y).second) todo.push_back(y);
        }
        auto keep = [&](int lay, const Node& v) { return seen.count({lay, v}) > 0; };
        for (auto it = nodes.begin(); it != nodes.end();) it = keep(0, *it) ? std::next(it) : nodes.erase(it);
        for (auto& [a, b] : std::set<std::pair<Node, Node>>(s.li_edges[n])) if (!keep(0, a)) s.li_edges[n].erase({a, b});
        for (auto& v : std::set<Node>(s.m1[n])) if (!keep(1, v)) s.m1[n].erase(v);
        for (auto& [a, b] : std::set<std::pair<Node, Node>>(s.m1_edges[n])) if (!keep(1, a)) s.m1_edges[n].erase({a, b});
        for (auto& v : std::set<Node>(s.via[n])) if (!keep(0, v)) s.via[n].erase(v);
        auto& acc = s.access[n];
        acc.erase(std::remove_if(acc.begin(), acc.end(), [&](const Node& v) { return !keep(0, v); }), acc.end());
    }
    for (auto& [n, nodes] : s.m1)
        if (!s.li.count(n)) nodes.clear();
    // A via whose met1 leads nowhere (flow up and straight back down, which the model allows
    // when stopped before optimality) would leave a lone pad below met1.6: drop it.
    for (auto& [n, vias] : s.via)
        for (auto& v : std::set<Node>(vias)) {
            bool used = false;
            for (auto& [a, b] : s.m1_edges[n]) used = used || a == v || b == v;
            if (!used) { vias.erase(v); s.m1[n].erase(v); }
        }
}

}  // namespace

Solution route(const Problem& P) {
    const int cmax = P.cols - 1;
    const Occupancy occ = Occupancy::build(P);
    const auto& fixed = occ.fixed;
    const auto& licon = occ.licon;
    auto strap_of = occ.straps_of;
    auto allowed = [&](const std::string& n, const Node& v) { return occ.allowed(n, v); };

    // The constructive router's result (poly-contact tracks from their own small
    // model) seeds the CP-SAT model, which then improves it.
    auto tracks = assign_gate_tracks(P, occ);
    if (tracks.empty()) throw std::runtime_error(P.cell + ": cannot be routed in the template (no legal set of poly-contact tracks)");
    std::optional<Solution> seed;
    if (!tracks.empty()) seed = maze_route(P, occ, tracks);
    if (P.maze_only && !seed) throw std::runtime_error(P.cell + ": cannot be routed by the maze router alone");

    CpModelBuilder m;
    std::map<std::string, NetVars> nets;
    auto gates_of = occ.gates_of;
    const std::set<std::string>& names = occ.nets;

    // Gate contact choices.
    std::vector<std::map<int, BoolVar>> gsel(P.gates.size());
    std::map<Node, std::vector<BoolVar>> gate_at;
    for (size_t i = 0; i < P.gates.size(); ++i) {
        const GatePiece& g = P.gates[i];
        std::vector<BoolVar> opts;
        for (int t : g.tracks) {
            if (!allowed(g.net, {g.c, t})) continue;
            BoolVar b = m.NewBoolVar();
            gsel[i][t] = b;
            gate_at[{g.c, t}].push_back(b);
            opts.push_back(b);
        }
        if (opts.empty()) throw std::runtime_error(P.cell + ": gate of net " + g.net + " at column " + std::to_string(g.c) + " has no legal poly-contact track");
        m.AddExactlyOne(opts);
    }
    for (size_t i = 0; i < P.gates.size(); ++i)
        for (size_t j = i + 1; j < P.gates.size(); ++j) {
            const GatePiece &a = P.gates[i], &b = P.gates[j];
            for (auto& [ta, va] : gsel[i])
                for (auto& [tb, vb] : gsel[j]) {
                    bool clash = false;
                    if (std::abs(a.c - b.c) == 2 && std::abs(ta - tb) <= 1) clash = true;  // poly.2 between pads
                    if (a.c == b.c) {                                                      // split gate: lower piece below
                        const bool a_low = a.lower;
                        const int lo = a_low ? ta : tb, hi = a_low ? tb : ta;
                        if (hi - lo < 2) clash = true;
                    }
                    if (clash) m.AddBoolOr({va.Not(), vb.Not()});
                }
        }

    // Per-net variables.
    for (auto& n : names) {
        NetVars nv;
        nv.name = n;
        int lo = cmax, hi = 1;
        for (int i : strap_of[n]) { lo = std::min(lo, P.straps[i].c); hi = std::max(hi, P.straps[i].c); }
        for (int i : gates_of[n]) { lo = std::min(lo, P.gates[i].c); hi = std::max(hi, P.gates[i].c); }
        // Each net routes within three columns of its terminals, or wherever the seed went.
        if (seed) {
            for (auto* layer : {&seed->li, &seed->m1})
                if (auto it = layer->find(n); it != layer->end())
                    for (auto& v : it->second) { lo = std::min(lo, v.c); hi = std::max(hi, v.c); }
        }
        nv.c_lo = std::max(1, lo - 3);
        nv.c_hi = std::min(cmax, hi + 3);
        for (int c = nv.c_lo; c <= nv.c_hi; ++c) {
            for (int t = kLiTrackLo; t <= kLiTrackHi; ++t) {
                Node v{c, t};
                if (!allowed(n, v)) continue;
                nv.li[v] = m.NewBoolVar();
                auto f = fixed.find(v);
                if (f != fixed.end()) m.FixVariable(nv.li[v], true);
            }
            for (int t = kM1TrackLo; t <= kM1TrackHi; ++t) nv.m1[{c, t}] = m.NewBoolVar();
        }
        for (auto& [v, b] : nv.li) {
            auto d = occ.diag_needs.find(v);
            if (d == occ.diag_needs.end() || fixed.count(v)) continue;
            for (auto& w : d->second) {
                auto it = nv.li.find(w);
                if (it == nv.li.end()) m.FixVariable(b, false);
                else m.AddImplication(b, it->second);
            }
        }
        for (auto& [v, b] : nv.li)
            if (v.t <= kViaTrackHi && !licon.count(v)) nv.via[v] = m.NewBoolVar();
        auto add_edges = [&](std::map<Node, BoolVar>& nodes, std::map<Edge, BoolVar>& es) {
            for (auto& [v, b] : nodes) {
                for (Node w : {Node{v.c + 1, v.t}, Node{v.c, v.t + 1}}) {
                    if (!nodes.count(w)) continue;
                    BoolVar e = m.NewBoolVar();
                    m.AddImplication(e, b);
                    m.AddImplication(e, nodes.at(w));
                    es[{v, w}] = e;
                }
            }
        };
        add_edges(nv.li, nv.li_e);
        add_edges(nv.m1, nv.m1_e);
        for (auto& [v, b] : nv.via) { m.AddImplication(b, nv.li.at(v)); m.AddImplication(b, nv.m1.at(v)); }
        // Strap columns are drawn metal: their internal edges are used.
        for (auto& [e, b] : nv.li_e) {
            auto fa = fixed.find(e.first), fb = fixed.find(e.second);
            if (fa != fixed.end() && fb != fixed.end() && fa->second == n && fb->second == n && e.first.c == e.second.c)
                m.FixVariable(b, true);
        }
        nets.emplace(n, std::move(nv));
    }
    for (size_t i = 0; i < P.gates.size(); ++i)
        for (auto& [t, b] : gsel[i]) m.AddImplication(b, nets.at(P.gates[i].net).li.at({P.gates[i].c, t}));

    // Occupancy across nets.
    std::map<Node, LinearExpr> li_occ, m1_occ, via_occ;
    std::map<Node, bool> li_fixed_other;
    for (auto& [n, nv] : nets) {
        for (auto& [v, b] : nv.li) li_occ[v] += b;
        for (auto& [v, b] : nv.m1) m1_occ[v] += b;
        for (auto& [v, b] : nv.via) via_occ[v] += b;
    }
    for (auto& [v, rail] : fixed) if (is_rail(rail)) li_occ[v] += 1;
    for (auto& [v, e] : li_occ) m.AddLessOrEqual(e, 1);
    for (auto& [v, e] : m1_occ) m.AddLessOrEqual(e, 1);
    // Spacing: different nets may not use side-by-side columns on one track (li1 and met1).
    auto side_conflicts = [&](std::map<Node, LinearExpr>& occ, bool li) {
        for (auto& [n, nv] : nets) {
            auto& mine = li ? nv.li : nv.m1;
            for (auto& [v, b] : mine)
                for (Node w : {Node{v.c - 1, v.t}, Node{v.c + 1, v.t}}) {
                    auto o = occ.find(w);
                    if (o == occ.end()) continue;
                    LinearExpr own = 0;
                    auto it = mine.find(w);
                    if (it != mine.end()) own = it->second;
                    m.AddLessOrEqual(LinearExpr(b) + o->second - own, 1);
                }
        }
    };
    side_conflicts(li_occ, true);
    side_conflicts(m1_occ, false);
    // mcon spacing (mcon.2) and met1 pads: no two vias side by side or diagonal.
    for (auto& [v, e] : via_occ) {
        m.AddLessOrEqual(e, 1);
        for (Node w : {Node{v.c + 1, v.t}, Node{v.c, v.t + 1}, Node{v.c + 1, v.t + 1}, Node{v.c + 1, v.t - 1}}) {
            auto o = via_occ.find(w);
            if (o != via_occ.end()) m.AddLessOrEqual(e + o->second, 1);
        }
        auto g = gate_at.find(v);  // no mcon on a poly contact (one li plane in Magic)
        if (g != gate_at.end()) for (auto& b : g->second) m.AddLessOrEqual(e + b, 1);
    }

    // Pin access points.
    for (auto& [n, nv] : nets) {
        if (!P.ports.count(n)) continue;
        for (auto& [v, b] : nv.li) {
            if (v.t > kViaTrackHi || licon.count(v) || !P.access_on(n, v.t)) continue;
            BoolVar a = m.NewBoolVar();
            m.AddImplication(a, b);
            if (auto g = gate_at.find(v); g != gate_at.end())  // not on a chosen poly contact
                for (auto& gb : g->second) m.AddImplication(a, gb.Not());
            for (int c = v.c - 1; c <= v.c + 1; ++c) {
                auto o = m1_occ.find({c, v.t});
                if (o == m1_occ.end()) continue;
                auto it = nv.m1.find({c, v.t});
                LinearExpr own = 0;
                if (it != nv.m1.end()) own = it->second;
                m.AddLessOrEqual(LinearExpr(a) + o->second - own, 1);
            }
            for (int dc = -1; dc <= 1; ++dc)
                for (int dt = -1; dt <= 1; ++dt) {
                    if (dc == 0 && dt == 0) continue;
                    auto o = via_occ.find({v.c + dc, v.t + dt});
                    if (o != via_occ.end()) m.AddLessOrEqual(LinearExpr(a) + o->second, 1);
                }
            // A cell port's point lies on a li1 wire (or a strap): a lone via landing is below
            // li.6's area. A slice's point (joined from outside) gets its landing grown by compose.
            if (!P.access_track.count(n) && !fixed.count(v)) {
                std::vector<BoolVar> wire{a.Not()};
                for (auto& [e, b] : nv.li_e) if (e.first == v || e.second == v) wire.push_back(b);
                m.AddBoolOr(wire);
            }
            nv.acc[v] = a;
        }
        if (static_cast<int>(nv.acc.size()) < P.access_count(n))
            throw std::runtime_error(P.cell + ": cannot be routed in the template (port " + n + " has fewer than " +
                                     std::to_string(P.access_count(n)) + " possible access points)");
        LinearExpr sum;
        for (auto& [v, a] : nv.acc) sum += a;
        m.AddEquality(sum, P.access_count(n));
    }
    // A net joined from outside gets an mcon and via1 on its access point: no other net's
    // access point beside it or diagonal (mcon.2, met1.2 and met2.2 between the via pads).
    for (auto& [n, nv] : nets) {
        if (!P.access_track.count(n)) continue;
        for (auto& [v, a] : nv.acc)
            for (auto& [n2, nv2] : nets) {
                if (n2 == n) continue;
                for (int dc = -1; dc <= 1; ++dc)
                    for (int dt = -1; dt <= 1; ++dt)
                        if (auto o = nv2.acc.find({v.c + dc, v.t + dt}); o != nv2.acc.end()) m.AddBoolOr({a.Not(), o->second.Not()});
            }
    }

    // Connectivity: one commodity per net from its first terminal.
    LinearExpr cost;
    for (auto& [n, nv] : nets) {
        struct Group { std::vector<Node> nodes; std::vector<BoolVar> choose; };
        std::vector<Group> groups;
        for (int i : strap_of[n]) groups.push_back({{Node{P.straps[i].c, P.straps[i].t_lo}}, {}});
        for (int i : gates_of[n]) {
            Group g;
            for (auto& [t, b] : gsel[i]) { g.nodes.push_back({P.gates[i].c, t}); g.choose.push_back(b); }
            groups.push_back(g);
        }
        const int acc_n = P.ports.count(n) ? P.access_count(n) : 0;
        const int K = static_cast<int>(groups.size()) - 1 + acc_n;
        std::map<Node, LinearExpr> bal_li, bal_m1;  // inflow - outflow
        auto flows = [&](std::map<Edge, BoolVar>& es, std::map<Edge, IntVar>& fs, std::map<Node, LinearExpr>& bal, int weight) {
            for (auto& [e, b] : es) {
                IntVar fw = m.NewIntVar({0, std::max(K, 0)}), bw = m.NewIntVar({0, std::max(K, 0)});
                BoolVar dir = m.NewBoolVar();  // one direction per edge: no circulating flow
                m.AddLessOrEqual(fw, LinearExpr(dir) * K);
                m.AddLessOrEqual(bw, (1 - LinearExpr(dir)) * K);
                m.AddLessOrEqual(fw, LinearExpr(b) * K);
                m.AddLessOrEqual(bw, LinearExpr(b) * K);
                const bool drawn = fixed.count(e.first) && fixed.count(e.second) && e.first.c == e.second.c;
                if (!drawn) m.AddLessOrEqual(b, LinearExpr(fw) + bw);  // no metal without flow: no stray pieces
                fs[e] = fw;
                fs[{e.second, e.first}] = bw;
                bal[e.second] += LinearExpr(fw) - bw;
                bal[e.first] += LinearExpr(bw) - fw;
                cost += LinearExpr(b) * weight;
            }
        };
        flows(nv.li_e, nv.li_f, bal_li, 2);
        flows(nv.m1_e, nv.m1_f, bal_m1, 3);
        for (auto& [v, b] : nv.via) {
            IntVar up = m.NewIntVar({0, std::max(K, 0)}), dn = m.NewIntVar({0, std::max(K, 0)});
            nv.via_up[v] = up;
            nv.via_dn[v] = dn;
            m.AddLessOrEqual(up, LinearExpr(b) * K);
            m.AddLessOrEqual(dn, LinearExpr(b) * K);
            m.AddLessOrEqual(b, LinearExpr(up) + dn);
            bal_m1[v] += LinearExpr(up) - dn;
            bal_li[v] += LinearExpr(dn) - up;
            cost += LinearExpr(b) * 4;
        }
        // Sources and sinks.
        std::map<Node, LinearExpr> supply;
        if (!groups.empty()) {
            Group& root = groups[0];
            if (root.choose.empty()) supply[root.nodes[0]] += K;
            else {
                LinearExpr total;
                for (size_t k = 0; k < root.nodes.size(); ++k) {
                    IntVar s = m.NewIntVar({0, std::max(K, 0)});
                    nv.supply[root.nodes[k]] = s;
                    m.AddLessOrEqual(s, LinearExpr(root.choose[k]) * K);
                    supply[root.nodes[k]] += s;
                    total += s;
                }
                m.AddEquality(total, K);
            }
            for (size_t g = 1; g < groups.size(); ++g) {
                if (groups[g].choose.empty()) { supply[groups[g].nodes[0]] += -1; continue; }
                LinearExpr total;
                for (size_t k = 0; k < groups[g].nodes.size(); ++k) {
                    BoolVar s = m.NewBoolVar();
                    nv.sink[groups[g].nodes[k]] = s;
                    m.AddImplication(s, groups[g].choose[k]);
                    supply[groups[g].nodes[k]] += LinearExpr(s) * -1;
                    total += s;
                }
                m.AddEquality(total, 1);
            }
        }
        for (auto& [v, a] : nv.acc) supply[v] += LinearExpr(a) * -1;
        for (auto& [v, b] : nv.li) {
            LinearExpr e = bal_li[v];
            auto s = supply.find(v);
            if (s != supply.end()) e += s->second;
            m.AddEquality(e, 0);
            // A drawn node must carry flow (or be a fixed strap or a chosen contact).
            if (fixed.count(v)) continue;
            LinearExpr through;
            bool any = false;
            for (auto& [ed, f] : nv.li_f) if (ed.second == v) { through += f; any = true; }
            auto vi = nv.via.find(v);
            if (vi != nv.via.end()) { through += vi->second; any = true; }
            auto gi = gate_at.find(v);
            if (gi != gate_at.end()) for (auto& b2 : gi->second) { through += b2; any = true; }
            if (any) m.AddLessOrEqual(b, through); else m.FixVariable(b, false);
            cost += b;
        }
        for (auto& [v, b] : nv.m1) {
            m.AddEquality(bal_m1[v], 0);
            LinearExpr through;
            bool any = false;
            for (auto& [ed, f] : nv.m1_f) if (ed.second == v) { through += f; any = true; }
            auto vi = nv.via.find(v);
            if (vi != nv.via.end()) { through += vi->second; any = true; }
            if (any) m.AddLessOrEqual(b, through); else m.FixVariable(b, false);
            cost += b;
        }
    }
    m.Minimize(cost);

    if (getenv("SH_DEBUG")) fprintf(stderr, "router: pads %s, maze %s\n", tracks.empty() ? "none" : "ok", seed ? "ok" : "failed");
    if (seed) hint(m, P, *seed, nets, gsel, strap_of, gates_of);
    const auto model = m.Build();
    auto t0 = std::chrono::steady_clock::now();
    operations_research::sat::CpSolverResponse resp;
    bool kept = false;
    // The maze routing is kept when the model accepts it as it is: every variable fixed to its
    // hinted value, so the check is presolve alone (one worker, a small budget). The model is the
    // judge of legality; the maze router only proposes.
    if (seed) {
        auto check = solve::reproducible(kSeedCheckBudget, P.time_limit_s, 1);
        check.set_fix_variables_to_their_hinted_value(true);
        resp = operations_research::sat::SolveWithParameters(model, check);
        const double s = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
        solve::check_hang_guard("routing check of " + P.cell, s, P.time_limit_s,
                                resp.status() == CpSolverStatus::OPTIMAL || resp.status() == CpSolverStatus::INFEASIBLE,
                                resp.deterministic_time(), kSeedCheckBudget);
        kept = resp.status() == CpSolverStatus::OPTIMAL || resp.status() == CpSolverStatus::FEASIBLE;
        if (getenv("SH_DEBUG")) fprintf(stderr, "router: maze routing %s by the model\n", kept ? "kept" : "rejected");
    }
    if (P.maze_only && !kept) throw std::runtime_error(P.cell + ": cannot be routed by the maze router alone (the model rejects its routing)");
    // Otherwise the model searches, from the maze routing where there is one.
    if (!kept) {
        // The search is for a legal routing where the maze router found none: it stops at the
        // first one (the rest of the budget would only shorten wires in a cell this small).
        auto params = solve::reproducible(P.deterministic_limit, P.time_limit_s, P.workers);
        params.set_stop_after_first_solution(true);
        resp = operations_research::sat::SolveWithParameters(model, params);
    }
    Solution sol;
    sol.solve_seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    // First: a solve stopped by the guard says nothing about the cell.
    if (!kept)  // a routing found ends the search as surely as a proof
        solve::check_hang_guard("routing of " + P.cell, sol.solve_seconds, P.time_limit_s,
                                resp.status() == CpSolverStatus::OPTIMAL || resp.status() == CpSolverStatus::INFEASIBLE ||
                                    resp.status() == CpSolverStatus::FEASIBLE,
                                resp.deterministic_time(), P.deterministic_limit);
    if (getenv("SH_DEBUG")) fprintf(stderr, "router: status %d, deterministic time %g of %g\n", static_cast<int>(resp.status()),
                                    resp.deterministic_time(), P.deterministic_limit);
    if (resp.status() == CpSolverStatus::INFEASIBLE)
        throw std::runtime_error(P.cell + ": cannot be routed in the template (routing model infeasible)");
    if (resp.status() != CpSolverStatus::OPTIMAL && resp.status() != CpSolverStatus::FEASIBLE)
        throw std::runtime_error(P.cell + ": cannot be routed in the template (solver time-out: no routing found within the budget)");
    sol.seeded = seed.has_value();
    sol.optimal = !kept && resp.status() == CpSolverStatus::OPTIMAL;
    for (auto& [n, nv] : nets) {
        for (auto& [v, b] : nv.li) if (SolutionBooleanValue(resp, b)) sol.li[n].insert(v);
        for (auto& [v, b] : nv.m1) if (SolutionBooleanValue(resp, b)) sol.m1[n].insert(v);
        for (auto& [v, b] : nv.via) if (SolutionBooleanValue(resp, b)) sol.via[n].insert(v);
        for (auto& [e, b] : nv.li_e) if (SolutionBooleanValue(resp, b)) sol.li_edges[n].insert(e);
        for (auto& [e, b] : nv.m1_e) if (SolutionBooleanValue(resp, b)) sol.m1_edges[n].insert(e);
        for (auto& [v, a] : nv.acc) if (SolutionBooleanValue(resp, a)) sol.access[n].push_back(v);
    }
    for (size_t i = 0; i < P.gates.size(); ++i)
        for (auto& [t, b] : gsel[i]) if (SolutionBooleanValue(resp, b)) sol.gate_track.push_back(t);
    prune_unreachable(P, sol, strap_of, gates_of);
    return sol;
}

void print_routing(const Solution& s) {
    for (auto& [net, nodes] : s.li) {
        fprintf(stderr, "routed %s li:", net.c_str());
        for (auto& v : nodes) fprintf(stderr, " %d,%d", v.c, v.t);
        for (auto [name, layer] : {std::pair{" m1:", &s.m1}, std::pair{" via:", &s.via}}) {
            fprintf(stderr, "%s", name);
            if (auto it = layer->find(net); it != layer->end())
                for (auto& v : it->second) fprintf(stderr, " %d,%d", v.c, v.t);
        }
        fprintf(stderr, " access:");
        if (auto it = s.access.find(net); it != s.access.end())
            for (auto& v : it->second) fprintf(stderr, " %d,%d", v.c, v.t);
        fprintf(stderr, "\n");
    }
}

}  // namespace sh::route
