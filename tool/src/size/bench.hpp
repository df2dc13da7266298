// ngspice benches for CS-CMOS sizing: VT extraction and static Vx of gate variants.
// All runs go through chr::run_ngspice (the characteriser's runner).
#pragma once
#include <map>
#include <string>
#include <vector>

#include "char/corner.hpp"
#include "size/csgate.hpp"

namespace sh::size {

struct Geom { double w, l; };
using Overrides = std::map<std::string, Geom>;  // device name -> W/L

// Subckt text of `s`, renamed `name`, with W/L replaced for devices in `ov`.
std::string subckt_text(const netlist::Subckt& s, const std::string& name, const Overrides& ov = {});

// |VT| of device `d` (its own W/L and model) at each source-body reverse bias in `vsb`,
// by maximum-gm linear extrapolation (ELR): |VDS| = 50 mV, sweep |VGS| 0..VDD in 2 mV
// steps, VT = VGS(gm max) - ID/gm - VDS/2. One ngspice run per call.
std::vector<double> extract_vt(const netlist::Device& d, const chr::Corner& k, const std::vector<double>& vsb,
                               const std::string& dir, const std::string& name, const std::string& lib);

// Static operating points: every variant (overrides of the gate) in every input state
// (inputs at 0 or VDD), all biased from one biasmirror instance fed IREF. Returns, per
// variant, per input state (bit b = input b), {Vx, Vout, IB}.
struct StaticPoint { double vx, vout, ib; };
std::vector<std::vector<StaticPoint>> static_points(const CsGate& g, const Mirror& m, const std::vector<Overrides>& variants,
                                                    const chr::Corner& k, const std::string& dir, const std::string& name,
                                                    const std::string& lib);

}  // namespace sh::size
