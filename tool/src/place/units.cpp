#include "place/units.hpp"

#include <cmath>
#include <stdexcept>

namespace sh::place {

std::vector<Unit> make_units(const netlist::Subckt& sc, const RowLimits& lim) {
    std::vector<Unit> out;
    for (auto& d : sc.devices) {
        if (std::abs(d.l_um - 0.15) > 1e-9)
            throw std::runtime_error(sc.name + ": device " + d.name + " has L != 0.15 (the generator draws L=0.15 only)");
        const Row row = d.type == netlist::DevType::nfet ? Row::n : Row::p;
        const long w = std::lround(d.w_um * 1000.0);
        const long max_w = row == Row::n ? lim.n_max_w : lim.p_max_w;
        int nf = std::max(1, d.nf);
        // Fold into the fewest equal fingers that fit and sit on the 5 nm grid.
        while (nf <= 16 && (w % (5L * nf) != 0 || w / nf > max_w)) ++nf;
        if (nf > 16) throw std::runtime_error(sc.name + ": device " + d.name + " cannot be folded into fingers that fit the row");
        for (int f = 0; f < nf; ++f) out.push_back({d.name, f, row, d.g, d.s, d.d, w / nf});
    }
    return out;
}

}  // namespace sh::place
