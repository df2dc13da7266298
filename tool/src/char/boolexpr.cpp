#include "char/boolexpr.hpp"

#include <cctype>
#include <set>
#include <stdexcept>

namespace sh::chr {
namespace {

struct Parser {
    std::string s, where;
    size_t i = 0;
    void skip() { while (i < s.size() && std::isspace(static_cast<unsigned char>(s[i]))) ++i; }
    [[noreturn]] void fail(const std::string& why) { throw std::runtime_error(where + ": " + why + " in '" + s + "'"); }
    ExprP binary(int level) {
        static const char ops[] = {'|', '^', '&'};
        if (level == 3) return unary();
        ExprP l = binary(level + 1);
        for (;;) {
            skip();
            if (i < s.size() && s[i] == ops[level]) {
                ++i;
                auto n = std::make_shared<Expr>();
                n->op = ops[level];
                n->a = l;
                n->b = binary(level + 1);
                l = n;
            } else {
                return l;
            }
        }
    }
    ExprP unary() {
        skip();
        if (i >= s.size()) fail("expression ends early");
        char c = s[i];
        auto n = std::make_shared<Expr>();
        if (c == '!') { ++i; n->op = '!'; n->a = unary(); return n; }
        if (c == '(') {
            ++i;
            n = binary(0);
            skip();
            if (i >= s.size() || s[i] != ')') fail("missing ')'");
            ++i;
            return n;
        }
        if (c == '0' || c == '1') { ++i; n->op = 'c'; n->value = c == '1'; return n; }
        if (std::isalpha(static_cast<unsigned char>(c)) || c == '_') {
            size_t j = i;
            while (j < s.size() && (std::isalnum(static_cast<unsigned char>(s[j])) || s[j] == '_')) ++j;
            n->op = 'v';
            n->name = s.substr(i, j - i);
            i = j;
            return n;
        }
        fail(std::string("unexpected '") + c + "'");
    }
};

}  // namespace

ExprP parse_expr(const std::string& text, const std::string& where) {
    Parser p{text, where};
    ExprP e = p.binary(0);
    p.skip();
    if (p.i != text.size()) p.fail("unexpected '" + text.substr(p.i, 1) + "'");
    return e;
}

bool eval(const ExprP& e, const std::map<std::string, bool>& in) {
    switch (e->op) {
        case 'c': return e->value;
        case 'v': {
            auto it = in.find(e->name);
            if (it == in.end()) throw std::runtime_error("expression reads unknown pin " + e->name);
            return it->second;
        }
        case '!': return !eval(e->a, in);
        case '&': return eval(e->a, in) && eval(e->b, in);
        case '|': return eval(e->a, in) || eval(e->b, in);
        default: return eval(e->a, in) != eval(e->b, in);
    }
}

std::string to_liberty(const ExprP& e, bool top) {
    switch (e->op) {
        case 'c': return e->value ? "1" : "0";
        case 'v': return e->name;
        case '!': return "!" + to_liberty(e->a, false);
        default: {
            std::string s = to_liberty(e->a, false) + e->op + to_liberty(e->b, false);
            return top ? s : "(" + s + ")";
        }
    }
}

std::string sop_from_table(const std::vector<std::string>& pins, const std::vector<bool>& table) {
    const unsigned n = pins.size();
    // Quine-McCluskey prime implicants; a cube is (care mask, value), cells have few inputs.
    std::set<std::pair<unsigned, unsigned>> cur, primes;
    const unsigned full = (1u << n) - 1;
    for (unsigned r = 0; r < table.size(); ++r) if (table[r]) cur.insert({full, r});
    if (cur.empty()) return "0";
    if (cur.size() == table.size()) return "1";
    while (!cur.empty()) {
        std::set<std::pair<unsigned, unsigned>> next, used;
        for (auto& x : cur)
            for (auto& y : cur) {
                if (x.first != y.first || x >= y) continue;
                unsigned d = x.second ^ y.second;
                if (d && !(d & (d - 1))) {
                    next.insert({x.first & ~d, x.second & ~d});
                    used.insert(x);
                    used.insert(y);
                }
            }
        for (auto& x : cur) if (!used.count(x)) primes.insert(x);
        cur = next;
    }
    // Greedy cover, deterministic order: largest cube first.
    std::vector<std::pair<unsigned, unsigned>> pv(primes.begin(), primes.end());
    std::set<unsigned> left;
    for (unsigned r = 0; r < table.size(); ++r) if (table[r]) left.insert(r);
    std::string out;
    while (!left.empty()) {
        size_t best = 0, bestn = 0;
        for (size_t k = 0; k < pv.size(); ++k) {
            size_t c = 0;
            for (unsigned r : left) if ((r & pv[k].first) == pv[k].second) ++c;
            if (c > bestn) { bestn = c; best = k; }
        }
        std::string term;
        for (unsigned b = 0; b < n; ++b) {
            if (!(pv[best].first >> b & 1)) continue;
            if (!term.empty()) term += "&";
            term += (pv[best].second >> b & 1 ? "" : "!") + pins[b];
        }
        for (auto it = left.begin(); it != left.end();)
            it = ((*it & pv[best].first) == pv[best].second) ? left.erase(it) : std::next(it);
        out += (out.empty() ? "" : "|") + (bestn > 0 && pv.size() > 1 && term.find('&') != std::string::npos ? "(" + term + ")" : term);
    }
    return out;
}

}  // namespace sh::chr
