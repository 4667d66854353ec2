// ============================================================================
// symbolic.hpp        symbolic cell source and its reader
// ============================================================================
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

#include "rules.hpp"

namespace ipcalm {

// "file:line: reason"
class SourceError : public std::runtime_error {
  public:
    SourceError(const std::string &file, int line, const std::string &reason)
        : std::runtime_error(file + ":" + std::to_string(line) + ": " + reason) {}
};

// a device row: the bottom edge of its Activ (of a resistor's lower heads),
// and the device kind it holds
struct SymRow {
    std::string name;
    std::string kind;  // n, p, r
    Coord y = 0;
    int line = 0;
};

struct SymDevice {
    std::string name;
    std::string type;  // nmos, pmos, moscap, ptap, ntap, rhigh, rppd
    std::string row;   // empty for ties, which sit under their rail
    int column = 0;    // poly grid column of the device's left edge
    Coord w = 0;       // gate width of one finger, a tie's length, a resistor segment's or leg's width
    Coord l = 0;       // gate length, a resistor segment's body length, or an rppd leg's up to its bend
    int fingers = 1;   // gate fingers, or resistor segments in series
    std::string drain, gate, source;  // MOS devices
    std::string net;                  // ties
    std::vector<std::string> ends;    // resistors, first and last segment (an rppd's lower and upper leg)
    bool packed = false;              // moscap against the left keep-out, in a cell without a substrate tie
    int line = 0;
};

// the net between segments k and k + 1 of a resistor, counted from 1
std::string joint_net(const SymDevice &device, int k);

struct SymPin {
    std::string name;
    std::string direction;  // input, output
    int track = 0;          // Metal1 track
    int from = 0, to = 0;   // span in Metal2 tracks
    int line = 0;
};

struct Symbolic {
    std::string file;
    std::string cell;
    std::string lef_class;  // core, welltap, spacer
    int sites = 0;
    std::vector<std::string> ports;  // order of the schematic's .subckt line
    std::vector<SymRow> rows;
    std::vector<SymDevice> devices;
    std::vector<SymPin> pins;
};

// Throws SourceError naming the file, the line and the reason.
Symbolic read_symbolic(const std::string &path);
Symbolic parse_symbolic(const std::string &text, const std::string &path);

}  // namespace ipcalm
