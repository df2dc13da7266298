// Characterisation result of one (cell, corner): what the Liberty writer needs, stored
// as a small text file in build/char/<corner>/<cell>.res so finished runs are reused.
#pragma once
#include <string>
#include <vector>

namespace sh::chr {

struct ArcResult {
    std::string from, to, sense;  // sense: positive_unate | negative_unate | non_unate
    std::string type = "combinational";  // or rising_edge, clear, preset (flops)
    // Tables of an edge the arc never makes (a clear arc has no rise) stay empty.
    // slew-major (index_1 = input slew, index_2 = load); ns, ns, pJ
    std::vector<double> cell_rise, cell_fall, rise_tr, fall_tr, rise_pow, fall_pow;
};
struct PinCap { std::string pin; double rise_pf = 0, fall_pf = 0; };
struct Leak { std::string when; double nw = 0; };
struct OutFunc { std::string pin, func; };
// Setup/hold/recovery/removal of `pin` against the rising edge of `related`: tables
// constrained-pin slew (index_1) x related-pin slew (index_2), ns; empty if not defined.
struct Constraint {
    std::string pin, related, type;  // type: setup_rising | hold_rising | recovery_rising | removal_rising
    std::vector<double> rise, fall;
};
// Minimum pulse widths (ns); a negative value means the pin has no such pulse check.
struct PulseWidth { std::string pin; double high = -1, low = -1; };
// Internal energy of an input edge that changes no output (pJ), per input slew.
struct InputPower { std::string pin; std::vector<double> rise, fall; };

struct CellResult {
    std::string key;  // hash of inputs; a mismatch means the result is stale
    std::vector<OutFunc> funcs;
    std::vector<PinCap> caps;
    std::vector<Leak> leaks;
    std::vector<ArcResult> arcs;
    // Flops only:
    std::vector<Constraint> constraints;
    std::vector<PulseWidth> pulses;
    std::vector<InputPower> in_power;
    // Setup and hold together: of joint_total (point, edge) pairs, joint_fail do not
    // capture with D valid only from -setup to +hold; joint_max (ns) is the largest
    // extra time on both sides that they need.
    int joint_total = 0, joint_fail = 0;
    double joint_max = 0;
};

std::string result_text(const CellResult& r);
// Returns false if the file does not exist; throws on a malformed file.
bool read_result(const std::string& path, CellResult& r);
// 64-bit FNV-1a, hex: cache key of a (cell, corner) job.
std::string hash_hex(const std::string& s);

}  // namespace sh::chr
