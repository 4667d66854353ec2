// ============================================================================
// access.hpp          pin access points and their report
// ============================================================================
#pragma once

#include <ostream>
#include <string>
#include <vector>

#include "geometry.hpp"

namespace ipcalm {

// tracks at offset + pitch n, for every n that falls inside the cell
struct TrackAxis {
    Coord offset = 0;
    Coord pitch = 0;
};

struct TrackGrid {
    TrackAxis metal1;  // horizontal, y positions
    TrackAxis metal2;  // vertical, x positions
};

// the template's own grid
inline constexpr TrackGrid ipcalm_grid{{0, tmpl::m1_pitch}, {tmpl::m2_offset, tmpl::m2_pitch}};

enum class Escape { up, down, both };

struct AccessPoint {
    Coord x = 0, y = 0;
    int metal1_track = 0;  // n of y = offset + pitch n
    int metal2_track = 0;  // n of x = offset + pitch n
    Escape escape = Escape::both;
};

struct PinAccess {
    std::string pin;
    std::vector<AccessPoint> points;
    int tracks = 0;  // distinct Metal2 tracks
    bool meets_minimum = false;
};

struct AccessReport {
    std::string cell;
    Coord width = 0, height = 0;
    TrackGrid grid;
    std::vector<PinAccess> pins;  // signal pins in the cell's pin order
};

bool is_signal_pin(const Pin &pin);

// Throws std::runtime_error on a pitch that is not positive.
AccessReport count_access(const Cell &cell, const TrackGrid &grid);

void write_access(const AccessReport &report, std::ostream &out);

const char *escape_name(Escape escape);

}  // namespace ipcalm
