// Devices of a schematic as placeable units: one gate column each.
// A device wider than its row allows is folded into equal fingers; a device longer than
// L = 0.15 spans more columns (half_span).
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
    long l_nm = 150;        // gate length
    int h = 1;              // columns from the gate to each diffusion contact column
};

// Columns (0.23 um) from a gate of length l_nm to its contact columns: the contact keeps
// licon.11 from the poly edge, so h * 0.23 >= L/2 + licon.11 + cut/2 (h = 1 for L = 0.15).
int half_span(long l_nm, long licon_to_gate);

struct RowLimits {
    long n_max_w = 0;  // widest n finger the template holds
    long p_max_w = 0;
    long licon_to_gate = 55;  // licon.11: diffusion contact to gate poly
};

// Throws "<cell>: <cause>" if a device cannot be folded into equal 5 nm-grid fingers.
std::vector<Unit> make_units(const netlist::Subckt& sc, const RowLimits& lim);

}  // namespace sh::place
