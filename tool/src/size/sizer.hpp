// CS-CMOS sizing: Vx target = |VT1| + VT2 per corner, M3/M4 sized at tt so that the static
// Vx in both output states sits on it, M5 sized for the gate's IB, and the resulting Vx
// simulated at every corner.
#pragma once
#include <string>
#include <vector>

#include "size/bench.hpp"

namespace sh::size {

struct CornerVt {
    std::string corner;
    double vdd = 0;
    std::vector<double> vsb, vt1;  // |VT1| table against VSB (M1 source X, body VPWR)
    double vt2 = 0;                // VT2 at VSB = 0
    double vx_target = 0, vsb1 = 0, vt1_at = 0;  // self-consistent solution
};

struct StateVx {                   // one output state at one corner
    double lo = 0, hi = 0;         // Vx over the input combinations in that state
    double ib = 0;                 // mean IB (A)
};

struct SizeResult {
    std::vector<CornerVt> vt;                     // per corner (chr::corners("sizing") order)
    Geom m3, m4, m5;
    struct Cand { Geom g; double vx, ib; };
    std::vector<Cand> sweep3, sweep4;             // tt candidates: geometry, Vx, IB
    size_t corner3 = 0, corner4 = 0;              // binding (sizing) corner of M3 / M4
    double tt_low = 0, tt_high = 0;               // Vx of the chosen M3 / M4 at its binding corner
    std::vector<unsigned> low_rows, high_rows;    // input combinations per output state
    std::vector<StateVx> low, high;               // per corner
    double margin = 0.025;                        // band margin (V)
};

struct SizeOptions {
    std::string work, lib;
    int jobs = 3;
};

SizeResult size_gate(const CsGate& g, const Mirror& m, const SizeOptions& o);

}  // namespace sh::size
