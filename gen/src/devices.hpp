// ============================================================================
// devices.hpp         drawers of the devices of one cell
// ============================================================================
#pragma once

#include <string>
#include <vector>

#include "geometry.hpp"
#include "symbolic.hpp"

namespace ipcalm {

// ----------------------------------------------------------------------------
// Positions shared with the placement
// ----------------------------------------------------------------------------

constexpr Coord vdd_rail_bottom = tmpl::cell_height - tmpl::rail_width / 2;

// Resistors of one row closer than this share one stack.
constexpr Coord joined_space = rule::salblock_space + 2 * rule::salblock_over_poly;

// A stack in the NWell band opens the band's pSD around its implants, so
// P+ Activ and PFET gates beside it keep their pSD enclosure past the opening.
constexpr Coord pactiv_space = tmpl::keepout_implant_nwell + rule::psd_over_pactiv_nw;
constexpr Coord pgate_space  = tmpl::keepout_implant_nwell + rule::psd_over_pgate;

// left edge of a device's Activ on the poly grid
Coord column_x(int column);

Coord bias_bottom();
Coord bias_top();

[[noreturn]] void refuse(const Symbolic &source, const SymDevice &device, const std::string &reason);

// ----------------------------------------------------------------------------
// Drawers
// ----------------------------------------------------------------------------

// an rhigh as drawn, for the checks and joins of the placement
struct Resistor {
    const SymDevice *device = nullptr;
    const SymRow *row = nullptr;
    bool band = false;  // bodies in the NWell band
    Rect poly;          // every segment, heads included
    Rect body;          // SalBlock
    Rect implant;       // pSD, nSD and EXTBlock
};

// An rppd as placed, before it is drawn. Every rppd of a cell is placed
// first, because the Metal1 that leads from each head depends on the heads
// of the others.
struct Rppd {
    const SymDevice *device = nullptr;
    Coord lane = 0;       // left edge of the lane of a strap to the VDD rail
    Coord contact = 0;    // left edge of the heads' contact column
    Coord legs[2] = {};   // bottom edges of the lower and the upper leg
    Rect poly;            // legs, bend and heads
    Rect body;            // SalBlock
    Rect implant;         // EXTBlock
};

void draw_ptap(Cell &cell, const SymDevice &device);

// returns the opening that the tie needs in the band's pSD
Rect draw_ntap(const Symbolic &source, Cell &cell, const SymDevice &device);

void draw_moscap(const Symbolic &source, Cell &cell, const SymDevice &device, const SymRow &row);
Resistor draw_rhigh(const Symbolic &source, Cell &cell, const SymDevice &device, const SymRow &row);
Rppd place_rppd(const Symbolic &source, const SymDevice &device, const SymRow &row);
void draw_rppd(const Symbolic &source, Cell &cell, const Rppd &rppd, const std::vector<Rppd> &all);
void draw_mos(const Symbolic &source, Cell &cell, const SymDevice &device, const SymRow &row, bool flipped);

// poly grid columns of a MOS device, and the net on its contact column k
int device_columns(const SymDevice &device);
const std::string &column_net(const SymDevice &device, bool flipped, int k);

}  // namespace ipcalm
