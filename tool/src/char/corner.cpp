#include "char/corner.hpp"

#include <map>
#include <mutex>
#include <stdexcept>

#include "spec/spec.hpp"

namespace sh::chr {

const std::vector<Corner>& corners(const std::string& use) {
    static std::mutex mu;
    static std::map<std::string, std::vector<Corner>> cache;  // map nodes stay put: references hold
    std::lock_guard<std::mutex> l(mu);
    auto it = cache.find(use);
    if (it != cache.end()) return it->second;
    std::vector<Corner> v;
    for (auto& k : spec::corners_for(use)) v.push_back({k.name, k.section, k.temp_c, k.vdd});
    return cache.emplace(use, v).first->second;
}

size_t typical_index(const std::vector<Corner>& k) {
    const auto& t = spec::typical();
    for (size_t i = 0; i < k.size(); ++i)
        if (k[i].name == t.name) return i;
    throw std::runtime_error(spec::dir() + "/corners.txt: the typical corner " + t.name + " is not among this step's corners");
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
