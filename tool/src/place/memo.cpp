#include "place/memo.hpp"

#include <sstream>

namespace sh::place {
namespace {

bool keeps_name(const std::string& n) {  // the placer treats these by name (rails, bias, wells)
    return netlist::is_rail(n) || n == "VBP" || n == "VPB" || n == "VNB";
}

}  // namespace

std::vector<Placement> PlacementMemo::place(const std::string& cell, const std::vector<Unit>& units, const PlaceOptions& opt) {
    std::map<std::string, std::string> canon;
    auto name = [&](const std::string& n) -> std::string {
        if (keeps_name(n)) return n;
        auto it = canon.find(n);
        if (it != canon.end()) return it->second;
        return canon[n] = "#" + std::to_string(canon.size());
    };
    std::vector<Unit> cu = units;
    std::ostringstream key;
    for (auto& u : cu) {
        u.device = "d";  // names of devices play no part in a placement
        u.gate = name(u.gate);
        u.left = name(u.left);
        u.right = name(u.right);
        key << static_cast<int>(u.row) << ' ' << u.gate << ' ' << u.left << ' ' << u.right << ' ' << u.w_nm << ' ' << u.l_nm
            << ' ' << u.h << ';';
    }
    key << '|' << opt.deterministic_limit << ' ' << opt.workers << ' ' << opt.narrow_w_nm << ' ' << opt.min_sites << ' '
        << opt.max_density << ' ' << opt.poly_space_nm << '|';
    for (auto& ex : opt.exclude) {
        for (int c : ex) key << c << ',';
        key << ';';
    }
    {
        std::lock_guard<std::mutex> lock(mu_);
        auto it = done_.find(key.str());
        if (it != done_.end()) {
            ++reused_;
            return it->second;
        }
    }
    auto got = place_units(cell, cu, opt);
    std::lock_guard<std::mutex> lock(mu_);
    ++searches_;
    done_.emplace(key.str(), got);
    return got;
}

}  // namespace sh::place
