#include "route/maze.hpp"

#include <algorithm>
#include <queue>
#include <cstdio>
#include <cstdlib>

#include "ortools/sat/cp_model.h"
#include "ortools/sat/cp_model.pb.h"
#include "ortools/sat/sat_parameters.pb.h"
#include "route/grid.hpp"

namespace sh::route {

using operations_research::sat::BoolVar;
using operations_research::sat::CpModelBuilder;
using operations_research::sat::CpSolverStatus;
using operations_research::sat::LinearExpr;

std::vector<int> assign_gate_tracks(const Problem& P, const Occupancy& o) {
    CpModelBuilder m;
    std::vector<std::map<int, BoolVar>> sel(P.gates.size());
    LinearExpr cost;
    for (size_t i = 0; i < P.gates.size(); ++i) {
        std::vector<BoolVar> opts;
        for (int t : P.gates[i].tracks) {
            const Node v{P.gates[i].c, t};
            if (!o.allowed(P.gates[i].net, v)) continue;
            bool beside_other = false;  // li1 pad next to another net's strap (li.3)
            for (Node w : {Node{v.c - 1, t}, Node{v.c + 1, t}})
                if (auto f = o.fixed.find(w); f != o.fixed.end() && f->second != P.gates[i].net) beside_other = true;
            if (beside_other) continue;
            BoolVar b = m.NewBoolVar();
            sel[i][t] = b;
            opts.push_back(b);
        }
        if (opts.empty()) return {};
        m.AddExactlyOne(opts);
    }
    for (size_t i = 0; i < P.gates.size(); ++i)
        for (size_t j = i + 1; j < P.gates.size(); ++j) {
            const GatePiece &a = P.gates[i], &b = P.gates[j];
            for (auto& [ta, va] : sel[i])
                for (auto& [tb, vb] : sel[j]) {
                    bool clash = std::abs(a.c - b.c) == 2 && std::abs(ta - tb) <= 1;
                    if (a.c == b.c) {
                        const int lo = a.lower ? ta : tb, hi = a.lower ? tb : ta;
                        clash = hi - lo < 2;
                    }
                    if (clash) { m.AddBoolOr({va.Not(), vb.Not()}); continue; }
                    // Pads of one net near each other: same track lets li1 join them straight.
                    if (a.net == b.net && std::abs(a.c - b.c) <= 12 && ta != tb) {
                        BoolVar both = m.NewBoolVar();
                        m.AddBoolAnd({va, vb}).OnlyEnforceIf(both);
                        m.AddBoolOr({va.Not(), vb.Not(), both});
                        cost += LinearExpr(both) * std::abs(ta - tb);
                    }
                    // Pads of different nets side by side on one track block each other's straight runs.
                    if (a.net != b.net && std::abs(a.c - b.c) <= 4 && ta == tb) {
                        BoolVar both = m.NewBoolVar();
                        m.AddBoolAnd({va, vb}).OnlyEnforceIf(both);
                        m.AddBoolOr({va.Not(), vb.Not(), both});
                        cost += both;
                    }
                }
        }
    m.Minimize(cost);
    operations_research::sat::SatParameters params;
    params.set_max_deterministic_time(5);
    params.set_num_workers(1);
    params.set_random_seed(1);
    auto r = operations_research::sat::SolveWithParameters(m.Build(), params);
    if (r.status() != CpSolverStatus::OPTIMAL && r.status() != CpSolverStatus::FEASIBLE) return {};
    std::vector<int> out;
    for (auto& s : sel)
        for (auto& [t, b] : s) if (SolutionBooleanValue(r, b)) out.push_back(t);
    return out;
}

namespace {

enum Lay { LI = 0, M1 = 1 };
struct State { int lay, c, t; bool operator<(const State& o) const { return std::tie(lay, c, t) < std::tie(o.lay, o.c, o.t); } };

class Maze {
public:
    Maze(const Problem& p, const Occupancy& o, const std::vector<int>& gt) : P(p), O(o), gate_track(gt) {
        for (size_t i = 0; i < P.gates.size(); ++i) pads[{P.gates[i].c, gt[i]}] = P.gates[i].net;
        for (auto& [v, n] : O.fixed) li[v] = n;
        for (auto& [v, n] : pads) li[v] = n;
    }

