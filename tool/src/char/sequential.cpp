#include "char/sequential.hpp"

#include <stdexcept>

#include "char/cell_bench.hpp"

namespace sh::chr {

CellResult characterize_flop(const CellInfo& c, const Corner& k, const Paths& p) {
    if (c.uses_vbp) throw std::runtime_error(c.schematic + ": flop uses VBP as a bias; the flop benches have no bias source yet");
    CellResult r;
    for (auto& o : c.flop.outs) r.funcs.push_back({o.first, o.second ? c.flop.iqn : c.flop.iq});
    CellBench bench(c, k, p);
    timing_bench(bench, r);
    constraint_search(bench, r);
    return r;
}

}  // namespace sh::chr
