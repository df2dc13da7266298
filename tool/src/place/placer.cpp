#include "place/placer.hpp"

#include <algorithm>
#include <chrono>
#include <map>
#include <set>
#include <stdexcept>

#include "ortools/sat/cp_model.h"
#include "ortools/sat/cp_model.pb.h"
#include "ortools/sat/sat_parameters.pb.h"
#include "solve/reproducible.hpp"

namespace sh::place {

using operations_research::sat::BoolVar;
using operations_research::sat::CpModelBuilder;
using operations_research::sat::CpSolverStatus;
using operations_research::sat::IntVar;
using operations_research::sat::LinearExpr;

using netlist::is_rail;

Placement place_units(const std::string& cell, const std::vector<Unit>& units, const PlaceOptions& opt) {
    const int U = static_cast<int>(units.size());
    if (U == 0) throw std::runtime_error(cell + ": no devices to place");
    int count[2] = {0, 0};
    for (auto& u : units) ++count[static_cast<int>(u.row)];
    // First gate at column 3 keeps diffusion half a diff/tap.3 from the cell edge;
    // the right edge needs 2 * sites >= last gate column + 3 for the same reason.
    const int cmax = 3 + 5 * std::max(count[0], count[1]);
    CpModelBuilder m;
    std::vector<IntVar> pos;
    std::vector<BoolVar> flip;
    for (int i = 0; i < U; ++i) {
        pos.push_back(m.NewIntVar({3, cmax}));
        flip.push_back(m.NewBoolVar());
    }
    const int smax = (cmax + 4) / 2;
    IntVar width = m.NewIntVar({3, smax});
    for (int i = 0; i < U; ++i) m.AddLessOrEqual(pos[i] + 3, LinearExpr(width) * 2);
    std::vector<BoolVar> has_left(U);
    std::vector<std::vector<BoolVar>> left_partners(U);
    for (int i = 0; i < U; ++i)
        for (int j = i + 1; j < U; ++j) {
            if (units[i].row != units[j].row) {
                m.AddNotEqual(pos[i], pos[j] + 1);  // poly of the two rows would come within poly.2
                m.AddNotEqual(pos[j], pos[i] + 1);
                continue;
            }
            BoolVar before = m.NewBoolVar();  // i left of j
            m.AddGreaterOrEqual(pos[j], pos[i] + 2).OnlyEnforceIf(before);
            m.AddGreaterOrEqual(pos[i], pos[j] + 2).OnlyEnforceIf(before.Not());
            for (int d : {3, 4}) {
                m.AddNotEqual(pos[j], pos[i] + d);
                m.AddNotEqual(pos[i], pos[j] + d);
            }
        }
    for (int i = 0; i < U; ++i)
        for (int j = 0; j < U; ++j) {
            if (i == j || units[i].row != units[j].row) continue;
            // a: unit j stands right next to unit i, sharing diffusion.
            BoolVar a = m.NewBoolVar();
            m.AddEquality(pos[j], pos[i] + 2).OnlyEnforceIf(a);
            m.AddNotEqual(pos[j], pos[i] + 2).OnlyEnforceIf(a.Not());
            if (units[i].w_nm != units[j].w_nm || opt.no_sharing) { m.FixVariable(a, false); continue; }
            for (int fi = 0; fi < 2; ++fi)
                for (int fj = 0; fj < 2; ++fj) {
                    const std::string& rn = fi ? units[i].left : units[i].right;
                    const std::string& ln = fj ? units[j].right : units[j].left;
                    if (rn != ln)
                        m.AddBoolOr({a.Not(), fi ? flip[i].Not() : flip[i], fj ? flip[j].Not() : flip[j]});
                }
            left_partners[j].push_back(a);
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
        terms[u.left].push_back(pos[i] - 1 + 2 * flip[i]);
        terms[u.right].push_back(pos[i] + 1 - 2 * flip[i]);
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
    m.Minimize(100000 * width + 1000 * (islands[0] + islands[1]) + 200 * density + 10 * wiring - 5 * aligned);

    const auto params = solve::reproducible(opt.deterministic_limit, opt.time_limit_s, opt.workers);
    auto t0 = std::chrono::steady_clock::now();
    auto resp = operations_research::sat::SolveWithParameters(m.Build(), params);
    Placement pl;
    pl.solve_seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    if (resp.status() != CpSolverStatus::OPTIMAL && resp.status() != CpSolverStatus::FEASIBLE)
        throw std::runtime_error(cell + ": placement found no solution in " + std::to_string(opt.time_limit_s) + " s");
    pl.optimal = resp.status() == CpSolverStatus::OPTIMAL;
    if (pl.solve_seconds >= opt.time_limit_s)
        throw std::runtime_error(cell + ": placement stopped on the wall-clock limit; the result would not be reproducible");
    for (int i = 0; i < U; ++i)
        pl.at.push_back({static_cast<int>(SolutionIntegerValue(resp, pos[i])), SolutionBooleanValue(resp, flip[i])});
    pl.sites = static_cast<int>(SolutionIntegerValue(resp, width));
    for (int r = 0; r < 2; ++r) {
        int isl = 0, any = 0;
        for (int j = 0; j < U; ++j)
            if (static_cast<int>(units[j].row) == r) { any = 1; isl += !SolutionBooleanValue(resp, has_left[j]); }
        pl.breaks[r] = any ? isl - 1 : 0;
    }
    return pl;
}

}  // namespace sh::place