    // Negotiated congestion (PathFinder): every net is routed each round with
    // other nets' metal priced rather than forbidden; the price of contested
    // nodes grows until no two nets conflict.
    std::optional<Solution> run() {
        std::vector<std::string> order(O.nets.begin(), O.nets.end());
        for (int iter = 0; iter < 150; ++iter) {
            for (auto& n : order) {
                rip(n);
                if (!route_net(n)) {  // blocked by fixed metal only
                    if (getenv("SH_DEBUG")) fprintf(stderr, "maze: net %s blocked by fixed metal\n", n.c_str());
                    return std::nullopt;
                }
                routed.insert(n);
            }
            auto bad = conflicts();
            if (getenv("SH_DEBUG")) fprintf(stderr, "maze: round %d, %zu contested nodes\n", iter, bad.size());
            if (bad.empty()) break;
            for (auto& k : bad) hist[k] += 1.0;
            pres *= 1.3;
            if (iter == 149) {
                if (getenv("SH_DEBUG"))
                    for (auto& [lay, v] : bad) {
                        fprintf(stderr, "  contested L%d (%d,%d):", lay, v.c, v.t);
                        const auto& use = lay == 0 ? li_use : lay == 1 ? m1_use : via_use;
                        for (int dc = -1; dc <= 1; ++dc)
                            if (auto it = use.find({v.c + dc, v.t}); it != use.end())
                                for (auto& [n, k] : it->second) if (k) fprintf(stderr, " %s@%d", n.c_str(), v.c + dc);
                        if (lay == 0) for (int dc : {-1, 1}) if (auto f = li.find({v.c + dc, v.t}); f != li.end()) fprintf(stderr, " fixed:%s@%d", f->second.c_str(), v.c + dc);
                        fprintf(stderr, "\n");
                    }
                return std::nullopt;
            }
        }
        for (auto& p : P.ports)
            if (!add_access(p)) { if (getenv("SH_DEBUG")) fprintf(stderr, "maze: no access for %s\n", p.c_str()); return std::nullopt; }
        sol.gate_track = gate_track;
        return sol;
    }

private:
    const Problem& P;
    const Occupancy& O;
    std::vector<int> gate_track;
    std::map<Node, std::string> pads, li, m1, via;  // li: fixed straps and pads only
    std::map<Node, std::map<std::string, int>> li_use, m1_use, via_use;  // routed metal, possibly shared
    std::map<std::pair<int, Node>, double> hist;  // history cost per (layer, node)
    double pres = 0.5;
    std::set<std::string> routed;
    Solution sol;

