// ============================================================================
// router_test.cpp     grid maze router cases
// ============================================================================

#include <cstdlib>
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

// a device strip as draw_mos leaves it over a 2 um Activ at y = 1.38 um
void strip(RouteRequest &request, const std::string &net, Coord centre) {
    request.fixed.push_back({layer::Metal1, {centre - 80, 1400, centre + 80, 3360}, net});
}

// the strip of net mid between two strips of other nets one poly pitch away,
// and a pad of mid up on track 12
RouteRequest strip_between(Coord centre) {
    RouteRequest request = empty_cell(8);
    strip(request, "left", centre - poly::pitch);
    strip(request, "mid", centre);
    strip(request, "right", centre + poly::pitch);
    pad(request, "mid", 5, 12);
    request.nets = {"mid"};
    return request;
}

// the cuts of a net that lie over the strips
std::vector<Rect> strip_cuts(const RouteResult &result, const std::string &net) {
    std::vector<Rect> found;
    for (const Shape &shape : result.shapes)
        if (shape.layer == layer::Via1 && shape.net == net && shape.rect.y1 <= 3360) found.push_back(shape.rect);
    return found;
}

// the Metal1 of a net around a cut, upright or along the track
bool has_pad(const RouteResult &result, const std::string &net, const Rect &cut, bool upright) {
    const Coord half_x = upright ? rule::m1_over_via1 : rule::m1_endcap_via1;
    const Coord half_y = upright ? rule::m1_endcap_via1 : rule::m1_over_via1;
    for (const Shape &shape : result.shapes)
        if (shape.layer == layer::Metal1 && shape.net == net && shape.rect == grown(cut, half_x, half_y)) return true;
    return false;
}

bool on_a_track(const Rect &cut) { return ((cut.x0 + cut.x1) / 2 - tmpl::m2_offset) % tmpl::m2_pitch == 0; }

Coord centre_x(const Rect &rect) { return (rect.x0 + rect.x1) / 2; }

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

// ----------------------------------------------------------------------------
// Strips between strips of other nets
// ----------------------------------------------------------------------------

TEST(Router, OrdinaryPadWhereItKeepsM1bFromTheNeighbours) {
    // 0.105 um from column 2, a pad along the track keeps exactly M1.b
    const RouteRequest request = strip_between(track_x(2) + 105);
    const RouteResult result = route(request);
    EXPECT_TRUE(connected(with_fixed(request, result), "mid"));
    const auto cuts = strip_cuts(result, "mid");
    ASSERT_EQ(cuts.size(), 1u);
    EXPECT_EQ(centre_x(cuts[0]), track_x(2));
    EXPECT_TRUE(has_pad(result, "mid", cuts[0], false));
}

TEST(Router, JogJustPastTheOrdinaryPad) {
    // 5 nm further the pad along the track would come within M1.b, so the
    // cut takes an upright pad, still on column 2
    const RouteRequest request = strip_between(track_x(2) + 110);
    const RouteResult result = route(request);
    EXPECT_TRUE(connected(with_fixed(request, result), "mid"));
    const auto cuts = strip_cuts(result, "mid");
    ASSERT_EQ(cuts.size(), 1u);
    EXPECT_EQ(centre_x(cuts[0]), track_x(2));
    EXPECT_TRUE(has_pad(result, "mid", cuts[0], true));
}

TEST(Router, JogReachesAStripThatNoColumnPasses) {
    // 0.22 um past column 2 and 0.26 um short of column 3, the strip of the
    // first two-level cell's upper pair that no cut on a column could reach
    const Coord centre = track_x(2) + 220;
    const RouteRequest request = strip_between(centre);
    const RouteResult result = route(request);
    const auto all = with_fixed(request, result);
    EXPECT_TRUE(connected(all, "mid"));

    const auto cuts = strip_cuts(result, "mid");
    ASSERT_EQ(cuts.size(), 1u);
    const Rect &cut = cuts[0];
    EXPECT_FALSE(on_a_track(cut));
    EXPECT_TRUE(has_pad(result, "mid", cut, true));

    // the cut leans towards its column until the pad keeps exactly M1.b
    EXPECT_EQ(std::abs(centre_x(cut) - centre), 145);
    for (const Shape &shape : result.shapes) {
        if (!(shape.layer == layer::Metal1)) continue;
        for (const Shape &other : request.fixed) {
            if (!(other.layer == layer::Metal1) || other.net == "mid" || other.net == "VBN") continue;
            EXPECT_FALSE(closer_than(shape.rect, other.rect, rule::m1_space)) << other.net;
        }
    }

    // Metal2 encloses the cut by M2.c and M2.c1
    bool enclosed = false;
    for (const Shape &shape : result.shapes)
        if (shape.layer == layer::Metal2 && shape.net == "mid") {
            const Rect need = grown(cut, rule::m2_over_via1, rule::m2_endcap_via1);
            const Rect &have = shape.rect;
            if (have.x0 <= need.x0 && have.x1 >= need.x1 && have.y0 <= need.y0 && have.y1 >= need.y1) enclosed = true;
        }
    EXPECT_TRUE(enclosed);
}

TEST(Router, JogsOfTwoNetsKeepTheirSpacings) {
    // two neighbouring strips that both need a jog, each with its own pad
    RouteRequest request = empty_cell(8);
    const Coord first = track_x(2) + 200;
    strip(request, "left", first - poly::pitch);
    strip(request, "p", first);
    strip(request, "q", first + poly::pitch);
    strip(request, "right", first + 2 * poly::pitch);
    pad(request, "p", 0, 12);
    pad(request, "q", 6, 12);
    request.nets = {"p", "q"};

    const RouteResult result = route(request);
    const auto all = with_fixed(request, result);
    EXPECT_TRUE(connected(all, "p"));
    EXPECT_TRUE(connected(all, "q"));
    EXPECT_FALSE(strip_cuts(result, "p").empty());
    EXPECT_FALSE(strip_cuts(result, "q").empty());
    for (const Shape &one : result.shapes)
        for (const Shape &other : result.shapes) {
            if (one.net != "p" || other.net != "q" || !(one.layer == other.layer)) continue;
            Coord space = rule::m1_space;
            if (one.layer == layer::Metal2) space = rule::m2_space;
            if (one.layer == layer::Via1) space = rule::via1_space;
            EXPECT_FALSE(closer_than(one.rect, other.rect, space));
        }
}
