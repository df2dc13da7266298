#include "place/placer.hpp"

#include <algorithm>
#include <chrono>
#include <map>
#include <set>
#include <stdexcept>

#include "ortools/sat/cp_model.h"
#include "ortools/sat/cp_model.pb.h"
#include "ortools/sat/cp_model_solver.h"
#include "ortools/sat/model.h"
#include "ortools/sat/sat_parameters.pb.h"
#include "solve/hang_guard.hpp"
#include "solve/reproducible.hpp"

namespace sh::place {

constexpr int kColNm = 230;  // gate column pitch

using operations_research::sat::BoolVar;
using operations_research::sat::CpModelBuilder;
using operations_research::sat::CpSolverStatus;
using operations_research::sat::IntVar;
using operations_research::sat::LinearExpr;

using netlist::is_rail;

std::vector<Placement> place_units(const std::string& cell, const std::vector<Unit>& units, const PlaceOptions& opt) {
    const int U = static_cast<int>(units.size());
    if (U == 0) throw std::runtime_error(cell + ": no devices to place");
    // First gate at column h + 2 keeps diffusion half a diff/tap.3 from the cell edge;
    // the right edge needs 2 * sites >= last gate column + h + 2 for the same reason.
    int span[2] = {0, 0};
    bool any_long = false;
    for (auto& u : units) {
        span[static_cast<int>(u.row)] += 2 * u.h + 3;
        any_long = any_long || u.h > 1;
    }
    // A long gate keeps the other row's gates away from its columns, so with long gates the
    // two rows may need to sit side by side rather than stacked.
    const int cmax = 3 + (any_long ? span[0] + span[1] : std::max(span[0], span[1]));
    CpModelBuilder m;
    std::vector<IntVar> pos;
    std::vector<BoolVar> flip;
    for (int i = 0; i < U; ++i) {
        pos.push_back(m.NewIntVar({units[i].h + 2, cmax}));
        flip.push_back(m.NewBoolVar());
    }
    const int smax = (cmax + 4) / 2;
    IntVar width = m.NewIntVar({3, smax});
    for (int i = 0; i < U; ++i) m.AddLessOrEqual(pos[i] + units[i].h + 2, LinearExpr(width) * 2);
    std::vector<BoolVar> has_left(U);
    std::vector<std::vector<BoolVar>> left_partners(U);
    for (int i = 0; i < U; ++i)
        for (int j = i + 1; j < U; ++j) {
            if (units[i].row != units[j].row) {
                // Poly of the two rows: gate bodies closer than poly.2 are not allowed.
                for (int d = 1; d * kColNm < opt.poly_space_nm + (units[i].l_nm + units[j].l_nm) / 2; ++d) {
                    m.AddNotEqual(pos[i], pos[j] + d);
                    m.AddNotEqual(pos[j], pos[i] + d);
                }
                // A long gate shares its column with no gate of the other row.
                if ((units[i].h > 1 || units[j].h > 1) && units[i].gate != units[j].gate) m.AddNotEqual(pos[i], pos[j]);
                continue;
            }
            const int hh = units[i].h + units[j].h;  // gate to gate when sharing diffusion
            BoolVar before = m.NewBoolVar();  // i left of j
            m.AddGreaterOrEqual(pos[j], pos[i] + hh).OnlyEnforceIf(before);
            m.AddGreaterOrEqual(pos[i], pos[j] + hh).OnlyEnforceIf(before.Not());
            // Two gates closer than a diffusion break (hh + 3) and not sharing: one column more
            // than sharing never fits; two more only with a unit of h = 1 between them sharing
            // with both (three gates in one island), asked of it below.
            m.AddNotEqual(pos[j], pos[i] + hh + 1);
            m.AddNotEqual(pos[i], pos[j] + hh + 1);
        }
    std::vector<std::vector<BoolVar>> next_to(U, std::vector<BoolVar>(U));  // [i][j]: j right next to i
    for (int i = 0; i < U; ++i)
        for (int j = 0; j < U; ++j) {
            if (i == j || units[i].row != units[j].row) continue;
            // a: unit j stands right next to unit i, sharing diffusion.
            BoolVar a = m.NewBoolVar();
            next_to[i][j] = a;
            const int hh = units[i].h + units[j].h;
            m.AddEquality(pos[j], pos[i] + hh).OnlyEnforceIf(a);
            m.AddNotEqual(pos[j], pos[i] + hh).OnlyEnforceIf(a.Not());
            if (units[i].w_nm != units[j].w_nm) { m.FixVariable(a, false); continue; }
            for (int fi = 0; fi < 2; ++fi)
                for (int fj = 0; fj < 2; ++fj) {
                    const std::string& rn = fi ? units[i].left : units[i].right;
                    const std::string& ln = fj ? units[j].right : units[j].left;
                    if (rn != ln)
                        m.AddBoolOr({a.Not(), fi ? flip[i].Not() : flip[i], fj ? flip[j].Not() : flip[j]});
                }
            left_partners[j].push_back(a);
        }
    // Unit j two columns further right of unit i than sharing would put it: only as the third
    // gate of one island, with a unit of h = 1 right next to i (that unit then stands at sharing
    // distance from j too, so it shares with both or j cannot stand there).
    for (int i = 0; i < U; ++i)
        for (int j = 0; j < U; ++j) {
            if (i == j || units[i].row != units[j].row) continue;
            std::vector<BoolVar> middles;
            for (int k = 0; k < U; ++k)
                if (k != i && k != j && units[k].row == units[i].row && units[k].h == 1) middles.push_back(next_to[i][k]);
            const int d = units[i].h + units[j].h + 2;
            if (middles.empty()) { m.AddNotEqual(pos[j], pos[i] + d); continue; }
            BoolVar at = m.NewBoolVar();
            m.AddEquality(pos[j], pos[i] + d).OnlyEnforceIf(at);
            m.AddNotEqual(pos[j], pos[i] + d).OnlyEnforceIf(at.Not());
            middles.push_back(at.Not());
            m.AddBoolOr(middles);
        }
    LinearExpr islands[2];
    for (int j = 0; j < U; ++j) {
        has_left[j] = m.NewBoolVar();
        if (left_partners[j].empty()) m.FixVariable(has_left[j], false);
        else {
            // At most one unit stands to the left; has_left is their sum.
            LinearExpr sum;
            for (auto& b : left_partners[j]) sum += b;
            m.AddEquality(has_left[j], sum);
        }
        islands[static_cast<int>(units[j].row)] += 1 - has_left[j];
    }
    // Wiring estimate: span of each signal net in half-slot coordinates.
    std::map<std::string, std::vector<LinearExpr>> terms;
    for (int i = 0; i < U; ++i) {
        const Unit& u = units[i];
        terms[u.gate].push_back(LinearExpr(pos[i]));
        terms[u.left].push_back(pos[i] - u.h + 2 * u.h * flip[i]);
        terms[u.right].push_back(pos[i] + u.h - 2 * u.h * flip[i]);
    }
    LinearExpr wiring;
    std::vector<std::pair<IntVar, IntVar>> spans;
    for (auto& [net, xs] : terms) {
        if (is_rail(net) || xs.size() < 2) continue;
        IntVar lo = m.NewIntVar({0, cmax + 1}), hi = m.NewIntVar({0, cmax + 1});
        for (auto& x : xs) { m.AddLessOrEqual(lo, x); m.AddGreaterOrEqual(hi, x); }
        wiring += hi - lo;
        spans.push_back({lo, hi});
    }
    // Routing capacity: at every column cut, the nets that must cross it
    // (span over it) fit in the horizontal tracks the cell has.
    IntVar density = m.NewIntVar({0, static_cast<int64_t>(spans.size())});
    for (int x = 3; x <= cmax; ++x) {
        LinearExpr cross;
        for (auto& [lo, hi] : spans) {
            BoolVar a = m.NewBoolVar(), b = m.NewBoolVar(), both = m.NewBoolVar();
            m.AddLessOrEqual(lo, x - 1).OnlyEnforceIf(a);
            m.AddGreaterOrEqual(lo, x).OnlyEnforceIf(a.Not());
            m.AddGreaterOrEqual(hi, x + 1).OnlyEnforceIf(b);
            m.AddLessOrEqual(hi, x).OnlyEnforceIf(b.Not());
            m.AddBoolAnd({a, b}).OnlyEnforceIf(both);
            m.AddBoolOr({a.Not(), b.Not(), both});
            cross += both;
        }
        m.AddLessOrEqual(cross, density);
    }
    m.AddLessOrEqual(density, opt.max_density);
    // A column holding an n and a p gate of different nets needs two poly
    // contacts two tracks apart; two such columns side by side (two columns
    // apart) cannot fit four contacts in the middle band under poly.2, so
    // they are kept apart.
    std::vector<BoolVar> split(U);
    for (int i = 0; i < U; ++i) {
        if (units[i].row != Row::n) continue;
        std::vector<BoolVar> with;
        for (int j = 0; j < U; ++j) {
            if (units[j].row != Row::p || units[j].gate == units[i].gate) continue;
            BoolVar same = m.NewBoolVar();
            m.AddEquality(pos[i], pos[j]).OnlyEnforceIf(same);
            m.AddNotEqual(pos[i], pos[j]).OnlyEnforceIf(same.Not());
            with.push_back(same);
        }
        split[i] = m.NewBoolVar();
        LinearExpr sum;
        for (auto& b : with) sum += b;
        m.AddEquality(split[i], sum);
    }
    // A split column's two contacts and a neighbour's contact need five
    // middle tracks (3, 5, 7): only fingers of the narrowest width leave
    // track 3 and track 7 free (licon.14), so wider fingers stay out of a
    // split column and two columns away from it.
    for (int i = 0; i < U; ++i) {
        if (units[i].row != Row::n) continue;
        for (int k = 0; k < U; ++k) {
            if (k == i) continue;
            const bool wide = units[k].w_nm > opt.narrow_w_nm;
            if (wide) {
                m.AddNotEqual(pos[k], pos[i] + 2).OnlyEnforceIf(split[i]);
                m.AddNotEqual(pos[k], pos[i] - 2).OnlyEnforceIf(split[i]);
                m.AddNotEqual(pos[k], pos[i]).OnlyEnforceIf(split[i]);
            }
            if (units[k].row == Row::n && k > i) {
                m.AddNotEqual(pos[k], pos[i] + 2).OnlyEnforceIf({split[i], split[k]});
                m.AddNotEqual(pos[i], pos[k] + 2).OnlyEnforceIf({split[i], split[k]});
            }
        }
        if (units[i].w_nm > opt.narrow_w_nm) m.FixVariable(split[i], false);
    }
    // A p diffusion column on VGND reaches the rail through a li1 strap down the whole cell
    // (crossing the n row and the poly-contact band): no gate within one column of it, so
    // no poly pad touches the strap, and the n row holds only VGND (or nothing) there.
    for (int i = 0; i < U; ++i) {
        const Unit& u = units[i];
        if (u.row != Row::p) continue;
        for (int side = 0; side < 2; ++side) {  // 0: the unit's `left` net, 1: its `right`
            if ((side ? u.right : u.left) != "VGND") continue;
            if (u.h < 2)
                throw std::runtime_error(cell + ": pfet " + u.device + " on VGND needs L >= 0.3 (its poly contact would touch the VGND strap)");
            // Column of that terminal: pos -/+ h, mirrored by flip.
            for (int fl = 0; fl < 2; ++fl) {
                const int sgn = (side == 0) == (fl == 0) ? -1 : 1;
                BoolVar when = fl ? flip[i] : flip[i].Not();
                LinearExpr x = pos[i] + sgn * u.h;
                for (int k = 0; k < U; ++k) {
                    if (k == i) continue;
                    BoolVar right = m.NewBoolVar();
                    m.AddGreaterOrEqual(pos[k], x + 2).OnlyEnforceIf({when, right});
                    m.AddLessOrEqual(pos[k], x - 2).OnlyEnforceIf({when, right.Not()});
                    if (units[k].row != Row::n) continue;
                    for (int fk = 0; fk < 2; ++fk)
                        for (int sk = 0; sk < 2; ++sk) {
                            const Unit& v = units[k];
                            if ((sk ? v.right : v.left) == "VGND") continue;
                            const int sg = (sk == 0) == (fk == 0) ? -1 : 1;
                            m.AddNotEqual(pos[k] + sg * v.h, x).OnlyEnforceIf({when, fk ? flip[k] : flip[k].Not()});
                        }
                }
            }
        }
    }
    // Earlier placements that could not be routed.
    for (auto& bad : opt.exclude) {
        std::vector<BoolVar> differs;
        for (int i = 0; i < U && i < static_cast<int>(bad.size()); ++i) {
            BoolVar d = m.NewBoolVar();
            m.AddNotEqual(pos[i], bad[i]).OnlyEnforceIf(d);
            differs.push_back(d);
        }
        m.AddBoolOr(differs);
    }
    if (opt.min_sites > 0) m.AddGreaterOrEqual(width, opt.min_sites);
    // Complementary pairs on one gate net in one slot share a poly column.
    LinearExpr aligned;
    for (int i = 0; i < U; ++i)
        for (int j = 0; j < U; ++j)
            if (units[i].row == Row::n && units[j].row == Row::p && units[i].gate == units[j].gate) {
                BoolVar al = m.NewBoolVar();
                m.AddEquality(pos[i], pos[j]).OnlyEnforceIf(al);
                aligned += al;
            }
    // Left to right: the unit that can go furthest left first, at its leftmost column. A first
    // placement is then found at once, as a row is filled by hand.
    m.AddDecisionStrategy(pos, operations_research::sat::DecisionStrategyProto::CHOOSE_LOWEST_MIN,
                          operations_research::sat::DecisionStrategyProto::SELECT_MIN_VALUE);
    m.Minimize(100000 * width + 1000 * (islands[0] + islands[1]) + 200 * density + 10 * wiring - 5 * aligned);

    const auto params = solve::reproducible(opt.deterministic_limit, opt.time_limit_s, opt.workers);
    // Every improving solution is kept: a placement that the router rejects is followed by the
    // next best one the same search found, instead of a new search.
    auto read = [&](const operations_research::sat::CpSolverResponse& r) {
        Placement pl;
        for (int i = 0; i < U; ++i)
            pl.at.push_back({static_cast<int>(SolutionIntegerValue(r, pos[i])), SolutionBooleanValue(r, flip[i])});
        pl.sites = static_cast<int>(SolutionIntegerValue(r, width));
        for (int row = 0; row < 2; ++row) {
            int isl = 0, any = 0;
            for (int j = 0; j < U; ++j)
                if (static_cast<int>(units[j].row) == row) { any = 1; isl += !SolutionBooleanValue(r, has_left[j]); }
            pl.breaks[row] = any ? isl - 1 : 0;
        }
        return pl;
    };
    std::vector<Placement> found;
    operations_research::sat::Model model;
    model.Add(operations_research::sat::NewSatParameters(params));
    model.Add(operations_research::sat::NewFeasibleSolutionObserver(
        [&](const operations_research::sat::CpSolverResponse& r) { found.push_back(read(r)); }));
    auto t0 = std::chrono::steady_clock::now();
    auto resp = operations_research::sat::SolveCpModel(m.Build(), &model);
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    // First: a solve stopped by the guard says nothing about the cell.
    solve::check_hang_guard("placement of " + cell, seconds, opt.time_limit_s,
                            resp.status() == CpSolverStatus::OPTIMAL || resp.status() == CpSolverStatus::INFEASIBLE,
                            resp.deterministic_time(), opt.deterministic_limit);
    if (getenv("SH_DEBUG")) fprintf(stderr, "placer: status %d, deterministic time %g of %g, %zu solutions\n", static_cast<int>(resp.status()),
                                    resp.deterministic_time(), opt.deterministic_limit, found.size());
    if (resp.status() != CpSolverStatus::OPTIMAL && resp.status() != CpSolverStatus::FEASIBLE)
        throw std::runtime_error(cell + (resp.status() == CpSolverStatus::INFEASIBLE
                                             ? std::string(": placement is infeasible (no legal placement exists)")
                                             : ": placement found no solution within its deterministic budget of " +
                                                   std::to_string(opt.deterministic_limit)));
    // Best first: the final response, then the earlier solutions from the latest back.
    std::vector<Placement> out{read(resp)};
    out[0].optimal = resp.status() == CpSolverStatus::OPTIMAL;
    for (auto it = found.rbegin(); it != found.rend(); ++it) {
        bool seen = false;
        for (auto& q : out) {
            bool same = true;
            for (int i = 0; i < U && same; ++i) same = q.at[i].col == it->at[i].col && q.at[i].flip == it->at[i].flip;
            seen = seen || same;
        }
        if (!seen) out.push_back(*it);
    }
    for (auto& q : out) q.solve_seconds = seconds;
    return out;
}

}  // namespace sh::place
