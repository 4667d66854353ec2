// ============================================================================
// bench.cpp           generator run time per cell
// ============================================================================

#include <chrono>
#include <cstdio>
#include <iostream>
#include <sstream>
#include <string>

#include "build.hpp"
#include "symbolic.hpp"
#include "writers.hpp"

using namespace ipcalm;

int main(int argc, char **argv) {
    int runs = 0;
    if (argc >= 3) {
        try {
            std::size_t used = 0;
            runs = std::stoi(argv[1], &used);
            if (used != std::string(argv[1]).size()) runs = 0;
        } catch (const std::exception &) {
            runs = 0;
        }
    }
    if (runs <= 0) {
        std::cerr << "usage: gen_bench N SOURCE.sym...\n";
        return 2;
    }

    try {
        for (int k = 2; k < argc; ++k) {
            std::string name;
            const auto start = std::chrono::steady_clock::now();
            for (int run = 0; run < runs; ++run) {
                const Symbolic source = read_symbolic(argv[k]);
                const Cell cell = build_cell(source);
                std::ostringstream gds, lef, summary;
                write_gds(cell, gds);
                write_lef(cell, lef);
                write_summary(cell, summary);
                name = source.cell;
            }
            const std::chrono::duration<double, std::milli> elapsed = std::chrono::steady_clock::now() - start;

            // placement alone and placement with routing, so that the router's share shows
            const Symbolic source = read_symbolic(argv[k]);
            const auto placing = std::chrono::steady_clock::now();
            for (int run = 0; run < runs; ++run) place_cell(source);
            const auto routing = std::chrono::steady_clock::now();
            for (int run = 0; run < runs; ++run) build_cell(source);
            const auto done = std::chrono::steady_clock::now();
            const std::chrono::duration<double, std::milli> placed = routing - placing, routed = done - routing;
            std::printf("%s: %.2f ms per cell over %d runs, router %.2f ms\n", name.c_str(), elapsed.count() / runs,
                        runs, (routed.count() - placed.count()) / runs);
        }
    } catch (const SourceError &error) {
        std::cerr << error.what() << "\n";
        return 1;
    } catch (const std::exception &error) {
        std::cerr << "gen_bench: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
