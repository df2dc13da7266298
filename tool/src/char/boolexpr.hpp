// Boolean expressions of the .func files (grammar shared with flow/func/cellfunc.py):
// pin names, 0/1, ! & ^ | and parentheses; precedence ! > & > ^ > | as in Verilog.
#pragma once
#include <map>
#include <memory>
#include <string>
#include <vector>

namespace sh::chr {

struct Expr {
    char op;                 // 'v' pin, 'c' constant, '!', '&', '^', '|'
    std::string name;        // pin name for 'v'
    bool value = false;      // for 'c'
    std::shared_ptr<Expr> a, b;
};
using ExprP = std::shared_ptr<Expr>;

// Throws std::runtime_error("<where>: <cause>").
ExprP parse_expr(const std::string& text, const std::string& where);
bool eval(const ExprP& e, const std::map<std::string, bool>& in);
// Liberty function syntax, fully parenthesised below the top level.
std::string to_liberty(const ExprP& e, bool top = true);
// Smallest-ish sum of products of a truth table over `pins` (bit i of a row index is
// pins[i]); used when a cell has no .func and its function came from DC evaluation.
std::string sop_from_table(const std::vector<std::string>& pins, const std::vector<bool>& table);

}  // namespace sh::chr
