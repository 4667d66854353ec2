// ============================================================================
// build_test.cpp      template and device placement cases
// ============================================================================

#include <algorithm>
#include <limits>
#include <string>

#include <gtest/gtest.h>

#include "build.hpp"
#include "refusal.hpp"

using namespace ipcalm;

namespace {

std::string case_path(const std::string &name) { return std::string(IPCALM_CASES) + "/" + name; }

Cell placed(const std::string &name) { return place_cell(read_symbolic(case_path(name))); }

std::string refusal(const std::string &text) { return build_refusal(text); }

std::vector<Rect> on(const Cell &cell, LayerId layer) {
    std::vector<Rect> found;
    for (const Shape &shape : cell.shapes)
        if (shape.layer == layer) found.push_back(shape.rect);
    return found;
}

bool is_rail(const Cell &cell, const Rect &rect) { return rect.x0 == 0 && rect.x1 == cell.width; }

const std::string moscap_head = R"(
cell  = "case_cap"
class = "welltap"
sites = 8
ports = ["VBN", "VDD", "VSS"]

[[row]]
name = "cap"
kind = "n"
)";

std::string moscap(const std::string &y, const std::string &gate, const std::string &w = "2.65",
                   const std::string &source = "VSS") {
    return moscap_head + "y = " + y + R"(
[[device]]
name    = "cap"
type    = "moscap"
row     = "cap"
column  = 0
w       = )" + w + R"(
l       = 1.0
fingers = 2
gate    = ")" + gate + R"("
source  = ")" + source + R"("
)";
}

}  // namespace

// ----------------------------------------------------------------------------
// Tap
// ----------------------------------------------------------------------------

TEST(Build, TapKeepsTemplate) {
    const Cell cell = build_cell(read_symbolic(std::string(IPCALM_CASES) + "/../../../sym/ipcalm_tap_1.sym"));
    EXPECT_EQ(cell.width, 8 * tmpl::site_width);
    EXPECT_EQ(cell.height, tmpl::cell_height);
    EXPECT_EQ(cell.lef_class, "CORE WELLTAP");
    EXPECT_TRUE(on(cell, layer::Metal2).empty());
    EXPECT_TRUE(on(cell, layer::Via1).empty());

    for (const Shape &shape : cell.shapes) {
        const Rect &r = shape.rect;
        EXPECT_EQ(r.x0 % tmpl::grid, 0);
        EXPECT_EQ(r.y0 % tmpl::grid, 0);
        EXPECT_EQ(r.x1 % tmpl::grid, 0);
        EXPECT_EQ(r.y1 % tmpl::grid, 0);
    }
    for (const Rect &r : on(cell, layer::Activ)) {
        EXPECT_GE(r.x0, tmpl::keepout_activ);
        EXPECT_LE(r.x1, cell.width - tmpl::keepout_activ);
        EXPECT_GE(r.y0, tmpl::keepout_bottom_activ);
        EXPECT_LE(r.y1, cell.height - tmpl::keepout_top_activ);
    }
    for (LayerId inner : {layer::GatPoly, layer::Cont}) {
        for (const Rect &r : on(cell, inner)) {
            EXPECT_GE(r.x0, tmpl::keepout_inner);
            EXPECT_LE(r.x1, cell.width - tmpl::keepout_inner);
            EXPECT_GE(r.y0, tmpl::keepout_edge_cont);
        }
    }
    for (const Rect &r : on(cell, layer::Metal1))
        if (!is_rail(cell, r)) {
            EXPECT_GE(r.x0, tmpl::keepout_inner);
            EXPECT_LE(r.x1, cell.width - tmpl::keepout_inner);
        }
}

TEST(Build, TapDrawsBothTiesAndTheCapacitor) {
    const Cell cell = build_cell(read_symbolic(std::string(IPCALM_CASES) + "/../../../sym/ipcalm_tap_1.sym"));
    int gates = 0, under_rail = 0;
    for (const Shape &shape : cell.shapes) {
        if (shape.layer == layer::GatPoly && shape.rect.height() == 1000) ++gates;
        if (shape.layer == layer::Cont && shape.rect.y1 <= 500) ++under_rail;
    }
    EXPECT_EQ(gates, 2);
    EXPECT_GT(under_rail, 4);  // substrate tie and tongue contacts under the VSS rail
    ASSERT_EQ(cell.pins.size(), 3u);
    EXPECT_EQ(cell.pins[0].name, "VBN");
    EXPECT_EQ(cell.pins[1].use, "POWER");
    EXPECT_EQ(cell.pins[2].use, "GROUND");
}

