// Placement of a cell's units with net names made canonical, remembered by that canonical form:
// the slices of a composed cell that are the same gate on other nets (a CS flop's 8 gates are of
// 3 or 4 kinds) are placed once. The solver sees the canonical names only, so a placement taken
// from the memo is the one a fresh search would give: no result depends on which slice came first.
#pragma once
#include <map>
#include <mutex>
#include <string>
#include <vector>

#include "place/placer.hpp"
#include "place/units.hpp"

namespace sh::place {

class PlacementMemo {
public:
    // Same contract as place_units. Nets other than the supplies are renamed in order of first use.
    std::vector<Placement> place(const std::string& cell, const std::vector<Unit>& units, const PlaceOptions& opt);
    int searches() const { return searches_; }
    int reused() const { return reused_; }

private:
    std::mutex mu_;
    std::map<std::string, std::vector<Placement>> done_;
    int searches_ = 0, reused_ = 0;
};

}  // namespace sh::place
