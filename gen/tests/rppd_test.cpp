// ============================================================================
// rppd_test.cpp       rppd load drawing and refusals
// ============================================================================

#include <algorithm>
#include <fstream>
#include <iterator>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "build.hpp"
#include "refusal.hpp"
#include "router.hpp"

using namespace ipcalm;

namespace {

// two loads of 0.5 x 3.55 um legs stacked in the band, as in the buffer
std::string probe() {
    std::ifstream file(std::string(IPCALM_CASES) + "/rppd_probe.sym");
    const std::string text{std::istreambuf_iterator<char>(file), std::istreambuf_iterator<char>()};
    if (text.empty()) ADD_FAILURE() << "no rppd_probe.sym";
    return text;
}

// the probe without its upper load and pins, one load at the bottom of the band
std::string single() {
    const std::string text = probe();
    return text.substr(0, text.find("[[device]]\nname   = \"load_b\""));
}

Cell placed(const std::string &text) { return placed_text(text); }

std::string refusal(const std::string &text) { return build_refusal(text); }

bool starts_with(const std::string &text, const std::string &start) { return text.rfind(start, 0) == 0; }

// shapes of a layer within a band of heights, left to right and bottom to top
std::vector<Rect> on(const Cell &cell, LayerId layer, Coord y0 = -100000, Coord y1 = 100000) {
    std::vector<Rect> found;
    for (const Shape &shape : cell.shapes)
        if (shape.layer == layer && shape.rect.y0 >= y0 && shape.rect.y1 <= y1) found.push_back(shape.rect);
    std::sort(found.begin(), found.end(), [](const Rect &a, const Rect &b) {
        return a.x0 != b.x0 ? a.x0 < b.x0 : a.y0 < b.y0;
    });
    return found;
}

std::vector<Rect> of_net(const Cell &cell, LayerId layer, const std::string &net) {
    std::vector<Rect> found;
    for (const Shape &shape : cell.shapes)
        if (shape.layer == layer && shape.net == net) found.push_back(shape.rect);
    return found;
}

bool inside(const Rect &inner, const Rect &outer) {
    return inner.x0 >= outer.x0 && inner.y0 >= outer.y0 && inner.x1 <= outer.x1 && inner.y1 <= outer.y1;
}

// the lower load of the probe lies from 4.41 to 5.99 um with its stack,
// the upper one from 5.77 to 7.35 um
constexpr Coord lower0 = 4410, lower1 = 5990, upper0 = 5770, upper1 = 7350;
constexpr Coord leg = 3550, width = 500;

}  // namespace

// ----------------------------------------------------------------------------
// Geometry
// ----------------------------------------------------------------------------

// Two legs and a bend at the right, each leg l from the SalBlock edge to
// the bend, as the kit's PCell draws b = 1 with ps = Gat.b.
TEST(Rppd, LegsAndBendAsTheKitDraws) {
    const Cell cell = placed(probe());
    const auto poly = on(cell, layer::GatPoly, lower0, lower1);
    ASSERT_EQ(poly.size(), 3u);
    const Rect &lower = poly[0], &upper = poly[1], &bend = poly[2];
    EXPECT_EQ(lower, (Rect{390, 4610, 4870, 5110}));
    EXPECT_EQ(upper, (Rect{390, 5290, 4870, 5790}));
    EXPECT_EQ(bend, (Rect{4370, 5110, 4870, 5290}));
    EXPECT_EQ(upper.y0 - lower.y1, rule::poly_space);

    const auto salblock = on(cell, layer::SalBlock, lower0, lower1);
    ASSERT_EQ(salblock.size(), 1u);
    EXPECT_EQ(bend.x0 - salblock[0].x0, leg);
    EXPECT_EQ(salblock[0].x0 - lower.x0, rule::rppd_cont_salblock + rule::cont_size + rule::poly_over_cont);
}

// The body under PolyRes runs from the heads round the bend: 2 (l + w) + ps
// along its middle, the length that the extraction reports.
TEST(Rppd, BodyLength) {
    const Cell cell = placed(probe());
    const auto bodies = on(cell, layer::PolyRes, lower0, lower1);
    ASSERT_EQ(bodies.size(), 3u);
    Coord area = 0;
    for (const Rect &body : bodies) area += body.area();
    EXPECT_EQ(area / width, 2 * (leg + width) + rule::poly_space);
    EXPECT_EQ(bodies[0].width(), leg + width);
    EXPECT_EQ(bodies[1].width(), leg + width);
    EXPECT_EQ(bodies[2].height(), rule::poly_space);

    // the body lies wholly in the GatPoly and under SalBlock
    const auto poly = on(cell, layer::GatPoly, lower0, lower1);
    const Rect salblock = on(cell, layer::SalBlock, lower0, lower1)[0];
    for (const Rect &body : bodies) {
        EXPECT_TRUE(std::any_of(poly.begin(), poly.end(), [&](const Rect &stripe) { return inside(body, stripe); }));
        EXPECT_TRUE(inside(body, salblock));
    }
}