// The band's pSD is opened pSD.d around the NWell tie and stays pSD.a wide
// at both side edges and along the top edge, and a tab joins the tie's
// contacts to the VDD rail.
TEST(Build, TapOpensThePsdOverItsTieOnly) {
    const Cell cell = build_cell(read_symbolic(std::string(IPCALM_CASES) + "/../../../sym/ipcalm_tap_1.sym"));
    std::vector<Rect> ties;
    for (const Rect &r : on(cell, layer::Activ))
        if (r.y0 >= tmpl::nwell_bottom) ties.push_back(r);
    ASSERT_EQ(ties.size(), 1u);
    EXPECT_EQ(ties[0], (Rect{490, 6770, 3350, 7070}));

    std::vector<Rect> band;
    for (const Rect &r : on(cell, layer::pSD))
        if (r.y1 > tmpl::nwell_bottom) band.push_back(r);
    std::sort(band.begin(), band.end(), [](const Rect &a, const Rect &b) { return a.x0 != b.x0 ? a.x0 < b.x0 : a.y0 < b.y0; });
    const Coord top = tmpl::cell_height;
    ASSERT_EQ(band.size(), 4u);
    EXPECT_EQ(band[0], (Rect{0, tmpl::nwell_bottom, tmpl::keepout_opening, top}));
    EXPECT_EQ(band[1], (Rect{310, tmpl::nwell_bottom, 3530, 6770 - rule::psd_activ_space}));
    EXPECT_EQ(band[2], (Rect{310, top - tmpl::keepout_opening, 3530, top}));
    EXPECT_EQ(band[3], (Rect{cell.width - tmpl::keepout_opening, tmpl::nwell_bottom, cell.width, top}));

    bool tab = false;
    for (const Shape &shape : cell.shapes)
        if (shape.layer == layer::Metal1 && shape.rect == Rect{510, 6840, 3150, top - tmpl::rail_width / 2})
            tab = shape.net == "VDD";
    EXPECT_TRUE(tab);
}

