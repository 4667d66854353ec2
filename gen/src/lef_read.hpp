// ============================================================================
// lef_read.hpp        LEF macro reader for the access counter
// ============================================================================
#pragma once

#include <stdexcept>
#include <string>

#include "geometry.hpp"

namespace ipcalm {

// "file:line: reason", or "file: reason" where no line applies
class LefError : public std::runtime_error {
  public:
    LefError(const std::string &file, int line, const std::string &reason)
        : std::runtime_error(file + (line > 0 ? ":" + std::to_string(line) : std::string()) + ": " + reason) {}
};

// One MACRO as a cell: SIZE, CLASS, pin ports with the pin's name as net and
// obstructions with an empty net, on Metal1, Via1 and Metal2 only.
// Throws LefError naming the file and the line.
Cell read_lef_macro(const std::string &path, const std::string &macro);
Cell parse_lef_macro(const std::string &text, const std::string &path, const std::string &macro);

// a length in microns ("0.285") as nm, false for anything off the 1 nm grid
bool parse_microns(const std::string &text, Coord &nm);

}  // namespace ipcalm