    template <class M> static std::vector<int> get(const M& m, const std::string& k) {
        auto it = m.find(k);
        return it == m.end() ? std::vector<int>{} : it->second;
    }
    std::pair<int, int> box(const std::string& n) {
        int lo = 1 << 20, hi = -1;
        for (int i : get(O.straps_of, n)) { lo = std::min(lo, P.straps[i].c); hi = std::max(hi, P.straps[i].c); }
        for (int i : get(O.gates_of, n)) { lo = std::min(lo, P.gates[i].c); hi = std::max(hi, P.gates[i].c); }
        return {lo - 2, hi + 2};
    }
    static const std::string* owner(const std::map<Node, std::string>& m, const Node& v) {
        auto it = m.find(v);
        return it == m.end() ? nullptr : &it->second;
    }
    bool free_for(const std::map<Node, std::string>& m, const Node& v, const std::string& n) const {
        auto* o = owner(m, v);
        return !o || *o == n;
    }
    // Hard limits: grid bounds, fixed straps/pads of other nets, reservations.
    bool li_ok(const std::string& n, const Node& v) const {
        if (v.c < 1 || v.c > P.cols - 1 || v.t < kLiTrackLo || v.t > kLiTrackHi) return false;
        if (!O.allowed(n, v) || !free_for(li, v, n)) return false;
        // Diagonally past a strap end (see Occupancy::diag_needs): kept clear in the seed.
        if (O.diag_needs.count(v) && !li.count(v)) return false;
        return free_for(li, {v.c - 1, v.t}, n) && free_for(li, {v.c + 1, v.t}, n);
    }
    bool m1_ok(const std::string&, const Node& v) const {
        return !(v.c < 1 || v.c > P.cols - 1 || v.t < kM1TrackLo || v.t > kM1TrackHi);
    }
    bool via_ok(const std::string& n, const Node& v) const {
        return v.t <= kViaTrackHi && !O.licon.count(v) && !pads.count(v) && li_ok(n, v) && m1_ok(n, v);
    }
    // Soft cost: other nets on the node or beside it (same track), priced by congestion.
    static int others(const std::map<Node, std::map<std::string, int>>& use, const Node& v, const std::string& n) {
        auto it = use.find(v);
        if (it == use.end()) return 0;
        int k = 0;
        for (auto& [m, c] : it->second) if (m != n && c > 0) ++k;
        return k;
    }
    double price(int lay, const std::string& n, const Node& v, double base) const {
        const auto& use = lay == 0 ? li_use : m1_use;
        int k = others(use, v, n) + others(use, {v.c - 1, v.t}, n) + others(use, {v.c + 1, v.t}, n);
        auto h = hist.find({lay, v});
        return base * (1.0 + (h == hist.end() ? 0.0 : h->second)) * (1.0 + pres * k);
    }
    double via_price(const std::string& n, const Node& v) const {
        int k = 0;
        for (int dc = -1; dc <= 1; ++dc)
            for (int dt = -1; dt <= 1; ++dt) {
                auto it = via_use.find({v.c + dc, v.t + dt});
                if (it == via_use.end()) continue;
                for (auto& [m, c] : it->second) if (c > 0 && (m != n || dc || dt)) ++k;
            }
        auto h = hist.find({2, v});
        return 6.0 * (1.0 + (h == hist.end() ? 0.0 : h->second)) * (1.0 + pres * k);
    }
    std::vector<std::pair<int, Node>> conflicts() const {
        std::vector<std::pair<int, Node>> bad;
        for (int lay = 0; lay < 2; ++lay) {
            const auto& use = lay == 0 ? li_use : m1_use;
            for (auto& [v, users] : use)
                for (auto& [n, c] : users) {
                    if (c <= 0) continue;
                    int k = others(use, v, n) + others(use, {v.c - 1, v.t}, n) + others(use, {v.c + 1, v.t}, n);
                    if (lay == 0) {  // fixed metal of other nets beside a routed node
                        for (Node w : {Node{v.c - 1, v.t}, Node{v.c + 1, v.t}}) if (!free_for(li, w, n)) ++k;
                    }
                    if (k) { bad.push_back({lay, v}); break; }
                }
        }
        for (auto& [v, users] : via_use)
            for (auto& [n, c] : users) {
                if (c <= 0) continue;
                int k = 0;
                for (int dc = -1; dc <= 1; ++dc)
                    for (int dt = -1; dt <= 1; ++dt) {
                        auto it = via_use.find({v.c + dc, v.t + dt});
                        if (it == via_use.end()) continue;
                        for (auto& [m, cc] : it->second) if (cc > 0 && (m != n || dc || dt)) ++k;
                    }
                if (k) { bad.push_back({2, v}); break; }
            }
        return bad;
    }