TEST(Build, NWellTieJustPastTheSideKeepouts) {
    const std::string head = moscap_head + "y = 1.20\n";
    auto tie = [](const std::string &column, const std::string &w, const std::string &name = "tie_well") {
        return "[[device]]\nname   = \"" + name + "\"\ntype   = \"ntap\"\ncolumn = " + column + "\nw      = " + w +
               "\nnet    = \"VDD\"\n";
    };
    auto activ = [](const Cell &cell) {
        const std::vector<Rect> found = on(cell, layer::Activ);
        return found.size() == 1 ? found[0] : Rect{};
    };

    // at column 0 the tie stands 0.49 um from the left edge, not at the column's 0.25 um
    const Cell at_limit = place_cell(parse_symbolic(head + tie("0", "2.86"), "inline.sym"));
    EXPECT_EQ(activ(at_limit).x0, 490);
    EXPECT_EQ(activ(at_limit).x1, 3350);
    EXPECT_EQ(refusal(head + tie("0", "2.865")),
              "inline.sym:11: device 'tie_well': its Activ ends 0.485 um from the right edge, inside the 0.49 um "
              "that its pSD opening and the NWell band's pSD beside it need (pSD.d, pSD.a)");

    // at column 1 it stands on its column
    const Cell on_column = place_cell(parse_symbolic(head + tie("1", "2.59"), "inline.sym"));
    EXPECT_EQ(activ(on_column).x0, 760);
    EXPECT_NE(refusal(head + tie("1", "2.595")).find("0.485 um from the right edge"), std::string::npos);

    // between two ties a piece of 0.31 um stands, and one of 0.305 um is opened
    auto band = [](const Cell &cell) {
        std::vector<Rect> found;
        for (const Rect &r : on(cell, layer::pSD))
            if (r.y0 == tmpl::nwell_bottom && r.y1 == tmpl::cell_height) found.push_back(r);
        std::sort(found.begin(), found.end(), [](const Rect &a, const Rect &b) { return a.x0 < b.x0; });
        return found;
    };
    auto caps = [](const Cell &cell) {
        std::vector<Rect> found;
        for (const Rect &r : on(cell, layer::pSD))
            if (r.y0 == tmpl::cell_height - tmpl::keepout_opening) found.push_back(r);
        std::sort(found.begin(), found.end(), [](const Rect &a, const Rect &b) { return a.x0 < b.x0; });
        return found;
    };
    const std::string second = tie("3", "0.5", "tie_right");
    const Cell apart = place_cell(parse_symbolic(head + tie("0", "0.62") + second, "inline.sym"));
    const auto kept = band(apart);
    ASSERT_EQ(kept.size(), 3u);
    EXPECT_EQ(kept[1], (Rect{1290, tmpl::nwell_bottom, 1600, tmpl::cell_height}));
    ASSERT_EQ(caps(apart).size(), 2u);
    EXPECT_EQ(caps(apart)[0].x1, 1290);
    EXPECT_EQ(caps(apart)[1].x0, 1600);

    const Cell merged = place_cell(parse_symbolic(head + tie("0", "0.625") + second, "inline.sym"));
    const auto opened = band(merged);
    ASSERT_EQ(opened.size(), 2u);
    EXPECT_EQ(opened[0].x1, tmpl::keepout_opening);
    EXPECT_EQ(opened[1].x0, 2460);
    ASSERT_EQ(caps(merged).size(), 1u);
    EXPECT_EQ(caps(merged)[0], (Rect{310, tmpl::cell_height - tmpl::keepout_opening, 2460, tmpl::cell_height}));
}

TEST(Build, RailsAtTemplateWidthAndBiasSpace) {
    const Cell cell = build_cell(read_symbolic(std::string(IPCALM_CASES) + "/../../../sym/ipcalm_tap_1.sym"));
    std::vector<Rect> rails;
    for (const Rect &r : on(cell, layer::Metal1))
        if (is_rail(cell, r)) rails.push_back(r);
    ASSERT_EQ(rails.size(), 3u);
    EXPECT_EQ(rails[0].y0, -500);
    EXPECT_EQ(rails[0].y1, 500);
    EXPECT_EQ(rails[1].y0, tmpl::cell_height - 500);
    EXPECT_EQ(rails[1].y1, tmpl::cell_height + 500);
    EXPECT_EQ(rails[2].y0 - rails[0].y1, rule::m1_wide_space);

    // nothing but the bias rail's own metal comes nearer to it than M1.e
    for (const Rect &r : on(cell, layer::Metal1)) {
        if (r.y1 <= rails[2].y0) {
            EXPECT_GE(rails[2].y0 - r.y1, rule::m1_wide_space);
        }
        if (r.y0 >= rails[2].y1) {
            EXPECT_GE(r.y0 - rails[2].y1, rule::m1_wide_space);
        }
    }
}

// ----------------------------------------------------------------------------
// MOS capacitor limits
// ----------------------------------------------------------------------------

TEST(Build, MoscapRowAtCntE) {
    // the gate contact under the bias rail ends at 0.92 um; Cnt.e asks 0.14 um to Activ
    EXPECT_NO_THROW(build_cell(parse_symbolic(moscap("1.06", "VBN"), "inline.sym")));
    EXPECT_NE(refusal(moscap("1.055", "VBN")).find("too close to the bias rail"), std::string::npos);
}

TEST(Build, MoscapGateOnlyOnBias) {
    EXPECT_NE(refusal(moscap("1.20", "VSS")).find("gate must be on VBN"), std::string::npos);
}

TEST(Build, MoscapSourceNotOnVddOrBias) {
    for (const std::string net : {"VDD", "VBN"})
        EXPECT_EQ(refusal(moscap("1.20", "VBN", "2.65", net)),
                  "inline.sym:11: device 'cap': a moscap's source is VSS, which its tongue reaches, or a net the "
                  "router reaches");
}

