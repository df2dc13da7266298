#include "size/bench.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "char/deck.hpp"
#include "char/ngspice.hpp"

namespace sh::size {
namespace {

std::string fmt(double v) {
    char b[32];
    std::snprintf(b, sizeof b, "%.6g", v);
    return b;
}

// Only the FET models of the corner's section (chr::fet_models): the full library takes ~7 s
// to load per run, the FETs 0.1 s, with identical results.
std::string head(const chr::Corner& k, const std::string& lib, const std::string& what) {
    return "* " + what + " at " + k.name + " (written by shsize)\n" + chr::fet_models(lib, k.section) + ".temp " +
           fmt(k.temp_c) + "\n.options reltol=1e-5\n";
}

std::vector<std::pair<double, double>> read_wrdata(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": ngspice wrote no data");
    std::vector<std::pair<double, double>> v;
    double a, b;
    while (in >> a >> b) v.emplace_back(a, b);
    if (v.size() < 10) throw std::runtime_error(path + ": too few points");
    return v;
}

}  // namespace

std::string subckt_text(const netlist::Subckt& s, const std::string& name, const Overrides& ov) {
    std::ostringstream o;
    o << ".subckt " << name;
    for (auto& p : s.ports) o << " " << p;
    o << "\n";
    for (auto& d : s.devices) {
        Geom gm{d.w_um, d.l_um};
        if (ov.count(d.name)) gm = ov.at(d.name);
        o << d.name << " " << d.d << " " << d.g << " " << d.s << " " << d.b << " " << d.model << " w=" << fmt(gm.w)
          << " l=" << fmt(gm.l);
        if (d.nf != 1) o << " nf=" << d.nf;
        o << "\n";
    }
    o << ".ends\n";
    return o.str();
}

std::vector<double> extract_vt(const netlist::Device& d, const chr::Corner& k, const std::vector<double>& vsb,
                               const std::string& dir, const std::string& name, const std::string& lib) {
    const bool p = d.type == netlist::DevType::pfet;
    const double V = k.vdd, vds = 0.05;
    std::ostringstream o;
    o << head(k, lib, "VT extraction (max-gm linear extrapolation) of " + d.name);
    // Terminals: body on its rail (VPWR for pfet, 0 for nfet); source raised/lowered by VSB.
    o << "Vb b 0 " << (p ? fmt(V) : "0") << "\nVs s 0 0\nVd d 0 0\nVg g 0 0\n";
    o << "X1 d g s b " << d.model << " w=" << fmt(d.w_um) << " l=" << fmt(d.l_um) << "\n";
    o << ".control\n";
    for (size_t i = 0; i < vsb.size(); ++i) {
        double vs = p ? V - vsb[i] : vsb[i];
        o << "alter vs = " << fmt(vs) << "\nalter vd = " << fmt(p ? vs - vds : vs + vds) << "\n";
        // |VGS| from 0 to VDD whatever the source level (the gate may go below ground).
        o << "dc vg " << fmt(p ? vs - V : vs) << " " << fmt(p ? vs : vs + V) << " 0.002\n";
        o << "wrdata " << name << "_" << i << ".dat i(vd)\n";
    }
    o << ".endc\n.end\n";
    chr::run_ngspice(dir, name, o.str());
    std::vector<double> out;
    for (size_t i = 0; i < vsb.size(); ++i) {
        std::string f = dir + "/" + name + "_" + std::to_string(i) + ".dat";
        auto pts = read_wrdata(f);
        double vs = p ? V - vsb[i] : vsb[i];
        // |VGS| and |ID| along the sweep, ordered by increasing |VGS|.
        std::vector<std::pair<double, double>> c;
        for (auto& [vg, id] : pts) c.emplace_back(p ? vs - vg : vg - vs, std::fabs(id));
        if (p) std::reverse(c.begin(), c.end());  // vg rising = |VGS| falling
        size_t best = 0;
        double gmax = -1;
        for (size_t j = 1; j + 1 < c.size(); ++j) {
            double gm = (c[j + 1].second - c[j - 1].second) / (c[j + 1].first - c[j - 1].first);
            if (c[j].first > 0 && gm > gmax) gmax = gm, best = j;
        }
        if (gmax <= 0 || best + 2 >= c.size()) throw std::runtime_error(f + ": no gm maximum inside the sweep");
        out.push_back(c[best].first - c[best].second / gmax - vds / 2);
    }
    return out;
}

std::vector<std::vector<StaticPoint>> static_points(const CsGate& g, const Mirror& m, const std::vector<Overrides>& variants,
                                                    const chr::Corner& k, const std::string& dir, const std::string& name,
                                                    const std::string& lib) {
    const size_t n = g.inputs.size();
    const unsigned rows = 1u << n;
    std::ostringstream o;
    o << head(k, lib, "static Vx of " + g.sub.name);
    o << subckt_text(m.sub, "mirror");
    for (size_t v = 0; v < variants.size(); ++v) o << subckt_text(g.sub, "var" + std::to_string(v), variants[v]);
    o << "Vdd vdd 0 " << fmt(k.vdd) << "\nIref vdd iref " << fmt(m.iref) << "\n";
    o << "Xbm";  // ports by name: the mirror cell's port order is its own
    const std::map<std::string, std::string> bm{{"IREF", "iref"}, {"VBP", "vbp"}, {"VGND", "0"},
                                                {"VNB", "0"},       {"VPB", "vdd"}, {"VPWR", "vdd"}};
    for (auto& p : m.sub.ports) o << " " << bm.at(p);
    o << " mirror\n";
    // One supply ammeter per instance gives IB (the only static current path is M5).
    for (size_t v = 0; v < variants.size(); ++v)
        for (unsigned r = 0; r < rows; ++r) {
            std::string id = std::to_string(v) + "_" + std::to_string(r);
            o << "Vm" << id << " vdd p" << id << " 0\n";
            o << "X" << id;
            for (auto& p : g.sub.ports) {
                if (p == "VGND" || p == "VNB") o << " 0";
                else if (p == "VPB") o << " vdd";
                else if (p == "VPWR") o << " p" << id;
                else if (p == "VBP") o << " vbp";
                else if (p == g.out) o << " y" << id;
                else {
                    size_t b = 0;
                    while (g.inputs[b] != p) ++b;
                    o << " " << (r >> b & 1 ? "vdd" : "0");
                }
            }
            o << " var" << v << "\n";
        }
    o << ".control\nop\n";
    for (size_t v = 0; v < variants.size(); ++v)
        for (unsigned r = 0; r < rows; ++r) {
            std::string id = std::to_string(v) + "_" + std::to_string(r);
            o << "print v(x" << id << "." << g.x << ") v(y" << id << ") i(vm" << id << ")\n";
        }
    o << ".endc\n.end\n";
    auto res = chr::run_ngspice(dir, name, o.str());
    std::string log = dir + "/" + name + ".log";
    std::vector<std::vector<StaticPoint>> out(variants.size());
    for (size_t v = 0; v < variants.size(); ++v)
        for (unsigned r = 0; r < rows; ++r) {
            std::string id = std::to_string(v) + "_" + std::to_string(r);
            out[v].push_back({chr::need(res, "v(x" + id + "." + g.x + ")", log), chr::need(res, "v(y" + id + ")", log),
                              chr::need(res, "i(vm" + id + ")", log)});
        }
    return out;
}

}  // namespace sh::size
