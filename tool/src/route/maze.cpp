#include "route/maze.hpp"

#include <algorithm>
#include <functional>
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
            // A net joined from outside on one track: its pads near that track.
            if (auto at = P.access_track.find(P.gates[i].net); at != P.access_track.end()) cost += LinearExpr(b) * std::abs(t - at->second);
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
    if (getenv("SH_DEBUG")) fprintf(stderr, "pads: status %d, deterministic time %g\n", static_cast<int>(r.status()), r.deterministic_time());
    if (r.status() != CpSolverStatus::OPTIMAL && r.status() != CpSolverStatus::FEASIBLE) return {};
    std::vector<int> out;
    for (auto& s : sel)
        for (auto& [t, b] : s) if (SolutionBooleanValue(r, b)) out.push_back(t);
    return out;
}

namespace {

enum Lay { LI = 0, M1 = 1, kSink = 2 };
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
            if (!add_access(p)) {
                if (getenv("SH_DEBUG")) {
                    fprintf(stderr, "maze: no access for %s; pads:", p.c_str());
                    for (auto& [v, n] : pads) fprintf(stderr, " %s@%d,%d", n.c_str(), v.c, v.t);
                    fprintf(stderr, "\n");
                    print_routing(sol);
                }
                return std::nullopt;
            }
        for (auto& n : order) trim(n);
        sol.gate_track = gate_track;
        return sol;
    }

