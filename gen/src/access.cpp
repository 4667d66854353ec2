// ============================================================================
// access.cpp          Via1 access points of signal pins
// ============================================================================

#include <algorithm>
#include <set>
#include <stdexcept>
#include <utility>

#include <nlohmann/json.hpp>

#include "access.hpp"

namespace ipcalm {

namespace {

bool clear_of(const Rect &rect, const std::vector<Rect> &others, Coord space) {
    return std::none_of(others.begin(), others.end(), [&](const Rect &other) { return closer_than(rect, other, space); });
}

bool contains(const Rect &outer, const Rect &inner) {
    return outer.x0 <= inner.x0 && outer.y0 <= inner.y0 && inner.x1 <= outer.x1 && inner.y1 <= outer.y1;
}

// The target is cut at every rectangle edge that crosses it, and each piece
// must then lie inside one rectangle.
bool covers(const std::vector<Rect> &rects, const Rect &target) {
    std::vector<Coord> xs{target.x0, target.x1}, ys{target.y0, target.y1};
    for (const Rect &rect : rects) {
        for (Coord x : {rect.x0, rect.x1})
            if (x > target.x0 && x < target.x1) xs.push_back(x);
        for (Coord y : {rect.y0, rect.y1})
            if (y > target.y0 && y < target.y1) ys.push_back(y);
    }
    std::sort(xs.begin(), xs.end());
    std::sort(ys.begin(), ys.end());
    xs.erase(std::unique(xs.begin(), xs.end()), xs.end());
    ys.erase(std::unique(ys.begin(), ys.end()), ys.end());

    for (std::size_t i = 0; i + 1 < xs.size(); ++i)
        for (std::size_t j = 0; j + 1 < ys.size(); ++j) {
            const Rect piece{xs[i], ys[j], xs[i + 1], ys[j + 1]};
            if (std::none_of(rects.begin(), rects.end(), [&](const Rect &rect) { return contains(rect, piece); }))
                return false;
        }
    return true;
}

Coord floor_div(Coord a, Coord b) { return a >= 0 ? a / b : -((-a + b - 1) / b); }

// (n, position) of every track from 0 to extent, edges included
std::vector<std::pair<int, Coord>> tracks(const TrackAxis &axis, Coord extent) {
    std::vector<std::pair<int, Coord>> found;
    for (Coord n = -floor_div(axis.offset, axis.pitch); axis.offset + axis.pitch * n <= extent; ++n)
        found.emplace_back(static_cast<int>(n), axis.offset + axis.pitch * n);
    return found;
}

}  // namespace

bool is_signal_pin(const Pin &pin) {
    if (pin.name == "VDD" || pin.name == "VSS" || pin.name == "VBN") return false;
    return pin.use != "POWER" && pin.use != "GROUND";
}

const char *escape_name(Escape escape) {
    switch (escape) {
    case Escape::up: return "up";
    case Escape::down: return "down";
    case Escape::both: return "both";
    }
    return "";
}

// ----------------------------------------------------------------------------
// Counter
// ----------------------------------------------------------------------------

AccessReport count_access(const Cell &cell, const TrackGrid &grid) {
    if (grid.metal1.pitch <= 0 || grid.metal2.pitch <= 0)
        throw std::runtime_error(cell.name + ": track pitch must be positive");

    AccessReport report;
    report.cell = cell.name;
    report.width = cell.width;
    report.height = cell.height;
    report.grid = grid;
    const auto rows = tracks(grid.metal1, cell.height);
    const auto columns = tracks(grid.metal2, cell.width);

    // Metal2 and Via1 block a point whatever their net, the pin's own
    // included, because the LEF gives the router every Metal2 of the cell as
    // an obstruction.
    std::vector<Rect> metal2, cuts;
    for (const Shape &shape : cell.shapes) {
        if (shape.layer == layer::Metal2) metal2.push_back(shape.rect);
        if (shape.layer == layer::Via1) cuts.push_back(shape.rect);
    }

    for (const Pin &pin : cell.pins) {
        if (!is_signal_pin(pin)) continue;

        // The pin is its pin shapes (8/2), which the LEF gives as its port,
        // or else all Metal1 of its net, as a LEF read back gives it.
        std::vector<Rect> metal1, pin_shapes;
        for (const Shape &shape : cell.shapes) {
            if (shape.net != pin.name) continue;
            if (shape.layer == layer::Metal1) metal1.push_back(shape.rect);
            if (shape.layer == layer::Metal1Pin) pin_shapes.push_back(shape.rect);
        }
        if (!pin_shapes.empty()) metal1 = pin_shapes;

        PinAccess access;
        access.pin = pin.name;
        std::set<int> used;
        for (const auto &[column, x] : columns)
            for (const auto &[row, y] : rows) {
                const Coord half = rule::via1_size / 2;
                const Rect cut{x - half, y - half, x + half, y + half};

                // V1.c on every side, V1.c1 on either pair of opposite sides
                const bool enclosed = covers(metal1, grown(cut, rule::m1_endcap_via1, rule::m1_over_via1)) ||
                                      covers(metal1, grown(cut, rule::m1_over_via1, rule::m1_endcap_via1));
                if (!enclosed || !clear_of(cut, cuts, rule::via1_space)) continue;

                const Rect landing = grown(cut, rule::m2_over_via1, rule::m2_endcap_via1);
                if (!clear_of(landing, metal2, rule::m2_space)) continue;

                // escape on the track from the landing to the top or the bottom edge
                const Coord wire = rule::m2_width / 2;
                const bool up = landing.y1 >= cell.height ||
                                clear_of({x - wire, landing.y1, x + wire, cell.height}, metal2, rule::m2_space);
                const bool down = landing.y0 <= 0 || clear_of({x - wire, 0, x + wire, landing.y0}, metal2, rule::m2_space);
                if (!up && !down) continue;

                access.points.push_back({x, y, row, column, up && down ? Escape::both : up ? Escape::up : Escape::down});
                used.insert(column);
            }
        access.tracks = static_cast<int>(used.size());
        access.meets_minimum = static_cast<int>(access.points.size()) >= tmpl::access_points &&
                               access.tracks >= tmpl::access_tracks;
        report.pins.push_back(std::move(access));
    }
    return report;
}

// ----------------------------------------------------------------------------
// Report
// ----------------------------------------------------------------------------

void write_access(const AccessReport &report, std::ostream &out) {
    nlohmann::ordered_json json;
    json["cell"] = report.cell;
    json["width_nm"] = report.width;
    json["height_nm"] = report.height;
    json["grid"] = {
        {"metal1", {{"axis", "y"}, {"offset_nm", report.grid.metal1.offset}, {"pitch_nm", report.grid.metal1.pitch}}},
        {"metal2", {{"axis", "x"}, {"offset_nm", report.grid.metal2.offset}, {"pitch_nm", report.grid.metal2.pitch}}},
    };
    json["minimum"] = {{"points", tmpl::access_points}, {"tracks", tmpl::access_tracks}};

    json["pins"] = nlohmann::ordered_json::array();
    for (const PinAccess &pin : report.pins) {
        nlohmann::ordered_json points = nlohmann::ordered_json::array();
        for (const AccessPoint &point : pin.points)
            points.push_back({{"x_nm", point.x},
                              {"y_nm", point.y},
                              {"metal1_track", point.metal1_track},
                              {"metal2_track", point.metal2_track},
                              {"escape", escape_name(point.escape)}});
        json["pins"].push_back({{"pin", pin.pin},
                                {"points", points},
                                {"point_count", pin.points.size()},
                                {"track_count", pin.tracks},
                                {"meets_minimum", pin.meets_minimum}});
    }
    out << json.dump(2) << "\n";
}

}  // namespace ipcalm