TEST(Rppd, StackOverTheBody) {
    const Cell cell = placed(probe());
    EXPECT_TRUE(on(cell, layer::nSD).empty());

    for (const auto &[y0, y1] : {std::pair{lower0, lower1}, std::pair{upper0, upper1}}) {
        const auto poly = on(cell, layer::GatPoly, y0, y1);
        const auto salblock = on(cell, layer::SalBlock, y0, y1);
        const auto extblock = on(cell, layer::EXTBlock, y0, y1);
        ASSERT_EQ(poly.size(), 3u);
        ASSERT_EQ(salblock.size(), 1u);
        ASSERT_EQ(extblock.size(), 1u);

        // SalBlock past the legs and the bend by Sal.c, EXTBlock past every
        // piece of GatPoly by Rppd.d at least
        const Rect legs{poly[0].x0, poly[0].y0, poly[1].x1, poly[1].y1};
        EXPECT_EQ(salblock[0].y0, legs.y0 - rule::salblock_over_poly);
        EXPECT_EQ(salblock[0].y1, legs.y1 + rule::salblock_over_poly);
        EXPECT_EQ(salblock[0].x1, legs.x1 + rule::salblock_over_poly);
        for (const Rect &piece : poly)
            EXPECT_TRUE(inside(grown(piece, rule::rppd_extblock_over, rule::rppd_extblock_over), extblock[0]));
        EXPECT_TRUE(inside(salblock[0], extblock[0]));

        // the band's pSD, and below the band the stack's own, hold the GatPoly by Rppd.b
        const Rect held = grown(legs, rule::rppd_psd_over_poly, rule::rppd_psd_over_poly);
        const Rect in_band{held.x0, std::max(held.y0, tmpl::nwell_bottom), held.x1, held.y1};
        const Rect under_band{held.x0, held.y0, held.x1, std::min(held.y1, tmpl::nwell_bottom)};
        for (const Rect &part : {in_band, under_band}) {
            if (part.empty()) continue;
            EXPECT_TRUE(std::any_of(cell.shapes.begin(), cell.shapes.end(), [&](const Shape &shape) {
                return shape.layer == layer::pSD && inside(part, shape.rect);
            }));
        }
    }
}

// One contact across a 0.5 um leg, three across a 1.0 um one, each exactly
// Rppd.c from the SalBlock edge.
TEST(Rppd, HeadContactsAtRppdC) {
    for (const auto &[w, count] : {std::pair{std::string("0.5"), 1u}, std::pair{std::string("1.0"), 3u}}) {
        const Cell cell = placed(with(with(single(), "w      = 0.5", "w      = " + w), "l      = 3.55", "l      = 3.0"));
        const Rect salblock = on(cell, layer::SalBlock)[0];
        const auto cuts = on(cell, layer::Cont);
        ASSERT_EQ(cuts.size(), 2 * count) << w;
        for (const Rect &cut : cuts) EXPECT_EQ(salblock.x0 - cut.x1, rule::rppd_cont_salblock) << w;
    }
}

// The lowest leg starts 0.01 um below the NWell band, so the lower load
// stands on an NWell of its own under its body and on pSD of its own under
// its stack. The upper load needs neither.
TEST(Rppd, NWellUnderABodyBelowTheBand) {
    const Cell cell = placed(probe());
    const Rect body{820, 4610, 4870, tmpl::nwell_bottom};
    const auto wells = on(cell, layer::NWell, 0, tmpl::nwell_bottom);
    ASSERT_EQ(wells.size(), 1u);
    EXPECT_EQ(wells[0], body);
    EXPECT_GE(wells[0].x0, tmpl::keepout_rppd_well);
    EXPECT_LE(wells[0].x1, cell.width - tmpl::keepout_rppd_well);

    const auto implants = on(cell, layer::pSD, 0, tmpl::nwell_bottom);
    ASSERT_EQ(implants.size(), 1u);
    EXPECT_EQ(implants[0], (Rect{210, 4410, 5070, tmpl::nwell_bottom}));

    // a load that starts in the band draws neither
    const Cell higher = placed(with(single(), "y    = 4.61", "y    = 4.62"));
    EXPECT_TRUE(on(higher, layer::NWell, 0, tmpl::nwell_bottom).empty());
    EXPECT_TRUE(on(higher, layer::pSD, 0, tmpl::nwell_bottom).empty());
}

