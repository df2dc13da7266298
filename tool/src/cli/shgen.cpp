// shgen: the library's layout generator front end.
//   shgen template                         figures of the 12-track template with rule ids
//   shgen max-tap-pitch                    tap cell pitch limit in um (LU.2/LU.3)
//   shgen cell [options] SCHEMATIC OUT.mag one cell's .mag from its hand schematic
//   shgen lef OUT.lef MACRO.lef...         library LEF from per-cell MACRO files (cell --lef)
//   shgen bench OUT.md SCHEMATIC...        one process, cell after cell: devices, widths, solve times (doc/bench_gen.md)
// Options of `cell`: --lef MACRO.lef (its LEF MACRO too); --place-budget S and --route-budget S
// (the CP-SAT deterministic budgets' upper limits: smaller ones give up sooner, larger ones may
// find other layouts); --workers N (CP-SAT workers of a whole-cell synthesis: the library is
// generated with the default, and another count gives another layout); --access-track NET=T
// (route the cell as a slice of a composed cell sees it: one access point of NET on track T).
// Planted layout faults are patches applied to a copy of the tool (tests/cases/gen/*.patch).
#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <vector>

#include "layout/generate.hpp"
#include "netlist/spice.hpp"
#include "place/euler.hpp"
#include "place/units.hpp"
#include "solve/hang_guard.hpp"
#include "tech/rules.hpp"
#include "template/template12t.hpp"
#include "write/lef.hpp"
#include "write/mag.hpp"

namespace {
const char* kSite = "unitsh12t";

int usage() {
    std::cerr << "usage: shgen template | max-tap-pitch | cell [--lef MACRO.lef] [--place-budget S] "
                 "[--route-budget S] [--workers N] [--access-track NET=T]... SCHEMATIC OUT.mag | lef OUT.lef MACRO.lef... | bench OUT.md SCHEMATIC...\n";
    return 2;
}

std::string report_line(const std::string& name, const sh::layout::SynthReport& r) {
    std::ostringstream o;
    o << name << ": " << r.devices << " devices, " << r.units << " fingers, " << r.sites << " sites; breaks n/p "
      << r.breaks[0] << "/" << r.breaks[1] << " (Euler bound " << r.euler_bound[0] << "/" << r.euler_bound[1]
      << "); place " << r.place_s << " s" << (r.place_optimal ? "" : " (not proven optimal)") << ", route "
      << r.route_s << " s" << (r.route_optimal ? "" : " (not proven optimal)") << (r.route_seeded ? ", seeded" : ", unseeded");
    if (r.slices) o << "; composed of " << r.slices << " slices joined on met2, " << r.taps << " tap columns";
    o << "; width lower bound " << r.width_bound << " sites";
    return o.str();
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2) return usage();
    try {
        auto rules = sh::tech::RuleBook::load(sh::tech::default_magic_tech());
        auto t = sh::tmpl::Template::build(rules);
        std::string cmd = argv[1];
        if (cmd == "max-tap-pitch") {
            std::cout << t.max_tap_pitch / 1000.0 << "\n";
            return 0;
        }
        if (cmd == "template") {
            std::cout << t.describe();
            return 0;
        }
        if (cmd == "cell") {
            sh::layout::SynthOptions opt;
            std::vector<std::string> pos;
            std::string lef_out;
            for (int i = 2; i < argc; ++i) {
                std::string a = argv[i];
                if (a == "--route-budget" && i + 1 < argc) opt.route_det_limit = std::stod(argv[++i]);
                else if (a == "--place-budget" && i + 1 < argc) opt.place_det_limit = std::stod(argv[++i]);
                else if (a == "--workers" && i + 1 < argc) opt.workers = std::max(1, std::stoi(argv[++i]));
                else if (a == "--lef" && i + 1 < argc) lef_out = argv[++i];
                else if (a == "--access-track" && i + 1 < argc) {  // NET=T: as a slice of a composed cell sees it
                    std::string v = argv[++i];
                    auto eq = v.find('=');
                    if (eq == std::string::npos) return usage();
                    opt.access_track[v.substr(0, eq)] = std::stoi(v.substr(eq + 1));
                }
                else if (a.rfind("--", 0) == 0) return usage();
                else pos.push_back(a);
            }
            if (pos.size() != 2) return usage();
            auto sc = sh::netlist::read_subckt(pos[0]);
            sh::layout::SynthReport rep;
            auto cell = sh::layout::generate(sc, t, opt, &rep);
            if (rep.devices > 0) std::cerr << report_line(sc.name, rep) << "\n";
            if (!lef_out.empty()) sh::write::write_file_atomic(lef_out, sh::write::lef_macro(cell, kSite));
            sh::write::write_file_atomic(pos[1], sh::write::mag_text(cell, kSite));
            return 0;
        }
        if (cmd == "lef" && argc >= 4) {  // library LEF from the per-cell MACRO files `cell --lef` wrote
            std::vector<std::string> macros;
            for (int i = 3; i < argc; ++i) {
                std::ifstream in(argv[i]);
                if (!in) throw std::runtime_error(std::string(argv[i]) + ": cannot read MACRO file");
                std::ostringstream ss;
                ss << in.rdbuf();
                if (ss.str().rfind("MACRO ", 0) != 0) throw std::runtime_error(std::string(argv[i]) + ": not a LEF MACRO block");
                macros.push_back(ss.str());
            }
            sh::write::write_file_atomic(argv[2], sh::write::lef_library(macros, kSite, sh::tmpl::Template::kSite, sh::tmpl::Template::kHeight));
            return 0;
        }
        if (cmd == "bench" && argc >= 4) {
            std::ostringstream md;
            md << "| cell | devices | fingers | width (sites) | lower bound (sites) | area (um2) | breaks n/p | Euler bound n/p | place (s) | route (s) |\n";
            md << "|---|---|---|---|---|---|---|---|---|---|\n";
            auto t0 = std::chrono::steady_clock::now();
            const int total = argc - 3;
            for (int i = 3; i < argc; ++i) {
                auto sc = sh::netlist::read_subckt(argv[i]);
                if (sc.devices.empty()) continue;
                sh::layout::SynthReport r;
                auto c = sh::layout::generate(sc, t, {}, &r);
                const int lb = r.width_bound;
                double el = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
                std::fprintf(stderr, "[%d/%d] %s  %.1f s elapsed\n", i - 2, total, sc.name.c_str(), el);
                char row[512];
                std::snprintf(row, sizeof row, "| %s | %d | %d | %d | %d | %.2f | %d/%d | %d/%d | %.1f | %.1f |\n",
                              sh::layout::short_name(sc.name).c_str(), r.devices, r.units, r.sites, lb,
                              c.width * c.height / 1e6, r.breaks[0], r.breaks[1], r.euler_bound[0], r.euler_bound[1],
                              r.place_s, r.route_s);
                md << row;
            }
            double total_s = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
            md << "\nWhole library generation: " << std::round(total_s * 10) / 10 << " s\n";
            std::cout << md.str();
            sh::write::write_file_atomic(argv[2], md.str());
            return 0;
        }
        return usage();
    } catch (const sh::solve::MachineFault& e) {  // the guard, not the cell: no output written
        std::cerr << "shgen: " << e.what() << "\n";
        return sh::solve::kMachineFaultExit;
    } catch (const std::exception& e) {
        std::cerr << "shgen: error: " << e.what() << "\n";
        return 1;
    }
}
