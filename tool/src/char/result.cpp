#include "char/result.hpp"

#include <cstdint>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace sh::chr {
namespace {

std::string num(double v) {
    char b[32];
    std::snprintf(b, sizeof b, "%.6e", v);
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
        o << "arc " << a.from << " " << a.to << " " << a.sense << "\n";
        put_table(o, "cell_rise", a.cell_rise);
        put_table(o, "cell_fall", a.cell_fall);
        put_table(o, "rise_transition", a.rise_tr);
        put_table(o, "fall_transition", a.fall_tr);
        put_table(o, "rise_power", a.rise_pow);
        put_table(o, "fall_power", a.fall_pow);
    }
    o << "end\n";
    return o.str();
}

bool read_result(const std::string& path, CellResult& r) {
    std::ifstream in(path);
    if (!in) return false;
    r = CellResult{};
    std::string line;
    bool ended = false;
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
            if (!(ls >> a.from >> a.to >> a.sense)) throw bad();
            r.arcs.push_back(a);
        } else if (k == "table") {
            if (r.arcs.empty()) throw bad();
            std::string name;
            ls >> name;
            auto& a = r.arcs.back();
            std::vector<double>* t = name == "cell_rise" ? &a.cell_rise : name == "cell_fall" ? &a.cell_fall
                : name == "rise_transition" ? &a.rise_tr : name == "fall_transition" ? &a.fall_tr
                : name == "rise_power" ? &a.rise_pow : name == "fall_power" ? &a.fall_pow : nullptr;
            if (!t) throw bad();
            for (double v; ls >> v;) t->push_back(v);
        } else if (k == "end") ended = true;
        else if (!k.empty()) throw bad();
    }
    if (!ended) throw std::runtime_error(path + ": truncated result file (no 'end')");
    return true;
}

}  // namespace sh::chr
