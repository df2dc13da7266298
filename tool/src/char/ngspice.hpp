// Running one ngspice batch deck and reading back `name = value` results.
#pragma once
#include <map>
#include <string>

namespace sh::chr {

// Writes `deck` to DIR/NAME.sp, runs `ngspice -b`, log in DIR/NAME.log. Returns every
// `name = number` line of the log (lower-case names: .meas results and `print` of op
// values). Throws std::runtime_error naming the deck/log if ngspice fails.
std::map<std::string, double> run_ngspice(const std::string& dir, const std::string& name, const std::string& deck);

// Writes DIR/NAME.sp and the DIR/.spiceinit that gives ngspice one thread.
void write_deck(const std::string& dir, const std::string& name, const std::string& deck);

// One line of ngspice output: a `name = number` result goes into `out` (first one wins),
// a model or netlist error sets `fatal`.
void scan_line(const std::string& line, std::map<std::string, double>& out, bool& fatal);

// Fetch a result into v if it is there (a probe's missing delay is a verdict, not an error).
bool have(const std::map<std::string, double>& r, const std::string& key, double& v);
// Fetch a result or throw naming the log (a missing .meas means it failed in ngspice).
double need(const std::map<std::string, double>& r, const std::string& key, const std::string& log);

}  // namespace sh::chr
