// ============================================================================
// main.cpp            gen command line
// ============================================================================

#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "build.hpp"
#include "symbolic.hpp"
#include "writers.hpp"

using namespace ipcalm;
namespace fs = std::filesystem;

namespace {

const char *const usage =
    "usage: gen SOURCE.sym [--gds DIR] [--lef DIR] [--summary DIR]\n"
    "       gen --site-lef FILE\n";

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

int run(const std::vector<std::string> &args) {
    if (args.size() == 2 && args[0] == "--site-lef") {
        save(args[1], render([](std::ostream &out) { write_site_lef(out); }));
        return 0;
    }

    std::string source_path, gds_dir, lef_dir, summary_dir;
    for (std::size_t k = 0; k < args.size(); ++k) {
        const std::string &arg = args[k];
        std::string *target = arg == "--gds" ? &gds_dir : arg == "--lef" ? &lef_dir : arg == "--summary" ? &summary_dir : nullptr;
        if (target && k + 1 < args.size() && target->empty()) {
            *target = args[++k];
        } else if (!target && arg.rfind("-", 0) != 0 && source_path.empty()) {
            source_path = arg;
        } else {
            std::cerr << usage;
            return 2;
        }
    }
    if (source_path.empty() || (gds_dir.empty() && lef_dir.empty() && summary_dir.empty())) {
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
