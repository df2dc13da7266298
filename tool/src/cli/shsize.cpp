// shsize: sizes a CS-CMOS gate (M3, M4, M5) so that its static Vx sits on |VT1| + VT2.
//   shsize --mirror MIRROR.spice --work DIR --report OUT.md [--sized OUT.spice [--name CELL]] [--lib SPICE_LIB] GATE.spice
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <stdexcept>

#include "size/report.hpp"
#include "size/sizer.hpp"

namespace fs = std::filesystem;

namespace {
// Write via a temporary and rename: no half-written output.
void write_atomic(const std::string& path, const std::string& text) {
    if (fs::path(path).has_parent_path()) fs::create_directories(fs::path(path).parent_path());
    std::string tmp = path + ".tmp";
    {
        std::ofstream o(tmp);
        o << text;
        if (!o) throw std::runtime_error(path + ": cannot write");
    }
    fs::rename(tmp, path);
}
}  // namespace

int main(int argc, char** argv) {
    std::map<std::string, std::string> opt;
    std::string gate;
    for (int i = 1; i < argc; ++i) {
        std::string a = argv[i];
        if (a.rfind("--", 0) == 0 && i + 1 < argc) opt[a.substr(2)] = argv[++i];
        else gate = a;
    }
    if (gate.empty() || !opt.count("mirror") || !opt.count("work") || !opt.count("report")) {
        std::cerr << "usage: shsize --mirror MIRROR.spice --work DIR --report OUT.md [--sized OUT.spice [--name CELL]] [--lib LIB] GATE.spice\n";
        return 2;
    }
    try {
        const char* pdk = std::getenv("PDK_ROOT");
        std::string lib = opt.count("lib") ? opt["lib"]
                                           : std::string(pdk ? pdk : "/opt/pdk") + "/" +
                                                 (std::getenv("PDK") ? std::getenv("PDK") : "sky130A") +
                                                 "/libs.tech/combined/sky130.lib.spice";
        if (!fs::exists(lib)) throw std::runtime_error(lib + ": model library not found");
        auto g = sh::size::read_cs_gate(gate);
        auto m = sh::size::read_mirror(opt["mirror"]);
        sh::size::SizeOptions so;
        so.work = fs::absolute(opt["work"]).string();
        so.lib = lib;
        fs::create_directories(so.work);
        auto r = sh::size::size_gate(g, m, so);
        write_atomic(opt["report"], sh::size::report_md(g, m, r));
        if (opt.count("sized")) write_atomic(opt["sized"], sh::size::sized_schematic(g, r, opt.count("name") ? opt["name"] : ""));
    } catch (const std::exception& e) {
        std::cerr << "shsize: " << e.what() << "\n";
        return 1;
    }
    return 0;
}
