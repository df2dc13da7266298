// The hang guard: the only wall-clock limit the tool keeps. Work is bounded by counts
// (CP-SAT deterministic budgets), so no layout depends on seconds. The guard only stops a
// solver that hangs; it is generous (SH_HANG_GUARD_S, default 7200 s per solve) and hitting
// it is a machine fault naming the stage, never a failed cell (shgen exits 75 on it).
#pragma once
#include <cstdlib>
#include <sstream>
#include <exception>
#include <string>

namespace sh::solve {

constexpr int kMachineFaultExit = 75;  // EX_TEMPFAIL: the machine, not the input, failed

// Not a std::runtime_error: the generator's retry loops catch those as cell failures.
class MachineFault : public std::exception {
public:
    explicit MachineFault(std::string m) : msg_(std::move(m)) {}
    const char* what() const noexcept override { return msg_.c_str(); }
private:
    std::string msg_;
};

inline double hang_guard_s() {
    const char* v = std::getenv("SH_HANG_GUARD_S");
    if (v && *v) {
        char* end = nullptr;
        double s = std::strtod(v, &end);
        if (end && *end == '\0' && s > 0) return s;
    }
    return 7200;
}

// Throws MachineFault when a solve of `stage` ran into the guard: it took the guard's time, or it
// stopped unproven before spending its deterministic budget, which only the wall-clock limit does
// (CP-SAT may stop a little before the limit when the next step would not fit in it).
inline void check_hang_guard(const std::string& stage, double seconds, double guard_s, bool proven,
                             double det_spent, double det_budget) {
    if (seconds < guard_s && (proven || det_spent >= det_budget)) return;
    std::ostringstream m;
    m << "machine fault: " << stage << " still running after the " << guard_s
      << " s hang guard (SH_HANG_GUARD_S); the machine is too slow or too loaded. "
         "Not a result of the cell: its work is bounded by a deterministic budget";
    throw MachineFault(m.str());
}

}  // namespace sh::solve