TEST(Build, MoscapSourceOnItsOwnNetTakesNoTongue) {
    // a capacitor in series with an NMOS resistor to VSS
    std::string text = moscap("1.20", "VBN", "2.65", "CAP_S") + R"(
[[row]]
name = "n"
kind = "n"
y    = 1.38

[[device]]
name   = "resistor"
type   = "nmos"
row    = "n"
column = 10
w      = 1.35
l      = 0.5
drain  = "CAP_S"
gate   = "VDD"
source = "VSS"
)";
    text.replace(text.find("sites = 8"), 9, "sites = 16");
    const Cell cell = build_cell(parse_symbolic(text, "inline.sym"));
    for (const Shape &shape : cell.shapes) {
        if (shape.layer == layer::Activ && shape.net == "CAP_S") {
            EXPECT_GE(shape.rect.y0, 1200);
        }
    }
    // the router joins the capacitor's strips to the resistor's drain along a Metal1 track
    bool joined = false;
    for (const Shape &shape : cell.shapes)
        joined |= shape.layer == layer::Metal1 && shape.net == "CAP_S" && shape.rect.width() > 2000;
    EXPECT_TRUE(joined);
}

TEST(Build, MoscapLeavesRoomForItsTongue) {
    // the tongue starts 0.95 um into the body and holds one contact
    EXPECT_NO_THROW(place_cell(parse_symbolic(moscap("1.20", "VBN", "1.25"), "inline.sym")));
    EXPECT_EQ(refusal(moscap("1.20", "VBN", "1.245")),
              "inline.sym:11: device 'cap': w is too small to leave room for the tongue to VSS");
}

TEST(Build, MoscapOnlyInAnNRow) {
    std::string text = moscap("1.20", "VBN");
    text.replace(text.find("kind = \"n\""), 10, "kind = \"p\"");
    EXPECT_EQ(refusal(text), "inline.sym:11: device 'cap': a moscap cannot stand in row 'cap' of kind p");
}

// Every finger is a gate of exactly w by l over the body, and nothing else
// of the capacitor's GatPoly crosses Activ.
TEST(Build, MoscapGateArea) {
    const Cell cell = place_cell(parse_symbolic(moscap("1.20", "VBN"), "inline.sym"));
    Coord area = 0;
    int gates = 0;
    for (const Rect &poly : on(cell, layer::GatPoly))
        for (const Rect &activ : on(cell, layer::Activ)) {
            const Rect gate{std::max(poly.x0, activ.x0), std::max(poly.y0, activ.y0), std::min(poly.x1, activ.x1),
                            std::min(poly.y1, activ.y1)};
            if (gate.empty()) continue;
            ++gates;
            area += gate.area();
            EXPECT_EQ(gate.width(), 2650);
            EXPECT_EQ(gate.height(), 1000);
        }
    EXPECT_EQ(gates, 2);
    EXPECT_EQ(area, 2 * 2650 * 1000);
}

// ----------------------------------------------------------------------------
// MOS transistors
// ----------------------------------------------------------------------------

TEST(Build, MosFingersOnThePolyGrid) {
    const Cell cell = placed("good.sym");
    int fingers_013 = 0;
    for (const Rect &r : on(cell, layer::GatPoly))
        if (r.width() == 130) {
            ++fingers_013;
            // a minimum gate's centre lies halfway between contact columns
            EXPECT_EQ((r.x0 + r.x1) / 2 % (poly::pitch / 2), (poly::origin + poly::pitch / 2) % (poly::pitch / 2));
        }
    EXPECT_GT(fingers_013, 0);
    for (const Rect &r : on(cell, layer::Cont)) {
        EXPECT_EQ(r.width(), rule::cont_size);
        EXPECT_EQ(r.height(), rule::cont_size);
    }
}

TEST(Build, RefusesDeviceInKeepout) {
    // a tie whose Activ runs past the right keep-out of an 8-site cell
    const std::string text = moscap_head + R"(y = 1.20
[[device]]
name   = "tie_sub"
type   = "ptap"
column = 0
w      = 3.40
net    = "VSS"
)";
    EXPECT_NE(refusal(text).find("side keep-out"), std::string::npos);
}