// ----------------------------------------------------------------------------
// Ends
// ----------------------------------------------------------------------------

// The upper head of the lower load reaches VDD by the strap left of the
// heads, the upper load's own VDD head rises straight into the rail, and B
// leads over the lower load's body, all on Metal1.
TEST(Rppd, EndsReachTheirNets) {
    const Cell cell = build_cell(parse_symbolic(probe(), "inline.sym"));
    for (const std::string net : {"VDD", "A", "B"}) EXPECT_EQ(metal1_pieces(cell.shapes, net).size(), 1u) << net;
    EXPECT_TRUE(of_net(cell, layer::Via1, "VDD").empty());
    EXPECT_TRUE(of_net(cell, layer::Via1, "B").empty());

    const auto vdd = of_net(cell, layer::Metal1, "VDD");
    EXPECT_TRUE(std::any_of(vdd.begin(), vdd.end(), [](const Rect &rect) {
        return rect.x0 == tmpl::keepout_inner && rect.x1 == tmpl::keepout_inner + rule::m1_width && rect.y0 < 6000 &&
               rect.y1 > tmpl::cell_height - tmpl::rail_width / 2;
    }));

    // A drops straight from its head, B past the heads below it, both to track 11
    const Coord drop = tmpl::nwell_bottom - rule::m1_width / 2;
    const auto a = of_net(cell, layer::Metal1, "A");
    EXPECT_TRUE(std::any_of(a.begin(), a.end(), [&](const Rect &rect) {
        return rect.x0 == 460 && rect.x1 == 620 && rect.y0 == drop;
    }));
    const auto b = of_net(cell, layer::Metal1, "B");
    EXPECT_TRUE(std::any_of(b.begin(), b.end(), [&](const Rect &rect) {
        return rect.x0 == 620 + rule::m1_space && rect.y0 == drop && rect.y1 > 6180;
    }));
}

// A single load with VDD on its lower head takes the strap past its own
// upper head, whose net then leads over its own body.
TEST(Rppd, SingleLoadTurnsItsEnds) {
    const Cell cell = placed(with(single(), "ends   = [\"A\", \"VDD\"]", "ends   = [\"VDD\", \"A\"]"));
    EXPECT_EQ(metal1_pieces(cell.shapes, "VDD").size(), 1u);
    const auto a = of_net(cell, layer::Metal1, "A");
    EXPECT_TRUE(std::any_of(a.begin(), a.end(), [](const Rect &rect) {
        return rect.x0 == 800 && rect.y0 == tmpl::nwell_bottom - rule::m1_width / 2;
    }));
}

// ----------------------------------------------------------------------------
// Refusals
// ----------------------------------------------------------------------------

TEST(Rppd, RefusesNarrowLeg) {
    EXPECT_EQ(refusal(with(single(), "w      = 0.5", "w      = 0.495")),
              "inline.sym:29: 'w' = 0.495 um in [[device]] 'load_a' is below the 0.5 um of Rppd.a");
}

TEST(Rppd, RefusesShortLeg) {
    EXPECT_EQ(refusal(with(single(), "l      = 3.55", "l      = 0.495")),
              "inline.sym:30: 'l' = 0.495 um in [[device]] 'load_a' is below the kit's least rppd length of 0.5 um");
    EXPECT_NO_THROW(placed(with(single(), "l      = 3.55", "l      = 0.5")));
}

TEST(Rppd, RefusesBodyBelowTheBand) {
    EXPECT_NO_THROW(placed(with(single(), "y    = 4.61", "y    = 4.42")));
    EXPECT_EQ(refusal(with(single(), "y    = 4.61", "y    = 4.415")),
              "inline.sym:24: device 'load_a': its GatPoly spans y = 4.415 to 5.595 um, but must lie from y = 4.42 "
              "to 7.15 um, at most 0.2 um below the NWell band's bottom edge at 4.62 um and with its SalBlock 0.21 um "
              "below the top edge at 7.56 um (Sal.c, Sal.b)");
}

