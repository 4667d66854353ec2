// ============================================================================
// devices.cpp         drawers of the devices of one cell
// ============================================================================

#include "devices.hpp"

#include <algorithm>
#include <limits>
#include <utility>
#include <vector>

#include "units.hpp"

namespace ipcalm {

namespace {

// ----------------------------------------------------------------------------
// Fixed heights of the template's devices (nm)
// ----------------------------------------------------------------------------

// The substrate tie's pSD keeps pSD.b / 2 from the bottom edge, because a
// tie of the mirrored row may stand at any offset beside it.
constexpr Coord ptie_bottom   = tmpl::keepout_bottom_psd + rule::psd_over_pactiv;
constexpr Coord ptie_top      = ptie_bottom + 2 * rule::activ_over_cont + rule::cont_size;
constexpr Coord ntie_top      = tmpl::cell_height - tmpl::keepout_opening - rule::psd_activ_space;
constexpr Coord ntie_bottom   = ntie_top - 2 * rule::activ_over_cont - rule::cont_size;
constexpr Coord tongue_bottom = tmpl::keepout_bottom_nactiv;
constexpr Coord tongue_offset = 950;     // room for a tie and the gate pad
constexpr Coord cont_pitch    = rule::cont_size + rule::cont_space;
constexpr Coord strip         = rule::cont_gate_space * 2 + rule::cont_size;  // contacted diffusion between gates
constexpr Coord strip_end     = rule::activ_over_cont + rule::cont_size + rule::cont_gate_space;
constexpr Coord spine_width   = rule::cont_size + 2 * rule::poly_over_cont;
constexpr Coord m1_min_length = (rule::m1_area + rule::m1_width - 1) / rule::m1_width;  // M1.d at minimum width

// The VSS rail covers the contacts of the substrate tie and of the moscap's
// tongue, so neither needs a Metal1 tab. The NWell tie stands below the
// band's pSD along the top edge, and a tab joins its contacts to the VDD rail.
constexpr Coord vss_rail_top    = tmpl::rail_width / 2;
static_assert(ptie_bottom + rule::activ_over_cont + rule::cont_size + rule::m1_endcap_cont <= vss_rail_top);
static_assert(tongue_bottom + rule::activ_over_cont + rule::cont_size + rule::m1_endcap_cont <= vss_rail_top);
static_assert(ntie_top <= tmpl::cell_height - tmpl::keepout_top_activ);

// half of a length, rounded up to the grid; nothing for a length below zero
Coord half_up(Coord length) {
    if (length <= 0) return 0;
    return (length + 2 * tmpl::grid - 1) / (2 * tmpl::grid) * tmpl::grid;
}

// A row of contacts from x0 to x1 inside diffusion; returns the x of each left edge.
std::vector<Coord> contact_columns(Coord x0, Coord x1) {
    std::vector<Coord> found;
    for (Coord x = x0 + rule::activ_over_cont; x + rule::cont_size <= x1 - rule::activ_over_cont; x += cont_pitch)
        found.push_back(x);
    return found;
}

void contacts(Cell &cell, const std::vector<Coord> &columns, Coord y, const std::string &net) {
    for (Coord x : columns)
        cell.add(layer::Cont, {x, y, x + rule::cont_size, y + rule::cont_size}, net);
}

// Metal1 bar over a row of contacts, with the endcap enclosure at its ends
void contact_bar(Cell &cell, const std::vector<Coord> &columns, Coord y, const std::string &net) {
    if (columns.empty()) return;
    cell.add(layer::Metal1,
             {columns.front() - rule::m1_endcap_cont, y, columns.back() + rule::cont_size + rule::m1_endcap_cont,
              y + rule::cont_size},
             net);
}

}  // namespace

Coord column_x(int column) { return poly::origin - rule::activ_over_cont - rule::cont_size / 2 + column * poly::pitch; }

Coord bias_bottom() { return tmpl::bias_centre - tmpl::bias_width / 2; }
Coord bias_top() { return tmpl::bias_centre + tmpl::bias_width / 2; }

[[noreturn]] void refuse(const Symbolic &source, const SymDevice &device, const std::string &reason) {
    throw SourceError(source.file, device.line, "device '" + device.name + "': " + reason);
}

// ----------------------------------------------------------------------------
// Ties
// ----------------------------------------------------------------------------

void draw_ptap(Cell &cell, const SymDevice &device) {
    const Coord x0 = column_x(device.column), x1 = x0 + device.w;
    const auto columns = contact_columns(x0, x1);
    const Coord cy = ptie_bottom + rule::activ_over_cont;

    cell.add(layer::Activ, {x0, ptie_bottom, x1, ptie_top}, device.net);
    cell.add(layer::pSD, {x0 - rule::psd_over_pactiv, tmpl::keepout_bottom_psd, x1 + rule::psd_over_pactiv,
                          ptie_top + rule::psd_over_pactiv});
    contacts(cell, columns, cy, device.net);
}

// The band's pSD is opened over the NWell tie, pSD.d around its Activ, and
// kept pSD.a wide at each side edge and along the top edge. The opening then
// never reaches an edge, so two taps that meet across a VDD edge at any
// offset keep their pSD whole. A tie at column 0 stands against the side
// keep-out, which lies right of the column.
namespace {
constexpr Coord ntie_side = tmpl::keepout_opening + rule::psd_activ_space;
static_assert(tmpl::keepout_opening == rule::psd_width);
}  // namespace

Rect draw_ntap(const Symbolic &source, Cell &cell, const SymDevice &device) {
    const Coord x0 = std::max(column_x(device.column), ntie_side), x1 = x0 + device.w;
    if (x1 > cell.width - ntie_side)
        refuse(source, device, "its Activ ends " + um(cell.width - x1) + " um from the right edge, inside the " +
                                   um(ntie_side) + " um that its pSD opening and the NWell band's pSD beside it "
                                   "need (pSD.d, pSD.a)");
    const auto columns = contact_columns(x0, x1);
    const Coord cy = ntie_bottom + rule::activ_over_cont;

    cell.add(layer::Activ, {x0, ntie_bottom, x1, ntie_top}, device.net);
    contacts(cell, columns, cy, device.net);
    if (!columns.empty())
        cell.add(layer::Metal1,
                 {columns.front() - rule::m1_endcap_cont, cy, columns.back() + rule::cont_size + rule::m1_endcap_cont,
                  vdd_rail_bottom},
                 device.net);
    return grown({x0, ntie_bottom, x1, ntie_top}, rule::psd_activ_space, rule::psd_activ_space);
}

// ----------------------------------------------------------------------------
// MOS capacitor
// ----------------------------------------------------------------------------

// Horizontal gates over one Activ body. The gate reaches the bias rail
// through a GatPoly spine and a contact under the rail, and the source
// reaches VSS through a diffusion tongue under the bias rail, so that no
// Metal2 is used and the cell's Metal2 stays free. The tongue starts
// tongue_offset into the body, clear of a substrate tie at column 0.
// A source on a net of its own takes no tongue, and the router reaches the
// Metal1 that joins its strips, so that a resistor can stand in series.
//
// A packed capacitor stands in a cell with no substrate tie. Its spine lies
// against the GatPoly side keep-out, its body Cnt.e past the spine's contact
// and its tongue under the whole body, so that a narrow cell holds the
// widest gate its keep-outs allow.
namespace {
constexpr Coord packed_spine = tmpl::keepout_inner;
constexpr Coord packed_body  = packed_spine + rule::poly_over_cont + rule::cont_size + rule::poly_cont_activ;
static_assert(packed_body >= packed_spine + spine_width + rule::poly_activ_space);
static_assert(packed_body >= tmpl::keepout_activ);
}  // namespace

void draw_moscap(const Symbolic &source, Cell &cell, const SymDevice &device, const SymRow &row) {
    if (device.gate != "VBN") refuse(source, device, "a moscap's gate must be on VBN, the bias rail it reaches");
    if (device.source == "VBN" || device.source == "VDD")
        refuse(source, device, "a moscap's source is VSS, which its tongue reaches, or a net the router reaches");
    const bool tongue = device.source == "VSS";
    if (device.packed && !tongue) refuse(source, device, "a packed moscap's source is on VSS, under its whole body");
    const Coord offset = device.packed ? 0 : tongue_offset;
    if (tongue && device.w < offset + rule::activ_over_cont * 2 + rule::cont_size)
        refuse(source, device, "w is too small to leave room for the tongue to VSS");
    if (row.y < tmpl::bias_centre + rule::cont_size / 2 + rule::poly_cont_activ)
        refuse(source, device, "its row lies too close to the bias rail for the gate contact (Cnt.e)");
    if (device.packed && device.column != 0)
        refuse(source, device, "a packed moscap stands at column 0, against the left keep-out");
    if (device.packed && std::any_of(source.devices.begin(), source.devices.end(),
                                     [](const SymDevice &other) { return other.type == "ptap"; }))
        refuse(source, device, "a packed moscap's tongue leaves no room for the cell's substrate tie");

    const Coord x0 = column_x(device.column);
    const Coord spine0 = device.packed ? packed_spine : x0 + 150, spine1 = spine0 + spine_width;
    const Coord body0 = device.packed ? packed_body : x0 + 600, body1 = body0 + device.w;
    const Coord y0 = row.y;
    const Coord y1 = y0 + device.fingers * (strip + device.l) + strip_end;
    if (y1 + rule::nwell_to_nactiv > tmpl::nwell_bottom)
        refuse(source, device, "its Activ ends at y = " + um(y1) + " um, within " + um(rule::nwell_to_nactiv) +
                                   " um of the NWell at y = " + um(tmpl::nwell_bottom) + " um (NW.d)");

    cell.add(layer::Activ, {body0, y0, body1, y1}, device.source);

    // gates and spine
    Coord gate_top = y0;
    for (int finger = 0; finger < device.fingers; ++finger) {
        const Coord g0 = y0 + strip + finger * (device.l + strip);
        cell.add(layer::GatPoly, {spine0, g0, body1 + rule::poly_endcap, g0 + device.l}, device.gate);
        gate_top = g0 + device.l;
    }
    const Coord pad = tmpl::bias_centre - rule::cont_size / 2;
    cell.add(layer::GatPoly, {spine0, pad - rule::poly_over_cont, spine1, gate_top}, device.gate);
    cell.add(layer::Cont, {spine0 + rule::poly_over_cont, pad, spine1 - rule::poly_over_cont, pad + rule::cont_size},
             device.gate);

    // source and drain strips, joined on Metal1 along the right
    const auto columns = contact_columns(body0, body1);
    for (int k = 0; k <= device.fingers; ++k) {
        const Coord cy = y0 + k * (device.l + strip) + rule::cont_gate_space;
        contacts(cell, columns, cy, device.source);
        contact_bar(cell, columns, cy, device.source);
    }
    const Coord last = columns.back();
    cell.add(layer::Metal1,
             {last, y0 + rule::cont_gate_space, last + rule::cont_size + rule::m1_endcap_cont,
              y1 - rule::activ_over_cont},
             device.source);

    // tongue to VSS under the bias rail
    if (!tongue) return;
    const Coord tongue0 = body0 + offset;
    const auto under = contact_columns(tongue0, body1);
    cell.add(layer::Activ, {tongue0, tongue_bottom, body1, y0}, device.source);
    contacts(cell, under, tongue_bottom + rule::activ_over_cont, device.source);
}

// ----------------------------------------------------------------------------
// High-resistance poly resistor
// ----------------------------------------------------------------------------

// Each segment is a vertical GatPoly stripe, its body under SalBlock and
// PolyRes, with a contacted head at either end. The head's contact row keeps
// exactly Rhi.d from the SalBlock edge. Segments are joined in series by
// Metal1 bars over their heads, alternately at the top and the bottom,
// because the kit's LVS charges every bend of a poly meander.
namespace {

constexpr Coord head_height    = rule::salblock_cont + rule::cont_size + rule::poly_over_cont;
constexpr Coord via_pad_half   = rule::via1_size / 2 + rule::m1_over_via1;
constexpr Coord lowest_via_y   = tmpl::bias_centre + tmpl::bias_width / 2 + tmpl::bias_space + via_pad_half;
constexpr int   lowest_via_track = int((lowest_via_y + tmpl::m1_pitch - 1) / tmpl::m1_pitch);
constexpr Coord band_row       = tmpl::nwell_bottom - head_height;
constexpr Coord head_m1_top    = vdd_rail_bottom - rule::m1_wide_space;

static_assert(2 * rule::rhigh_implant_over + rule::extblock_space <= joined_space);
static_assert(tmpl::keepout_implant_band == rule::psd_width + tmpl::keepout_implant_nwell);

Coord round_up(Coord length) { return (length + tmpl::grid - 1) / tmpl::grid * tmpl::grid; }

// contacts of one head, centred in the stripe; the x of each left edge
std::vector<Coord> head_contacts(Coord x0, Coord w) {
    const int count = int((w - 2 * rule::poly_over_cont + rule::cont_space) / cont_pitch);
    const Coord row = count * cont_pitch - rule::cont_space;
    const Coord start = x0 + (w - row) / 2 / tmpl::grid * tmpl::grid;
    std::vector<Coord> found;
    for (int k = 0; k < count; ++k) found.push_back(start + k * cont_pitch);
    return found;
}

// An end head's Metal1 runs inward over the body until it holds the Metal1
// pad of a cut on the nearest track, so that the router may drop a via
// straight onto it. A lower end never takes track 3, where a cut's pad
// comes too close to the bias rail.
Rect end_pad(const std::vector<Coord> &columns, Coord cy, bool lower) {
    const Coord x0 = columns.front() - rule::m1_endcap_cont;
    const Coord x1 = columns.back() + rule::cont_size + rule::m1_endcap_cont;
    const Coord least = round_up((rule::m1_area + (x1 - x0) - 1) / (x1 - x0));
    const Coord centre = cy + rule::cont_size / 2;
    if (lower) {
        const int track = std::max(lowest_via_track, int((centre + tmpl::m1_pitch - 1) / tmpl::m1_pitch));
        const Coord y = track * tmpl::m1_pitch;
        const Coord bottom = std::min(cy, y - via_pad_half);
        return {x0, bottom, x1, std::max(y + via_pad_half, bottom + least)};
    }
    const Coord y = centre / tmpl::m1_pitch * tmpl::m1_pitch;
    const Coord top = std::max(cy + rule::cont_size, y + via_pad_half);
    return {x0, std::min(y - via_pad_half, top - least), x1, top};
}

}  // namespace

Resistor draw_rhigh(const Symbolic &source, Cell &cell, const SymDevice &device, const SymRow &row) {
    const int segments = device.fingers;
    const Coord pitch = device.w + rule::poly_space;
    const Coord left = column_x(device.column) + rule::salblock_over_poly;
    const Coord right = left + segments * pitch - rule::poly_space;
    const Coord y0 = row.y, y1 = y0 + 2 * head_height + device.l;
    const Coord lower_cy = y0 + rule::poly_over_cont;
    const Coord upper_cy = y1 - rule::poly_over_cont - rule::cont_size;

    Resistor resistor;
    resistor.device = &device;
    resistor.row = &row;
    resistor.poly = {left, y0, right, y1};
    resistor.body = {left - rule::salblock_over_poly, y0 + head_height, right + rule::salblock_over_poly,
                     y1 - head_height};
    resistor.implant = grown(resistor.poly, rule::rhigh_implant_over, rule::rhigh_implant_over);
    resistor.band = resistor.body.y0 >= tmpl::nwell_bottom;
    const Rect &implant = resistor.implant;

    if (lower_cy < bias_top() + tmpl::bias_space)
        refuse(source, device, "its row lies too close to the bias rail for the Metal1 of its lower heads (M1.e)");

    // lower band
    const Coord ceiling = tmpl::nwell_bottom - tmpl::keepout_implant_nwell;
    if (!resistor.band && resistor.body.y1 > tmpl::nwell_bottom)
        refuse(source, device, "its bodies cross the NWell's bottom edge at y = " + um(tmpl::nwell_bottom) +
                                   " um, so its row must lie at y = " + um(band_row) + " um or above");
    if (!resistor.band && implant.y1 > ceiling)
        refuse(source, device, "its implants end at y = " + um(implant.y1) +
                                   " um, past the keep-out of the NWell band's pSD at y = " + um(ceiling) +
                                   " um (pSD.b, EXTB.c)");

    // NWell band
    if (resistor.band) {
        const bool left_side = implant.x0 <= cell.width - implant.x1;
        const Coord side = left_side ? implant.x0 : cell.width - implant.x1;
        if (side < tmpl::keepout_implant_band)
            refuse(source, device, "its implants stand " + um(side) + " um from the " + (left_side ? "left" : "right") +
                                       " edge, inside the " + um(tmpl::keepout_implant_band) +
                                       " um that the NWell band's pSD needs beside them (pSD.a, pSD.b)");
        const Coord top = cell.height - tmpl::keepout_implant_top;
        if (implant.y1 > top)
            refuse(source, device, "its implants end at y = " + um(implant.y1) +
                                       " um, past the keep-out of a mirrored row's pSD at y = " + um(top) +
                                       " um (pSD.b, EXTB.c)");
    }

    // nets of the heads: the first end below the first segment, the joints
    // alternately above and below
    std::vector<std::string> bottom(segments), top(segments);
    bottom[0] = device.ends[0];
    for (int k = 0; k + 1 < segments; ++k) {
        auto &side = k % 2 == 0 ? top : bottom;
        side[k] = side[k + 1] = joint_net(device, k + 1);
    }
    (segments % 2 == 1 ? top : bottom)[segments - 1] = device.ends[1];

    // segments and heads
    for (int k = 0; k < segments; ++k) {
        const Coord x0 = left + k * pitch, x1 = x0 + device.w;
        cell.add(layer::GatPoly, {x0, y0, x1, y1});
        cell.add(layer::PolyRes, {x0, resistor.body.y0, x1, resistor.body.y1});
        const auto columns = head_contacts(x0, device.w);
        contacts(cell, columns, lower_cy, bottom[k]);
        contacts(cell, columns, upper_cy, top[k]);

        for (const bool lower : {true, false}) {
            const std::string &net = lower ? bottom[k] : top[k];
            const Coord cy = lower ? lower_cy : upper_cy;
            const bool is_end = net == device.ends[0] || net == device.ends[1];
            Rect metal1;
            if (is_end) {
                metal1 = end_pad(columns, cy, lower);
            } else if (k + 1 < segments && (lower ? bottom[k + 1] : top[k + 1]) == net) {
                const auto next = head_contacts(x0 + pitch, device.w);
                metal1 = {columns.front() - rule::m1_endcap_cont, cy,
                          next.back() + rule::cont_size + rule::m1_endcap_cont, cy + rule::cont_size};
            } else {
                continue;
            }
            cell.add(layer::Metal1, metal1, net);
            if (!lower && metal1.y1 > head_m1_top)
                refuse(source, device, "the Metal1 of its upper heads ends at y = " + um(metal1.y1) + " um, past y = " +
                                           um(head_m1_top) + " um, " + um(rule::m1_wide_space) +
                                           " um below the VDD rail (M1.e)");
        }
    }

    // implants and SalBlock over the whole resistor
    for (LayerId implant : {layer::pSD, layer::nSD, layer::EXTBlock}) cell.add(implant, resistor.implant);
    cell.add(layer::SalBlock, resistor.body);
    return resistor;
}

// ----------------------------------------------------------------------------
// P+ poly resistor
// ----------------------------------------------------------------------------

// Two horizontal legs joined by a bend at the right, a U folded once as the
// kit's rppd with b = 1 and ps = Gat.b, its body under SalBlock, PolyRes and
// EXTBlock and the band's pSD. Both heads stand at the left, their contact
// column exactly Rppd.c from the SalBlock edge.
//
// The SalBlock keeps half of Sal.b from the top edge, because two loads that
// meet across a VDD edge at any offset would otherwise leave a neck of
// SalBlock or EXTBlock. Two stacked loads then start 0.01 um below the NWell
// band, so a body that reaches below it stands on an NWell of its own, ended
// half of NW.b short of the side edges, and its stack on pSD of its own.
//
// A head on VDD rises straight to the VDD rail, or, where another head
// stands above it, along a strap in the lane left of the heads. A head on
// any other net drops straight to the band's bottom track, or, where another
// head stands below it, along a lead over the body right of the heads.
// Metal1 may cross a body, so two loads stacked in the band reach the VDD
// rail and the cell below without Metal2.
namespace {

constexpr Coord rppd_head   = rule::rppd_cont_salblock + rule::cont_size + rule::poly_over_cont;
constexpr Coord rppd_lane   = rule::m1_width + rule::m1_space;
constexpr Coord drop_bottom = tmpl::nwell_bottom - rule::m1_width / 2;

// SalBlock past the legs keeps the implants and the pSD past them too.
static_assert(rule::salblock_over_poly >= rule::rppd_extblock_over);
static_assert(rule::salblock_over_poly >= tmpl::keepout_rppd_psd);
static_assert(tmpl::keepout_inner + rppd_lane - rule::poly_over_cont - rule::rppd_extblock_over >=
              tmpl::keepout_implant);

// The NWell under a body keeps NW.b / 2 from the side edges, because the
// heads and the SalBlock past the bend keep more.
static_assert(tmpl::keepout_inner + rppd_lane + rule::cont_size + rule::rppd_cont_salblock >= tmpl::keepout_rppd_well);
static_assert(tmpl::keepout_salblock + rule::salblock_over_poly >= tmpl::keepout_rppd_well);

// whether a head of any rppd of the cell stands in the contact column of
// head k, above it or below it
bool head_beside(const Rppd &rppd, int k, bool above, const std::vector<Rppd> &all) {
    const Coord x0 = rppd.contact - rule::m1_space, x1 = rppd.contact + rule::cont_size + rule::m1_space;
    for (const Rppd &other : all)
        for (int j = 0; j < 2; ++j) {
            if (other.device == rppd.device && j == k) continue;
            if (other.contact + rule::cont_size <= x0 || other.contact >= x1) continue;
            if (above ? other.legs[j] > rppd.legs[k] : other.legs[j] < rppd.legs[k]) return true;
        }
    return false;
}

}  // namespace

Rppd place_rppd(const Symbolic &source, const SymDevice &device, const SymRow &row) {
    Rppd rppd;
    rppd.device = &device;
    rppd.lane = tmpl::keepout_inner + device.column * poly::pitch;
    rppd.contact = rppd.lane + rppd_lane;
    rppd.legs[0] = row.y;
    rppd.legs[1] = row.y + device.w + rule::poly_space;

    const Coord start = rppd.contact + rule::cont_size + rule::rppd_cont_salblock;
    const Coord end = start + device.l + device.w;
    const Coord top = rppd.legs[1] + device.w;
    rppd.poly = {start - rppd_head, row.y, end, top};
    rppd.body = {start, row.y - rule::salblock_over_poly, end + rule::salblock_over_poly,
                 top + rule::salblock_over_poly};
    rppd.implant = {rppd.poly.x0 - rule::rppd_extblock_over, rppd.body.y0, rppd.body.x1, rppd.body.y1};
    if (row.y < tmpl::nwell_bottom) rppd.well = {start, row.y, end, tmpl::nwell_bottom};

    if (row.y < tmpl::rppd_bottom || top > tmpl::rppd_top)
        refuse(source, device, "its GatPoly spans y = " + um(row.y) + " to " + um(top) + " um, but must lie from y = " +
                                   um(tmpl::rppd_bottom) + " to " + um(tmpl::rppd_top) + " um, at most " +
                                   um(tmpl::nwell_bottom - tmpl::rppd_bottom) +
                                   " um below the NWell band's bottom edge at " + um(tmpl::nwell_bottom) +
                                   " um and with its SalBlock " + um(tmpl::keepout_salblock) +
                                   " um below the top edge at " + um(tmpl::cell_height) + " um (Sal.c, Sal.b)");
    return rppd;
}

void draw_rppd(const Symbolic &source, Cell &cell, const Rppd &rppd, const std::vector<Rppd> &all) {
    const SymDevice &device = *rppd.device;
    const Coord w = device.w;
    const Coord start = rppd.body.x0, end = rppd.poly.x1;

    // legs, bend and the stack over them
    for (const Coord y : rppd.legs) {
        cell.add(layer::GatPoly, {rppd.poly.x0, y, end, y + w});
        cell.add(layer::PolyRes, {start, y, end, y + w});
    }
    const Rect bend{end - w, rppd.legs[0] + w, end, rppd.legs[1]};
    cell.add(layer::GatPoly, bend);
    cell.add(layer::PolyRes, bend);
    cell.add(layer::SalBlock, rppd.body);
    cell.add(layer::EXTBlock, rppd.implant);
    if (!rppd.well.empty()) {
        cell.add(layer::NWell, rppd.well);
        cell.add(layer::pSD, {rppd.implant.x0, rppd.implant.y0, rppd.implant.x1, tmpl::nwell_bottom});
    }

    // heads, the first end on the lower leg
    const Coord x0 = rppd.contact, x1 = x0 + rule::cont_size;
    for (int k = 0; k < 2; ++k) {
        const std::string &net = device.ends[k];
        const auto rows = head_contacts(rppd.legs[k], w);
        for (const Coord y : rows) cell.add(layer::Cont, {x0, y, x1, y + rule::cont_size}, net);
        const Coord pad0 = rows.front() - rule::m1_endcap_cont;
        const Coord pad1 = rows.back() + rule::cont_size + rule::m1_endcap_cont;

        if (net == "VDD") {
            const Coord rail = vdd_rail_bottom + rule::m1_width;
            if (!head_beside(rppd, k, true, all)) {
                cell.add(layer::Metal1, {x0, pad0, x1, rail}, net);
            } else {
                cell.add(layer::Metal1, {rppd.lane, pad0, x1, pad1}, net);
                cell.add(layer::Metal1, {rppd.lane, pad0, rppd.lane + rule::m1_width, rail}, net);
            }
            continue;
        }
        if (pad1 > vdd_rail_bottom - rule::m1_wide_space)
            refuse(source, device, "its head on net '" + net + "' ends its Metal1 at y = " + um(pad1) +
                                       " um, past y = " + um(vdd_rail_bottom - rule::m1_wide_space) + " um, " +
                                       um(rule::m1_wide_space) + " um below the VDD rail (M1.e)");
        if (!head_beside(rppd, k, false, all)) {
            cell.add(layer::Metal1, {x0, drop_bottom, x1, pad1}, net);
        } else {
            const Coord lead = x1 + rule::m1_space;
            cell.add(layer::Metal1, {x0, pad0, lead + rule::m1_width, pad1}, net);
            cell.add(layer::Metal1, {lead, drop_bottom, lead + rule::m1_width, pad1}, net);
        }
    }
}

// ----------------------------------------------------------------------------
// MOS transistor with vertical gates
// ----------------------------------------------------------------------------

namespace {
int gate_steps(Coord length) { return int((length + strip + poly::pitch - 1) / poly::pitch); }
}  // namespace

int device_columns(const SymDevice &device) { return device.fingers * gate_steps(device.l); }

namespace {
// The nearest gate edges of the other MOS devices of the row that share the
// contact column at x, left and right of it. A neighbour's longer gate can
// stand closer to the column than the device's own end, and a tongue drawn
// there must keep Gat.d from it.
std::pair<Coord, Coord> shared_column_gates(const Symbolic &source, const SymDevice &device, Coord x) {
    Coord left = std::numeric_limits<Coord>::min() / 2, right = std::numeric_limits<Coord>::max() / 2;
    for (const SymDevice &other : source.devices) {
        if (&other == &device || other.row != device.row || (other.type != "nmos" && other.type != "pmos")) continue;
        const Coord step = gate_steps(other.l) * poly::pitch;
        const Coord first = poly::origin + other.column * poly::pitch;
        const Coord last = first + other.fingers * step;
        if (last == x) left = std::max(left, last - step / 2 - other.l / 2 + other.l);
        if (first == x) right = std::min(right, first + step / 2 - other.l / 2);
    }
    return {left, right};
}
}  // namespace

// the net on contact column k of a device, drain and source swapped when flipped
const std::string &column_net(const SymDevice &device, bool flipped, int k) {
    return (k % 2 == 1) != flipped ? device.drain : device.source;
}

// Contacted diffusion at every column; gates between them. The gate fingers
// are joined by a GatPoly bar on the side away from the Activ row's rail
// (above an NMOS, below a PMOS), where the router picks up the gate. A tail
// (an NMOS on VBN) takes each finger down to a contact under the bias rail
// instead. An NMOS column on VSS reaches its rail through a diffusion tongue
// under the bias rail, and a PMOS column on VDD through a Metal1 bar.
void draw_mos(const Symbolic &source, Cell &cell, const SymDevice &device, const SymRow &row, bool flipped) {
    const bool pmos = device.type == "pmos";
    const bool tail = !pmos && device.gate == "VBN";
    const int steps = gate_steps(device.l);
    const Coord y0 = row.y, y1 = row.y + device.w;
    const Coord first = poly::origin + device.column * poly::pitch;
    const Coord last = first + device.fingers * steps * poly::pitch;
    const Coord half = rule::cont_size / 2;

    cell.add(layer::Activ, {first - half - rule::activ_over_cont, y0, last + half + rule::activ_over_cont, y1});

    // gate edges, for the tongues between them
    std::vector<std::pair<Coord, Coord>> gates;
    for (int finger = 0; finger < device.fingers; ++finger) {
        const Coord centre = first + (2 * finger + 1) * steps * poly::pitch / 2;
        gates.push_back({centre - device.l / 2, centre - device.l / 2 + device.l});
    }

    // contacted diffusion at each column
    for (int k = 0; k <= device.fingers; ++k) {
        const Coord cx = first + k * steps * poly::pitch;
        const std::string &net = column_net(device, flipped, k);

        // a VSS column wide enough for a contact goes down as a tongue,
        // unless a device of a lower row stands in the way; a narrower or
        // blocked one is left to the router's Metal2
        if (!pmos && net == "VSS") {
            Coord left = k > 0 ? gates[k - 1].second + rule::poly_activ_space : first - half - rule::activ_over_cont;
            Coord right = k < device.fingers ? gates[k].first - rule::poly_activ_space : last + half + rule::activ_over_cont;
            if (k == 0 || k == device.fingers) {
                const auto [near_left, near_right] = shared_column_gates(source, device, cx);
                left = std::max(left, near_left + rule::poly_activ_space);
                right = std::min(right, near_right - rule::poly_activ_space);
            }
            const auto under = contact_columns(left, right);
            const Rect tongue{left, tongue_bottom, right, y0};
            const bool blocked = std::any_of(cell.shapes.begin(), cell.shapes.end(), [&](const Shape &shape) {
                return (shape.layer == layer::Activ || shape.layer == layer::GatPoly) && shape.rect.y1 <= y0 &&
                       closer_than(shape.rect, tongue, rule::activ_space);
            });
            if (!under.empty() && right - left >= rule::activ_width && !blocked) {
                cell.add(layer::Activ, {left, tongue_bottom, right, y0}, net);
                contacts(cell, under, tongue_bottom + rule::activ_over_cont, net);
                continue;
            }
        }

        for (Coord cy = y0 + rule::activ_over_cont; cy + rule::cont_size <= y1 - rule::activ_over_cont; cy += cont_pitch)
            cell.add(layer::Cont, {cx - half, cy, cx + half, cy + rule::cont_size}, net);
        const Coord stretch = half_up(m1_min_length - (device.w - 2 * rule::activ_over_cont + 2 * rule::m1_endcap_cont));
        Coord bottom = y0 + rule::activ_over_cont - rule::m1_endcap_cont - stretch;
        Coord top = y1 - rule::activ_over_cont + rule::m1_endcap_cont + stretch;
        if (pmos && net == "VDD") top = vdd_rail_bottom + rule::m1_width;
        cell.add(layer::Metal1, {cx - half, bottom, cx + half, top}, net);
    }

    // tail gates, each down to its own contact under the bias rail
    if (tail) {
        const Coord pad = tmpl::bias_centre - half;
        if (device.l < rule::cont_size + 2 * rule::poly_over_cont)
            refuse(source, device, "a gate on VBN needs l of at least 0.3 um to hold its contact under the bias rail");
        if (y0 < pad + rule::cont_size + rule::poly_cont_activ)
            refuse(source, device, "its row lies too close to the bias rail for the gate contacts (Cnt.e)");
        for (const auto &[g0, g1] : gates) {
            const Coord mid = (g0 + g1) / 2 / tmpl::grid * tmpl::grid;
            cell.add(layer::GatPoly, {g0, pad - rule::poly_over_cont, g1, y1 + rule::poly_endcap}, device.gate);
            cell.add(layer::Cont, {mid - half, pad, mid + half, pad + rule::cont_size}, device.gate);
        }
        return;
    }

    // gates, joined by a bar with one contact
    const Coord bar = rule::cont_size + 2 * rule::poly_over_cont;
    const Coord reach = rule::poly_endcap + rule::poly_cont_activ - rule::poly_over_cont;
    const Coord bar0 = pmos ? y0 - reach - bar : y1 + reach;
    for (const auto &[g0, g1] : gates)
        cell.add(layer::GatPoly, {g0, std::min(y0 - rule::poly_endcap, bar0), g1, std::max(y1 + rule::poly_endcap, bar0 + bar)},
                 device.gate);
    const Coord left = gates.front().first, right = gates.back().second;
    const Coord mid = (left + right) / 2 / tmpl::grid * tmpl::grid;
    cell.add(layer::GatPoly, {std::min(left, mid - bar / 2), bar0, std::max(right, mid + bar / 2), bar0 + bar}, device.gate);
    cell.add(layer::Cont, {mid - half, bar0 + rule::poly_over_cont, mid + half, bar0 + rule::poly_over_cont + rule::cont_size},
             device.gate);
    const Coord pad = half_up(m1_min_length);
    cell.add(layer::Metal1, {mid - pad, bar0 + rule::poly_over_cont, mid + pad, bar0 + rule::poly_over_cont + rule::cont_size},
             device.gate);
}

}  // namespace ipcalm
