#include "char/result.hpp"

#include <cmath>
#include <cstdint>
#include <limits>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace sh::chr {
namespace {

// Full precision: a Liberty written from cached results must equal one written from a
// fresh run (seven digits here once moved the fifth printed digit in the Liberty files).
std::string num(double v) {
    char b[32];
    std::snprintf(b, sizeof b, "%.17g", v);
    return b;
}

void put_table(std::ostringstream& o, const char* name, const std::vector<double>& t) {
    o << "table " << name;
    for (double v : t) o << " " << num(v);
    o << "\n";
}

}  // namespace

std::string hash_hex(const std::string& s) {
    uint64_t h = 1469598103934665603ull;
    for (unsigned char c : s) { h ^= c; h *= 1099511628211ull; }
    char b[20];
    std::snprintf(b, sizeof b, "%016llx", static_cast<unsigned long long>(h));
    return b;
}

std::string result_text(const CellResult& r) {
    std::ostringstream o;
    o << "key " << r.key << "\n";
    for (auto& f : r.funcs) o << "func " << f.pin << " " << f.func << "\n";
    for (auto& c : r.caps) o << "cap " << c.pin << " " << num(c.rise_pf) << " " << num(c.fall_pf) << "\n";
    for (auto& l : r.leaks) o << "leak " << (l.when.empty() ? "-" : l.when) << " " << num(l.nw) << "\n";
    for (auto& a : r.arcs) {
        o << "arc " << a.from << " " << a.to << " " << a.sense << " " << a.type << "\n";
        put_table(o, "cell_rise", a.cell_rise);
        put_table(o, "cell_fall", a.cell_fall);
        put_table(o, "rise_transition", a.rise_tr);
        put_table(o, "fall_transition", a.fall_tr);
        put_table(o, "rise_power", a.rise_pow);
        put_table(o, "fall_power", a.fall_pow);
    }
    for (auto& c : r.constraints) {
        o << "con " << c.pin << " " << c.related << " " << c.type << "\n";
        put_table(o, "rise_constraint", c.rise);
        put_table(o, "fall_constraint", c.fall);
    }
    for (auto& p : r.pulses) o << "mpw " << p.pin << " " << num(p.high) << " " << num(p.low) << "\n";
    for (auto& p : r.in_power) {
        o << "inpow " << p.pin << "\n";
        put_table(o, "in_rise_power", p.rise);
        put_table(o, "in_fall_power", p.fall);
    }
    // joint_max: -1 stands for infinity (more than the span searched).
    if (r.joint_total)
        o << "joint " << r.joint_total << " " << r.joint_fail << " " << num(std::isinf(r.joint_max) ? -1.0 : r.joint_max) << "\n";
    o << "end\n";
    return o.str();
}

bool read_result(const std::string& path, CellResult& r) {
    std::ifstream in(path);
    if (!in) return false;
    r = CellResult{};
    std::string line;
    bool ended = false;
    char last = 0;  // which record the next `table` lines belong to: a(rc), c(onstraint), i(nput power)
    for (int n = 1; std::getline(in, line); ++n) {
        std::istringstream ls(line);
        std::string k;
        ls >> k;
        auto bad = [&] { return std::runtime_error(path + ":" + std::to_string(n) + ": malformed result line"); };
        if (k == "key") ls >> r.key;
        else if (k == "func") {
            OutFunc f;
            ls >> f.pin;
            std::getline(ls, f.func);
            f.func.erase(0, f.func.find_first_not_of(' '));
            r.funcs.push_back(f);
        } else if (k == "cap") {
            PinCap c;
            if (!(ls >> c.pin >> c.rise_pf >> c.fall_pf)) throw bad();
            r.caps.push_back(c);
        } else if (k == "leak") {
            Leak l;
            if (!(ls >> l.when >> l.nw)) throw bad();
            if (l.when == "-") l.when.clear();
            r.leaks.push_back(l);
        } else if (k == "arc") {
            ArcResult a;
            if (!(ls >> a.from >> a.to >> a.sense >> a.type)) throw bad();
            r.arcs.push_back(a);
            last = 'a';
        } else if (k == "con") {
            Constraint c;
            if (!(ls >> c.pin >> c.related >> c.type)) throw bad();
            r.constraints.push_back(c);
            last = 'c';
        } else if (k == "mpw") {
            PulseWidth p;
            if (!(ls >> p.pin >> p.high >> p.low)) throw bad();
            r.pulses.push_back(p);
        } else if (k == "inpow") {
            InputPower p;
            if (!(ls >> p.pin)) throw bad();
            r.in_power.push_back(p);
            last = 'i';
        } else if (k == "table") {
            std::string name;
            ls >> name;
            std::vector<double>* t = nullptr;
            if (last == 'a') {
                auto& a = r.arcs.back();
                t = name == "cell_rise" ? &a.cell_rise : name == "cell_fall" ? &a.cell_fall
                    : name == "rise_transition" ? &a.rise_tr : name == "fall_transition" ? &a.fall_tr
                    : name == "rise_power" ? &a.rise_pow : name == "fall_power" ? &a.fall_pow : nullptr;
            } else if (last == 'c') {
                auto& c = r.constraints.back();
                t = name == "rise_constraint" ? &c.rise : name == "fall_constraint" ? &c.fall : nullptr;
            } else if (last == 'i') {
                auto& p = r.in_power.back();
                t = name == "in_rise_power" ? &p.rise : name == "in_fall_power" ? &p.fall : nullptr;
            }
            if (!t) throw bad();
            for (double v; ls >> v;) t->push_back(v);
        } else if (k == "joint") {
            if (!(ls >> r.joint_total >> r.joint_fail >> r.joint_max)) throw bad();
            if (r.joint_max < 0) r.joint_max = std::numeric_limits<double>::infinity();
        } else if (k == "end") ended = true;
        else if (!k.empty()) throw bad();
    }
    if (!ended) throw std::runtime_error(path + ": truncated result file (no 'end')");
    return true;
}

}  // namespace sh::chr
