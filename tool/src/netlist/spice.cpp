#include "netlist/spice.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

namespace sh::netlist {
namespace {

std::string lower(std::string s) {
    std::transform(s.begin(), s.end(), s.begin(), [](unsigned char c) { return std::tolower(c); });
    return s;
}

double parse_value(const std::string& file, int line, const std::string& v) {
    static const std::map<std::string, double> scale{{"u", 1.0}, {"n", 1e-3}, {"m", 1e3}, {"", 1.0}};
    size_t pos = 0;
    double x;
    try { x = std::stod(v, &pos); } catch (...) {
        throw std::runtime_error(file + ":" + std::to_string(line) + ": bad number '" + v + "'");
    }
    std::string suf = lower(v.substr(pos));
    auto it = scale.find(suf);
    if (it == scale.end()) throw std::runtime_error(file + ":" + std::to_string(line) + ": bad unit in '" + v + "'");
    return x * it->second;  // W/L written in um, as the kit's netlists do
}

}  // namespace

bool Subckt::has_port(const std::string& n) const {
    return std::find(ports.begin(), ports.end(), n) != ports.end();
}

Subckt read_subckt(const std::string& path, bool allow_vt) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": cannot open schematic");
    // Join '+' continuation lines, keep line numbers of the first physical line.
    std::vector<std::pair<int, std::string>> lines;
    std::string raw;
    int n = 0;
    while (std::getline(in, raw)) {
        ++n;
        if (!raw.empty() && raw.back() == '\r') raw.pop_back();
        auto first = raw.find_first_not_of(" \t");
        if (first == std::string::npos || raw[first] == '*') continue;
        if (raw[first] == '+' && !lines.empty()) { lines.back().second += " " + raw.substr(first + 1); continue; }
        lines.emplace_back(n, raw.substr(first));
    }
    Subckt sc;
    sc.file = path;
    bool inside = false, ended = false;
    for (auto& [ln, text] : lines) {
        std::istringstream is(text);
        std::vector<std::string> tok;
        for (std::string t; is >> t;) tok.push_back(t);
        std::string k = lower(tok[0]);
        auto where = path + ":" + std::to_string(ln);
        if (k == ".subckt") {
            if (inside || ended) continue;  // first subckt only
            if (tok.size() < 2) throw std::runtime_error(where + ": .subckt without a name");
            inside = true;
            sc.name = tok[1];
            for (size_t i = 2; i < tok.size(); ++i) {
                if (tok[i].find('=') != std::string::npos) break;
                sc.ports.push_back(tok[i]);
            }
        } else if (k == ".ends") {
            if (inside) { inside = false; ended = true; }
        } else if (inside && (k[0] == 'x' || k[0] == 'm')) {
            // X<name> d g s b model w=.. l=.. [nf=..]
            std::vector<std::string> pos;
            std::map<std::string, std::string> par;
            for (size_t i = 1; i < tok.size(); ++i) {
                auto eq = tok[i].find('=');
                if (eq == std::string::npos) pos.push_back(tok[i]);
                else par[lower(tok[i].substr(0, eq))] = tok[i].substr(eq + 1);
            }
            if (pos.size() != 5) throw std::runtime_error(where + ": device " + tok[0] + " needs 4 nodes and a model");
            Device d;
            d.name = tok[0];
            d.d = pos[0]; d.g = pos[1]; d.s = pos[2]; d.b = pos[3];
            std::string m = lower(pos[4]);
            if (m.rfind("sky130_fd_pr__", 0) != 0) m = "sky130_fd_pr__" + m;
            d.model = m;
            if (m == "sky130_fd_pr__nfet_01v8") d.type = DevType::nfet;
            else if (m == "sky130_fd_pr__pfet_01v8") d.type = DevType::pfet;
            else if (allow_vt && (m == "sky130_fd_pr__nfet_01v8_lvt")) d.type = DevType::nfet;
            else if (allow_vt && (m == "sky130_fd_pr__pfet_01v8_hvt" || m == "sky130_fd_pr__pfet_01v8_lvt")) d.type = DevType::pfet;
            else throw std::runtime_error(where + ": unknown device model '" + pos[4] + "' (library uses nfet_01v8 and pfet_01v8)");
            if (!par.count("w") || !par.count("l")) throw std::runtime_error(where + ": device " + tok[0] + " lacks w= or l=");
            d.w_um = parse_value(path, ln, par["w"]);
            d.l_um = parse_value(path, ln, par["l"]);
            if (par.count("nf")) d.nf = std::stoi(par["nf"]);
            if (d.w_um <= 0 || d.l_um < 0.15) throw std::runtime_error(where + ": device " + tok[0] + " has w<=0 or l<0.15");
            sc.devices.push_back(d);
        } else if (inside && k[0] != '.') {
            throw std::runtime_error(where + ": unsupported element '" + tok[0] + "'");
        }
    }
    if (sc.name.empty()) throw std::runtime_error(path + ": no .subckt found");
    if (inside) throw std::runtime_error(path + ": .subckt " + sc.name + " has no .ends");
    // Every internal net must touch at least two device terminals, or be a port.
    std::map<std::string, int> uses;
    for (auto& d : sc.devices) for (auto* t : {&d.d, &d.g, &d.s, &d.b}) ++uses[*t];
    for (auto& [net, c] : uses)
        if (c < 2 && !sc.has_port(net)) throw std::runtime_error(path + ": net '" + net + "' of " + sc.name + " is floating (one connection, not a port)");
    return sc;
}

}  // namespace sh::netlist
