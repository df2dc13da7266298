// shgen: the library's layout generator front end.
//   shgen template                      figures of the 12-track template with rule ids
//   shgen max-tap-pitch                 tap cell pitch limit in um (LU.2/LU.3)
//   shgen cell SCHEMATIC OUT.mag        one cell's .mag from its hand schematic
//   shgen lef OUT.lef SCHEMATIC...      library LEF for the given cells
#include <cstring>
#include <iostream>
#include <stdexcept>
#include <vector>

#include "layout/generate.hpp"
#include "netlist/spice.hpp"
#include "tech/rules.hpp"
#include "template/template12t.hpp"
#include "write/lef.hpp"
#include "write/mag.hpp"

namespace {
const char* kSite = "unitsh12t";

int usage() {
    std::cerr << "usage: shgen template | shgen cell SCHEMATIC OUT.mag | shgen lef OUT.lef SCHEMATIC...\n";
    return 2;
}
}  // namespace

int main(int argc, char** argv) {
    if (argc < 2) return usage();
    try {
        auto rules = sh::tech::RuleBook::load(sh::tech::default_magic_tech());
        auto t = sh::tmpl::Template::build(rules);
        std::string cmd = argv[1];
        if (cmd == "max-tap-pitch") {  // um, for scripts that place taps
            std::cout << t.max_tap_pitch / 1000.0 << "\n";
            return 0;
        }
        if (cmd == "template") {
            std::cout << t.describe();
            return 0;
        }
        if (cmd == "cell" && argc == 4) {
            auto sc = sh::netlist::read_subckt(argv[2]);
            auto cell = sh::layout::generate(sc, t);
            sh::write::write_file_atomic(argv[3], sh::write::mag_text(cell, kSite));
            return 0;
        }
        if (cmd == "lef" && argc >= 4) {
            std::vector<sh::layout::Cell> cells;
            for (int i = 3; i < argc; ++i) cells.push_back(sh::layout::generate(sh::netlist::read_subckt(argv[i]), t));
            sh::write::write_file_atomic(argv[2], sh::write::lef_text(cells, kSite, sh::tmpl::Template::kSite, sh::tmpl::Template::kHeight));
            return 0;
        }
        return usage();
    } catch (const std::exception& e) {
        std::cerr << "shgen: error: " << e.what() << "\n";
        return 1;
    }
}
