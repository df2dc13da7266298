// Hand-written transistor-level schematics: one .subckt per file.
#pragma once
#include <string>
#include <vector>

namespace sh::netlist {

enum class DevType { nfet, pfet };

// The supply rails that cell diffusion ties to directly.
inline bool is_rail(const std::string& n) { return n == "VPWR" || n == "VGND"; }

struct Device {
    std::string name;
    DevType type;
    std::string model;            // full kit name, e.g. sky130_fd_pr__nfet_01v8
    std::string d, g, s, b;
    double w_um = 0, l_um = 0;
    int nf = 1;
};

struct Subckt {
    std::string name;
    std::vector<std::string> ports;
    std::vector<Device> devices;
    std::string file;
    bool has_port(const std::string& n) const;
};

// Reads the first .subckt of `path`. Devices must be sky130_fd_pr__nfet_01v8 or
// __pfet_01v8 (hvt/lvt accepted only with `allow_vt_variants`). Throws
// std::runtime_error("<file>:<line>: <cause>") on anything it cannot use.
Subckt read_subckt(const std::string& path, bool allow_vt_variants = false);

}  // namespace sh::netlist
