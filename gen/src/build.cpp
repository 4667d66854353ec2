// ============================================================================
// build.cpp           template and device placement of one cell
// ============================================================================

#include "build.hpp"

#include <algorithm>
#include <map>
#include <set>

#include "devices.hpp"
#include "router.hpp"
#include "units.hpp"

namespace ipcalm {

namespace {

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

// the band's pSD opening around a stack in the band
Rect psd_opening(const Cell &cell, const Resistor &resistor) {
    const Rect grown_box = grown(resistor.implant, tmpl::keepout_implant_nwell, tmpl::keepout_implant_nwell);
    return {grown_box.x0, grown_box.y0, grown_box.x1, cell.height};
}

// ----------------------------------------------------------------------------
// Orientation
// ----------------------------------------------------------------------------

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

[[noreturn]] void refuse_close(const Symbolic &source, const SymDevice &device, const std::string &what,
                               const Rect &rect, const std::string &other) {
    refuse(source, device, "too close to " + other + " for its " + what + " at (" + um(rect.x0) + ", " +
                               um(rect.y0) + ")-(" + um(rect.x1) + ", " + um(rect.y1) + ") um");
}

// M1.b between the device's own Metal1 and another net's shape, rails aside
void check_metal1_space(const Symbolic &source, const Cell &cell, const SymDevice &device,
                        const std::vector<const SymDevice *> &owner, const Shape &shape) {
    const Rect &rect = shape.rect;
    if (!(shape.layer == layer::Metal1) || (rect.x0 == 0 && rect.x1 == cell.width)) return;
    for (std::size_t m = 0; m < cell.shapes.size(); ++m) {
        const Shape &own = cell.shapes[m];
        if (owner[m] == &device && own.layer == layer::Metal1 && own.net != shape.net &&
            closer_than(own.rect, rect, rule::m1_space))
            refuse_close(source, device, "Metal1 on net '" + own.net + "'", rect,
                         "Metal1 of net '" + shape.net + "' (M1.b)");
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
        refuse_close(source, device, what, rect, other);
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

        check_metal1_space(source, cell, device, owner, shape);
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

// An rppd against every shape of the other devices and pins, and against
// the openings of the band's pSD: Rppd.b, Rppd.c, EXTB.b, EXTB.c, Sal.b,
// Sal.d, Sal.e, Gat.b and M1.b. Two rppd whose SalBlock or EXTBlock overlap
// share them, as the loads of one cell stacked in the band do. Below the
// band, Sal.d from the SalBlock, which lies Sal.c past the body and as low as
// the pSD under the stack, also keeps N+ Activ NW.d from the body's NWell and
// pSD.d from that pSD, and with a gate's endcap keeps the gate pSD.j from it.
static_assert(rule::salblock_unrelated + rule::salblock_over_poly >= rule::nwell_to_nactiv);
static_assert(rule::salblock_unrelated >= rule::psd_activ_space);
static_assert(rule::salblock_unrelated + rule::poly_endcap >= rule::psd_ngate_space);

void check_rppd(const Symbolic &source, const Cell &cell, const Rppd &rppd, const std::vector<const SymDevice *> &owner,
                const std::vector<Rect> &openings) {
    const SymDevice &device = *rppd.device;
    auto too_close = [&](const std::string &what, const Rect &rect, const std::string &other) {
        refuse_close(source, device, what, rect, other);
    };
    std::vector<Rect> poly, bodies;
    for (std::size_t m = 0; m < cell.shapes.size(); ++m) {
        if (owner[m] != &device) continue;
        if (cell.shapes[m].layer == layer::GatPoly) poly.push_back(cell.shapes[m].rect);
        if (cell.shapes[m].layer == layer::PolyRes) bodies.push_back(cell.shapes[m].rect);
    }
    auto any_closer = [](const std::vector<Rect> &own, const Rect &rect, Coord space) {
        return std::any_of(own.begin(), own.end(), [&](const Rect &mine) { return closer_than(mine, rect, space); });
    };

    for (const Rect &opening : openings)
        if (closer_than(rppd.poly, opening, tmpl::keepout_rppd_psd))
            too_close("GatPoly", opening, "an opening of the NWell band's pSD (Rppd.b)");

    for (std::size_t k = 0; k < cell.shapes.size(); ++k) {
        const Shape &shape = cell.shapes[k];
        const SymDevice *other = owner[k];
        if (other == &device) continue;
        const Rect &rect = shape.rect;

        check_metal1_space(source, cell, device, owner, shape);
        if (!other) continue;
        const bool sibling = other->type == "rppd";

        if (shape.layer == layer::pSD || shape.layer == layer::nSD || shape.layer == layer::EXTBlock) {
            if (sibling && shape.layer == layer::EXTBlock && touches(rppd.implant, rect)) continue;
            if (closer_than(rppd.implant, rect, rule::extblock_space))
                too_close("EXTBlock", rect, "another implant (EXTB.b, EXTB.c)");
        } else if (shape.layer == layer::SalBlock) {
            if (sibling && touches(rppd.body, rect)) continue;
            if (closer_than(rppd.body, rect, rule::salblock_space)) too_close("SalBlock", rect, "SalBlock (Sal.b)");
        } else if (shape.layer == layer::Activ) {
            if (rect.overlaps(rppd.implant)) too_close("EXTBlock", rect, "Activ, which it must not cover");
            if (closer_than(rppd.body, rect, rule::salblock_unrelated)) too_close("SalBlock", rect, "Activ (Sal.d)");
        } else if (shape.layer == layer::GatPoly) {
            if (!sibling && closer_than(rppd.body, rect, rule::salblock_unrelated))
                too_close("SalBlock", rect, "GatPoly (Sal.d)");
            if (any_closer(poly, rect, rule::poly_space)) too_close("GatPoly", rect, "GatPoly (Gat.b)");
        } else if (shape.layer == layer::Cont) {
            if (closer_than(rppd.body, rect, rule::salblock_cont)) too_close("SalBlock", rect, "a contact (Sal.e)");
            if (any_closer(bodies, rect, rule::rppd_cont_salblock)) too_close("body", rect, "a contact (Rppd.c)");
        }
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

    auto row_of = [&](const SymDevice &device) -> const SymRow & {
        auto found = rows.find(device.row);
        if (found == rows.end()) refuse(source, device, "unknown row '" + device.row + "'");
        const bool resistor = device.type == "rhigh" || device.type == "rppd";
        const std::string kind = device.type == "pmos" ? "p" : resistor ? "r" : "n";
        if (found->second->kind != kind)
            refuse(source, device, "a " + device.type + " cannot stand in row '" + device.row + "' of kind " +
                                       found->second->kind);
        return *found->second;
    };

    // every rppd is placed before any is drawn
    std::vector<Rppd> rppds;
    for (const SymDevice &device : source.devices)
        if (device.type == "rppd") rppds.push_back(place_rppd(source, device, row_of(device)));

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
            const SymRow &row = row_of(device);
            if (device.type == "moscap")
                draw_moscap(source, cell, device, row);
            else if (device.type == "rhigh")
                resistors.push_back(draw_rhigh(source, cell, device, row));
            else if (device.type == "rppd")
                draw_rppd(source, cell,
                          *std::find_if(rppds.begin(), rppds.end(), [&](const Rppd &rppd) { return rppd.device == &device; }),
                          rppds);
            else
                draw_mos(source, cell, device, row, flipped.at(&device));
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
    for (const Rppd &rppd : rppds) check_rppd(source, cell, rppd, owner, openings);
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
