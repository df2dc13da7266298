#include "layout/synth.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <optional>
#include <set>
#include <stdexcept>
#include <tuple>
#include <cstdio>
#include <cstdlib>

#include "layout/compose.hpp"
#include "layout/frame.hpp"
#include "place/euler.hpp"
#include "route/grid.hpp"

namespace sh::layout {
namespace {

using place::Row;
using route::col_x;
using route::track_y;
using tmpl::Template;

constexpr long kHalf = Template::kCut / 2;   // half a licon/mcon cut
constexpr long kNDiffBottom = 360;           // n diffusion grows up from here
constexpr long kPDiffTop = 3380;             // p diffusion grows down from here (contacts up to track 9)
constexpr int kLowContactTrack = 3;          // short fingers keep tracks 3 to 6 legal for poly contacts
constexpr long kLiHalf = 85;                 // li1 node: 0.17 square
constexpr long kM1Half = 70;                 // met1 wire: 0.14 wide
constexpr long kLiEnd = kHalf + 80;          // li.5: li1 past the last licon
constexpr long kPadHalfW = kHalf + 80;       // li1 pad over a poly contact, enclosure along x
constexpr long kPolyPadHalfW = kHalf + 50;   // licon.8: poly around a poly contact
constexpr long kPolyPadHalfH = kHalf + 80;   // licon.8a
// Placements of one search tried with the maze router before the model's search.
constexpr size_t kMazeCandidates = 8;
// Above this many fingers the routing model's own search is not run: a placement the maze router
// cannot route is given up at once, and the search's wider placements come before a second search.
constexpr size_t kMaxSearchUnits = 16;
// CP-SAT budgets grow with the devices to place and route, up to the options' limits: a gate
// is proven optimal (or routed) long before a flop's budget. A placement's search space grows
// faster than its device count: its budget grows with the square (a NAND2 of four devices 1, a
// flop of 20 or more the whole 6); a route search only runs on a small cell, and has a floor (a
// slice of two devices with three nets held to their met2 tracks needs about as much as a gate).
constexpr double kPlaceBudgetPerDevice2 = 0.015;
constexpr double kRouteBudgetPerDevice = 0.25, kMinRouteBudget = 3;
double place_budget(double limit, double floor, size_t devices) {
    const double d = static_cast<double>(devices);
    return std::min(limit, std::max(floor, kPlaceBudgetPerDevice2 * d * d));
}
double route_budget(double limit, size_t devices) {
    return std::min(limit, std::max(kMinRouteBudget, kRouteBudgetPerDevice * static_cast<double>(devices)));
}
constexpr long kM1PadHalfW = kHalf + 60, kM1PadHalfH = kHalf + 30;  // met1.4/met1.5 around mcon

[[noreturn]] void fail(const std::string& cell, const std::string& why) { throw std::runtime_error(cell + ": " + why); }

using netlist::is_rail;

long dist(const Rect& a, const Rect& b) {  // Euclidean gap between rectangles (0 if touching)
    long dx = std::max({0L, a.x1 - b.x2, b.x1 - a.x2});
    long dy = std::max({0L, a.y1 - b.y2, b.y1 - a.y2});
    return static_cast<long>(std::ceil(std::sqrt(double(dx) * dx + double(dy) * dy)));
}

struct Column {            // a diffusion column of one row
    std::string net;
    long w = 0;            // diffusion width there
    int units = 0;
};

}  // namespace

std::set<std::string> func_outputs(const netlist::Subckt& sc, bool* have_func) {
    // Pin directions: outputs are the left-hand sides of the cell's .func file
    // beside its schematic; without one, a pin on diffusion is taken as an output.
    std::set<std::string> outputs;
    *have_func = false;
    std::string dir = sc.file.substr(0, sc.file.find_last_of('/') + 1);
    std::ifstream fn(dir + sc.name + ".func");
    std::string line;
    while (fn && std::getline(fn, line)) {
        *have_func = true;
        line = line.substr(0, line.find('#'));
        auto first = line.find_first_not_of(" \t");
        if (first == std::string::npos || line.compare(first, 3, "ff ") == 0) continue;
        auto eq = line.find('=');
        if (eq == std::string::npos) continue;
        std::string lhs = line.substr(first, eq - first);
        lhs.erase(lhs.find_last_not_of(" \t") + 1);
        if (sc.has_port(lhs)) outputs.insert(lhs);
    }
    return outputs;
}

place::RowLimits row_limits(const Template& t) {
    return {t.ndiff_top_max - kNDiffBottom, kPDiffTop - t.pdiff_bottom_min, t.rules.nm("licon.11")};
}

// Shorter fingers, for a cell whose rows leave too narrow a band for its poly contacts (a CSL
// NAND3: twelve 1.00 um n stack fingers under 1.00 um load fingers leave tracks 4-5 only, and
// neighbouring gates need contact tracks two apart, poly.2): n fingers low enough for track 3
// and p fingers high enough for track 6 (licon.14 to the diffusion), so tracks 3 to 6 are legal.
place::RowLimits short_finger_limits(const Template& t) {
    const long reach = t.rules.nm("licon.14") + kHalf;
    const place::RowLimits full = row_limits(t);
    return {std::min(full.n_max_w, (track_y(kLowContactTrack) - reach - kNDiffBottom) / 5 * 5),
            std::min(full.p_max_w, (kPDiffTop - (track_y(kLowContactTrack + 3) + reach)) / 5 * 5), full.licon_to_gate};
}

Cell synthesize(const netlist::Subckt& sc, const Template& t, const SynthOptions& opt, SynthReport* rep) {
    place::RowLimits lim = row_limits(t);
    bool refolded = false;
    for (auto& d : sc.devices) {
        if (d.type == netlist::DevType::nfet && d.b != "VNB") fail(sc.name, "nfet " + d.name + " body is not VNB");
        if (d.type == netlist::DevType::pfet && d.b != "VPB") fail(sc.name, "pfet " + d.name + " body is not VPB");
    }
    auto units = place::make_units(sc, lim);
    auto memo = opt.memo ? opt.memo : std::make_shared<place::PlacementMemo>();
    place::PlaceOptions popt;
    popt.deterministic_limit = place_budget(opt.place_det_limit, opt.place_det_floor, sc.devices.size());
    popt.workers = opt.workers;
    popt.poly_space_nm = t.rules.nm("poly.2");
    // One placement drawn and routed (the maze routing alone when maze_only); throws
    // "<cell>: cannot be routed ..." when it cannot be.
    auto draw = [&](const place::Placement& pl, bool maze_only) -> Cell {

        Cell c;
        c.name = sc.name;
        const int sites = pl.sites;
        c.width = sites * Template::kSite;
        c.height = Template::kHeight;
        c.lef_class = "CORE";
        draw_frame(c, t, true);

        // Diffusion columns per row, keyed by column index (x = 0.23 um * c).
        std::map<int, Column> col[2];
        std::map<std::string, int> terminals;  // distinct terminal count per net
        for (size_t i = 0; i < units.size(); ++i) {
            const auto& u = units[i];
            const auto& p = pl.at[i];
            const int r = static_cast<int>(u.row);
            const int cl = p.col - u.h, cr = p.col + u.h;
            for (auto [cc, net] : {std::pair{cl, p.left_net(u)}, std::pair{cr, p.right_net(u)}}) {
                auto& k = col[r][cc];
                if (k.units && k.net != net) fail(sc.name, "placement put two nets on one diffusion column");
                k.net = net;
                k.w = std::max(k.w, u.w_nm);
                ++k.units;
            }
        }
        for (int r = 0; r < 2; ++r)
            for (auto& [cc, k] : col[r]) ++terminals[k.net];
        // Gate pieces per slot.
        struct SlotGates { int n = -1, p = -1; };
        std::map<int, SlotGates> slot_gates;
        for (size_t i = 0; i < units.size(); ++i) {
            auto& sg = slot_gates[pl.at[i].col];
            (units[i].row == Row::n ? sg.n : sg.p) = static_cast<int>(i);
        }
        for (auto& [s, sg] : slot_gates) {
            if (sg.n >= 0 && sg.p >= 0 && units[sg.n].gate == units[sg.p].gate) ++terminals[units[sg.n].gate];
            else {
                if (sg.n >= 0) ++terminals[units[sg.n].gate];
                if (sg.p >= 0) ++terminals[units[sg.p].gate];
            }
        }

        // Diffusion rectangles (and which unit each belongs to).
        std::vector<Rect> diffs[2];
        std::vector<std::pair<size_t, Rect>> diff_of_unit;
        for (size_t i = 0; i < units.size(); ++i) {
            const auto& u = units[i];
            const int r = static_cast<int>(u.row);
            const int cl = pl.at[i].col - u.h, cr = pl.at[i].col + u.h;
            long x1 = col_x(cl), x2 = col_x(cr);
            if (col[r][cl].units == 1) x1 -= kHalf + tmpl::kDiffEncLicon.nm;  // island end
            if (col[r][cr].units == 1) x2 += kHalf + tmpl::kDiffEncLicon.nm;
            Rect d = u.row == Row::n ? Rect{x1, kNDiffBottom, x2, kNDiffBottom + u.w_nm} : Rect{x1, kPDiffTop - u.w_nm, x2, kPDiffTop};
            diffs[r].push_back(d);
            diff_of_unit.push_back({i, d});
            c.add(u.row == Row::n ? Layer::ndiff : Layer::pdiff, d);
        }

        // Contacted columns become li1 straps.
        std::vector<int> vbp_mcons;  // columns with an mcon onto the VBP track
        route::Problem rp;
        rp.cell = sc.name;
        rp.cols = 2 * sites;
        rp.deterministic_limit = route_budget(opt.route_det_limit, sc.devices.size());
        rp.maze_only = maze_only;
        rp.workers = opt.workers;
        rp.access_track = opt.access_track;
        for (auto& p : sc.ports)
            if (!is_rail(p) && p != "VBP" && p != "VPB" && p != "VNB") rp.ports.insert(p);
        for (int r = 0; r < 2; ++r)
            for (auto& [cc, k] : col[r]) {
                const bool need = is_rail(k.net) || rp.ports.count(k.net) || terminals[k.net] >= 2 || k.net == "VBP";
                if (!need) continue;
                if (r == 0 && k.net == "VPWR") fail(sc.name, "nfet diffusion on VPWR is not supported by the template");
                if (r == 0 && k.net == "VBP" && std::none_of(col[1].begin(), col[1].end(), [](auto& e) { return e.second.net == "VBP"; }))
                    fail(sc.name, "nfet diffusion on VBP needs a pfet diffusion on VBP to reach the track");
                int lo = 99, hi = -1;
                for (int tr = route::kLiTrackLo; tr <= 9; ++tr) {
                    const long y = track_y(tr);
                    const long bot = r == 0 ? kNDiffBottom : kPDiffTop - k.w, top = r == 0 ? kNDiffBottom + k.w : kPDiffTop;
                    // The shared column holds the narrower of its two fingers (they are equal by placement).
                    if (y - kHalf - tmpl::kDiffEncLiconEnd.nm >= bot && y + kHalf + tmpl::kDiffEncLiconEnd.nm <= top) {
                        lo = std::min(lo, tr);
                        hi = std::max(hi, tr);
                    }
                }
                if (hi < 0) fail(sc.name, "a diffusion of net " + k.net + " is too narrow for a contact");
                // A p column on VGND runs down to the rail (the placer keeps gates off its sides);
                // a p column on VBP runs up to the VBP track, where an mcon joins it.
                const bool p_vbp = r == 1 && k.net == "VBP";
                rp.straps.push_back({k.net, cc, lo, p_vbp ? route::kLiTrackHi : hi, k.net == "VGND", k.net == "VPWR"});
                if (p_vbp) vbp_mcons.push_back(cc);
                for (int tr = lo; tr <= hi; ++tr)
                    c.add(r == 0 ? Layer::ndiffc : Layer::pdiffc, {col_x(cc) - kHalf, track_y(tr) - kHalf, col_x(cc) + kHalf, track_y(tr) + kHalf});
            }

        // Gate pieces and their legal contact tracks (licon.14 to every diffusion).
        std::vector<Rect> all_diff = diffs[0];
        all_diff.insert(all_diff.end(), diffs[1].begin(), diffs[1].end());
        struct Piece { int slot; int unit_n = -1, unit_p = -1; };
        std::vector<Piece> pieces;
        std::vector<std::pair<int, int>> vbp_stubs;  // VBP gate column, contact track
        for (auto& [s, sg] : slot_gates) {
            const int cg = s;
            auto legal = [&](int tr) {
                Rect pc{col_x(cg) - kHalf, track_y(tr) - kHalf, col_x(cg) + kHalf, track_y(tr) + kHalf};
                for (auto& d : all_diff) if (dist(pc, d) < t.rules.nm("licon.14")) return false;
                // A long gate's body runs at full width from its diffusion to the pad's far edge
                // (the pad is drawn over the body): it must keep poly.4 from every other diffusion
                // it passes (the other row's, beside the column).
                for (int ui : {sg.n, sg.p}) {
                    if (ui < 0 || units[ui].l_nm <= 150) continue;
                    const long h = units[ui].l_nm / 2, y = track_y(tr);
                    const Rect body = units[ui].row == Row::n ? Rect{col_x(cg) - h, kNDiffBottom, col_x(cg) + h, y + kPolyPadHalfH}
                                                              : Rect{col_x(cg) - h, y - kPolyPadHalfH, col_x(cg) + h, kPDiffTop};
                    for (auto& [uj, d] : diff_of_unit)
                        if (uj != static_cast<size_t>(ui) && dist(body, d) < t.rules.nm("poly.4")) return false;
                }
                return true;
            };
            std::vector<int> tracks;
            for (int tr = 1; tr <= 9; ++tr) if (legal(tr)) tracks.push_back(tr);
            // A gate on VBP: contact below its p diffusion, li1 straight up the gate column to the
            // VBP track (only long gates leave room between their contact columns), mcon there.
            // It is a one-terminal strap of its own net for the router (fixed metal to keep clear of).
            if ((sg.p >= 0 && units[sg.p].gate == "VBP") || (sg.n >= 0 && units[sg.n].gate == "VBP")) {
                if (sg.n >= 0 || units[sg.p].h < 2)
                    fail(sc.name, "a VBP gate must be a pfet with L >= 0.3 alone in its column");
                if (tracks.empty()) fail(sc.name, "VBP gate at column " + std::to_string(cg) + " has no contact track");
                const int tr = tracks.back();
                vbp_stubs.push_back({cg, tr});
                rp.straps.push_back({"VBP~" + std::to_string(vbp_stubs.size()), cg, tr, route::kLiTrackHi, false, false});
                vbp_mcons.push_back(cg);
                continue;
            }
            if (sg.n >= 0 && sg.p >= 0 && units[sg.n].gate == units[sg.p].gate) {
                rp.gates.push_back({units[sg.n].gate, cg, tracks, -1, false});
                pieces.push_back({s, sg.n, sg.p});
            } else {
                if (sg.n >= 0) {
                    rp.gates.push_back({units[sg.n].gate, cg, tracks, -1, true});
                    pieces.push_back({s, sg.n, -1});
                }
                if (sg.p >= 0) {
                    rp.gates.push_back({units[sg.p].gate, cg, tracks, -1, false});
                    pieces.push_back({s, -1, sg.p});
                }
            }
        }
        if (getenv("SH_DEBUG")) {
            for (size_t i = 0; i < units.size(); ++i)
                fprintf(stderr, "unit %s.%d %c col %d flip %d g=%s l=%s r=%s w=%ld\n", units[i].device.c_str(), units[i].finger,
                        units[i].row == Row::n ? 'n' : 'p', pl.at[i].col, (int)pl.at[i].flip, units[i].gate.c_str(),
                        pl.at[i].left_net(units[i]).c_str(), pl.at[i].right_net(units[i]).c_str(), units[i].w_nm);
            for (auto& g : rp.gates) { fprintf(stderr, "gate %s c%d lower%d:", g.net.c_str(), g.c, (int)g.lower); for (int tr : g.tracks) fprintf(stderr, " %d", tr); fprintf(stderr, "\n"); }
            for (auto& st : rp.straps) fprintf(stderr, "strap %s c%d t%d-%d\n", st.net.c_str(), st.c, st.t_lo, st.t_hi);
        }
        auto sol = route::route(rp);
        if (getenv("SH_DEBUG")) route::print_routing(sol);

        // Poly: gate columns (as wide as the gate is long) and contact pads.
        const long endcap = t.rules.nm("poly.8");
        for (auto [cg, tr] : vbp_stubs) pieces.push_back({cg, -1, slot_gates[cg].p});
        for (size_t k = 0; k < pieces.size(); ++k) {
            const auto& pc = pieces[k];
            const bool stub = k >= rp.gates.size();
            const long x = col_x(pc.slot), y = track_y(stub ? vbp_stubs[k - rp.gates.size()].second : sol.gate_track[k]);
            const long ln = pc.unit_n >= 0 ? units[pc.unit_n].l_nm : 0, lp = pc.unit_p >= 0 ? units[pc.unit_p].l_nm : 0;
            if (ln == 0 || lp == 0 || ln == lp) {  // one gate length: one poly column through the pad
                const long half = std::max(ln, lp) / 2;
                long y1 = y - kPolyPadHalfH, y2 = y + kPolyPadHalfH;
                if (ln) y1 = std::min(y1, kNDiffBottom - endcap);
                if (lp) y2 = std::max(y2, kPDiffTop + endcap);
                c.add(Layer::poly, {x - half, y1, x + half, y2});
            } else {  // each row's gate body as wide as its own L, from its end cap to the pad centre
                const long hn = ln / 2, hp = lp / 2;
                c.add(Layer::poly, {x - hn, std::min(y - kPolyPadHalfH, kNDiffBottom - endcap), x + hn, y});
                c.add(Layer::poly, {x - hp, y, x + hp, std::max(y + kPolyPadHalfH, kPDiffTop + endcap)});
            }
            c.add(Layer::poly, {x - kPolyPadHalfW, y - kPolyPadHalfH, x + kPolyPadHalfW, y + kPolyPadHalfH});
            c.add(Layer::polycont, {x - kHalf, y - kHalf, x + kHalf, y + kHalf});
            c.add(Layer::locali, {x - kPadHalfW, y - kLiHalf, x + kPadHalfW, y + kLiHalf});
        }

        // li1 and met1 from the routing, straps, vias.
        std::map<std::string, std::vector<Shape>> net_shapes;
        auto put = [&](const std::string& net, Layer l, Rect r) {
            c.add(l, r);
            net_shapes[net].push_back({l, r});
        };
        for (auto& s : rp.straps) {
            long y1 = track_y(s.t_lo) - kLiEnd, y2 = track_y(s.t_hi) + kLiEnd;
            if (s.to_rail_below) y1 = 0;
            if (s.to_rail_above) y2 = Template::kHeight;
            put(s.net, Layer::locali, {col_x(s.c) - kLiHalf, y1, col_x(s.c) + kLiHalf, y2});
        }
        for (size_t k = 0; k < rp.gates.size(); ++k) {
            const long x = col_x(rp.gates[k].c), y = track_y(sol.gate_track[k]);
            net_shapes[rp.gates[k].net].push_back({Layer::locali, {x - kPadHalfW, y - kLiHalf, x + kPadHalfW, y + kLiHalf}});
        }
        auto node_rect = [](const route::Node& v, long h) { return Rect{col_x(v.c) - h, track_y(v.t) - h, col_x(v.c) + h, track_y(v.t) + h}; };
        // Each routed layer: a square per node, a bar per edge (li1, then met1).
        for (auto [layer, half, nodes_of, edges_of] : {std::tuple{Layer::locali, kLiHalf, &sol.li, &sol.li_edges},
                                                        std::tuple{Layer::metal1, kM1Half, &sol.m1, &sol.m1_edges}}) {
            for (auto& [net, nodes] : *nodes_of)
                for (auto& v : nodes) put(net, layer, node_rect(v, half));
            for (auto& [net, es] : *edges_of)
                for (auto& [a, b] : es) {
                    Rect ra = node_rect(a, half), rb = node_rect(b, half);
                    put(net, layer, {std::min(ra.x1, rb.x1), std::min(ra.y1, rb.y1), std::max(ra.x2, rb.x2), std::max(ra.y2, rb.y2)});
                }
        }
        for (auto& [net, nodes] : sol.via)
            for (auto& v : nodes) {
                c.add(Layer::viali, node_rect(v, kHalf));
                put(net, Layer::metal1, {col_x(v.c) - kM1PadHalfW, track_y(v.t) - kM1PadHalfH, col_x(v.c) + kM1PadHalfW, track_y(v.t) + kM1PadHalfH});
            }

        // mcon and met1 pad joining VBP li1 (stubs and p diffusion straps) to the VBP track.
        for (int cc : vbp_mcons) {
            const long x = col_x(cc), y = track_y(route::kLiTrackHi);
            if (y != t.vbp_y) fail(sc.name, "VBP track is not on li1 track " + std::to_string(route::kLiTrackHi));
            c.add(Layer::viali, {x - kHalf, y - kHalf, x + kHalf, y + kHalf});
            c.add(Layer::metal1, {x - kM1PadHalfW, y - kM1PadHalfH, x + kM1PadHalfW, y + kM1PadHalfH});
        }

        // Same-net shapes closer than the spacing rule (a detour beside a strap end)
        // would leave a notch: fill the gap between them.
        for (auto& [net, shapes] : net_shapes) {
            for (Layer l : {Layer::locali, Layer::metal1}) {
                const long space = l == Layer::locali ? t.rules.nm("li.3") : t.rules.nm("met1.2");
                std::vector<Rect> rs;
                for (auto& sh : shapes) if (sh.layer == l) rs.push_back(sh.r);
                // Repeated until nothing changes: two fills may leave a notch between them.
                for (size_t done = 0; done < rs.size();) {
                    const size_t before = rs.size();
                    std::vector<Rect> fills;
                    for (size_t a = 0; a < before; ++a)
                        for (size_t b = std::max(a + 1, done); b < before; ++b) {
                            const Rect &A = rs[a], &B = rs[b];
                            const long ox1 = std::max(A.x1, B.x1), ox2 = std::min(A.x2, B.x2);
                            const long oy1 = std::max(A.y1, B.y1), oy2 = std::min(A.y2, B.y2);
                            if (ox2 > ox1 && oy2 <= oy1 && oy1 - oy2 < space) fills.push_back({ox1, oy2, ox2, oy1});
                            if (oy2 > oy1 && ox2 <= ox1 && ox1 - ox2 < space) fills.push_back({ox2, oy1, ox1, oy2});
                        }
                    done = before;
                    for (auto& f : fills) {
                        if (f.empty() || std::find_if(rs.begin(), rs.end(), [&](const Rect& r) { return r.x1 <= f.x1 && r.y1 <= f.y1 && r.x2 >= f.x2 && r.y2 >= f.y2; }) != rs.end()) continue;
                        c.add(l, f);
                        shapes.push_back({l, f});
                        rs.push_back(f);
                    }
                }
            }
        }

        bool have_func = false;
        const std::set<std::string> outputs = func_outputs(sc, &have_func);
        // Pins: every li1 and met1 shape of a port net; the label on an access point.
        for (auto& port : sc.ports) {
            if (!rp.ports.count(port)) continue;
            Pin pin{port, PinUse::signal, PinDir::input, Layer::locali, {}, {}, {}};
            bool drives = false;
            for (int r = 0; r < 2; ++r) for (auto& [cc, k] : col[r]) if (k.net == port) drives = true;
            if (have_func) drives = outputs.count(port) > 0;
            pin.dir = drives ? PinDir::output : PinDir::input;
            auto acc = sol.access.find(port);
            if (acc == sol.access.end() || acc->second.empty()) fail(sc.name, "port " + port + " has no access point");
            pin.shapes.push_back(node_rect(acc->second.front(), kLiHalf));
            for (auto& s : net_shapes[port]) {
                if (s.layer == Layer::locali) pin.shapes.push_back(s.r); else pin.extra.push_back(s);
            }
            // Label every connected piece of each layer, so each piece reads as the pin.
            for (Layer l : {Layer::locali, Layer::metal1}) {
                std::vector<Rect> rs;
                for (auto& s : net_shapes[port]) if (s.layer == l) rs.push_back(s.r);
                std::vector<int> comp(rs.size(), -1);
                auto touch = [](const Rect& a, const Rect& b) { return a.x1 <= b.x2 && b.x1 <= a.x2 && a.y1 <= b.y2 && b.y1 <= a.y2; };
                for (size_t i = 0; i < rs.size(); ++i) {
                    if (comp[i] >= 0) continue;
                    comp[i] = static_cast<int>(i);
                    std::vector<size_t> todo{i};
                    while (!todo.empty()) {
                        size_t a = todo.back();
                        todo.pop_back();
                        for (size_t b = 0; b < rs.size(); ++b)
                            if (comp[b] < 0 && touch(rs[a], rs[b])) { comp[b] = comp[i]; todo.push_back(b); }
                    }
                    const Rect& first = pin.shapes.front();
                    bool has_main = false;
                    for (size_t k = 0; k < rs.size(); ++k)
                        if (comp[k] == comp[i] && l == Layer::locali && touch(rs[k], first)) has_main = true;
                    if (!has_main) pin.more_labels.push_back({l, rs[i]});
                }
            }
            c.pins.push_back(pin);
            double gate_area = 0, diff_area = 0;
            for (auto& u : units) {
                if (u.gate == port) gate_area += u.w_nm * 1e-3 * u.l_nm * 1e-3;
                if (u.left == port || u.right == port) diff_area += u.w_nm * 1e-3 * 0.29;
            }
            if (gate_area > 0) c.gate_area.emplace_back(port, gate_area);
            if (drives) c.diff_area.emplace_back(port, diff_area);
        }
        // A slice's met2 net gets a via stack on its access point, and its li1 there must reach
        // li.6's area (compose draws the landing): a lone via landing boxed in by other nets
        // cannot, and the slice could not be joined.
        for (auto& [net, tr] : opt.access_track) {
            auto acc = sol.access.find(net);
            if (acc == sol.access.end() || acc->second.empty()) continue;
            const route::Node& v = acc->second.front();
            const Rect node{col_x(v.c) - kHalf, track_y(v.t) - kHalf, col_x(v.c) + kHalf, track_y(v.t) + kHalf};
            if (!li_landing(c, node, t.rules.nm("li.3"), t.rules.nm("li.6")))
                fail(sc.name, "cannot be routed in the template (the li1 landing of net " + net + " cannot reach li.6 area)");
        }
        if (rep) {
            rep->devices = static_cast<int>(sc.devices.size());
            rep->units = static_cast<int>(units.size());
            rep->slots = 0;
            rep->sites = sites;
            rep->breaks[0] = pl.breaks[0];
            rep->breaks[1] = pl.breaks[1];
            rep->euler_bound[0] = place::euler_break_lower_bound(units, Row::n);
            rep->euler_bound[1] = place::euler_break_lower_bound(units, Row::p);
            rep->width_bound = place::width_lower_bound(units);
            rep->place_s = pl.solve_seconds;
            rep->route_s = sol.solve_seconds;
            rep->place_optimal = pl.optimal;
            rep->route_optimal = sol.optimal;
            rep->route_seeded = sol.seeded;
        }
        return c;
    };
    // Place, then route: the placements one search found are tried best first with the maze
    // router alone (cheap), then the best with the routing model's search. When none routes,
    // they are excluded and the cell is placed again (one site wider after two failures).
    for (int attempt = 0;; ++attempt) {
    const auto cands = memo->place(sc.name, units, popt);
    const size_t tries = std::min(cands.size(), kMazeCandidates);
    const place::Placement& pl = cands[0];
    bool all_pads = true;  // every placement tried failed for want of poly-contact tracks
    auto maze = [&](size_t k) -> std::optional<Cell> {
        try {
            return draw(cands[k], true);
        } catch (const std::runtime_error& e) {
            const std::string why = e.what();
            if (why.find("cannot be routed") == std::string::npos) throw;
            all_pads = all_pads && why.find("no legal set of poly-contact tracks") != std::string::npos;
            if (getenv("SH_DEBUG")) fprintf(stderr, "synth: placement %zu of %zu: %s\n", k + 1, cands.size(), e.what());
            return std::nullopt;
        }
    };
    try {
        // As narrow as the best first: the maze router on each, then the model's search on the
        // best; then the wider placements, with the maze router.
        for (size_t k = 0; k < tries; ++k)
            if (cands[k].sites == pl.sites)
                if (auto c = maze(k)) return *c;
        // The model's own search only for a small cell (a gate, a slice): on a flop it costs
        // minutes and gigabytes, and the next placement is cheaper. Its failure is the attempt's.
        std::string why = sc.name + ": cannot be routed by the maze router alone (no search on a cell this large)";
        if (units.size() <= kMaxSearchUnits) {
            try {
                return draw(pl, false);
            } catch (const std::runtime_error& e) {
                why = e.what();
                if (why.find("cannot be routed") == std::string::npos) throw;
            }
        }
        // Wider placements only once a second search found none as narrow that routes, or
        // when none as narrow even has legal poly-contact tracks (no router can mend that), or
        // on a cell too large for the model's search: there a second search costs a whole
        // placement budget (most of a flop's generation), the maze router on a wider
        // placement of this one well under a second.
        if (attempt >= 1 || all_pads || units.size() > kMaxSearchUnits)
            for (size_t k = 0; k < tries; ++k)
                if (cands[k].sites != pl.sites)
                    if (auto c = maze(k)) return *c;
        throw std::runtime_error(why);
    } catch (const std::runtime_error& e) {
        const std::string why = e.what();
        // Out of placements with the widest fingers and the contact band is what failed:
        // fold into shorter fingers (once) and start over.
        if ((attempt >= 3 || (attempt >= 1 && all_pads)) && !refolded && why.find("no legal set of poly-contact tracks") != std::string::npos) {
            refolded = true;
            lim = short_finger_limits(t);
            units = place::make_units(sc, lim);
            popt.exclude.clear();
            popt.min_sites = 0;
            attempt = -1;
            if (getenv("SH_DEBUG")) fprintf(stderr, "synth: no poly-contact band, folding into shorter fingers\n");
            continue;
        }
        if (attempt >= 3 || why.find("cannot be routed") == std::string::npos) throw;
        for (size_t k = 0; k < tries; ++k) {
            std::vector<int> cols;
            for (auto& p : cands[k].at) cols.push_back(p.col);
            popt.exclude.push_back(cols);
        }
        if (attempt >= 1) popt.min_sites = pl.sites + 1;
        if (getenv("SH_DEBUG")) fprintf(stderr, "synth: attempt %d failed (%s), placing again\n", attempt, why.c_str());
    }
    }
}

}  // namespace sh::layout
