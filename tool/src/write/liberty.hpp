// Liberty (.lib) text of one corner from characterisation results. Deterministic: no
// dates or host names, fixed number formatting, cells in the order given.
#pragma once
#include <string>
#include <vector>

#include "char/cellinfo.hpp"
#include "char/corner.hpp"
#include "char/result.hpp"

namespace sh::write {

struct LibCell {
    sh::chr::CellInfo info;
    sh::chr::CellResult result;  // empty for physical (area-only) cells
};

std::string liberty_text(const std::string& lib_name, const sh::chr::Corner& corner, const std::vector<LibCell>& cells,
                         const std::vector<std::string>& not_characterised = {});

}  // namespace sh::write
