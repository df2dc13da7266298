// Devices of a schematic as placeable units: one gate column each.
// A device wider than its row allows is folded into equal fingers.
#pragma once
#include <string>
#include <vector>

#include "netlist/spice.hpp"

namespace sh::place {

enum class Row { n = 0, p = 1 };

struct Unit {
    std::string device;     // schematic device name (fingers share it)
    int finger = 0;
    Row row;
    std::string gate, left, right;  // diffusion nets before any flip
    long w_nm = 0;
};

struct RowLimits {
    long n_max_w = 0;  // widest n finger the template holds
    long p_max_w = 0;
};

// Throws "<cell>: <cause>" if a device cannot be folded into equal 5 nm-grid fingers.
std::vector<Unit> make_units(const netlist::Subckt& sc, const RowLimits& lim);

}  // namespace sh::place