TEST(Reader, RefusesCellWiderThanTapGap) {
    try {
        read_symbolic(case_path("too_wide.sym"));
        ADD_FAILURE() << "a 45-site source was accepted";
    } catch (const SourceError &error) {
        EXPECT_EQ(std::string(error.what()),
                  case_path("too_wide.sym") + ":7: 'sites' is 45, wider than the 44 sites that fit between tap columns");
    }
    EXPECT_EQ(read_symbolic(case_path("widest.sym")).sites, 44);
}

// a narrow switch whose row stands at y um
std::string narrow_switch(const std::string &y) {
    return R"(
cell  = "case_narrow"
class = "core"
sites = 4
ports = ["A", "Y", "VDD", "VSS", "VBN"]

[[row]]
name = "nrow"
kind = "n"
y    = )" + y + R"(

[[device]]
name   = "switch"
type   = "nmos"
row    = "nrow"
column = 0
w      = 0.30
l      = 0.13
drain  = "Y"
gate   = "A"
source = "VSS"
)";
}

TEST(Build, MetalPadsMeetMinimumArea) {
    // a narrow device's contact strips are stretched to 0.09 um2 (M1.d)
    const std::string text = narrow_switch("1.55");

    // the strips and pads over contacts, before the router joins them
    for (const Cell &cell : {build_cell(parse_symbolic(text, "inline.sym")), placed("good.sym")})
        for (const Rect &r : on(cell, layer::Metal1))
            for (const Rect &c : on(cell, layer::Cont))
                if (c.x0 >= r.x0 && c.x1 <= r.x1 && c.y0 >= r.y0 && c.y1 <= r.y1 && r.x1 - r.x0 < cell.width) {
                    EXPECT_GE(r.area(), rule::m1_area) << r.x0 << "," << r.y0;
                }
}

TEST(Build, RouterStopsAtADeviceItCannotReach) {
    // The same switch next to the bias rail: its VSS strip spans no track on
    // which a cut keeps M1.e from the bias rail, so the build stops.
    const std::string text = narrow_switch("1.30");
    try {
        build_cell(parse_symbolic(text, "inline.sym"));
        ADD_FAILURE() << "the switch was routed";
    } catch (const SourceError &error) {
        const std::string message = error.what();
        EXPECT_NE(message.find("cell 'case_narrow', net 'VSS'"), std::string::npos) << message;
        EXPECT_NE(message.find("(0.83, 1.165)-(0.99, 1.735) um"), std::string::npos) << message;
    }
}

TEST(Build, RouterCannotReachAPinAcrossTheLoadsVddStrips) {
    // A known miss: the load's Y strip, between two VDD strips one poly
    // pitch away, is reached by a cut on the strip and a Metal2 jog, but the
    // Y pin on track 16 lies across the load's VDD strips, which rise into
    // the rail, so good.sym places but does not route.
    try {
        build_cell(read_symbolic(case_path("good.sym")));
        ADD_FAILURE() << "good.sym was routed";
    } catch (const SourceError &error) {
        const std::string message = error.what();
        EXPECT_NE(message.find("net 'Y': no legal access to the terminal at (0.575, 6.615)-(1.345, 6.825) um"),
                  std::string::npos)
            << message;
    }
}

