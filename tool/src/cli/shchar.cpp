// shchar: characterisation front end. Runs every (cell, corner) job not already done
// (results cached in WORK/<corner>/<cell>.res, keyed by a hash of the inputs), in
// parallel, then writes one Liberty file per corner (the corners spec/corners.txt marks `char`).
//   shchar --lib NAME --cells DIR --ext DIR --lef FILE --work DIR --out DIR [--jobs N] [--only-corner C] CELL...
// --only-corner runs the jobs of one corner and writes no Liberty (bench development).
#include <algorithm>
#include <atomic>
#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <map>
#include <mutex>
#include <stdexcept>
#include <thread>
#include <vector>

#include "char/cellinfo.hpp"
#include "char/characterize.hpp"
#include "char/corner.hpp"
#include "char/result.hpp"
#include "spec/spec.hpp"
#include "write/liberty.hpp"
#include "write/mag.hpp"

namespace fs = std::filesystem;
using namespace sh::chr;

namespace {

int usage() {
    std::cerr << "usage: shchar --lib NAME --cells DIR --ext DIR --lef FILE --work DIR --out DIR [--jobs N] CELL...\n";
    return 2;
}

struct Job { size_t cell, corner; std::string res; };

}  // namespace

int main(int argc, char** argv) {
    std::map<std::string, std::string> opt;
    std::vector<std::string> names;
    for (int i = 1; i < argc; ++i) {
        std::string a = argv[i];
        if (a.rfind("--", 0) == 0) {
            if (i + 1 >= argc) return usage();
            opt[a.substr(2)] = argv[++i];
        } else {
            names.push_back(a);
        }
    }
    for (const char* k : {"lib", "cells", "ext", "lef", "work", "out"}) if (!opt.count(k)) return usage();
    if (names.empty()) return usage();
    unsigned jobs = opt.count("jobs") ? std::max(1, std::atoi(opt["jobs"].c_str())) : std::max(1u, std::thread::hardware_concurrency());
    const char* pr = std::getenv("PDK_ROOT");
    const char* pk = std::getenv("PDK");
    std::string spice_lib = std::string(pr ? pr : "/opt/pdk") + "/" + (pk ? pk : "sky130A") + "/libs.tech/combined/sky130.lib.spice";
    auto t0 = std::chrono::steady_clock::now();
    auto elapsed = [&] { return std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count(); };

    std::vector<CellInfo> cells;
    std::vector<std::string> skipped;
    std::vector<Job> todo;
    std::vector<std::vector<CellResult>> results;
    std::vector<Corner> K;
    try {
        K = corners("char");
        sh::spec::swing_cells();  // read (and checked) up front, whether or not a cell needs it
        if (opt.count("only-corner") && std::none_of(K.begin(), K.end(), [&](const Corner& k) { return k.name == opt["only-corner"]; }))
            throw std::runtime_error("--only-corner " + opt["only-corner"] + ": not a char corner of " + sh::spec::dir() + "/corners.txt");
        if (!fs::exists(spice_lib)) throw std::runtime_error(spice_lib + ": SKY130 ngspice models not found (PDK_ROOT?)");
        for (auto& n : names) {
            CellInfo c = load_cell(opt["cells"], opt["ext"], opt["lef"], n);
            // Flops (an `ff` line) get the flop benches; other state-holding cells have no
            // bench: left out of the Liberty files (named in their header), never silently.
            if (c.uses_vbp) {
                std::printf("shchar: warning: %s not characterised: biased from VBP (no bias bench yet)\n", n.c_str());
                skipped.push_back(n);
                continue;
            }
            // A reduced-swing cell (rows in spec/swings.txt: CBL) has no bench for levels other
            // than the rails yet: left out and named, like the VBP-biased cells.
            if (n.rfind(opt["lib"] + "__", 0) == 0 && sh::spec::swing_cells().count(n.substr(opt["lib"].size() + 2))) {
                std::printf("shchar: warning: %s not characterised: reduced swing (no bench for its levels yet)\n", n.c_str());
                skipped.push_back(n);
                continue;
            }
            if (!c.sequential.empty() && !c.is_flop) {
                std::printf("shchar: warning: %s not characterised: sequential (%s)\n", n.c_str(), c.sequential.c_str());
                skipped.push_back(n);
                continue;
            }
            cells.push_back(c);
        }
        results.assign(cells.size(), std::vector<CellResult>(K.size()));
        for (size_t k = 0; k < K.size(); ++k)
            for (size_t c = 0; c < cells.size(); ++c) {
                if (cells[c].kind == CellKind::physical) continue;
                if (opt.count("only-corner") && K[k].name != opt["only-corner"]) continue;
                std::string res = opt["work"] + "/" + K[k].name + "/" + cells[c].name + ".res";
                CellResult r;
                bool ok = false;
                try { ok = read_result(res, r) && r.key == job_key(cells[c], K[k]); } catch (const std::exception&) { ok = false; }
                if (ok) results[c][k] = r;
                else todo.push_back({c, k, res});
            }
        // Longest first: flops (minutes), then logic cells, then ties (seconds).
        auto weight = [&](const Job& j) { return cells[j.cell].is_flop ? 2 : cells[j.cell].kind == CellKind::logic ? 1 : 0; };
        std::stable_sort(todo.begin(), todo.end(), [&](const Job& a, const Job& b) { return weight(a) > weight(b); });
    } catch (const std::exception& e) {
        std::cerr << "shchar: error: " << e.what() << "\n";
        return 1;
    }
    size_t nchar = 0;
    for (auto& c : cells) nchar += c.kind != CellKind::physical;
    std::printf("shchar: %zu cells (%zu to simulate) x %zu corners: %zu jobs to run, %zu cached; %u in parallel\n",
                cells.size(), nchar, K.size(), todo.size(), nchar * K.size() - todo.size(), jobs);
    std::fflush(stdout);

    std::atomic<size_t> next{0}, done{0};
    std::mutex mu;
    std::vector<std::string> errors;
    auto worker = [&] {
        for (size_t j; (j = next++) < todo.size();) {
            const Job& job = todo[j];
            const CellInfo& c = cells[job.cell];
            const Corner& k = K[job.corner];
            double ts = elapsed();
            try {
                Paths p{spice_lib, fs::absolute(opt["work"] + "/work/" + k.name + "/" + c.name).string()};
                fs::create_directories(p.work);
                fs::create_directories(fs::path(job.res).parent_path());
                CellResult r = characterize(c, k, p);
                sh::write::write_file_atomic(job.res, result_text(r));
                std::lock_guard<std::mutex> l(mu);
                results[job.cell][job.corner] = r;
                std::printf("shchar: [%zu/%zu] cell %zu of %zu %s, corner %s: %.1f s (elapsed %.0f s)\n", ++done, todo.size(),
                            job.cell + 1, cells.size(), c.name.c_str(), k.name.c_str(), elapsed() - ts, elapsed());
            } catch (const std::exception& e) {
                std::lock_guard<std::mutex> l(mu);
                errors.push_back(e.what());
                std::printf("shchar: [%zu/%zu] cell %zu of %zu %s, corner %s: FAILED (elapsed %.0f s)\n", ++done, todo.size(),
                            job.cell + 1, cells.size(), c.name.c_str(), k.name.c_str(), elapsed());
            }
            std::fflush(stdout);
        }
    };
    std::vector<std::thread> pool;
    for (unsigned i = 0; i < std::min<size_t>(jobs, todo.size()); ++i) pool.emplace_back(worker);
    for (auto& t : pool) t.join();
    if (!errors.empty()) {
        for (auto& e : errors) std::cerr << "shchar: error: " << e << "\n";
        return 1;
    }

    if (opt.count("only-corner")) return 0;
    try {
        // The function must not depend on the corner.
        for (size_t c = 0; c < cells.size(); ++c)
            for (size_t k = 1; k < K.size(); ++k)
                for (size_t f = 0; f < results[c][k].funcs.size(); ++f)
                    if (results[c][k].funcs[f].func != results[c][0].funcs[f].func)
                        throw std::runtime_error(cells[c].schematic + ": function of " + results[c][k].funcs[f].pin + " differs between corners (" +
                                                 results[c][0].funcs[f].func + " vs " + results[c][k].funcs[f].func + ")");
        fs::create_directories(opt["out"]);
        for (size_t k = 0; k < K.size(); ++k) {
            std::vector<sh::write::LibCell> lc;
            for (size_t c = 0; c < cells.size(); ++c) lc.push_back({cells[c], results[c][k]});
            std::string name = opt["lib"] + "__" + K[k].name;
            std::string path = opt["out"] + "/" + name + ".lib";
            sh::write::write_file_atomic(path, sh::write::liberty_text(name, K[k], lc, skipped));
            std::printf("shchar: wrote %s\n", path.c_str());
        }
    } catch (const std::exception& e) {
        std::cerr << "shchar: error: " << e.what() << "\n";
        return 1;
    }
    return 0;
}
