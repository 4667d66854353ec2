// ============================================================================
// main.cpp            gen command line
// ============================================================================

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "access.hpp"
#include "build.hpp"
#include "lef_read.hpp"
#include "symbolic.hpp"
#include "writers.hpp"

using namespace ipcalm;
namespace fs = std::filesystem;

namespace {

const char *const usage =
    "usage: gen SOURCE.sym [--gds DIR] [--lef DIR] [--summary DIR] [--access DIR]\n"
    "       gen --site-lef FILE\n"
    "       gen --access-lef FILE.lef --macro NAME --m1-track OFFSET,PITCH --m2-track OFFSET,PITCH --out FILE.json\n"
    "       (track offsets and pitches in um)\n";

void save(const fs::path &path, const std::string &text) {
    if (path.has_parent_path()) fs::create_directories(path.parent_path());
    std::ofstream file(path, std::ios::binary);
    file << text;
    file.close();
    if (!file) throw std::runtime_error("cannot write " + path.string());
}

template <typename Writer>
std::string render(Writer writer) {
    std::ostringstream text;
    writer(text);
    return text.str();
}

// "OFFSET,PITCH" in um
bool parse_track(const std::string &text, TrackAxis &axis) {
    const std::size_t comma = text.find(',');
    if (comma == std::string::npos) return false;
    return parse_microns(text.substr(0, comma), axis.offset) && parse_microns(text.substr(comma + 1), axis.pitch) &&
           axis.pitch > 0;
}

// access points of one macro of a LEF file
int run_lef_access(const std::vector<std::string> &args) {
    std::string lef_path, macro, metal1, metal2, out_path;
    for (std::size_t k = 0; k < args.size(); ++k) {
        const std::string &arg = args[k];
        std::string *target = arg == "--access-lef" ? &lef_path
                              : arg == "--macro"    ? &macro
                              : arg == "--m1-track" ? &metal1
                              : arg == "--m2-track" ? &metal2
                              : arg == "--out"      ? &out_path
                                                    : nullptr;
        if (!target || k + 1 >= args.size() || !target->empty()) {
            std::cerr << usage;
            return 2;
        }
        *target = args[++k];
    }
    TrackGrid grid;
    if (lef_path.empty() || macro.empty() || out_path.empty() || !parse_track(metal1, grid.metal1) ||
        !parse_track(metal2, grid.metal2)) {
        std::cerr << usage;
        return 2;
    }

    const Cell cell = read_lef_macro(lef_path, macro);
    save(out_path, render([&](std::ostream &out) { write_access(count_access(cell, grid), out); }));
    return 0;
}

int run(const std::vector<std::string> &args) {
    if (args.size() == 2 && args[0] == "--site-lef") {
        save(args[1], render([](std::ostream &out) { write_site_lef(out); }));
        return 0;
    }
    if (std::find(args.begin(), args.end(), "--access-lef") != args.end()) return run_lef_access(args);

    std::string source_path, gds_dir, lef_dir, summary_dir, access_dir;
    for (std::size_t k = 0; k < args.size(); ++k) {
        const std::string &arg = args[k];
        std::string *target = arg == "--gds"       ? &gds_dir
                              : arg == "--lef"     ? &lef_dir
                              : arg == "--summary" ? &summary_dir
                              : arg == "--access"  ? &access_dir
                                                   : nullptr;
        if (target && k + 1 < args.size() && target->empty()) {
            *target = args[++k];
        } else if (!target && arg.rfind("-", 0) != 0 && source_path.empty()) {
            source_path = arg;
        } else {
            std::cerr << usage;
            return 2;
        }
    }
    if (source_path.empty() || (gds_dir.empty() && lef_dir.empty() && summary_dir.empty() && access_dir.empty())) {
        std::cerr << usage;
        return 2;
    }

    // every view is rendered before any file is written
    const Symbolic source = read_symbolic(source_path);
    const Cell cell = build_cell(source);
    std::vector<std::pair<fs::path, std::string>> views;
    if (!gds_dir.empty())
        views.emplace_back(fs::path(gds_dir) / (source.cell + ".gds"),
                           render([&](std::ostream &out) { write_gds(cell, out); }));
    if (!lef_dir.empty())
        views.emplace_back(fs::path(lef_dir) / (source.cell + ".lef"),
                           render([&](std::ostream &out) { write_lef(cell, out); }));
    if (!summary_dir.empty())
        views.emplace_back(fs::path(summary_dir) / (source.cell + ".json"),
                           render([&](std::ostream &out) { write_summary(cell, out); }));
    if (!access_dir.empty())
        views.emplace_back(fs::path(access_dir) / (source.cell + ".json"),
                           render([&](std::ostream &out) { write_access(count_access(cell, ipcalm_grid), out); }));
    for (const auto &[path, text] : views) save(path, text);
    return 0;
}

}  // namespace

int main(int argc, char **argv) {
    try {
        return run(std::vector<std::string>(argv + 1, argv + argc));
    } catch (const SourceError &error) {
        std::cerr << error.what() << "\n";
    } catch (const std::exception &error) {
        std::cerr << "gen: " << error.what() << "\n";
    }
    return 1;
}
