// SKY130 design-rule values the template and generators rely on.
// Each value is read from the kit's Magic tech file (drc section) by rule id,
// so the library follows the kit instead of a copy of its numbers.
#pragma once
#include <map>
#include <string>

namespace sh::tech {

struct Rule {
    std::string id;      // kit rule id, e.g. "nwell.2a"
    int value_nm = 0;    // value in nanometres (areas in nm^2, as the kit writes them)
    std::string source;  // file:line it was read from
    std::string text;    // the kit's message for the rule
};

class RuleBook {
public:
    // Reads every rule in `wanted` (id plus a substring of the statement that
    // picks the right line when an id appears more than once). Throws
    // std::runtime_error naming the file and the missing rule.
    static RuleBook load(const std::string& magic_tech_path);
    int nm(const std::string& key) const;            // value by key
    const Rule& rule(const std::string& key) const;
    const std::map<std::string, Rule>& all() const { return rules_; }
private:
    std::map<std::string, Rule> rules_;
};

// Path of the kit's Magic tech file from $PDK_ROOT/$PDK; throws if unset or missing.
std::string default_magic_tech();

}  // namespace sh::tech
