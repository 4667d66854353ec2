// ============================================================================
// router_test.cpp     grid maze router cases
// ============================================================================

#include <functional>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "router.hpp"

using namespace ipcalm;

namespace {

constexpr Coord site = tmpl::site_width;

Coord track_x(int column) { return tmpl::m2_offset + column * tmpl::m2_pitch; }
Coord track_y(int track) { return track * tmpl::m1_pitch; }

// a cell of the given sites with its three rails
RouteRequest empty_cell(int sites) {
    RouteRequest request;
    request.cell = "case_router";
    request.width = sites * site;
    const Coord w = request.width, h = tmpl::cell_height, half = tmpl::rail_width / 2;
    request.fixed.push_back({layer::Metal1, {0, -half, w, half}, "VSS"});
    request.fixed.push_back({layer::Metal1, {0, h - half, w, h + half}, "VDD"});
    request.fixed.push_back(
        {layer::Metal1, {0, tmpl::bias_centre - tmpl::bias_width / 2, w, tmpl::bias_centre + tmpl::bias_width / 2}, "VBN"});
    return request;
}

// a pad that encloses a cut on its track, over one Metal2 column
void pad(RouteRequest &request, const std::string &net, int column, int track) {
    request.fixed.push_back(
        {layer::Metal1, {track_x(column) - 240, track_y(track) - 105, track_x(column) + 240, track_y(track) + 105}, net});
}

// Both nets' shortest routes run up Metal2 column 2.
RouteRequest two_nets_on_one_column() {
    RouteRequest request = empty_cell(6);
    pad(request, "a", 2, 5);
    pad(request, "a", 2, 12);
    pad(request, "b", 2, 7);
    pad(request, "b", 2, 14);
    request.nets = {"a", "b"};
    return request;
}

// true where every Metal1 shape of net in shapes lies in one piece, cuts joining the layers
bool connected(const std::vector<Shape> &shapes, const std::string &net) {
    std::vector<const Shape *> held;
    for (const Shape &shape : shapes)
        if (shape.net == net) held.push_back(&shape);
    std::vector<int> group(held.size());
    for (std::size_t k = 0; k < held.size(); ++k) group[k] = static_cast<int>(k);
    std::function<int(int)> root = [&](int k) { return group[k] == k ? k : group[k] = root(group[k]); };

    for (std::size_t a = 0; a < held.size(); ++a)
        for (std::size_t b = a + 1; b < held.size(); ++b) {
            const LayerId la = held[a]->layer, lb = held[b]->layer;
            const bool same = la == lb && !(la == layer::Via1);
            const bool through = (la == layer::Via1) != (lb == layer::Via1);
            if ((same || through) && touches(held[a]->rect, held[b]->rect))
                group[root(static_cast<int>(a))] = root(static_cast<int>(b));
        }
    int first = -1;
    for (std::size_t k = 0; k < held.size(); ++k) {
        if (!(held[k]->layer == layer::Metal1)) continue;
        if (first < 0) first = root(static_cast<int>(k));
        if (root(static_cast<int>(k)) != first) return false;
    }
    return true;
}

std::vector<Shape> with_fixed(const RouteRequest &request, const RouteResult &result) {
    std::vector<Shape> all = request.fixed;
    all.insert(all.end(), result.shapes.begin(), result.shapes.end());
    return all;
}

Coord distance(const Rect &a, const Rect &b) {
    const Coord dx = std::max<Coord>({0, b.x0 - a.x1, a.x0 - b.x1});
    const Coord dy = std::max<Coord>({0, b.y0 - a.y1, a.y0 - b.y1});
    return dx > dy ? dx : dy;
}

}  // namespace

// ----------------------------------------------------------------------------
// Cases
// ----------------------------------------------------------------------------