TEST(Build, TwoLevelStackRoutesThroughJogs) {
    const Cell cell = build_cell(read_symbolic(case_path("two_level.sym")));

    // cuts over the NMOS row that stand off every Metal2 track
    int jogs = 0;
    for (const Shape &shape : cell.shapes) {
        const Coord x = (shape.rect.x0 + shape.rect.x1) / 2;
        if (shape.layer == layer::Via1 && shape.rect.y1 < 3360 && (x - tmpl::m2_offset) % tmpl::m2_pitch != 0) ++jogs;
    }
    EXPECT_GE(jogs, 4);

    // Metal1 of other nets keeps M1.b, and a gap below M1.b between two
    // shapes of one net, face to face, is bridged
    std::vector<Shape> metal1;
    for (const Shape &shape : cell.shapes)
        if (shape.layer == layer::Metal1 && !(shape.rect.x0 == 0 && shape.rect.x1 == cell.width)) metal1.push_back(shape);
    for (std::size_t a = 0; a < metal1.size(); ++a)
        for (std::size_t b = a + 1; b < metal1.size(); ++b) {
            const Rect &one = metal1[a].rect, &two = metal1[b].rect;
            if (metal1[a].net != metal1[b].net) {
                EXPECT_FALSE(closer_than(one, two, rule::m1_space)) << metal1[a].net << " " << metal1[b].net;
                continue;
            }
            const Coord x0 = std::max(one.x0, two.x0), x1 = std::min(one.x1, two.x1);
            const Coord y0 = std::max(one.y0, two.y0), y1 = std::min(one.y1, two.y1);
            Rect gap{};
            if (x1 - x0 >= rule::m1_width && y1 > y0 - rule::m1_space && y1 < y0) gap = {x0, y1, x1, y0};
            if (y1 - y0 >= rule::m1_width && x1 > x0 - rule::m1_space && x1 < x0) gap = {x1, y0, x0, y1};
            if (gap.empty()) continue;
            const bool bridged = std::any_of(metal1.begin(), metal1.end(), [&](const Shape &shape) {
                return shape.net == metal1[a].net && shape.rect.x0 <= gap.x0 && shape.rect.x1 >= gap.x1 &&
                       shape.rect.y0 <= gap.y0 && shape.rect.y1 >= gap.y1;
            });
            EXPECT_TRUE(bridged) << metal1[a].net << " gap at " << gap.x0 << ", " << gap.y0;
        }
}

// ----------------------------------------------------------------------------
// VSS tongues
// ----------------------------------------------------------------------------

namespace {

// An NMOS whose VSS column would reach the VSS rail as a tongue, over a
// device of a lower row or beside one
std::string tongue_case(const std::string &lower_column) {
    return R"(
cell  = "case_tongue"
class = "core"
sites = 16
ports = ["A", "B", "C", "VBN", "VDD", "VSS"]

[[row]]
name = "low"
kind = "n"
y    = 1.25

[[row]]
name = "high"
kind = "n"
y    = 2.63

[[device]]
name   = "lower"
type   = "nmos"
row    = "low"
column = )" + lower_column + R"(
w      = 0.45
l      = 0.5
drain  = "A"
gate   = "B"
source = "C"

[[device]]
name   = "upper"
type   = "nmos"
row    = "high"
column = 4
w      = 0.75
l      = 0.5
drain  = "A"
gate   = "B"
source = "VSS"
)";
}

// Activ of the VSS net that reaches down to the tongue's contacts
bool has_tongue(const Cell &cell) {
    for (const Shape &shape : cell.shapes)
        if (shape.layer == layer::Activ && shape.net == "VSS" && shape.rect.y0 < 500) return true;
    return false;
}

}  // namespace

TEST(Build, TongueDrawnWhereNothingStandsBelow) {
    EXPECT_TRUE(has_tongue(place_cell(parse_symbolic(tongue_case("10"), "inline.sym"))));
}

TEST(Build, TongueLeftOutOverADeviceOfALowerRow) {
    const Cell cell = place_cell(parse_symbolic(tongue_case("3"), "inline.sym"));
    EXPECT_FALSE(has_tongue(cell));

    // the VSS column keeps its contacts and Metal1 strip for the router
    const auto strips = std::count_if(cell.shapes.begin(), cell.shapes.end(), [](const Shape &shape) {
        return shape.layer == layer::Metal1 && shape.net == "VSS" && shape.rect.y0 > 2000;
    });
    EXPECT_EQ(strips, 1);
}

namespace {

// Two NMOS devices of one row that share a VSS column, the left one with the
// longer gate
std::string shared_tongue_case(const std::string &left_l, const std::string &right_l) {
    return R"(
cell  = "case_shared_tongue"
class = "core"
sites = 16
ports = ["A", "B", "C", "D", "VBN", "VDD", "VSS"]

[[row]]
name = "n"
kind = "n"
y    = 1.54

[[device]]
name   = "left"
type   = "nmos"
row    = "n"
column = 2
w      = 1.0
l      = )" + left_l + R"(
drain  = "A"
gate   = "B"
source = "VSS"

[[device]]
name   = "right"
type   = "nmos"
row    = "n"
column = 4
w      = 1.0
l      = )" + right_l + R"(
drain  = "C"
gate   = "D"
source = "VSS"
)";
}

