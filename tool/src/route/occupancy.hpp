// Fixed facts of a routing problem shared by the maze router and the CP-SAT
// model: which li1 nodes the diffusion straps own, which nodes are kept
// clear around strap ends (li.3 against the li.5 end extension), where the
// licon cuts are (no mcon there), and each net's terminals.
#pragma once
#include <map>
#include <set>
#include <string>
#include <vector>

#include "netlist/spice.hpp"
#include "route/router.hpp"

namespace sh::route {

struct Occupancy {
    std::map<Node, std::string> fixed;                 // strap (and rail-extension) nodes
    std::map<Node, std::set<std::string>> reserved_for; // only these nets may use the node
    // Beside a strap end, diagonally past it: li1 there comes within li.3 of the end
    // extension unless the strap's own continuation (the value) is li1 of the same net.
    std::map<Node, std::vector<Node>> diag_needs;
    std::set<Node> licon;
    std::map<std::string, std::vector<int>> straps_of, gates_of;
    std::set<std::string> nets;                        // routed nets (no rails)

    static Occupancy build(const Problem& p);          // throws "<cell>: <cause>"
    bool allowed(const std::string& net, const Node& v) const;
};

using netlist::is_rail;

}  // namespace sh::route
