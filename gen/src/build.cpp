// ============================================================================
// build.cpp           template and device placement of one cell
// ============================================================================

#include "build.hpp"

#include <algorithm>
#include <map>
#include <set>

#include "router.hpp"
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
constexpr Coord vdd_rail_bottom = tmpl::cell_height - tmpl::rail_width / 2;
static_assert(ptie_bottom + rule::activ_over_cont + rule::cont_size + rule::m1_endcap_cont <= vss_rail_top);
static_assert(tongue_bottom + rule::activ_over_cont + rule::cont_size + rule::m1_endcap_cont <= vss_rail_top);
static_assert(ntie_top <= tmpl::cell_height - tmpl::keepout_top_activ);

Coord column_x(int column) { return poly::origin - rule::activ_over_cont - rule::cont_size / 2 + column * poly::pitch; }

// half of a length, rounded up to the grid; nothing for a length below zero
Coord half_up(Coord length) {
    if (length <= 0) return 0;
    return (length + 2 * tmpl::grid - 1) / (2 * tmpl::grid) * tmpl::grid;
}

Coord bias_bottom() { return tmpl::bias_centre - tmpl::bias_width / 2; }
Coord bias_top() { return tmpl::bias_centre + tmpl::bias_width / 2; }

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

[[noreturn]] void refuse(const Symbolic &source, const SymDevice &device, const std::string &reason) {
    throw SourceError(source.file, device.line, "device '" + device.name + "': " + reason);
}

// ----------------------------------------------------------------------------
// Template
// ----------------------------------------------------------------------------

void draw_template(Cell &cell) {
    const Coord w = cell.width, h = cell.height, half = tmpl::rail_width / 2;
    const Rect vss{0, -half, w, half}, vdd{0, h - half, w, h + half}, vbn{0, bias_bottom(), w, bias_top()};

    cell.add(layer::prBoundary, {0, 0, w, h});
    cell.add(layer::Metal1, vss, "VSS");
    cell.add(layer::Metal1, vdd, "VDD");
    cell.add(layer::Metal1, vbn, "VBN");
    cell.add(layer::Metal1Pin, vss, "VSS");
    cell.add(layer::Metal1Pin, vdd, "VDD");
    cell.add(layer::Metal1Pin, vbn, "VBN");
    cell.labels.push_back({"VSS", layer::Metal1Text, w / 2, 0});
    cell.labels.push_back({"VBN", layer::Metal1Text, w / 2, tmpl::bias_centre});
    cell.labels.push_back({"VDD", layer::Metal1Text, w / 2, h});
    cell.add(layer::NWell, {0, tmpl::nwell_bottom, w, h});
}