// least space from a VSS tongue's Activ to any GatPoly beside it
Coord tongue_gate_space(const Cell &cell) {
    Coord least = std::numeric_limits<Coord>::max();
    for (const Shape &tongue : cell.shapes) {
        if (!(tongue.layer == layer::Activ) || tongue.net != "VSS" || tongue.rect.y0 >= 500) continue;
        for (const Rect &gate : on(cell, layer::GatPoly)) {
            if (gate.y1 <= tongue.rect.y0 || gate.y0 >= tongue.rect.y1) continue;
            least = std::min(least, std::max(gate.x0 - tongue.rect.x1, tongue.rect.x0 - gate.x1));
        }
    }
    return least;
}

}  // namespace

TEST(Build, SharedTongueKeepsGatDFromTheLongerGate) {
    for (const auto &[left_l, right_l] : {std::pair{"0.6", "0.45"}, std::pair{"0.45", "0.6"}, std::pair{"0.5", "0.5"}}) {
        const Cell cell = place_cell(parse_symbolic(shared_tongue_case(left_l, right_l), "inline.sym"));
        EXPECT_TRUE(has_tongue(cell)) << left_l << " " << right_l;
        EXPECT_GE(tongue_gate_space(cell), rule::poly_activ_space) << left_l << " " << right_l;
    }
}

// ----------------------------------------------------------------------------
// Fill
// ----------------------------------------------------------------------------

namespace {

const std::string fill_head = R"(
cell  = "case_fill"
class = "spacer"
sites = 4
ports = ["VBN", "VDD", "VSS"]
)";

// a packed capacitor of the fill's row, with an optional extra device
std::string packed_cap(const std::string &w, const std::string &l, const std::string &column = "0",
                       const std::string &extra = "") {
    return fill_head + R"(
[[row]]
name = "cap"
kind = "n"
y    = 1.07

[[device]]
name   = "cap"
type   = "moscap"
row    = "cap"
column = )" + column + R"(
packed = true
w      = )" + w + R"(
l      = )" + l + R"(
gate   = "VBN"
source = "VSS"
)" + extra;
}

}  // namespace

TEST(Build, PackedMoscapSourceOnlyOnVss) {
    std::string text = packed_cap("1.13", "2.52");
    text.replace(text.find("source = \"VSS\""), 14, "source = \"CAP_S\"");
    EXPECT_EQ(refusal(text), "inline.sym:12: device 'cap': a packed moscap's source is on VSS, under its whole body");
}

TEST(Build, FillWithoutDevicesHoldsTheTemplateOnly) {
    const Cell cell = build_cell(parse_symbolic(fill_head, "inline.sym"));
    EXPECT_EQ(cell.lef_class, "CORE SPACER");
    EXPECT_EQ(cell.width, 4 * tmpl::site_width);
    for (LayerId device : {layer::Activ, layer::GatPoly, layer::Cont, layer::Via1, layer::Metal2})
        EXPECT_TRUE(on(cell, device).empty()) << device.number;

    // three rails, NWell and pSD across the cell from the NWell's bottom edge
    const std::vector<Rect> metal1 = on(cell, layer::Metal1);
    ASSERT_EQ(metal1.size(), 3u);
    for (const Rect &r : metal1) EXPECT_TRUE(is_rail(cell, r));
    for (LayerId well : {layer::NWell, layer::pSD}) {
        const std::vector<Rect> shapes = on(cell, well);
        ASSERT_EQ(shapes.size(), 1u) << well.number;
        EXPECT_EQ(shapes[0], (Rect{0, tmpl::nwell_bottom, cell.width, cell.height}));
    }
    ASSERT_EQ(cell.pins.size(), 3u);
    EXPECT_EQ(cell.pins[0].name, "VBN");
}

