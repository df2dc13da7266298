// What characterization needs to know about one cell, read from its data files:
// pin directions from the hand schematic (a signal pin on a gate is an input, one on a
// source/drain is an output; with a .func, its left-hand sides are the outputs), the function from cells/<c>/<c>.func if present, the
// extracted netlist's port order and the LEF area.
#pragma once
#include <string>
#include <vector>

#include "char/boolexpr.hpp"

namespace sh::chr {

enum class CellKind { physical, tie, logic };

struct OutputFunc {
    std::string pin;
    ExprP expr;  // null when the function must come from DC evaluation
};

// A positive-edge flop from the .func `ff` line (Liberty ff group):
//   ff IQ IQ_N clocked_on=CLK next_state=D [clear=!PIN] [preset=!PIN]
//      [clear_preset_var1=L|H clear_preset_var2=L|H]
// and output lines `Q = IQ` / `Q_N = IQ_N`. Clear and preset are active low pins.
struct FlopSpec {
    std::string iq, iqn, clock, data, clear, preset;  // clear/preset: pin names, empty if absent
    std::string var1, var2;                           // clear_preset_var1/2, empty if absent
    std::vector<std::pair<std::string, bool>> outs;   // output pin, true if it is IQ_N
};

struct CellInfo {
    std::string name;
    CellKind kind = CellKind::physical;
    std::vector<std::string> inputs, outputs;  // schematic port order
    std::vector<std::string> pg_pins;          // rails and bias pins present in the schematic
    std::vector<OutputFunc> funcs;             // from .func; empty if there is none
    std::vector<std::string> pex_ports;        // .subckt port order of the extracted netlist
    bool uses_vbp = false;                     // a device terminal on VBP
    std::string sequential;                    // non-empty: why the cell holds state
    bool is_flop = false;                      // sequential with an `ff` line: flop benches apply
    FlopSpec flop;
    double area_um2 = 0;
    std::string schematic, func_file, pex;     // paths
    std::string input_text;                    // schematic + .func + pex text, for the cache key
};

// The rails/bias names of this library; never logic pins.
bool is_pg_pin(const std::string& n);
// Throws std::runtime_error("<file>: <cause>").
CellInfo load_cell(const std::string& cells_dir, const std::string& ext_dir, const std::string& lef,
                   const std::string& cell);

}  // namespace sh::chr
