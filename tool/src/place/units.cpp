#include "place/units.hpp"

#include <cmath>
#include <stdexcept>

namespace sh::place {

int half_span(long l_nm, long licon_to_gate) {
    constexpr long kCol = 230, kHalfCut = 85;  // column pitch, half a licon.1 cut
    const long need = l_nm / 2 + licon_to_gate + kHalfCut;
    return static_cast<int>((need + kCol - 1) / kCol);
}

std::vector<Unit> make_units(const netlist::Subckt& sc, const RowLimits& lim) {
    std::vector<Unit> out;
    for (auto& d : sc.devices) {
        const long l = std::lround(d.l_um * 1000.0);
        if (l < 150 || l % 10 != 0)
            throw std::runtime_error(sc.name + ": device " + d.name + " has L = " + std::to_string(d.l_um) +
                                     " (the generator draws L >= 0.15 on a 0.01 um grid)");
        const Row row = d.type == netlist::DevType::nfet ? Row::n : Row::p;
        const long w = std::lround(d.w_um * 1000.0);
        const long max_w = row == Row::n ? lim.n_max_w : lim.p_max_w;
        int nf = std::max(1, d.nf);
        // Fold into the fewest equal fingers that fit and sit on the 5 nm grid.
        while (nf <= 16 && (w % (5L * nf) != 0 || w / nf > max_w)) ++nf;
        if (nf > 16) throw std::runtime_error(sc.name + ": device " + d.name + " cannot be folded into fingers that fit the row");
        for (int f = 0; f < nf; ++f) out.push_back({d.name, f, row, d.g, d.s, d.d, w / nf, l, half_span(l, lim.licon_to_gate)});
    }
    return out;
}

}  // namespace sh::place