TEST(Build, PackedMoscapFillsTheSideKeepouts) {
    const Cell cell = build_cell(parse_symbolic(packed_cap("1.13", "2.52"), "inline.sym"));
    Coord poly_left = cell.width, poly_right = 0, activ_top = 0;
    for (const Rect &r : on(cell, layer::GatPoly)) {
        poly_left = std::min(poly_left, r.x0);
        poly_right = std::max(poly_right, r.x1);
    }
    for (const Rect &r : on(cell, layer::Activ)) activ_top = std::max(activ_top, r.y1);
    EXPECT_EQ(poly_left, tmpl::keepout_inner);
    EXPECT_EQ(poly_right, cell.width - tmpl::keepout_inner);
    EXPECT_EQ(activ_top, tmpl::nwell_bottom - rule::nwell_to_nactiv);

    // one gate of exactly w by l, and the tongue under the whole body
    int gates = 0;
    for (const Rect &poly : on(cell, layer::GatPoly))
        for (const Rect &activ : on(cell, layer::Activ)) {
            const Rect gate{std::max(poly.x0, activ.x0), std::max(poly.y0, activ.y0), std::min(poly.x1, activ.x1),
                            std::min(poly.y1, activ.y1)};
            if (gate.empty()) continue;
            ++gates;
            EXPECT_EQ(gate.width(), 1130);
            EXPECT_EQ(gate.height(), 2520);
        }
    EXPECT_EQ(gates, 1);
    int under_rail = 0;
    for (const Rect &r : on(cell, layer::Cont))
        if (r.y1 <= tmpl::rail_width / 2) ++under_rail;
    EXPECT_EQ(under_rail, 3);
}

TEST(Build, PackedMoscapJustPastItsLimits) {
    EXPECT_NE(refusal(packed_cap("1.135", "2.52")).find("side keep-out"), std::string::npos);
    EXPECT_EQ(refusal(packed_cap("1.13", "2.525")),
              "inline.sym:12: device 'cap': its Activ ends at y = 4.315 um, within 0.31 um of the NWell at "
              "y = 4.62 um (NW.d)");
    EXPECT_EQ(refusal(packed_cap("0.295", "2.52")),
              "inline.sym:12: device 'cap': w is too small to leave room for the tongue to VSS");
    EXPECT_NO_THROW(build_cell(parse_symbolic(packed_cap("0.30", "2.52"), "inline.sym")));
}

TEST(Build, PackedMoscapOnlyAtColumnZeroWithoutATie) {
    EXPECT_EQ(refusal(packed_cap("0.60", "2.52", "1")),
              "inline.sym:12: device 'cap': a packed moscap stands at column 0, against the left keep-out");
    const std::string tie = R"(
[[device]]
name   = "tie_sub"
type   = "ptap"
column = 0
w      = 0.98
net    = "VSS"
)";
    EXPECT_EQ(refusal(packed_cap("1.13", "2.52", "0", tie)),
              "inline.sym:12: device 'cap': a packed moscap's tongue leaves no room for the cell's substrate tie");
}

TEST(Reader, PackedBelongsToAMoscapAndIsABoolean) {
    std::string text = packed_cap("1.13", "2.52");
    text.replace(text.find("packed = true"), 13, "packed = 1");
    EXPECT_EQ(refusal(text), "inline.sym:17: 'packed' in [[device]] 'cap' must be true or false");

    const std::string mos = fill_head + R"(
[[row]]
name = "n"
kind = "n"
y    = 1.20

[[device]]
name   = "sw"
type   = "nmos"
row    = "n"
column = 0
w      = 1.0
l      = 0.13
packed = true
drain  = "VDD"
gate   = "VDD"
source = "VSS"
)";
    EXPECT_EQ(refusal(mos), "inline.sym:19: key 'packed' does not belong to a nmos in [[device]] 'sw'");
}

TEST(Reader, RefusesUnknownClass) {
    std::string text = fill_head;
    text.replace(text.find("spacer"), 6, "filler");
    EXPECT_EQ(refusal(text), "inline.sym:3: 'class' 'filler' at the top level is none of core, welltap, spacer");
}