// pSD over the NWell band, drawn as rectangles around its openings. An
// opening around the stack of a resistor in the band runs from its bottom
// edge up through the top edge of the cell. One over an NWell tie stops
// below the top edge, and the pSD above it is drawn as a cap over the
// opened slabs. A piece that would be narrower than pSD.a is opened too.
void draw_psd(Cell &cell, const std::vector<Rect> &openings) {
    const Coord bottom = tmpl::nwell_bottom;

    // slabs between the side edges of the openings
    std::vector<Coord> edges{0, cell.width};
    for (const Rect &opening : openings)
        for (const Coord x : {opening.x0, opening.x1}) edges.push_back(std::clamp(x, Coord{0}, cell.width));
    std::sort(edges.begin(), edges.end());
    edges.erase(std::unique(edges.begin(), edges.end()), edges.end());
    const std::size_t slabs = edges.size() - 1;

    // the pSD's top over each slab
    std::vector<Coord> tops(slabs, cell.height);
    for (std::size_t k = 0; k < slabs; ++k)
        for (const Rect &opening : openings)
            if (opening.x0 < edges[k + 1] && edges[k] < opening.x1)
                tops[k] = std::min(tops[k], std::max(opening.y0, bottom));

    // slivers, first too low, then too narrow at each height from the bottom up
    for (Coord &top : tops)
        if (top - bottom < rule::psd_width) top = bottom;
    std::vector<Coord> levels = tops;
    std::sort(levels.begin(), levels.end());
    levels.erase(std::unique(levels.begin(), levels.end()), levels.end());
    for (const Coord level : levels)
        for (std::size_t k = 0; k < slabs;) {
            std::size_t end = k;
            while (end < slabs && tops[end] > level) ++end;
            if (end > k && edges[end] - edges[k] < rule::psd_width)
                std::fill(tops.begin() + k, tops.begin() + end, level);
            k = std::max(end, k + 1);
        }

    // one rectangle for each run of slabs of one top
    for (std::size_t k = 0; k < slabs;) {
        std::size_t end = k + 1;
        while (end < slabs && tops[end] == tops[k]) ++end;
        if (tops[k] > bottom) cell.add(layer::pSD, {edges[k], bottom, edges[end], tops[k]});
        k = end;
    }

    // caps over each run of opened slabs whose openings all stop below the top edge
    for (std::size_t k = 0; k < slabs;) {
        if (tops[k] == cell.height) {
            ++k;
            continue;
        }
        std::size_t end = k + 1;
        while (end < slabs && tops[end] < cell.height) ++end;
        bool closed = true;
        Coord cap = bottom;
        for (const Rect &opening : openings)
            if (opening.x0 < edges[end] && edges[k] < opening.x1) {
                closed = closed && opening.y1 < cell.height;
                cap = std::max(cap, opening.y1);
            }
        if (closed) cell.add(layer::pSD, {edges[k], cap, edges[end], cell.height});
        k = end;
    }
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
constexpr Coord ntie_side = tmpl::keepout_opening + rule::psd_activ_space;
static_assert(tmpl::keepout_opening == rule::psd_width);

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
//
// A packed capacitor stands in a cell with no substrate tie. Its spine lies
// against the GatPoly side keep-out, its body Cnt.e past the spine's contact
// and its tongue under the whole body, so that a narrow cell holds the
// widest gate its keep-outs allow.
constexpr Coord packed_spine = tmpl::keepout_inner;
constexpr Coord packed_body  = packed_spine + rule::poly_over_cont + rule::cont_size + rule::poly_cont_activ;
static_assert(packed_body >= packed_spine + spine_width + rule::poly_activ_space);
static_assert(packed_body >= tmpl::keepout_activ);

void draw_moscap(const Symbolic &source, Cell &cell, const SymDevice &device, const SymRow &row) {
    if (device.gate != "VBN") refuse(source, device, "a moscap's gate must be on VBN, the bias rail it reaches");
    if (device.source != "VSS") refuse(source, device, "a moscap's source must be on VSS, the rail its tongue reaches");
    const Coord offset = device.packed ? 0 : tongue_offset;
    if (device.w < offset + rule::activ_over_cont * 2 + rule::cont_size)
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
constexpr Coord head_height    = rule::salblock_cont + rule::cont_size + rule::poly_over_cont;
constexpr Coord via_pad_half   = rule::via1_size / 2 + rule::m1_over_via1;
constexpr Coord lowest_via_y   = tmpl::bias_centre + tmpl::bias_width / 2 + tmpl::bias_space + via_pad_half;
constexpr int   lowest_via_track = int((lowest_via_y + tmpl::m1_pitch - 1) / tmpl::m1_pitch);
constexpr Coord joined_space   = rule::salblock_space + 2 * rule::salblock_over_poly;

// A stack in the NWell band opens the band's pSD around its implants, so
// P+ Activ and PFET gates beside it keep their pSD enclosure past the opening.
constexpr Coord band_row       = tmpl::nwell_bottom - head_height;
constexpr Coord pactiv_space   = tmpl::keepout_implant_nwell + rule::psd_over_pactiv_nw;
constexpr Coord pgate_space    = tmpl::keepout_implant_nwell + rule::psd_over_pgate;
constexpr Coord head_m1_top    = vdd_rail_bottom - rule::m1_wide_space;

static_assert(2 * rule::rhigh_implant_over + rule::extblock_space <= joined_space);
static_assert(tmpl::keepout_implant_band == rule::psd_width + tmpl::keepout_implant_nwell);

struct Resistor {
    const SymDevice *device = nullptr;
    const SymRow *row = nullptr;
    bool band = false;  // bodies in the NWell band
    Rect poly;          // every segment, heads included
    Rect body;          // SalBlock
    Rect implant;       // pSD, nSD and EXTBlock
};

// the band's pSD opening around a stack in the band
Rect psd_opening(const Cell &cell, const Resistor &resistor) {
    const Rect grown_box = grown(resistor.implant, tmpl::keepout_implant_nwell, tmpl::keepout_implant_nwell);
    return {grown_box.x0, grown_box.y0, grown_box.x1, cell.height};
}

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
// MOS transistor with vertical gates
// ----------------------------------------------------------------------------

int gate_steps(Coord length) { return int((length + strip + poly::pitch - 1) / poly::pitch); }
int device_columns(const SymDevice &device) { return device.fingers * gate_steps(device.l); }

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
            const Coord left = k > 0 ? gates[k - 1].second + rule::poly_activ_space : first - half - rule::activ_over_cont;
            const Coord right = k < device.fingers ? gates[k].first - rule::poly_activ_space : last + half + rule::activ_over_cont;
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

// Devices that share an end column with a neighbour turn so that the shared
// net lies on it. A device with no neighbour turns its drain towards the
// nearer side of the cell.
std::map<const SymDevice *, bool> orientations(const Symbolic &source, Coord width) {
    std::map<std::string, std::vector<const SymDevice *>> rows;
    for (const SymDevice &device : source.devices)
        if (device.type == "nmos" || device.type == "pmos") rows[device.row].push_back(&device);

    std::map<const SymDevice *, bool> flipped;
    for (auto &[name, devices] : rows) {
        std::sort(devices.begin(), devices.end(),
                  [](const SymDevice *a, const SymDevice *b) { return a->column < b->column; });
        for (std::size_t j = 0; j < devices.size(); ++j) {
            const SymDevice &device = *devices[j];
            const SymDevice *left = j > 0 && devices[j - 1]->column + device_columns(*devices[j - 1]) == device.column
                                        ? devices[j - 1] : nullptr;
            const SymDevice *right = j + 1 < devices.size() && device.column + device_columns(device) == devices[j + 1]->column
                                         ? devices[j + 1] : nullptr;
            auto fits = [&](bool turn) {
                if (left && column_net(device, turn, 0) != column_net(*left, flipped[left], left->fingers)) return false;
                if (right && !left) {
                    const std::string &shared = column_net(device, turn, device.fingers);
                    if (shared != right->drain && shared != right->source) return false;
                }
                return true;
            };
            bool turn = false;
            if (!left && !right) {
                const Coord centre = poly::origin + (device.column * 2 + device_columns(device)) * poly::pitch / 2;
                turn = device.fingers % 2 == 1 && centre < width / 2;
            }
            if (!fits(turn)) turn = !turn;
            if (!fits(turn)) refuse(source, device, "no turn of it puts a shared net on the column it shares with its neighbour");
            flipped[&device] = turn;
        }
    }
    return flipped;
}

// ----------------------------------------------------------------------------
// Resistor spacing
// ----------------------------------------------------------------------------

// Resistors of one row that stand closer than their stacks may stand apart
// share one stack, which needs one body length.
std::set<std::pair<const SymDevice *, const SymDevice *>> joined_stacks(const Symbolic &source,
                                                                        std::vector<Resistor> resistors) {
    std::sort(resistors.begin(), resistors.end(), [](const Resistor &a, const Resistor &b) {
        return a.row != b.row ? a.row->name < b.row->name : a.poly.x0 < b.poly.x0;
    });
    std::set<std::pair<const SymDevice *, const SymDevice *>> joined;
    for (std::size_t k = 1; k < resistors.size(); ++k) {
        const Resistor &a = resistors[k - 1], &b = resistors[k];
        if (a.row != b.row || b.poly.x0 - a.poly.x1 >= joined_space) continue;
        if (a.device->l != b.device->l)
            refuse(source, *b.device, "stands within " + um(joined_space) + " um of device '" + a.device->name +
                                          "' in row '" + a.row->name + "' with another l, so their implants cannot be joined");
        joined.insert({a.device, b.device});
        joined.insert({b.device, a.device});
    }
    return joined;
}

void join_stacks(Cell &cell, const std::vector<Resistor> &resistors,
                 const std::set<std::pair<const SymDevice *, const SymDevice *>> &joined) {
    for (const Resistor &a : resistors)
        for (const Resistor &b : resistors) {
            if (!joined.count({a.device, b.device}) || a.poly.x0 >= b.poly.x0) continue;
            if (b.implant.x0 > a.implant.x1)
                for (LayerId implant : {layer::pSD, layer::nSD, layer::EXTBlock})
                    cell.add(implant, {a.implant.x1, a.implant.y0, b.implant.x0, a.implant.y1});
            if (b.body.x0 > a.body.x1) cell.add(layer::SalBlock, {a.body.x1, a.body.y0, b.body.x0, a.body.y1});
        }
}

// The resistor's stack against every shape of the other devices and pins:
// pSD.b, pSD.c, pSD.d, pSD.i, pSD.j, EXTB.c, Sal.b, Sal.d, Sal.e, Gat.b and
// M1.b. P+ Activ and PFET gates are measured from a band stack's implants
// and from the pSD opening above them.
void check_resistor(const Symbolic &source, const Cell &cell, const Resistor &resistor,
                    const std::vector<const SymDevice *> &owner,
                    const std::set<std::pair<const SymDevice *, const SymDevice *>> &joined) {
    const SymDevice &device = *resistor.device;
    auto too_close = [&](const std::string &what, const Rect &rect, const std::string &other) {
        refuse(source, device, "too close to " + other + " for its " + what + " at (" + um(rect.x0) + ", " +
                                   um(rect.y0) + ")-(" + um(rect.x1) + ", " + um(rect.y1) + ") um");
    };
    const Rect column{resistor.implant.x0, resistor.implant.y0, resistor.implant.x1, cell.height};
    auto pmos = [&](std::size_t k) { return resistor.band && owner[k] && owner[k]->type == "pmos"; };

    // gates, each with whether it is a PFET's
    std::vector<std::pair<Rect, bool>> gates;
    for (const Shape &shape : cell.shapes)
        if (shape.layer == layer::GatPoly)
            for (std::size_t k = 0; k < cell.shapes.size(); ++k) {
                const Rect &a = cell.shapes[k].rect;
                if (!(cell.shapes[k].layer == layer::Activ)) continue;
                const Rect gate{std::max(a.x0, shape.rect.x0), std::max(a.y0, shape.rect.y0),
                                std::min(a.x1, shape.rect.x1), std::min(a.y1, shape.rect.y1)};
                if (!gate.empty()) gates.push_back({gate, pmos(k)});
            }

    for (std::size_t k = 0; k < cell.shapes.size(); ++k) {
        const Shape &shape = cell.shapes[k];
        const SymDevice *other = owner[k];
        if (other == &device) continue;
        const bool partner = other && joined.count({&device, other});
        const Rect &rect = shape.rect;

        if (shape.layer == layer::Metal1 && !(rect.x0 == 0 && rect.x1 == cell.width))
            for (std::size_t m = 0; m < cell.shapes.size(); ++m) {
                const Shape &own = cell.shapes[m];
                if (owner[m] == &device && own.layer == layer::Metal1 && own.net != shape.net &&
                    closer_than(own.rect, rect, rule::m1_space))
                    too_close("Metal1 on net '" + own.net + "'", rect, "Metal1 of net '" + shape.net + "' (M1.b)");
            }
        if (!other || partner) continue;

        if (shape.layer == layer::pSD || shape.layer == layer::nSD || shape.layer == layer::EXTBlock) {
            if (closer_than(resistor.implant, rect, rule::extblock_space))
                too_close("implants", rect, "another implant (pSD.b, EXTB.b, EXTB.c)");
        } else if (shape.layer == layer::SalBlock) {
            if (closer_than(resistor.body, rect, rule::salblock_space)) too_close("SalBlock", rect, "SalBlock (Sal.b)");
        } else if (shape.layer == layer::Activ) {
            if (pmos(k) && closer_than(column, rect, pactiv_space))
                too_close("implants", rect, "P+ Activ (pSD.b, pSD.c)");
            if (closer_than(resistor.implant, rect, rule::psd_activ_space)) too_close("implants", rect, "Activ (pSD.d)");
            if (closer_than(resistor.body, rect, rule::salblock_unrelated)) too_close("SalBlock", rect, "Activ (Sal.d)");
        } else if (shape.layer == layer::GatPoly) {
            if (closer_than(resistor.body, rect, rule::salblock_unrelated)) too_close("SalBlock", rect, "GatPoly (Sal.d)");
            if (closer_than(resistor.poly, rect, rule::poly_space)) too_close("GatPoly", rect, "GatPoly (Gat.b)");
        } else if (shape.layer == layer::Cont) {
            if (closer_than(resistor.body, rect, rule::salblock_cont)) too_close("SalBlock", rect, "a contact (Sal.e)");
        }
    }
    for (const auto &[gate, pfet] : gates) {
        if (pfet && closer_than(column, gate, pgate_space)) too_close("implants", gate, "a PFET gate (pSD.b, pSD.i)");
        if (closer_than(resistor.implant, gate, rule::psd_ngate_space)) too_close("implants", gate, "a gate (pSD.j)");
    }
}

// ----------------------------------------------------------------------------
// Pins
// ----------------------------------------------------------------------------

// A pin is a Metal1 bar on its track, tall enough to enclose a cut, from
// the first to the last Metal2 track of its span.
constexpr Coord pin_half_height = rule::via1_size / 2 + rule::m1_over_via1;
constexpr Coord pin_end = rule::via1_size / 2 + rule::m1_endcap_via1;

void draw_pin(Cell &cell, const SymPin &pin) {
    const Coord x0 = std::max(tmpl::m2_offset + pin.from * tmpl::m2_pitch - pin_end, tmpl::keepout_inner);
    const Coord x1 = std::min(tmpl::m2_offset + pin.to * tmpl::m2_pitch + pin_end, cell.width - tmpl::keepout_inner);
    const Coord y = pin.track * tmpl::m1_pitch;
    const Rect rect{x0, y - pin_half_height, x1, y + pin_half_height};
    cell.add(layer::Metal1, rect, pin.name);
    cell.add(layer::Metal1Pin, rect, pin.name);
    cell.labels.push_back({pin.name, layer::Metal1Text, (x0 + x1) / 2 / tmpl::grid * tmpl::grid, y});
}

// ----------------------------------------------------------------------------
// Wiring
// ----------------------------------------------------------------------------

// Every net whose Metal1 lies in more than one piece goes to the router.
void route_cell(const Symbolic &source, Cell &cell) {
    RouteRequest request;
    request.cell = cell.name;
    request.width = cell.width;
    request.fixed = cell.shapes;
    for (const SymPin &pin : source.pins) request.pins.push_back({pin.name, pin.from, pin.to});

    std::set<std::string> nets;
    for (const Shape &shape : cell.shapes)
        if (shape.layer == layer::Metal1 && !shape.net.empty()) nets.insert(shape.net);
    for (const std::string &net : nets)
        if (metal1_pieces(cell.shapes, net).size() > 1) request.nets.push_back(net);
    if (request.nets.empty()) return;

    try {
        const RouteResult result = route(request);
        cell.shapes.insert(cell.shapes.end(), result.shapes.begin(), result.shapes.end());
    } catch (const RouteError &error) {
        throw SourceError(source.file, 0, error.what());
    }
}

// Rails, NWell and the NWell band's pSD run to the side edges, every other
// layer keeps out.
bool clear_of_sides(const Cell &cell, const Shape &shape) {
    Coord keepout = 0;
    if (shape.layer == layer::Activ)
        keepout = tmpl::keepout_activ;
    else if (shape.layer == layer::GatPoly || shape.layer == layer::Cont || shape.layer == layer::Via1 ||
             shape.layer == layer::Metal2 || shape.layer == layer::PolyRes)
        keepout = tmpl::keepout_inner;
    else if (shape.layer == layer::pSD || shape.layer == layer::nSD || shape.layer == layer::EXTBlock)
        keepout = tmpl::keepout_implant;
    else if (shape.layer == layer::SalBlock)
        keepout = tmpl::keepout_salblock;
    else if (shape.layer == layer::Metal1 && !(shape.rect.x0 == 0 && shape.rect.x1 == cell.width))
        keepout = tmpl::keepout_inner;
    return shape.rect.x0 >= keepout && shape.rect.x1 <= cell.width - keepout;
}

}  // namespace

// ----------------------------------------------------------------------------
// Cell
// ----------------------------------------------------------------------------

Cell place_cell(const Symbolic &source) {
    Cell cell;
    cell.name = source.cell;
    cell.lef_class = source.lef_class == "welltap" ? "CORE WELLTAP" : source.lef_class == "spacer" ? "CORE SPACER" : "CORE";
    cell.width = source.sites * tmpl::site_width;
    cell.height = tmpl::cell_height;
    draw_template(cell);

    std::map<std::string, const SymRow *> rows;
    for (const SymRow &row : source.rows) rows[row.name] = &row;

    const auto flipped = orientations(source, cell.width);
    std::vector<Rect> openings;
    std::vector<Resistor> resistors;
    std::vector<const SymDevice *> owner(cell.shapes.size(), nullptr);
    for (const SymDevice &device : source.devices) {
        const std::size_t before = cell.shapes.size();
        if (device.type == "ptap") {
            draw_ptap(cell, device);
        } else if (device.type == "ntap") {
            openings.push_back(draw_ntap(source, cell, device));
        } else {
            auto found = rows.find(device.row);
            if (found == rows.end()) refuse(source, device, "unknown row '" + device.row + "'");
            const std::string kind = device.type == "pmos" ? "p" : device.type == "rhigh" ? "r" : "n";
            if (found->second->kind != kind)
                refuse(source, device, "a " + device.type + " cannot stand in row '" + device.row + "' of kind " +
                                           found->second->kind);
            if (device.type == "moscap")
                draw_moscap(source, cell, device, *found->second);
            else if (device.type == "rhigh")
                resistors.push_back(draw_rhigh(source, cell, device, *found->second));
            else
                draw_mos(source, cell, device, *found->second, flipped.at(&device));
        }
        for (std::size_t k = before; k < cell.shapes.size(); ++k)
            if (!clear_of_sides(cell, cell.shapes[k]))
                refuse(source, device, "a " + std::to_string(cell.shapes[k].layer.number) + "/" +
                                           std::to_string(cell.shapes[k].layer.datatype) +
                                           " shape reaches into the side keep-out");
        owner.resize(cell.shapes.size(), &device);
    }
    // A stack's opening runs through the top edge and a tie's does not, so
    // where the two merged the cap over the tie would be left out.
    const bool ntie = std::any_of(source.devices.begin(), source.devices.end(),
                                  [](const SymDevice &device) { return device.type == "ntap"; });
    for (const Resistor &resistor : resistors)
        if (resistor.band) {
            if (ntie)
                refuse(source, *resistor.device,
                       "a resistor in the NWell band cannot stand in a cell with an NWell tie, whose pSD opening "
                       "stops below the top edge");
            openings.push_back(psd_opening(cell, resistor));
        }
    draw_psd(cell, openings);

    for (const SymPin &pin : source.pins) draw_pin(cell, pin);
    owner.resize(cell.shapes.size(), nullptr);

    // resistors against the devices and pins around them
    const auto joined = joined_stacks(source, resistors);
    for (const Resistor &resistor : resistors) check_resistor(source, cell, resistor, owner, joined);
    join_stacks(cell, resistors, joined);

    // shared diffusion columns are drawn by both devices
    std::vector<Shape> unique;
    for (const Shape &shape : cell.shapes)
        if (std::none_of(unique.begin(), unique.end(), [&](const Shape &kept) {
                return kept.layer == shape.layer && kept.rect == shape.rect && kept.net == shape.net;
            }))
            unique.push_back(shape);
    cell.shapes = std::move(unique);

    // pins in port order
    for (const std::string &port : source.ports) {
        Pin pin{port, "INOUT", "SIGNAL", false};
        if (port == "VDD" || port == "VBN") pin.use = "POWER";
        if (port == "VSS") pin.use = "GROUND";
        pin.abutment = port == "VDD" || port == "VSS";
        for (const SymPin &sym : source.pins)
            if (sym.name == port) pin.direction = sym.direction == "input" ? "INPUT" : "OUTPUT";
        cell.pins.push_back(pin);
    }
    return cell;
}

// pins are placed first, then the nets between them
Cell build_cell(const Symbolic &source) {
    Cell cell = place_cell(source);
    route_cell(source, cell);
    return cell;
}

}  // namespace ipcalm
