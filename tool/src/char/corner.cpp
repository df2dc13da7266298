#include "char/corner.hpp"

namespace sh::chr {

const std::vector<Corner>& corners() {
    static const std::vector<Corner> c{
        {"tt_025C_1v80", "tt", 25.0, 1.80},
        {"ss_100C_1v60", "ss", 100.0, 1.60},
        {"ff_n40C_1v95", "ff", -40.0, 1.95},
    };
    return c;
}

const std::vector<double>& slew_index() {
    static const std::vector<double> v{0.01, 0.025, 0.06, 0.15, 0.4, 1.0, 2.5};
    return v;
}

const std::vector<double>& load_index() {
    static const std::vector<double> v{0.0005, 0.0012, 0.003, 0.0075, 0.019, 0.047, 0.12};
    return v;
}

const std::vector<double>& constraint_slew_index() {
    static const std::vector<double> v{0.025, 0.1, 0.4, 1.5};
    return v;
}

}  // namespace sh::chr
