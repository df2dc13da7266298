#include "tech/rules.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <vector>

namespace sh::tech {
namespace {

// key -> (rule id in the kit's message, statement must contain this text)
struct Want { const char* key; const char* id; const char* must_contain; };
const Want kWanted[] = {
    {"nwell.1", "nwell.1", "width allnwell"},
    {"nwell.2a", "nwell.2a", "spacing allnwell allnwell"},
    {"difftap.1", "diff/tap.1", "\"Diffusion width"},
    {"difftap.3", "diff/tap.3", "\"Diffusion spacing"},
    {"difftap.8", "diff/tap.8", "surround *pdiff"},
    {"difftap.9", "diff/tap.9", "spacing *ndiff"},
    {"difftap.10", "diff/tap.10", "surround *nsd"},
    {"difftap.11", "diff/tap.11", "spacing *psd"},
    {"poly.1a", "poly.1a", "width allpoly"},
    {"poly.2", "poly.2", "spacing allpoly"},
    {"poly.4", "poly.4", "poly spacing to Diffusion"},
    {"poly.7", "poly.7", "overhang *ndiff"},
    {"poly.8", "poly.8", "allfetsstd"},
    {"licon.1", "licon.1", "width ndc/li"},
    {"licon.2", "licon.2", "spacing allndiffcont allndiffcont"},
    {"licon.11", "licon.11", "scnfet"},
    {"licon.14", "licon.14", "spacing pc alldiff"},
    {"li.1", "li.1", "width *li"},
    {"li.3", "li.3", "spacing *locali"},
    {"mcon.2", "mcon.2", "spacing mcon"},
    {"met1.1", "met1.1", "width *m1"},
    {"met1.2", "met1.2", "spacing allm1"},
    // via1 and met2: only composed cells (slices joined on met2) use them.
    {"via1.pad", "via.1a + 2 * via.4a", "width v1/m1"},
    {"via1.m1.dir", "via.5a - via.4a", "surround v1/m1"},
    {"via1.m2.dir", "met2.5 - met2.4", "surround v1/m2"},
    {"met2.1", "met2.1", "width allm2"},
    {"met2.2", "met2.2", "spacing allm2"},
    {"met2.6", "met2.6", "area allm2"},
    {"li.6", "li.6", "area allli,*obsli 56100"},
    // Hole areas: stated only in the message ("... holes > 0.14um^2"), read from there in nm^2.
    {"met1.7", "met1.7", "m1_hole_empty"},
    {"met2.7", "met2.7", "m2_hole_empty"},
};

std::vector<std::pair<int, std::string>> statements(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": cannot open Magic tech file");
    std::vector<std::pair<int, std::string>> out;
    std::string line, cur;
    int lineno = 0, start = 0;
    while (std::getline(in, line)) {
        ++lineno;
        if (cur.empty()) start = lineno;
        bool cont = !line.empty() && line.back() == '\\';
        if (cont) line.pop_back();
        cur += line + " ";
        if (!cont) { out.emplace_back(start, cur); cur.clear(); }
    }
    return out;
}

}  // namespace

std::string default_magic_tech() {
    const char* root = std::getenv("PDK_ROOT");
    const char* pdk = std::getenv("PDK");
    if (!root) throw std::runtime_error("PDK_ROOT is not set: cannot find the kit's Magic tech file");
    std::string p = std::string(root) + "/" + (pdk ? pdk : "sky130A") + "/libs.tech/magic/" +
                    (pdk ? pdk : "sky130A") + ".tech";
    std::ifstream t(p);
    if (!t) throw std::runtime_error(p + ": Magic tech file missing");
    return p;
}

RuleBook RuleBook::load(const std::string& path) {
    RuleBook rb;
    auto stmts = statements(path);
    bool in_drc = false;
    std::vector<std::pair<int, std::string>> drc;
    for (auto& [n, s] : stmts) {
        std::string t = s.substr(s.find_first_not_of(" \t") == std::string::npos ? 0 : s.find_first_not_of(" \t"));
        if (t.rfind("drc", 0) == 0 && t.size() > 3 && (t[3] == ' ' || t[3] == '\t')) in_drc = true;
        if (in_drc) drc.emplace_back(n, s);
        if (in_drc && t.rfind("end", 0) == 0) in_drc = false;
    }
    for (const auto& w : kWanted) {
        const std::string tag = std::string("(") + w.id + ")";
        bool found = false;
        for (auto& [n, s] : drc) {
            if (s.find(tag) == std::string::npos || s.find(w.must_contain) == std::string::npos) continue;
            // value: last integer token before the quoted message; an area rule (area TYPES
            // AREA WIDTH) gives its first, the area in nm^2
            std::string head = s.substr(0, s.find('"'));
            std::istringstream is(head);
            std::string tok; int val = -1;
            const bool area = head.find_first_not_of(" \t") != std::string::npos &&
                              head.compare(head.find_first_not_of(" \t"), 5, "area ") == 0;
            while (is >> tok) {
                if (tok.find_first_not_of("0123456789") == std::string::npos) {
                    val = std::stoi(tok);
                    if (area) break;
                }
            }
            std::string msg = s.substr(s.find('"'));
            if (const auto u = msg.find("um^2"); head.find("cifmaxwidth") != std::string::npos && u != std::string::npos) {
                const auto b = msg.find_last_not_of("0123456789.", u - 1);
                val = static_cast<int>(std::lround(std::stod(msg.substr(b + 1, u - b - 1)) * 1e6));
            }
            if (val < 0) continue;
            rb.rules_[w.key] = Rule{w.id, val, path + ":" + std::to_string(n), msg};
            found = true;
            break;
        }
        if (!found) throw std::runtime_error(path + ": rule " + w.id + " not found in the drc section");
    }
    return rb;
}

int RuleBook::nm(const std::string& key) const { return rule(key).value_nm; }

const Rule& RuleBook::rule(const std::string& key) const {
    auto it = rules_.find(key);
    if (it == rules_.end()) throw std::runtime_error("rule " + key + " was not loaded");
    return it->second;
}

}  // namespace sh::tech
