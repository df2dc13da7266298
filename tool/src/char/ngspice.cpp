#include "char/ngspice.hpp"

#include <cctype>
#include <cstdlib>
#include <fstream>
#include <regex>
#include <stdexcept>
#include <sys/wait.h>

namespace sh::chr {
namespace {
std::string lower(std::string s) {
    for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return s;
}
}  // namespace

void write_deck(const std::string& dir, const std::string& name, const std::string& deck) {
    const std::string sp = dir + "/" + name + ".sp";
    {
        std::ofstream o(sp);
        o << deck;
        if (!o) throw std::runtime_error(sp + ": cannot write deck");
    }
    // One thread per ngspice: parallelism comes from running jobs side by side. ngspice
    // takes its OpenMP thread count from `num_threads` in .spiceinit (2 if unset), not
    // from OMP_NUM_THREADS; two threads buy ~1.25x speed for 2x the CPU.
    std::ofstream o(dir + "/.spiceinit");
    o << "set num_threads=1\n";
    if (!o) throw std::runtime_error(dir + "/.spiceinit: cannot write");
}

void scan_line(const std::string& line, std::map<std::string, double>& out, bool& fatal) {
    static const std::regex re(R"(^\s*([A-Za-z_][\w()#.]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(\s|$))");
    std::smatch m;
    if (std::regex_search(line, m, re)) out.emplace(lower(m[1].str()), std::stod(m[2].str()));
    if (line.find("Error: no such") != std::string::npos || line.find("fatal") != std::string::npos ||
        line.find("Could not find") != std::string::npos)
        fatal = true;
}

std::map<std::string, double> run_ngspice(const std::string& dir, const std::string& name, const std::string& deck) {
    std::string log = dir + "/" + name + ".log";
    write_deck(dir, name, deck);
    std::string cmd = "cd '" + dir + "' && OMP_NUM_THREADS=1 ngspice -b '" + name + ".sp' >'" + name + ".log' 2>&1";
    int rc = std::system(cmd.c_str());
    if (rc == -1 || !WIFEXITED(rc) || WEXITSTATUS(rc) != 0)
        throw std::runtime_error(log + ": ngspice failed (exit " + std::to_string(WIFEXITED(rc) ? WEXITSTATUS(rc) : -1) + ")");
    std::ifstream in(log);
    if (!in) throw std::runtime_error(log + ": ngspice wrote no log");
    std::map<std::string, double> out;
    std::string line;
    bool fatal = false;
    while (std::getline(in, line)) scan_line(line, out, fatal);
    if (fatal) throw std::runtime_error(log + ": ngspice reported an error (model or netlist)");
    return out;
}

bool have(const std::map<std::string, double>& r, const std::string& key, double& v) {
    auto it = r.find(lower(key));
    if (it == r.end()) return false;
    v = it->second;
    return true;
}

double need(const std::map<std::string, double>& r, const std::string& key, const std::string& log) {
    double v;
    if (!have(r, key, v)) throw std::runtime_error(log + ": measurement '" + key + "' missing (failed in ngspice)");
    return v;
}

}  // namespace sh::chr