    // A* (Dijkstra) from the net's tree to any node of the target set.
    bool connect(const std::string& n, const std::set<Node>& target) {
        std::map<State, double> dist;
        std::map<State, State> prev;
        using QE = std::pair<double, State>;
        std::priority_queue<QE, std::vector<QE>, std::greater<QE>> q;
        for (auto& v : sol.li[n]) { State s{LI, v.c, v.t}; dist[s] = 0; q.push({0, s}); }
        for (auto& v : sol.m1[n]) { State s{M1, v.c, v.t}; dist[s] = 0; q.push({0, s}); }
        while (!q.empty()) {
            auto [d, s] = q.top();
            q.pop();
            if (d != dist[s]) continue;
            if (s.lay == LI && target.count({s.c, s.t}) && d > 0) { commit(n, s, prev); return true; }
            auto relax = [&](State t, double w) {
                auto it = dist.find(t);
                if (it == dist.end() || d + w < it->second) { dist[t] = d + w; prev[t] = s; q.push({d + w, t}); }
            };
            const int dc[4] = {1, -1, 0, 0}, dt[4] = {0, 0, 1, -1};
            for (int k = 0; k < 4; ++k) {
                Node w{s.c + dc[k], s.t + dt[k]};
                if (s.lay == LI && li_ok(n, w)) relax({LI, w.c, w.t}, price(0, n, w, dt[k] ? 3 : 2));
                if (s.lay == M1 && m1_ok(n, w)) relax({M1, w.c, w.t}, price(1, n, w, dt[k] ? 4 : 3));
            }
            Node here{s.c, s.t};
            if (via_ok(n, here)) relax({s.lay == LI ? M1 : LI, s.c, s.t}, via_price(n, here));
        }
        return false;
    }
    void commit(const std::string& n, State s, const std::map<State, State>& prev) {
        for (;;) {
            Node v{s.c, s.t};
            if ((s.lay == LI ? sol.li : sol.m1)[n].insert(v).second && !(s.lay == LI && (O.fixed.count(v) || pads.count(v))))
                (s.lay == LI ? li_use : m1_use)[v][n] += 1;
            auto it = prev.find(s);
            if (it == prev.end()) break;
            State p = it->second;
            Node u{p.c, p.t};
            if (p.lay != s.lay) { if (sol.via[n].insert(v).second) via_use[v][n] += 1; }
            else {
                auto e = u < v ? std::make_pair(u, v) : std::make_pair(v, u);
                (s.lay == LI ? sol.li_edges : sol.m1_edges)[n].insert(e);
            }
            s = p;
        }
    }

