#include "layout/compose.hpp"

#include <algorithm>
#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <cmath>
#include <numeric>
#include <optional>
#include <set>
#include <stdexcept>

#include "layout/frame.hpp"
#include "place/euler.hpp"
#include "layout/generate.hpp"
#include "place/units.hpp"
#include "route/grid.hpp"

namespace sh::layout {
namespace {

using netlist::Device;
using netlist::is_rail;
using netlist::Subckt;
using tmpl::Template;

[[noreturn]] void fail(const std::string& cell, const std::string& why) { throw std::runtime_error(cell + ": " + why); }

bool supply_like(const std::string& n) { return is_rail(n) || n == "VBP" || n == "VNB" || n == "VPB"; }

// Met2 tracks for the nets between slices, most open first: the middle tracks (poly-contact
// band) are where li1 of any net most easily reaches; mcon may sit on tracks 1..8 only.
const int kTrackPreference[] = {5, 4, 6, 3, 7, 2, 8, 1};
constexpr int kMet2Tracks = 8;
constexpr double kSlicePlaceBudget = 2, kSliceRouteBudget = 3;  // CP-SAT deterministic seconds

struct Group {
    std::vector<int> devs;          // schematic device indices
    std::set<std::string> nets;     // signal nets it touches (gate or diffusion)
    int units = 0;                  // fingers: the width estimate
};

int find(std::vector<int>& p, int i) { return p[i] == i ? i : p[i] = find(p, p[i]); }

// Groups: devices joined by diffusion nets that drive no gate (series stacks, the CS-CMOS
// node X), and the rail-connected groups that drive one logic node (a static gate's pull-up
// and pull-down). Otherwise a logic node (a net that drives a gate) is a cut. Groups with
// the same diffusion nets (the two devices of a transmission gate) stay together.
std::vector<Group> split(const Subckt& sc, const tmpl::Template& t) {
    const int D = static_cast<int>(sc.devices.size());
    std::set<std::string> logic;
    for (auto& d : sc.devices) if (!supply_like(d.g)) logic.insert(d.g);
    std::vector<int> parent(D);
    std::iota(parent.begin(), parent.end(), 0);
    std::map<std::string, int> first;
    for (int i = 0; i < D; ++i)
        for (auto* n : {&sc.devices[i].d, &sc.devices[i].s}) {
            if (supply_like(*n) || logic.count(*n)) continue;
            auto [it, fresh] = first.emplace(*n, i);
            if (!fresh) parent[find(parent, i)] = find(parent, it->second);
        }
    // A static gate's pull-up and pull-down meet only at its output (a logic node): join the
    // groups that reach a rail and drive the same node.
    std::vector<bool> to_rail(D, false);
    for (int i = 0; i < D; ++i)
        if (is_rail(sc.devices[i].d) || is_rail(sc.devices[i].s)) to_rail[find(parent, i)] = true;
    std::map<std::string, int> driver;
    for (int i = 0; i < D; ++i) {
        if (!to_rail[find(parent, i)]) continue;
        for (auto* n : {&sc.devices[i].d, &sc.devices[i].s}) {
            if (!logic.count(*n)) continue;
            auto [it, fresh] = driver.emplace(*n, i);
            if (!fresh) parent[find(parent, i)] = find(parent, it->second);
        }
    }
    std::map<int, std::vector<int>> by_root;
    for (int i = 0; i < D; ++i) by_root[find(parent, i)].push_back(i);
    auto diff_nets = [&](const std::vector<int>& ds) {
        std::set<std::string> s;
        for (int i : ds)
            for (auto* n : {&sc.devices[i].d, &sc.devices[i].s}) if (!supply_like(*n)) s.insert(*n);
        return s;
    };
    std::vector<std::vector<int>> gs;
    for (auto& [r, ds] : by_root) {
        auto key = diff_nets(ds);
        auto same = std::find_if(gs.begin(), gs.end(), [&](auto& g) { return diff_nets(g) == key; });
        if (same != gs.end()) same->insert(same->end(), ds.begin(), ds.end());
        else gs.push_back(ds);
    }
    std::sort(gs.begin(), gs.end(), [](auto& a, auto& b) { return *std::min_element(a.begin(), a.end()) < *std::min_element(b.begin(), b.end()); });
    const place::RowLimits lim = row_limits(t);
    std::vector<Group> out;
    for (auto& ds : gs) {
        std::sort(ds.begin(), ds.end());
        Group g;
        g.devs = ds;
        Subckt one;
        one.name = sc.name;
        for (int i : ds) {
            const Device& d = sc.devices[i];
            for (auto* n : {&d.d, &d.g, &d.s}) if (!supply_like(*n)) g.nets.insert(*n);
            one.devices.push_back(d);
        }
        g.units = static_cast<int>(place::make_units(one, lim).size());
        out.push_back(g);
    }
    return out;
}

// Nets used by more than one group: they need met2.
std::set<std::string> shared_nets(const std::vector<Group>& gs) {
    std::map<std::string, int> uses;
    for (auto& g : gs) for (auto& n : g.nets) ++uses[n];
    std::set<std::string> s;
    for (auto& [n, k] : uses) if (k > 1) s.insert(n);
    return s;
}

// Row order of the groups: fewest met2 tracks first, then shortest met2 (in fingers).
// Deterministic local search (move one group, keep the best move) from schematic order.
std::vector<int> order_groups(const std::vector<Group>& gs, const std::set<std::string>& shared) {
    const int G = static_cast<int>(gs.size());
    std::vector<int> ord(G);
    std::iota(ord.begin(), ord.end(), 0);
    auto cost = [&](const std::vector<int>& o) {
        std::vector<int> x0(G + 1, 0);  // left edge of each position, in fingers
        for (int k = 0; k < G; ++k) x0[k + 1] = x0[k] + gs[o[k]].units;
        long length = 0;
        std::vector<int> dens(G, 0);
        for (auto& n : shared) {
            int lo = G, hi = -1;
            for (int k = 0; k < G; ++k) if (gs[o[k]].nets.count(n)) { lo = std::min(lo, k); hi = std::max(hi, k); }
            for (int k = lo; k <= hi; ++k) ++dens[k];
            length += (x0[hi] + gs[o[hi]].units / 2) - (x0[lo] + gs[o[lo]].units / 2);
        }
        const int d = *std::max_element(dens.begin(), dens.end());
        return 1000000L * std::max(0, d - kMet2Tracks) + 10000L * d + length;
    };
    long best = cost(ord);
    for (bool improved = true; improved;) {
        improved = false;
        std::vector<int> best_ord = ord;
        for (int i = 0; i < G; ++i)
            for (int j = 0; j < G; ++j) {
                if (i == j) continue;
                std::vector<int> o = ord;
                int g = o[i];
                o.erase(o.begin() + i);
                o.insert(o.begin() + j, g);
                long c = cost(o);
                if (c < best) { best = c; best_ord = o; improved = true; }
            }
        ord = best_ord;
    }
    return ord;
}

// Left-edge track assignment over slice positions: nets sharing a slice get different tracks.
std::map<std::string, int> assign_tracks(const std::string& cell, const std::vector<Group>& gs, const std::vector<int>& ord,
                                         const std::set<std::string>& shared, int rotate) {
    struct Span { std::string net; int lo, hi; };
    std::vector<Span> spans;
    for (auto& n : shared) {
        int lo = 1 << 30, hi = -1;
        for (size_t k = 0; k < ord.size(); ++k)
            if (gs[ord[k]].nets.count(n)) { lo = std::min(lo, static_cast<int>(k)); hi = std::max(hi, static_cast<int>(k)); }
        spans.push_back({n, lo, hi});
    }
    std::sort(spans.begin(), spans.end(), [](auto& a, auto& b) { return std::tie(a.lo, a.hi, a.net) < std::tie(b.lo, b.hi, b.net); });
    std::map<std::string, int> track;
    std::map<int, int> busy_until;  // track -> last slice position in use
    for (auto& s : spans) {
        int chosen = -1;
        for (int k = 0; k < kMet2Tracks && chosen < 0; ++k) {
            const int tr = kTrackPreference[(k + rotate) % kMet2Tracks];
            auto it = busy_until.find(tr);
            if (it == busy_until.end() || it->second < s.lo) chosen = tr;
        }
        if (chosen < 0) fail(cell, "more nets cross one slice than there are met2 tracks (" + std::to_string(kMet2Tracks) + ")");
        track[s.net] = chosen;
        busy_until[chosen] = s.hi;
    }
    return track;
}

Subckt slice_subckt(const Subckt& sc, const Group& g, int index, const std::set<std::string>& shared) {
    Subckt s;
    s.name = sc.name + "__slice" + std::to_string(index);
    for (auto& n : g.nets) if (shared.count(n) || sc.has_port(n)) s.ports.push_back(n);
    for (const char* r : {"VGND", "VNB", "VPB", "VPWR", "VBP"}) s.ports.push_back(r);
    // A cell with its own tap columns has its bodies on the rails; inside a slice they are the
    // wells, as in every row cell.
    const bool tied = !sc.has_port("VPB") && !sc.has_port("VNB");
    for (int i : g.devs) {
        Device d = sc.devices[i];
        if (tied && d.type == netlist::DevType::pfet && d.b == "VPWR") d.b = "VPB";
        if (tied && d.type == netlist::DevType::nfet && d.b == "VGND") d.b = "VNB";
        s.devices.push_back(d);
    }
    s.file = "";  // no .func: pin directions of a slice do not matter
    return s;
}

Rect shift(Rect r, long dx) { return {r.x1 + dx, r.y1, r.x2 + dx, r.y2}; }

bool touch(const Rect& a, const Rect& b) { return a.x1 <= b.x2 && b.x1 <= a.x2 && a.y1 <= b.y2 && b.y1 <= a.y2; }

long gap(const Rect& a, const Rect& b) {  // Euclidean gap between rectangles (0 if touching)
    const long dx = std::max({0L, a.x1 - b.x2, b.x1 - a.x2}), dy = std::max({0L, a.y1 - b.y2, b.y1 - a.y2});
    return static_cast<long>(std::ceil(std::sqrt(double(dx) * dx + double(dy) * dy)));
}

}  // namespace

// li1 to add at an access node so that its li1 piece reaches li.6's area: nothing if other
// li1 already joins the node (a strap or a wire), else the node grown one way (right, left,
// up, down) with li.3 to every other li1 shape; empty optional if no way is clear.
std::optional<Rect> li_landing(const Cell& c, const Rect& node, long space, long min_area) {
    std::vector<Rect> li = c.on(Layer::locali);
    for (auto& r : li)
        if (touch(r, node) && !(r.x1 >= node.x1 && r.x2 <= node.x2 && r.y1 >= node.y1 && r.y2 <= node.y2))
            return node;  // joined to more li1: the node itself is drawn already
    const long w = node.w(), h = node.h();
    const long need = ((min_area + w - 1) / w + 4) / 5 * 5;  // length for li.6's area, on the 5 nm grid
    const long grow = std::max(0L, need - h);
    for (const Rect cand : {Rect{node.x1, node.y1, node.x2 + grow, node.y2}, Rect{node.x1 - grow, node.y1, node.x2, node.y2},
                            Rect{node.x1, node.y1, node.x2, node.y2 + grow}, Rect{node.x1, node.y1 - grow, node.x2, node.y2}}) {
        bool ok = true;
        for (auto& r : li)
            if (!touch(r, node) && gap(cand, r) < space) { ok = false; break; }
        if (ok) return cand;
    }
    return std::nullopt;
}

bool needs_slices(const Subckt& sc, const tmpl::Template& t) {
    return static_cast<int>(place::make_units(sc, row_limits(t)).size()) > kMaxFlatUnits;
}

Cell compose(const Subckt& sc, const tmpl::Template& t, const SynthOptions& opt, SynthReport* rep) {
    auto gs = split(sc, t);
    if (gs.size() < 2) fail(sc.name, "too large for one placement and has no logic node to cut it into slices");
    const auto shared = shared_nets(gs);
    const auto ord = order_groups(gs, shared);
    const int G = static_cast<int>(gs.size());

    // Slices with their met2 tracks; a slice that cannot reach its tracks asks for another
    // assignment (the preference list rotated).
    std::vector<Cell> slices;
    std::vector<SynthReport> reps(G);
    std::map<std::string, int> track;
    std::string last_error;
    auto memo = std::make_shared<place::PlacementMemo>();  // placements are the same under every track set
    for (int rotate = 0; rotate < kMet2Tracks && slices.empty(); ++rotate) {
        track = assign_tracks(sc.name, gs, ord, shared, rotate);
        std::vector<Subckt> subs;
        std::vector<SynthOptions> opts;
        const auto t0 = std::chrono::steady_clock::now();
        for (int k = 0; k < G; ++k) {
            Subckt s = slice_subckt(sc, gs[ord[k]], k, shared);
            if (getenv("SH_DEBUG")) {  // the slice's schematic and tracks, to rerun it alone
                std::fprintf(stderr, ".subckt %s", s.name.c_str());
                for (auto& p : s.ports) std::fprintf(stderr, " %s", p.c_str());
                std::fprintf(stderr, "\n");
                for (auto& d : s.devices)
                    std::fprintf(stderr, "%s %s %s %s %s %s w=%.2f l=%.2f\n", d.name.c_str(), d.d.c_str(), d.g.c_str(), d.s.c_str(),
                                 d.b.c_str(), d.model.c_str(), d.w_um, d.l_um);
                std::fprintf(stderr, ".ends\n* tracks:");
                for (auto& p : s.ports) if (shared.count(p)) std::fprintf(stderr, " %s=%d", p.c_str(), track.at(p));
                std::fprintf(stderr, "\n");
            }
            SynthOptions so = opt;
            // A slice is a few gates: a smaller solver budget than a whole cell's.
            so.place_det_limit = std::min(opt.place_det_limit, kSlicePlaceBudget);
            so.place_det_floor = so.place_det_limit;
            so.route_det_limit = std::min(opt.route_det_limit, kSliceRouteBudget);
            so.access_track.clear();
            for (auto& n : s.ports) if (shared.count(n)) so.access_track[n] = track.at(n);
            so.memo = memo;
            subs.push_back(s);
            opts.push_back(so);
        }
        // One slice after another: one solver model in memory at a time, and the memo's
        // placements reused in slice order.
        std::vector<Cell> got;
        for (int k = 0; k < G; ++k) {
            try {
                got.push_back(synthesize(subs[k], t, opts[k], &reps[k]));
                const double el = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
                std::fprintf(stderr, "%s: slice %d of %d: %d devices, %d sites (%.0f s elapsed)\n", sc.name.c_str(), k + 1, G,
                             reps[k].devices, reps[k].sites, el);
            } catch (const std::runtime_error& e) {
                last_error = e.what();
                std::fprintf(stderr, "%s: slice %d of %d failed with track set %d: %s\n", sc.name.c_str(), k + 1, G, rotate, e.what());
            }
        }
        if (static_cast<int>(got.size()) == G) slices = std::move(got);
    }
    if (slices.empty()) fail(sc.name, "no met2 track assignment lets every slice route (last: " + last_error + ")");

    // Tap columns: a row cell relies on the row's tap cells, but one wider than the tap pitch
    // cannot (LU.2/LU.3: every diffusion within 15 um of a tap). Such a cell carries its own
    // taps, each diffusion within half the tap pitch of one, as the tap cells would give.
    const Cell tap = tap_cell(sc.name + "__tap", t);
    std::vector<long> bound(G + 1, 0);  // slice boundaries without taps
    for (int k = 0; k < G; ++k) bound[k + 1] = bound[k] + slices[k].width;
    std::vector<bool> tap_before(G + 1, false);  // a tap column at boundary k
    int taps = 0;
    if (bound[G] + 2 * tap.width > t.max_tap_pitch) {
        const long reach = t.max_tap_pitch / 2 - tap.width / 2;  // boundary to the farthest covered point
        long uncovered = 0;
        int last = -1;
        while (uncovered < bound[G]) {
            int j = -1;
            for (int k = last + 1; k <= G; ++k) if (bound[k] - uncovered <= reach) j = k;
            if (j < 0) fail(sc.name, "a slice is wider than the tap pitch allows between two taps");
            tap_before[j] = true;
            ++taps;
            last = j;
            uncovered = bound[j] + reach;
        }
    }

    Cell c;
    c.name = sc.name;
    c.height = Template::kHeight;
    c.lef_class = "CORE";
    c.width = bound[G] + taps * tap.width;
    draw_frame(c, t, true);
    // With tap columns inside, the wells are tied to the rails in the cell (as in the tap cell):
    // no separate VPB/VNB pins, and its schematic puts the bodies on VPWR/VGND.
    if (taps > 0)
        c.pins.erase(std::remove_if(c.pins.begin(), c.pins.end(), [](const Pin& p) { return p.name == "VPB" || p.name == "VNB"; }),
                     c.pins.end());

    // Slice and tap contents without their own frames (the composed cell has one frame).
    std::vector<long> x0(G, 0);
    auto place = [&](const Cell& piece, bool label_wells, long x) {
        Cell f;
        f.width = piece.width;
        f.height = Template::kHeight;
        draw_frame(f, t, label_wells);
        const size_t nf = f.shapes.size();
        for (size_t i = 0; i < nf; ++i)
            if (piece.shapes[i].layer != f.shapes[i].layer || piece.shapes[i].r.x1 != f.shapes[i].r.x1 ||
                piece.shapes[i].r.y2 != f.shapes[i].r.y2)
                fail(sc.name, piece.name + " does not start with its frame");
        for (size_t i = nf; i < piece.shapes.size(); ++i) c.add(piece.shapes[i].layer, shift(piece.shapes[i].r, x));
    };
    long x = 0;
    for (int k = 0; k <= G; ++k) {
        if (tap_before[k]) { place(tap, false, x); x += tap.width; }
        if (k == G) break;
        x0[k] = x;
        place(slices[k], true, x);
        x += slices[k].width;
    }

    // Via stacks (mcon, via1) on each slice's access point of a shared net, met2 between them.
    const long cut = Template::kCut, v1 = t.rules.nm("via1.pad");
    const long m1_dir = t.rules.nm("via1.m1.dir"), m2_dir = t.rules.nm("via1.m2.dir");
    const long m2w = t.rules.nm("met2.1");
    std::map<std::string, std::vector<Shape>> met2_of;  // per net: met1 pads, met2
    for (auto& n : shared) {
        long lo = 1L << 40, hi = -1;
        long y = -1;
        for (int k = 0; k < G; ++k) {
            auto p = std::find_if(slices[k].pins.begin(), slices[k].pins.end(), [&](const Pin& q) { return q.name == n; });
            if (p == slices[k].pins.end()) continue;
            const Rect a = shift(p->shapes.front(), x0[k]);
            const long x = (a.x1 + a.x2) / 2, yy = (a.y1 + a.y2) / 2;
            if (yy != route::track_y(track.at(n))) fail(sc.name, "slice " + std::to_string(k) + " reaches net " + n + " off its met2 track");
            y = yy;
            c.add(Layer::viali, {x - cut / 2, yy - cut / 2, x + cut / 2, yy + cut / 2});
            // The access node may be a lone li1 landing (reached on met1 inside the slice): then
            // it is grown to li.6's area, toward whichever side keeps li.3 from other li1.
            const Rect node{x - cut / 2, yy - cut / 2, x + cut / 2, yy + cut / 2};
            if (const auto li = li_landing(c, node, t.rules.nm("li.3"), t.rules.nm("li.6"))) {
                c.add(Layer::locali, *li);
                met2_of[n].push_back({Layer::locali, *li});
            } else {
                fail(sc.name, "the li1 landing of net " + n + " in slice " + std::to_string(k) + " cannot reach li.6 area");
            }
            c.add(Layer::via1, {x - v1 / 2, yy - v1 / 2, x + v1 / 2, yy + v1 / 2});
            // met2.5/via.5a: the extra enclosure along x (the met2 wire's direction).
            Rect m1pad{x - v1 / 2 - m1_dir, yy - v1 / 2, x + v1 / 2 + m1_dir, yy + v1 / 2};
            Rect m2pad{x - v1 / 2 - m2_dir, yy - v1 / 2, x + v1 / 2 + m2_dir, yy + v1 / 2};
            c.add(Layer::metal1, m1pad);
            c.add(Layer::metal2, m2pad);
            met2_of[n].push_back({Layer::metal1, m1pad});
            met2_of[n].push_back({Layer::metal2, m2pad});
            lo = std::min(lo, x);
            hi = std::max(hi, x);
        }
        if (hi > lo) {
            Rect wire{lo, y - m2w / 2, hi, y + m2w / 2};
            c.add(Layer::metal2, wire);
            met2_of[n].push_back({Layer::metal2, wire});
        }
    }

    // Pins: the cell's ports, gathered from every slice that has them.
    bool have_func = false;
    const auto outputs = func_outputs(sc, &have_func);
    for (auto& port : sc.ports) {
        if (supply_like(port)) continue;
        Pin pin{port, PinUse::signal, PinDir::input, Layer::locali, {}, {}, {}};
        bool drives = false;
        for (int k = 0; k < G; ++k) {
            auto p = std::find_if(slices[k].pins.begin(), slices[k].pins.end(), [&](const Pin& q) { return q.name == port; });
            if (p == slices[k].pins.end()) continue;
            drives = drives || p->dir == PinDir::output;
            const bool first = pin.shapes.empty();
            for (auto& r : p->shapes) pin.shapes.push_back(shift(r, x0[k]));
            if (!first) pin.more_labels.push_back({Layer::locali, shift(p->shapes.front(), x0[k])});
            for (auto& e : p->extra) pin.extra.push_back({e.layer, shift(e.r, x0[k])});
            for (auto& m : p->more_labels) pin.more_labels.push_back({m.layer, shift(m.r, x0[k])});
            for (auto& [n, a] : slices[k].gate_area) if (n == port) {
                auto it = std::find_if(c.gate_area.begin(), c.gate_area.end(), [&](auto& q) { return q.first == n; });
                if (it == c.gate_area.end()) c.gate_area.emplace_back(n, a); else it->second += a;
            }
            for (auto& [n, a] : slices[k].diff_area) if (n == port) {
                auto it = std::find_if(c.diff_area.begin(), c.diff_area.end(), [&](auto& q) { return q.first == n; });
                if (it == c.diff_area.end()) c.diff_area.emplace_back(n, a); else it->second += a;
            }
        }
        if (pin.shapes.empty()) fail(sc.name, "port " + port + " is in no slice");
        // The via stacks and the met2 wire are port shapes too: each li1 landing, met1 pad and
        // the met2 (one piece: the wire through its pads) carries the pin's label.
        bool met2_labelled = false;
        for (auto& s : met2_of[port]) {
            pin.extra.push_back(s);
            if (s.layer != Layer::metal2) pin.more_labels.push_back(s);  // li1 landing, met1 pad
            else if (!met2_labelled) { pin.more_labels.push_back(s); met2_labelled = true; }
        }
        pin.dir = (have_func ? outputs.count(port) > 0 : drives) ? PinDir::output : PinDir::input;
        if (pin.dir == PinDir::input)
            c.diff_area.erase(std::remove_if(c.diff_area.begin(), c.diff_area.end(), [&](auto& q) { return q.first == port; }), c.diff_area.end());
        c.pins.push_back(pin);
    }

    if (rep) {
        *rep = SynthReport{};
        rep->devices = static_cast<int>(sc.devices.size());
        rep->place_optimal = rep->route_optimal = rep->route_seeded = true;
        for (auto& r : reps) {
            rep->units += r.units;
            rep->breaks[0] += r.breaks[0];
            rep->breaks[1] += r.breaks[1];
            rep->euler_bound[0] += r.euler_bound[0];
            rep->euler_bound[1] += r.euler_bound[1];
            rep->place_s += r.place_s;
            rep->route_s += r.route_s;
            rep->place_optimal = rep->place_optimal && r.place_optimal;
            rep->route_optimal = rep->route_optimal && r.route_optimal;
            rep->route_seeded = rep->route_seeded && r.route_seeded;
        }
        rep->sites = static_cast<int>(c.width / Template::kSite);
        rep->slices = G;
        rep->taps = taps;
        rep->width_bound = place::width_lower_bound(place::make_units(sc, row_limits(t)));
    }
    return c;
}

}  // namespace sh::layout
