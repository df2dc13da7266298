// Pieces shared by the characterisation benches: number formatting, the deck header
// (models, extracted netlist, temperature) and one cell instance with its own supply.
#pragma once
#include <map>
#include <string>

#include "char/cellinfo.hpp"
#include "char/corner.hpp"

namespace sh::chr {

struct Paths {
    std::string spice_lib;  // $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
    std::string work;       // scratch folder for this job's decks and logs
};

std::string fmt(double v);
// The model part of a deck: the .param lines and the FET model files of one section of
// the kit's combined ngspice library, by absolute path. Loading the whole section (BJT,
// diode, resistor, capacitor and legacy models too) costs ngspice ~7 s a deck; the cells
// only hold nfet_01v8 and pfet_01v8 (and extracted C), which these files define in full.
std::string fet_models(const std::string& spice_lib, const std::string& section);
std::string deck_header(const CellInfo& c, const Corner& k, const Paths& p, const char* what);
// Instance `id` with its own supply source vdd<id> (so its current can be measured).
// VBP is tied to VPWR (no cell characterised here uses it). VNB/VGND are ground.
// Signal pins found in `sig` connect there; the others (outputs) to o<id>_<pin>.
std::string deck_instance(const CellInfo& c, const std::string& id, double vdd, const std::map<std::string, std::string>& sig);

}  // namespace sh::chr