    bool route_net(const std::string& n) {
        struct Group { std::set<Node> nodes; };
        std::vector<Group> groups;
        for (int i : get(O.straps_of, n)) {
            Group g;
            const Strap& s = P.straps[i];
            for (int t = s.t_lo; t <= s.t_hi; ++t) g.nodes.insert({s.c, t});
            groups.push_back(g);
        }
        for (int i : get(O.gates_of, n)) groups.push_back({{Node{P.gates[i].c, gate_track[i]}}});
        if (groups.empty()) return true;
        // The first terminal is the tree; straps bring their drawn column with them.
        auto add_group = [&](const Group& g) {
            for (auto& v : g.nodes) sol.li[n].insert(v);
            for (auto& v : g.nodes)
                if (g.nodes.count({v.c, v.t + 1})) sol.li_edges[n].insert({v, {v.c, v.t + 1}});
        };
        add_group(groups[0]);
        std::vector<bool> done(groups.size(), false);
        done[0] = true;
        for (size_t k = 1; k < groups.size(); ++k) {
            // Nearest remaining terminal first.
            size_t best = 0;
            int bestd = 1 << 30;
            for (size_t g = 1; g < groups.size(); ++g) {
                if (done[g]) continue;
                for (auto& v : groups[g].nodes)
                    for (auto& w : sol.li[n]) {
                        int d = std::abs(v.c - w.c) + std::abs(v.t - w.t);
                        if (d < bestd) { bestd = d; best = g; }
                    }
            }
            bool touching = false;
            for (auto& v : groups[best].nodes) if (sol.li[n].count(v)) touching = true;
            if (!touching && !connect(n, groups[best].nodes)) return false;
            add_group(groups[best]);
            done[best] = true;
        }
        return true;
    }
    void rip(const std::string& n) {
        for (auto* use : {&li_use, &m1_use, &via_use})
            for (auto& [v, users] : *use) users.erase(n);
        sol.li.erase(n); sol.m1.erase(n); sol.via.erase(n); sol.li_edges.erase(n); sol.m1_edges.erase(n);
        routed.erase(n);
    }
    bool access_ok(const std::string& n, const Node& v) const {
        if (v.t > kViaTrackHi || O.licon.count(v) || pads.count(v) || !P.access_on(n, v.t)) return false;
        for (int c = v.c - 1; c <= v.c + 1; ++c) if (others(m1_use, {c, v.t}, n)) return false;
        for (int dc = -1; dc <= 1; ++dc)
            for (int dt = -1; dt <= 1; ++dt)
                if ((dc || dt) && via_use.count({v.c + dc, v.t + dt}) && !via_use.at({v.c + dc, v.t + dt}).empty()) return false;
        // Access points of a net joined from outside (mcon + via1) keep clear of other nets' points.
        for (auto& [n2, pts] : sol.access) {
            if (n2 == n || !(P.access_track.count(n) || P.access_track.count(n2))) continue;
            for (auto& w : pts) if (std::abs(w.c - v.c) <= 1 && std::abs(w.t - v.t) <= 1) return false;
        }
        return true;
    }
    // Chooses the port's access points, growing short li1 stubs when too few exist.
    bool add_access(const std::string& n) {
        for (int round = 0; round < 8; ++round) {
            std::vector<Node> acc;
            for (auto& v : sol.li[n]) if (access_ok(n, v)) acc.push_back(v);
            const int want = P.access_count(n);
            if (static_cast<int>(acc.size()) >= want) {
                // Spread the chosen points: prefer different tracks.
                std::vector<Node> pick;
                std::set<int> tracks;
                for (auto& v : acc) if (static_cast<int>(pick.size()) < want && !tracks.count(v.t)) { pick.push_back(v); tracks.insert(v.t); }
                for (auto& v : acc) if (static_cast<int>(pick.size()) < want && std::find(pick.begin(), pick.end(), v) == pick.end()) pick.push_back(v);
                sol.access[n] = pick;
                return true;
            }
            // Grow a short li1 stub (breadth first, up to four nodes, or twelve to reach a wanted track) to the
            // nearest free spot that is accessible from above.
            bool grown = false;
            auto free_li = [&](const Node& w) {
                return !sol.li[n].count(w) && li_ok(n, w) &&
                       !(others(li_use, w, n) + others(li_use, {w.c - 1, w.t}, n) + others(li_use, {w.c + 1, w.t}, n));
            };
            std::map<Node, Node> from;
            std::vector<Node> frontier(sol.li[n].begin(), sol.li[n].end());
            for (auto& v : frontier) from[v] = v;
            // A net wanted on one track may need a longer stub to reach it.
            const int max_depth = P.access_track.count(n) ? 12 : 4;
            for (int depth = 0; depth < max_depth && !grown; ++depth) {
                std::vector<Node> next;
                for (auto& v : frontier) {
                    for (Node w : {Node{v.c, v.t + 1}, Node{v.c, v.t - 1}, Node{v.c + 1, v.t}, Node{v.c - 1, v.t}}) {
                        if (from.count(w) || !free_li(w)) continue;
                        from[w] = v;
                        if (access_ok(n, w)) {
                            for (Node x = w; !sol.li[n].count(x);) {
                                Node p = from[x];
                                sol.li[n].insert(x);
                                li_use[x][n] += 1;
                                sol.li_edges[n].insert(p < x ? std::make_pair(p, x) : std::make_pair(x, p));
                                x = p;
                            }
                            grown = true;
                            break;
                        }
                        next.push_back(w);
                    }
                    if (grown) break;
                }
                frontier = next;
            }
            if (!grown) return false;
        }
        return false;
    }
};

}  // namespace

std::optional<Solution> maze_route(const Problem& p, const Occupancy& o, const std::vector<int>& gate_tracks) {
    if (gate_tracks.size() != p.gates.size()) return std::nullopt;
    Maze mz(p, o, gate_tracks);
    return mz.run();
}

}  // namespace sh::route
