// Routing of a placed cell as one CP-SAT model over the li1/met1 grid:
// per-net node, edge and via choices, one flow per net from a root terminal
// to every other terminal, spacing conflicts between nets as clauses, a
// choice of poly-contact track per gate piece, and pin access (every port
// net keeps mcon landing points that stay reachable from above).
#pragma once
#include <map>
#include <set>
#include <string>
#include <vector>
#include "solve/hang_guard.hpp"

namespace sh::route {

struct Node { int c = 0, t = 0; bool operator<(const Node& o) const { return c != o.c ? c < o.c : t < o.t; } bool operator==(const Node& o) const { return c == o.c && t == o.t; } };

// A fixed li1 strap over a column of diffusion contacts.
struct Strap { std::string net; int c; int t_lo, t_hi; bool to_rail_below = false, to_rail_above = false; };

// A poly piece that needs one contact; candidates are the legal tracks.
struct GatePiece { std::string net; int c; std::vector<int> tracks; int pair = -1; bool lower = false; };

struct Problem {
    std::string cell;
    int cols = 0;                        // columns 1..cols-1 are usable
    std::vector<Strap> straps;
    std::vector<GatePiece> gates;
    std::set<std::string> ports;         // nets that need pin access
    int min_access = 2;
    // Nets joined from outside on one met1 track (slices of a composed cell): exactly one
    // access point, on that track, instead of min_access anywhere.
    std::map<std::string, int> access_track;
    int access_count(const std::string& net) const { return access_track.count(net) ? 1 : min_access; }
    bool access_on(const std::string& net, int t) const {
        auto it = access_track.find(net);
        return it == access_track.end() || it->second == t;
    }
    double time_limit_s = solve::hang_guard_s();   // hang guard only: hitting it is a machine fault
    double deterministic_limit = 30;     // CP-SAT deterministic time: the real, reproducible budget
    int workers = 8;
    // The cheap test of a placement: the maze routing, kept only when the model accepts it as it
    // is; no search of the model's own.
    bool maze_only = false;
};

struct Solution {
    std::map<std::string, std::set<Node>> li, m1, via;
    std::map<std::string, std::set<std::pair<Node, Node>>> li_edges, m1_edges;
    std::vector<int> gate_track;                      // chosen track per gate piece
    std::map<std::string, std::vector<Node>> access;  // pin access points per port
    double solve_seconds = 0;
    bool optimal = false;
    bool seeded = false;                              // the constructive router found a routing first
};

// Throws "<cell>: <cause>" if the cell cannot be routed in the time limit.
Solution route(const Problem& p);

// SH_DEBUG: each net's li1, met1, via (and access) nodes on stderr, one line a net.
void print_routing(const Solution& s);

}  // namespace sh::route
