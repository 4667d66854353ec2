// ============================================================================
// build.cpp           template and device placement of one cell
// ============================================================================

#include "build.hpp"

#include <algorithm>
#include <map>
#include <set>

#include "router.hpp"

namespace ipcalm {

namespace {

// ----------------------------------------------------------------------------
// Fixed heights of the template's devices (nm)
// ----------------------------------------------------------------------------

// The substrate tie's pSD keeps pSD.b / 2 from the bottom edge, because a
// tie of the mirrored row may stand at any offset beside it.
constexpr Coord ptie_bottom   = tmpl::keepout_bottom_psd + rule::psd_over_pactiv;
constexpr Coord ptie_top      = ptie_bottom + 2 * rule::activ_over_cont + rule::cont_size;
constexpr Coord ntie_top      = tmpl::cell_height - tmpl::keepout_top_activ;
constexpr Coord ntie_bottom   = ntie_top - 2 * rule::activ_over_cont - rule::cont_size;
constexpr Coord tongue_bottom = tmpl::keepout_bottom_nactiv;
constexpr Coord tongue_offset = 950;     // room for a tie and the gate pad
constexpr Coord cont_pitch    = rule::cont_size + rule::cont_space;
constexpr Coord strip         = rule::cont_gate_space * 2 + rule::cont_size;  // contacted diffusion between gates
constexpr Coord strip_end     = rule::activ_over_cont + rule::cont_size + rule::cont_gate_space;
constexpr Coord spine_width   = rule::cont_size + 2 * rule::poly_over_cont;
constexpr Coord m1_min_length = (rule::m1_area + rule::m1_width - 1) / rule::m1_width;  // M1.d at minimum width

// The rails themselves cover the contacts of both ties and of the moscap's
// tongue, so no tie needs a Metal1 tab. The NWell tie's contacts sit 0.03 um
// inside the VDD rail, which M1.c allows because the rail runs on past them.
constexpr Coord vss_rail_top    = tmpl::rail_width / 2;
constexpr Coord vdd_rail_bottom = tmpl::cell_height - tmpl::rail_width / 2;
static_assert(ptie_bottom + rule::activ_over_cont + rule::cont_size + rule::m1_endcap_cont <= vss_rail_top);
static_assert(tongue_bottom + rule::activ_over_cont + rule::cont_size + rule::m1_endcap_cont <= vss_rail_top);
static_assert(ntie_bottom + rule::activ_over_cont - rule::m1_over_cont >= vdd_rail_bottom);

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

// pSD over the NWell band, opened across the cell over each NWell tie
void draw_psd(Cell &cell, const std::vector<Rect> &openings) {
    Coord top = cell.height;
    for (const Rect &opening : openings) top = std::min(top, opening.y0);
    if (top > tmpl::nwell_bottom) cell.add(layer::pSD, {0, tmpl::nwell_bottom, cell.width, top});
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

Rect draw_ntap(Cell &cell, const SymDevice &device) {
    const Coord x0 = column_x(device.column), x1 = x0 + device.w;
    const auto columns = contact_columns(x0, x1);
    const Coord cy = ntie_bottom + rule::activ_over_cont;

    cell.add(layer::Activ, {x0, ntie_bottom, x1, ntie_top}, device.net);
    contacts(cell, columns, cy, device.net);
    return {0, ntie_bottom - rule::psd_activ_space, cell.width, cell.height};
}

// ----------------------------------------------------------------------------
// MOS capacitor
// ----------------------------------------------------------------------------

// Horizontal gates over one Activ body. The gate reaches the bias rail
// through a GatPoly spine and a contact under the rail, and the source
// reaches VSS through a diffusion tongue under the bias rail, so that no
// Metal2 is used and the cell's Metal2 stays free.
void draw_moscap(const Symbolic &source, Cell &cell, const SymDevice &device, const SymRow &row) {
    if (device.gate != "VBN") refuse(source, device, "a moscap's gate must be on VBN, the bias rail it reaches");
    if (device.source != "VSS") refuse(source, device, "a moscap's source must be on VSS, the rail its tongue reaches");
    if (device.w < tongue_offset + rule::activ_over_cont * 2 + rule::cont_size)
        refuse(source, device, "w is too small to leave room for the tongue to VSS");
    if (row.y < tmpl::bias_centre + rule::cont_size / 2 + rule::poly_cont_activ)
        refuse(source, device, "its row lies too close to the bias rail for the gate contact (Cnt.e)");

    const Coord x0 = column_x(device.column);
    const Coord spine0 = x0 + 150, spine1 = spine0 + spine_width;
    const Coord body0 = x0 + 600, body1 = body0 + device.w;
    const Coord y0 = row.y;
    const Coord y1 = y0 + device.fingers * (strip + device.l) + strip_end;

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
    const Coord tongue0 = body0 + tongue_offset;
    const auto under = contact_columns(tongue0, body1);
    cell.add(layer::Activ, {tongue0, tongue_bottom, body1, y0}, device.source);
    contacts(cell, under, tongue_bottom + rule::activ_over_cont, device.source);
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

        // a VSS column wide enough for a contact goes down as a tongue;
        // a narrower one is left to the router's Metal2
        if (!pmos && net == "VSS") {
            const Coord left = k > 0 ? gates[k - 1].second + rule::poly_activ_space : first - half - rule::activ_over_cont;
            const Coord right = k < device.fingers ? gates[k].first - rule::poly_activ_space : last + half + rule::activ_over_cont;
            const auto under = contact_columns(left, right);
            if (!under.empty() && right - left >= rule::activ_width) {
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

// Rails, NWell and pSD run to the side edges, every other layer keeps out.
bool clear_of_sides(const Cell &cell, const Shape &shape) {
    Coord keepout = 0;
    if (shape.layer == layer::Activ)
        keepout = tmpl::keepout_activ;
    else if (shape.layer == layer::GatPoly || shape.layer == layer::Cont || shape.layer == layer::Via1 ||
             shape.layer == layer::Metal2)
        keepout = tmpl::keepout_inner;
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
    cell.lef_class = source.lef_class == "welltap" ? "CORE WELLTAP" : "CORE";
    cell.width = source.sites * tmpl::site_width;
    cell.height = tmpl::cell_height;
    draw_template(cell);

    std::map<std::string, const SymRow *> rows;
    for (const SymRow &row : source.rows) rows[row.name] = &row;

    const auto flipped = orientations(source, cell.width);
    std::vector<Rect> openings;
    for (const SymDevice &device : source.devices) {
        const std::size_t before = cell.shapes.size();
        if (device.type == "ptap") {
            draw_ptap(cell, device);
        } else if (device.type == "ntap") {
            openings.push_back(draw_ntap(cell, device));
        } else {
            auto found = rows.find(device.row);
            if (found == rows.end()) refuse(source, device, "unknown row '" + device.row + "'");
            const std::string kind = device.type == "pmos" ? "p" : "n";
            if (found->second->kind != kind)
                refuse(source, device, "a " + device.type + " cannot stand in row '" + device.row + "' of kind " +
                                           found->second->kind);
            if (device.type == "moscap")
                draw_moscap(source, cell, device, *found->second);
            else
                draw_mos(source, cell, device, *found->second, flipped.at(&device));
        }
        for (std::size_t k = before; k < cell.shapes.size(); ++k)
            if (!clear_of_sides(cell, cell.shapes[k]))
                refuse(source, device, "a " + std::to_string(cell.shapes[k].layer.number) + "/" +
                                           std::to_string(cell.shapes[k].layer.datatype) +
                                           " shape reaches into the side keep-out");
    }
    draw_psd(cell, openings);

    for (const SymPin &pin : source.pins) draw_pin(cell, pin);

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
