#include "char/cellinfo.hpp"

#include <algorithm>
#include <functional>
#include <map>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

#include "netlist/spice.hpp"

namespace sh::chr {
namespace {

bool read_text(const std::string& path, std::string& out) {
    std::ifstream in(path);
    if (!in) return false;
    std::ostringstream ss;
    ss << in.rdbuf();
    out = ss.str();
    return true;
}

std::vector<std::string> pex_port_order(const std::string& path, const std::string& cell, const std::string& text) {
    std::istringstream in(text);
    std::string line, joined;
    bool in_header = false;
    for (int n = 1; std::getline(in, line); ++n) {
        std::istringstream ls(line);
        std::string k;
        ls >> k;
        if (in_header && k == "+") { joined += line.substr(line.find('+') + 1); continue; }
        if (in_header) break;
        std::string nm;
        if ((k == ".subckt" || k == ".SUBCKT") && (ls >> nm) && nm == cell) { in_header = true; joined = line; }
    }
    if (!in_header) throw std::runtime_error(path + ": no .subckt " + cell);
    std::istringstream js(joined);
    std::vector<std::string> ports;
    std::string t;
    js >> t >> t;
    while (js >> t && t.find('=') == std::string::npos) ports.push_back(t);
    return ports;
}

double lef_area(const std::string& lef, const std::string& cell) {
    std::ifstream in(lef);
    if (!in) throw std::runtime_error(lef + ": cannot open LEF");
    std::string tok, cur;
    while (in >> tok) {
        if (tok == "MACRO") in >> cur;
        else if (tok == "SIZE" && cur == cell) {
            double w, h;
            std::string by;
            if (!(in >> w >> by >> h) || by != "BY") throw std::runtime_error(lef + ": bad SIZE in MACRO " + cell);
            return w * h;
        }
    }
    throw std::runtime_error(lef + ": no MACRO " + cell + " with a SIZE");
}

// A cell holds state if its stages feed back: channel-connected groups of nets
// (joined through source/drain, rails excepted) form a graph gate-group -> channel-group;
// a cycle in it is a latch or keeper. A diode-connected device is not feedback.
std::string feedback_loop(const sh::netlist::Subckt& sc) {
    std::map<std::string, std::string> parent;
    std::function<std::string(const std::string&)> find = [&](const std::string& n) -> std::string {
        auto it = parent.find(n);
        if (it == parent.end() || it->second == n) return parent[n] = n;
        return it->second = find(it->second);
    };
    for (auto& d : sc.devices)
        if (!is_pg_pin(d.d) && !is_pg_pin(d.s)) parent[find(d.d)] = find(d.s);
    std::map<std::string, std::set<std::string>> edges;
    for (auto& d : sc.devices) {
        if (is_pg_pin(d.g) || d.g == d.d || d.g == d.s) continue;
        for (auto* ch : {&d.d, &d.s}) if (!is_pg_pin(*ch)) edges[find(d.g)].insert(find(*ch));
    }
    std::map<std::string, int> state;  // 1 on stack, 2 done
    std::string hit;
    std::function<bool(const std::string&)> dfs = [&](const std::string& n) {
        state[n] = 1;
        for (auto& m : edges[n]) {
            if (state[m] == 1) { hit = m; return true; }
            if (!state[m] && dfs(m)) return true;
        }
        state[n] = 2;
        return false;
    };
    for (auto& [n, _] : edges)
        if (!state[n] && dfs(n)) return "feedback loop through net " + hit;
    return "";
}

std::string pin_of(const std::string& v, const std::string& key, const std::string& where, const sh::netlist::Subckt& sc,
                   bool active_low) {
    std::string p = v;
    if (active_low) {
        if (p.size() < 2 || p[0] != '!') throw std::runtime_error(where + ": " + key + " must be an active-low pin, '!PIN'");
        p = p.substr(1);
    }
    if (!sc.has_port(p) || is_pg_pin(p)) throw std::runtime_error(where + ": " + key + "=" + v + " names no signal pin");
    return p;
}

FlopSpec parse_ff(const std::string& line, const std::string& where, const sh::netlist::Subckt& sc) {
    std::istringstream ls(line);
    std::string kw;
    FlopSpec f;
    ls >> kw >> f.iq >> f.iqn;
    if (f.iqn.empty() || f.iq.find('=') != std::string::npos || f.iqn.find('=') != std::string::npos)
        throw std::runtime_error(where + ": expected 'ff IQ IQ_N key=value...'");
    for (std::string t; ls >> t;) {
        auto eq = t.find('=');
        if (eq == std::string::npos) throw std::runtime_error(where + ": '" + t + "' is not key=value");
        std::string k = t.substr(0, eq), v = t.substr(eq + 1);
        if (k == "clocked_on") f.clock = pin_of(v, k, where, sc, false);
        else if (k == "next_state") f.data = pin_of(v, k, where, sc, false);
        else if (k == "clear") f.clear = pin_of(v, k, where, sc, true);
        else if (k == "preset") f.preset = pin_of(v, k, where, sc, true);
        else if (k == "clear_preset_var1" && (v == "L" || v == "H")) f.var1 = v;
        else if (k == "clear_preset_var2" && (v == "L" || v == "H")) f.var2 = v;
        else throw std::runtime_error(where + ": unsupported ff attribute '" + t + "' (a positive-edge clock pin and a data pin only)");
    }
    if (f.clock.empty() || f.data.empty()) throw std::runtime_error(where + ": ff line needs clocked_on=PIN and next_state=PIN");
    return f;
}

}  // namespace

bool is_pg_pin(const std::string& n) {
    return n == "VPWR" || n == "VGND" || n == "VPB" || n == "VNB" || n == "VBP";
}

CellInfo load_cell(const std::string& cells_dir, const std::string& ext_dir, const std::string& lef,
                   const std::string& cell) {
    CellInfo c;
    c.name = cell;
    c.schematic = cells_dir + "/" + cell + "/" + cell + ".spice";
    c.func_file = cells_dir + "/" + cell + "/" + cell + ".func";
    c.pex = std::filesystem::absolute(ext_dir + "/" + cell + ".pex.spice").string();  // decks run elsewhere
    auto sc = sh::netlist::read_subckt(c.schematic);
    if (sc.name != cell) throw std::runtime_error(c.schematic + ": first .subckt is " + sc.name + ", expected " + cell);

    std::set<std::string> gates, channels;
    for (auto& d : sc.devices) {
        gates.insert(d.g);
        channels.insert(d.d);
        channels.insert(d.s);
        for (auto* t : {&d.d, &d.g, &d.s}) if (*t == "VBP") c.uses_vbp = true;
    }
    c.sequential = feedback_loop(sc);
    if (c.uses_vbp) return c;  // biased from VBP: no bias bench yet, left out by shchar (named)

    std::string sch_text, func_text, pex_text;
    read_text(c.schematic, sch_text);
    if (read_text(c.func_file, func_text)) {
        std::istringstream in(func_text);
        std::string line;
        for (int n = 1; std::getline(in, line); ++n) {
            auto where = c.func_file + ":" + std::to_string(n);
            line = line.substr(0, line.find('#'));
            if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
            // A flop's `ff ...` state line (Liberty ff group); the output lines after it
            // name the state variables.
            if (line.find_first_not_of(" \t") == line.find("ff ")) {
                if (c.sequential.empty()) c.sequential = "ff state line in " + where;
                c.is_flop = true;
                c.flop = parse_ff(line, where, sc);
                continue;
            }
            if (c.is_flop) {
                std::istringstream ls(line);
                std::string pin, eqs, var, extra;
                if (!(ls >> pin >> eqs >> var) || eqs != "=" || (ls >> extra) || (var != c.flop.iq && var != c.flop.iqn))
                    throw std::runtime_error(where + ": expected 'PIN = " + c.flop.iq + "' or 'PIN = " + c.flop.iqn + "' after the ff line");
                if (!sc.has_port(pin) || is_pg_pin(pin)) throw std::runtime_error(where + ": '" + pin + "' is not a signal pin of " + c.schematic);
                c.flop.outs.push_back({pin, var == c.flop.iqn});
                continue;
            }
            auto eq = line.find('=');
            if (eq == std::string::npos || line.find('=', eq + 1) != std::string::npos)
                throw std::runtime_error(where + ": expected 'PIN = expression'");
            std::string lhs = line.substr(0, eq);
            lhs.erase(0, lhs.find_first_not_of(" \t"));
            lhs.erase(lhs.find_last_not_of(" \t") + 1);
            if (!sc.has_port(lhs) || is_pg_pin(lhs))
                throw std::runtime_error(where + ": '" + lhs + "' is not a signal pin of " + c.schematic);
            std::string rhs = line.substr(eq + 1);
            rhs.erase(rhs.find_last_not_of(" \t\r") + 1);
            c.funcs.push_back({lhs, parse_expr(rhs, where)});
        }
    }
    for (auto& p : sc.ports) {
        if (is_pg_pin(p)) { c.pg_pins.push_back(p); continue; }
        if (c.is_flop) {
            bool out = false;
            for (auto& o : c.flop.outs) out |= o.first == p;
            (out ? c.outputs : c.inputs).push_back(p);
            continue;
        }
        if (!c.funcs.empty()) {  // the .func names the outputs; every other signal pin is an input
            bool out = false;
            for (auto& f : c.funcs) out |= f.pin == p;
            (out ? c.outputs : c.inputs).push_back(p);
            continue;
        }
        bool g = gates.count(p), ch = channels.count(p);
        if (g && ch && c.sequential.empty())
            throw std::runtime_error(c.schematic + ": pin " + p + " drives a gate and a channel; give the cell a .func naming its outputs");
        if (g) c.inputs.push_back(p);
        else if (ch) c.outputs.push_back(p);
        else throw std::runtime_error(c.schematic + ": pin " + p + " connects to no device");
    }
    c.kind = sc.devices.empty() ? CellKind::physical : c.inputs.empty() ? CellKind::tie : CellKind::logic;
    if (c.kind != CellKind::physical && c.outputs.empty())
        throw std::runtime_error(c.schematic + ": cell has devices but no output pin");
    if (c.is_flop && c.flop.outs.empty()) throw std::runtime_error(c.func_file + ": ff line but no output line (Q = " + c.flop.iq + ")");
    if (!c.sequential.empty() && !c.is_flop) return c;  // a latch without an ff line: not characterised

    if (c.kind != CellKind::physical) {
        if (!read_text(c.pex, pex_text)) throw std::runtime_error(c.pex + ": cannot open extracted netlist (run `make views`)");
        c.pex_ports = pex_port_order(c.pex, cell, pex_text);
        for (auto& p : sc.ports)
            if (std::find(c.pex_ports.begin(), c.pex_ports.end(), p) == c.pex_ports.end())
                throw std::runtime_error(c.pex + ": port " + p + " of the schematic is missing");
    }
    c.area_um2 = lef_area(lef, cell);
    c.input_text = sch_text + "\n--func--\n" + func_text + "\n--pex--\n" + pex_text;
    return c;
}

}  // namespace sh::chr
