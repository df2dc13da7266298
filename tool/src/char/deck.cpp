#include "char/deck.hpp"

#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <mutex>
#include <stdexcept>
#include <sstream>

namespace sh::chr {

std::string fmt(double v) {
    char b[32];
    std::snprintf(b, sizeof b, "%.6g", v);
    return b;
}

std::string fet_models(const std::string& spice_lib, const std::string& section) {
    static std::mutex mu;
    static std::map<std::string, std::string> cache;
    std::lock_guard<std::mutex> l(mu);
    auto key = spice_lib + "|" + section;
    if (cache.count(key)) return cache[key];
    std::ifstream in(spice_lib);
    if (!in) throw std::runtime_error(spice_lib + ": cannot open the kit's ngspice library");
    const std::string dir = std::filesystem::path(spice_lib).parent_path().string();
    std::ostringstream o;
    o << "* FET models of section " << section << " of " << spice_lib << " (its .param lines, parameter\n"
      << "* files, models_global and models_fet; the other device kinds are not loaded)\n";
    std::string line;
    bool in_sec = false, found = false;
    int fets = 0;
    while (std::getline(in, line)) {
        std::istringstream ls(line);
        std::string a, b;
        ls >> a >> b;
        if (a == ".lib" && b == section) { in_sec = found = true; continue; }
        if (!in_sec) continue;
        if (a == ".endl") break;
        if (a == ".param") o << line << "\n";
        if (a == ".include") {
            std::string f = b;
            f.erase(std::remove(f.begin(), f.end(), '"'), f.end());
            auto name = std::filesystem::path(f).filename().string();
            if (name.rfind("parameters_", 0) == 0 || name == "models_global.spice" || name == "models_fet.spice") {
                o << ".include \"" << dir << "/" << f << "\"\n";
                fets += name == "models_fet.spice";
            }
        }
    }
    if (!found) throw std::runtime_error(spice_lib + ": no .lib section " + section);
    if (fets != 1) throw std::runtime_error(spice_lib + ": section " + section + " does not include continuous/models_fet.spice");
    return cache[key] = o.str();
}

std::string deck_header(const CellInfo& c, const Corner& k, const Paths& p, const char* what) {
    std::ostringstream o;
    o << "* " << c.name << " " << k.name << ": " << what << " (written by shchar)\n"
      << fet_models(p.spice_lib, k.section)
      << ".include \"" << c.pex << "\"\n"
      << ".temp " << fmt(k.temp_c) << "\n"
      << ".options reltol=1e-4\n";
    return o.str();
}

std::string deck_instance(const CellInfo& c, const std::string& id, double vdd, const std::map<std::string, std::string>& sig) {
    std::ostringstream o;
    o << "Vdd" << id << " vdd" << id << " 0 " << fmt(vdd) << "\n";
    o << "X" << id;
    for (auto& p : c.pex_ports) {
        if (p == "VGND" || p == "VNB") o << " 0";
        else if (p == "VPWR" || p == "VPB" || p == "VBP") o << " vdd" << id;
        else if (sig.count(p)) o << " " << sig.at(p);
        else o << " o" << id << "_" << p;  // outputs
    }
    o << " " << c.name << "\n";
    return o.str();
}

}  // namespace sh::chr