TEST(Rppd, RefusesBodyAboveTheBand) {
    EXPECT_EQ(refusal(with(probe(), "y    = 5.97", "y    = 5.975")),
              "inline.sym:33: device 'load_b': its GatPoly spans y = 5.975 to 7.155 um, but must lie from y = 4.42 "
              "to 7.15 um, at most 0.2 um below the NWell band's bottom edge at 4.62 um and with its SalBlock 0.21 um "
              "below the top edge at 7.56 um (Sal.c, Sal.b)");
}

TEST(Rppd, RefusesFingers) {
    EXPECT_EQ(refusal(with(single(), "l      = 3.55\n", "l      = 3.55\nfingers = 2\n")),
              "inline.sym:31: key 'fingers' does not belong to a rppd in [[device]] 'load_a'");
}

TEST(Rppd, RefusesMosRow) {
    EXPECT_EQ(refusal(with(single(), "kind = \"r\"", "kind = \"p\"")),
              "inline.sym:27: a rppd cannot stand in p row 'lower' in [[device]] 'load_a'");
}

TEST(Rppd, RefusesSideKeepout) {
    EXPECT_EQ(refusal(with(single(), "column = 0", "column = 1")),
              "inline.sym:24: device 'load_a': a 5/0 shape reaches into the side keep-out");
}

TEST(Rppd, RefusesSignalHeadUnderTheRail) {
    EXPECT_EQ(refusal(with(probe(), "ends   = [\"B\", \"VDD\"]", "ends   = [\"VDD\", \"B\"]")),
              "inline.sym:33: device 'load_b': its head on net 'B' ends its Metal1 at y = 7.03 um, past y = 6.84 um, "
              "0.22 um below the VDD rail (M1.e)");
}

// Both loads would lead a signal over the lower load's body in one lane.
TEST(Rppd, RefusesLeadsThatMeet) {
    const std::string message = refusal(with(probe(), "ends   = [\"A\", \"VDD\"]", "ends   = [\"VDD\", \"A\"]"));
    EXPECT_TRUE(starts_with(message, "inline.sym:24: device 'load_a': too close to Metal1 of net 'B' (M1.b) for its "
                                     "Metal1 on net 'A'"))
        << message;
}

// Two loads side by side in one row keep EXTB.b between their stacks.
TEST(Rppd, RefusesLoadsSideBySide) {
    const std::string short_load = with(with(single(), "sites = 11", "sites = 13"), "l      = 3.55", "l      = 1.0");
    const std::string second = R"(
[[device]]
name   = "load_c"
type   = "rppd"
row    = "lower"
column = 5
w      = 0.5
l      = 1.0
ends   = ["B", "VDD"]
)";
    const std::string message = refusal(short_load + second);
    EXPECT_TRUE(starts_with(message, "inline.sym:24: device 'load_a': too close to another implant (EXTB.b, EXTB.c) "
                                     "for its EXTBlock"))
        << message;
    EXPECT_NO_THROW(placed(short_load + with(second, "column = 5", "column = 6")));
}

// An NWell tie opens the band's pSD, which must hold the GatPoly by Rppd.b.
TEST(Rppd, RefusesOpeningOfTheBandPsd) {
    const std::string load = with(with(single(), "y    = 4.61", "y    = 5.97"), "l      = 3.55", "l      = 1.125");
    const std::string tie = "\n[[device]]\nname   = \"tie_well\"\ntype   = \"ntap\"\ncolumn = 5\nw      = 0.41\n"
                            "net    = \"VDD\"\n";
    EXPECT_EQ(refusal(load + tie),
              "inline.sym:24: device 'load_a': too close to an opening of the NWell band's pSD (Rppd.b) for its "
              "GatPoly at (2.62, 6.59)-(3.39, 7.25) um");
    EXPECT_NO_THROW(placed(load + with(tie, "column = 5", "column = 7")));
}

// Below the band the SalBlock, as low as the stack's own pSD, keeps Sal.d
// from an NMOS gate, which also holds pSD.j there.
TEST(Rppd, RefusesNmosBelowTheStack) {
    const std::string nmos = R"(
[[row]]
name = "n"
kind = "n"
y    = 3.035

[[device]]
name   = "tail"
type   = "nmos"
row    = "n"
column = 2
w      = 1.0
l      = 0.5
drain  = "A"
gate   = "VBN"
source = "VSS"
)";
    const std::string message = refusal(single() + nmos);
    EXPECT_TRUE(starts_with(message, "inline.sym:24: device 'load_a': too close to GatPoly (Sal.d) for its SalBlock "
                                     "at ("))
        << message;
    EXPECT_NO_THROW(placed(single() + with(nmos, "y    = 3.035", "y    = 3.03")));
}