private:
    const Problem& P;
    const Occupancy& O;
    std::vector<int> gate_track;
    std::map<Node, std::string> pads, li, m1, via;  // li: fixed straps and pads only
    std::map<Node, std::map<std::string, int>> li_use, m1_use, via_use;  // routed metal, possibly shared
    // Where each net joined from outside reaches its track: its mcon and via1 will sit there, so
    // other nets' met1 beside it and vias around it are contested like overlaps.
    std::map<Node, std::string> acc_res;
    int near_access(const std::string& n, const Node& v, int dc_max, int dt_max) const {
        int k = 0;
        for (auto& [w, m] : acc_res)
            if (m != n && std::abs(w.c - v.c) <= dc_max && std::abs(w.t - v.t) <= dt_max) ++k;
        return k;
    }
    // What stands in the way of an access point of net n at v (access_ok's rules, counted):
    // other access points around it, other nets' met1 beside it, any via around it (mcon.2).
    int access_clash(const std::string& n, const Node& v) const {
        int k = near_access(n, v, 1, 1) + vias_around(n, v);
        for (int dc = -1; dc <= 1; ++dc) k += others(m1_use, {v.c + dc, v.t}, n);
        return k;
    }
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
        if (lay == 1) k += near_access(n, v, 1, 0);
        auto h = hist.find({lay, v});
        return base * (1.0 + (h == hist.end() ? 0.0 : h->second)) * (1.0 + pres * k);
    }
    // Vias an mcon of net n at v clashes with (mcon.2): every via in the eight neighbours, and
    // another net's via on v itself.
    int vias_around(const std::string& n, const Node& v) const {
        int k = 0;
        for (int dc = -1; dc <= 1; ++dc)
            for (int dt = -1; dt <= 1; ++dt) {
                auto it = via_use.find({v.c + dc, v.t + dt});
                if (it == via_use.end()) continue;
                for (auto& [m, c] : it->second) if (c > 0 && (m != n || dc || dt)) ++k;
            }
        return k;
    }
    double via_price(const std::string& n, const Node& v) const {
        const int k = vias_around(n, v) + near_access(n, v, 1, 1);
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
                    if (lay == 1) k += near_access(n, v, 1, 0);
                    if (k) { bad.push_back({lay, v}); break; }
                }
        }
        for (auto& [v, users] : via_use)
            for (auto& [n, c] : users) {
                if (c <= 0) continue;
                if (vias_around(n, v) + near_access(n, v, 1, 1)) { bad.push_back({2, v}); break; }
            }
        for (auto& [v, n] : acc_res)  // an access point beside another's, other nets' met1, any via
            if (access_clash(n, v)) bad.push_back({3, v});
        return bad;
    }

    // A* (Dijkstra) from the net's tree to any node of the target set.
    // With end_cost, reaching a target node costs that much more (a virtual sink behind the
    // targets), so the search weighs where it ends, not only the way there.
    // With li_end, a target counts only when reached along li1 (not a lone via landing).
    bool connect(const std::string& n, const std::set<Node>& target, const std::function<double(const Node&)>& end_cost = nullptr,
                 bool li_end = false) {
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
            if (s.lay == kSink) { commit(n, {LI, s.c, s.t}, prev); return true; }
            auto by_via = [&]() { auto p = prev.find(s); return p != prev.end() && p->second.lay != LI; };
            if (s.lay == LI && target.count({s.c, s.t}) && d > 0 && !(li_end && by_via())) {
                if (!end_cost) { commit(n, s, prev); return true; }
                const State sink{kSink, s.c, s.t};
                const double e = d + end_cost({s.c, s.t});
                if (auto it = dist.find(sink); it == dist.end() || e < it->second) { dist[sink] = e; q.push({e, sink}); }
            }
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
        // A cell port with too few points open from above (a lone poly pad) grows them inside the
        // negotiation too, so that other nets make room.
        if (P.ports.count(n) && !P.access_track.count(n)) {
            const int want = P.access_count(n);
            auto point = [&](const Node& v) { return v.t <= kViaTrackHi && !O.licon.count(v) && !pads.count(v); };
            auto [lo, hi] = box(n);
            for (int round = 0; round < want; ++round) {
                int have = 0;
                for (auto& v : sol.li[n]) have += point(v) && !access_clash(n, v);
                if (have >= want) break;
                std::set<Node> targets;
                for (int c = std::max(1, lo); c <= std::min(P.cols - 1, hi); ++c)
                    for (int t = kLiTrackLo; t <= kViaTrackHi; ++t) {
                        const Node v{c, t};
                        if (point(v) && !sol.li[n].count(v) && li_ok(n, v)) targets.insert(v);
                    }
                auto end_cost = [&](const Node& v) { return 4.0 * pres * access_clash(n, v); };
                if (targets.empty() || !connect(n, targets, end_cost, true)) break;  // add_access tries its stubs
            }
            // Its points are held like a slice's: other nets' met1 and vias are priced away from them.
            int held = 0;
            for (auto& v : sol.li[n])
                if (held < want && point(v) && !access_clash(n, v) && !acc_res.count(v)) { acc_res[v] = n; ++held; }
        }
        // A net joined from outside on one track (a slice's met2 net) reaches that track inside
        // the negotiation, where its access point will be, not only in a stub grown afterwards.
        if (auto at = P.access_track.find(n); at != P.access_track.end()) {
            std::set<Node> on_track;
            bool there = false;
            for (int c = 1; c <= P.cols - 1; ++c) {
                const Node v{c, at->second};
                if (v.t > kViaTrackHi || O.licon.count(v) || pads.count(v) || !li_ok(n, v)) continue;
                on_track.insert(v);
                if (sol.li[n].count(v) && !there && !access_clash(n, v)) { there = true; acc_res[v] = n; }
            }
            // Points clear of the other nets' metal and access points first.
            std::set<Node> clear;
            for (auto& v : on_track) if (!access_clash(n, v)) clear.insert(v);
            if (!there && !on_track.empty()) {
                auto end_cost = [&](const Node& v) {
                    const int k = access_clash(n, v);
                    auto h = hist.find({3, v});
                    return 4.0 * (1.0 + (h == hist.end() ? 0.0 : h->second)) * (1.0 + pres * k) - 4.0;
                };
                if (!(!clear.empty() && connect(n, clear, end_cost)) && !connect(n, on_track, end_cost)) return false;
                for (auto& v : on_track) if (sol.li[n].count(v)) { acc_res[v] = n; break; }
            }
        }
        return true;
    }
    // Drops dead ends: metal that leads to no terminal (a track point reached before another
    // became the access point) carries no flow, and the model rejects it.
    void trim(const std::string& n) {
        std::set<Node> keep;  // terminals: straps, chosen pads, access points
        for (int i : get(O.straps_of, n))
            for (int t = P.straps[i].t_lo; t <= P.straps[i].t_hi; ++t) keep.insert({P.straps[i].c, t});
        for (int i : get(O.gates_of, n)) keep.insert({P.gates[i].c, gate_track[i]});
        if (auto it = sol.access.find(n); it != sol.access.end()) keep.insert(it->second.begin(), it->second.end());
        auto& li_n = sol.li[n];
        auto& m1_n = sol.m1[n];
        auto& via_n = sol.via[n];
        auto& le = sol.li_edges[n];
        auto& me = sol.m1_edges[n];
        for (bool changed = true; changed;) {
            changed = false;
            std::map<Node, int> deg_li, deg_m1;
            for (auto& [a, b] : le) { ++deg_li[a]; ++deg_li[b]; }
            for (auto& [a, b] : me) { ++deg_m1[a]; ++deg_m1[b]; }
            for (auto& v : via_n) { ++deg_li[v]; ++deg_m1[v]; }
            for (auto v : std::vector<Node>(li_n.begin(), li_n.end())) {
                if (keep.count(v) || O.fixed.count(v) || deg_li[v] > 1) continue;
                li_n.erase(v);
                if (auto u = li_use.find(v); u != li_use.end()) u->second.erase(n);
                for (auto it = le.begin(); it != le.end();) it = it->first == v || it->second == v ? le.erase(it) : std::next(it);
                if (via_n.erase(v)) if (auto u = via_use.find(v); u != via_use.end()) u->second.erase(n);
                changed = true;
            }
            for (auto v : std::vector<Node>(m1_n.begin(), m1_n.end())) {
                if (deg_m1[v] > 1) continue;
                m1_n.erase(v);
                if (auto u = m1_use.find(v); u != m1_use.end()) u->second.erase(n);
                for (auto it = me.begin(); it != me.end();) it = it->first == v || it->second == v ? me.erase(it) : std::next(it);
                if (via_n.erase(v)) if (auto u = via_use.find(v); u != via_use.end()) u->second.erase(n);
                changed = true;
            }
        }
    }
    void rip(const std::string& n) {
        for (auto* use : {&li_use, &m1_use, &via_use})
            for (auto& [v, users] : *use) users.erase(n);
        sol.li.erase(n); sol.m1.erase(n); sol.via.erase(n); sol.li_edges.erase(n); sol.m1_edges.erase(n);
        for (auto it = acc_res.begin(); it != acc_res.end();) it = it->second == n ? acc_res.erase(it) : std::next(it);
        routed.erase(n);
    }
    bool access_ok(const std::string& n, const Node& v) const {
        if (v.t > kViaTrackHi || O.licon.count(v) || pads.count(v) || !P.access_on(n, v.t)) return false;
        // A cell port's point is on a li1 wire: a lone via landing is below li.6's area, and only a
        // slice's point (joined from outside) gets a landing grown by compose.
        if (!P.access_track.count(n) && !on_wire(n, v)) return false;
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
    bool on_wire(const std::string& n, const Node& v) const {
        auto it = sol.li_edges.find(n);
        if (it == sol.li_edges.end()) return false;
        for (auto& [a, b] : it->second) if (a == v || b == v) return true;
        return O.fixed.count(v) > 0;
    }
    // Chooses the port's access points, growing short li1 stubs when too few exist.
    bool add_access(const std::string& n) {
        for (int round = 0; round < 8; ++round) {
            std::vector<Node> acc;
            for (auto& v : sol.li[n]) if (access_ok(n, v)) acc.push_back(v);
            // Points on a li1 wire first: a lone via landing may have no room to grow to li.6's
            // area once the cell's via stack is drawn on it.
            std::stable_sort(acc.begin(), acc.end(), [&](const Node& a, const Node& b) { return on_wire(n, a) > on_wire(n, b); });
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