TEST(Router, SmallCaseRoutes) {
    RouteRequest request = empty_cell(6);
    pad(request, "x", 1, 5);
    pad(request, "x", 4, 12);
    request.nets = {"x"};

    const RouteResult result = route(request);
    EXPECT_TRUE(connected(with_fixed(request, result), "x"));
    EXPECT_EQ(result.vias, 2);
    EXPECT_EQ(result.passes, 1);
    for (const Shape &shape : result.shapes) EXPECT_EQ(shape.net, "x");
}

TEST(Router, ReachesTheRailThroughACutSetIntoTheCell) {
    RouteRequest request = empty_cell(4);
    pad(request, "VSS", 2, 8);
    request.nets = {"VSS"};

    const RouteResult result = route(request);
    EXPECT_TRUE(connected(with_fixed(request, result), "VSS"));
    bool rail_cut = false;
    for (const Shape &shape : result.shapes)
        if (shape.layer == layer::Via1 && shape.rect.y0 == tmpl::keepout_edge_via1) rail_cut = true;
    EXPECT_TRUE(rail_cut);
    for (const Shape &shape : result.shapes) EXPECT_GE(shape.rect.y0, 0);
}

TEST(Router, BlockedPathNamesCellNetAndRegion) {
    RouteRequest request = empty_cell(6);
    pad(request, "x", 1, 8);
    pad(request, "x", 4, 8);

    // a ring of another net around the second pad, on Metal1 and Metal2
    const Coord x = track_x(4), y = track_y(8);
    for (LayerId metal : {layer::Metal1, layer::Metal2}) {
        request.fixed.push_back({metal, {x - 700, y - 700, x + 700, y - 500}, "wall"});
        request.fixed.push_back({metal, {x - 700, y + 500, x + 700, y + 700}, "wall"});
        request.fixed.push_back({metal, {x - 700, y - 700, x - 500, y + 700}, "wall"});
        request.fixed.push_back({metal, {x + 500, y - 700, x + 700, y + 700}, "wall"});
    }
    request.nets = {"x"};

    try {
        route(request);
        FAIL() << "routed through the wall";
    } catch (const RouteError &error) {
        const std::string message = error.what();
        EXPECT_NE(message.find("cell 'case_router'"), std::string::npos) << message;
        EXPECT_NE(message.find("net 'x'"), std::string::npos) << message;
        EXPECT_NE(message.find("at (1.92, 3.255)-(2.4, 3.465) um"), std::string::npos) << message;
    }
}

TEST(Router, RipUpSeparatesTwoNetsOnOneTrack) {
    // The first pass puts both nets on one track, and a later pass must
    // move one of them.
    RouteRequest request = two_nets_on_one_column();

    const RouteResult result = route(request);
    EXPECT_GT(result.passes, 1);
    const auto all = with_fixed(request, result);
    EXPECT_TRUE(connected(all, "a"));
    EXPECT_TRUE(connected(all, "b"));
    for (const Shape &one : result.shapes)
        for (const Shape &other : result.shapes) {
            if (one.layer == layer::Metal2 && other.layer == layer::Metal2 && one.net == "a" && other.net == "b") {
                EXPECT_GE(distance(one.rect, other.rect), rule::m2_space);
            }
        }
}

TEST(Router, RefusesNetWithOnePin) {
    RouteRequest request = empty_cell(4);
    pad(request, "x", 1, 8);
    request.nets = {"x"};
    try {
        route(request);
        FAIL() << "routed a net with one pin";
    } catch (const RouteError &error) {
        EXPECT_NE(std::string(error.what()).find("net 'x': one pin"), std::string::npos) << error.what();
    }
}

TEST(Router, RefusesNetWithNoPin) {
    RouteRequest request = empty_cell(4);
    request.nets = {"x"};
    EXPECT_THROW(route(request), RouteError);
}

TEST(Router, StopsAfterItsPasses) {
    RouteRequest request = two_nets_on_one_column();
    request.passes = 1;
    try {
        route(request);
        FAIL() << "one pass separated the nets";
    } catch (const RouteError &error) {
        EXPECT_NE(std::string(error.what()).find("still share Metal2"), std::string::npos) << error.what();
    }
}
