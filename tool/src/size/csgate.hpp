// A CS-CMOS gate schematic with its device roles (M1..M5) read from the header.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "netlist/spice.hpp"

namespace sh::size {

struct CsGate {
    netlist::Subckt sub;
    std::string text;                   // the schematic as read (for the sized copy)
    std::map<std::string, size_t> role; // "M1".."M5" -> index into sub.devices
    std::string x, out;                 // node X (M5 drain) and the output (M3/M4 gate)
    std::vector<std::string> inputs;    // signal ports other than the output
    double ib = 0;                      // chosen bias current (A), header `cs-ib:`
    const netlist::Device& dev(const std::string& r) const { return sub.devices.at(role.at(r)); }
};

struct Mirror {
    netlist::Subckt sub;
    double iref = 0;             // header `mirror-iref:`
    size_t diode = 0;            // index of the pfet with gate = drain = VBP
    const netlist::Device& diode_dev() const { return sub.devices.at(diode); }
};

// Value with SPICE suffix (10u, 1.5e-6, 2n ...). Throws on garbage.
double parse_value(const std::string& s);

// Header lines `* cs-roles: M1=<inst> ... M5=<inst>` and `* cs-ib: <value>`; checks the
// topology of CS-CMOS: A Low Noise Logic Family for Mixed Signal Integrated Circuits (M5 VPWR->X gate VBP, M1 source X, M3 pfet X->VGND and M4 nfet
// X->VGND both gated by the output). Throws "<file>: <cause>".
CsGate read_cs_gate(const std::string& path);
Mirror read_mirror(const std::string& path);

}  // namespace sh::size
