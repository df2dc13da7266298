#include "size/csgate.hpp"

#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>

namespace sh::size {
namespace {

std::string slurp(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": cannot read");
    std::stringstream ss;
    ss << in.rdbuf();
    return ss.str();
}

std::string header_value(const std::string& text, const std::string& key, const std::string& path) {
    std::regex re("^\\*\\s*" + key + ":\\s*([^\\n]*)", std::regex::multiline);
    std::smatch m;
    if (!std::regex_search(text, m, re)) throw std::runtime_error(path + ": no '* " + key + ":' header line");
    return m[1].str();
}

bool is_supply(const std::string& p) {
    return p == "VGND" || p == "VNB" || p == "VPB" || p == "VPWR" || p == "VBP";
}

}  // namespace

double parse_value(const std::string& s) {
    static const std::regex re(R"(^\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*))");
    std::smatch m;
    if (!std::regex_search(s, m, re)) throw std::runtime_error("bad value '" + s + "'");
    double v = std::stod(m[1].str());
    std::string u = m[2].str();
    if (u.empty()) return v;
    switch (std::tolower(static_cast<unsigned char>(u[0]))) {
        case 'f': return v * 1e-15;
        case 'p': return v * 1e-12;
        case 'n': return v * 1e-9;
        case 'u': return v * 1e-6;
        case 'm': return v * 1e-3;
        default: throw std::runtime_error("bad unit in '" + s + "'");
    }
}

CsGate read_cs_gate(const std::string& path) {
    CsGate g;
    g.text = slurp(path);
    g.sub = netlist::read_subckt(path);
    std::istringstream roles(header_value(g.text, "cs-roles", path));
    std::string tok;
    while (roles >> tok) {
        auto eq = tok.find('=');
        if (eq == std::string::npos) throw std::runtime_error(path + ": cs-roles: bad entry '" + tok + "'");
        std::string r = tok.substr(0, eq), inst = tok.substr(eq + 1);
        size_t i = 0;
        while (i < g.sub.devices.size() && g.sub.devices[i].name != inst) ++i;
        if (i == g.sub.devices.size()) throw std::runtime_error(path + ": cs-roles: no device '" + inst + "'");
        g.role[r] = i;
    }
    for (const char* r : {"M1", "M2", "M3", "M4", "M5"})
        if (!g.role.count(r)) throw std::runtime_error(path + ": cs-roles: " + r + " missing");
    try {
        g.ib = parse_value(header_value(g.text, "cs-ib", path));
    } catch (const std::invalid_argument&) {
        throw std::runtime_error(path + ": cs-ib: not a number");
    }
    using netlist::DevType;
    auto bad = [&](const std::string& why) { throw std::runtime_error(path + ": CS-CMOS topology: " + why); };
    const auto &m1 = g.dev("M1"), &m2 = g.dev("M2"), &m3 = g.dev("M3"), &m4 = g.dev("M4"), &m5 = g.dev("M5");
    if (m5.type != DevType::pfet || m5.s != "VPWR" || m5.g != "VBP") bad("M5 must be a pfet, source VPWR, gate VBP");
    g.x = m5.d;
    if (m1.type != DevType::pfet || m1.s != g.x) bad("M1 must be a pfet with its source on X (" + g.x + ")");
    if (m2.type != DevType::nfet) bad("M2 must be an nfet");
    if (m3.type != DevType::pfet || m3.s != g.x || m3.d != "VGND") bad("M3 must be a pfet from X to VGND");
    if (m4.type != DevType::nfet || m4.d != g.x || m4.s != "VGND") bad("M4 must be an nfet from X to VGND");
    if (m3.g != m4.g) bad("M3 and M4 must share their gate (the output)");
    g.out = m3.g;
    if (!g.sub.has_port(g.out)) bad("M3/M4 gate '" + g.out + "' is not a port (must be the output)");
    for (auto& p : g.sub.ports)
        if (!is_supply(p) && p != g.out) g.inputs.push_back(p);
    for (const char* p : {"VGND", "VNB", "VPB", "VPWR", "VBP"})
        if (!g.sub.has_port(p)) bad(std::string("port ") + p + " missing");
    return g;
}

Mirror read_mirror(const std::string& path) {
    Mirror m;
    std::string text = slurp(path);
    m.sub = netlist::read_subckt(path);
    try {
        m.iref = parse_value(header_value(text, "mirror-iref", path));
    } catch (const std::invalid_argument&) {
        throw std::runtime_error(path + ": mirror-iref: not a number");
    }
    bool found = false;
    for (size_t i = 0; i < m.sub.devices.size(); ++i) {
        auto& d = m.sub.devices[i];
        if (d.type == netlist::DevType::pfet && d.g == "VBP" && d.d == "VBP" && d.s == "VPWR") m.diode = i, found = true;
    }
    if (!found) throw std::runtime_error(path + ": no diode-connected pfet VPWR->VBP");
    for (const char* p : {"IREF", "VBP", "VGND", "VNB", "VPB", "VPWR"})
        if (!m.sub.has_port(p)) throw std::runtime_error(path + std::string(": port ") + p + " missing");
    if (m.sub.ports.size() != 6) throw std::runtime_error(path + ": ports other than IREF VBP VGND VNB VPB VPWR");
    return m;
}

}  // namespace sh::size
