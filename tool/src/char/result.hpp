// Characterisation result of one (cell, corner): what the Liberty writer needs, stored
// as a small text file in build/char/<corner>/<cell>.res so finished runs are reused.
#pragma once
#include <string>
#include <vector>

namespace sh::chr {

struct ArcResult {
    std::string from, to, sense;  // sense: positive_unate | negative_unate | non_unate
    // slew-major (index_1 = input slew, index_2 = load); ns, ns, pJ
    std::vector<double> cell_rise, cell_fall, rise_tr, fall_tr, rise_pow, fall_pow;
};
struct PinCap { std::string pin; double rise_pf = 0, fall_pf = 0; };
struct Leak { std::string when; double nw = 0; };
struct OutFunc { std::string pin, func; };

struct CellResult {
    std::string key;  // hash of inputs; a mismatch means the result is stale
    std::vector<OutFunc> funcs;
    std::vector<PinCap> caps;
    std::vector<Leak> leaks;
    std::vector<ArcResult> arcs;
};

std::string result_text(const CellResult& r);
// Returns false if the file does not exist; throws on a malformed file.
bool read_result(const std::string& path, CellResult& r);
// 64-bit FNV-1a, hex: cache key of a (cell, corner) job.
std::string hash_hex(const std::string& s);

}  // namespace sh::chr
