// ============================================================================
// resistor_test.cpp   rhigh resistor drawing and refusals
// ============================================================================

#include <algorithm>
#include <set>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "build.hpp"
#include "refusal.hpp"
#include "router.hpp"

using namespace ipcalm;

namespace {

// four segments of 0.5 x 2.0 um between A and B, on the lowest legal row
const std::string divider = R"(cell  = "case_rhigh"
class = "core"
sites = 12
ports = ["A", "B", "VBN", "VDD", "VSS"]

[[row]]
name = "r"
kind = "r"
y    = 1.11

[[device]]
name    = "r"
type    = "rhigh"
row     = "r"
column  = 0
w       = 0.5
l       = 2.0
fingers = 4
ends    = ["A", "B"]
)";

Cell placed(const std::string &text) { return placed_text(text); }

std::string refusal(const std::string &text) { return build_refusal(text); }

std::vector<Shape> on(const Cell &cell, LayerId layer) {
    std::vector<Shape> found;
    for (const Shape &shape : cell.shapes)
        if (shape.layer == layer) found.push_back(shape);
    std::sort(found.begin(), found.end(), [](const Shape &a, const Shape &b) { return a.rect.x0 < b.rect.x0; });
    return found;
}

bool inside(const Rect &inner, const Rect &outer) {
    return inner.x0 >= outer.x0 && inner.y0 >= outer.y0 && inner.x1 <= outer.x1 && inner.y1 <= outer.y1;
}

// shapes of a layer below the NWell band, where only the resistor draws them
std::vector<Rect> lower(const Cell &cell, LayerId layer) {
    std::vector<Rect> found;
    for (const Shape &shape : on(cell, layer))
        if (shape.rect.y1 <= tmpl::nwell_bottom) found.push_back(shape.rect);
    return found;
}

// the segment whose stripe holds a contact
int segment_of(const std::vector<Shape> &stripes, const Rect &cut) {
    for (std::size_t k = 0; k < stripes.size(); ++k)
        if (inside(cut, stripes[k].rect)) return static_cast<int>(k);
    return -1;
}

}  // namespace

// ----------------------------------------------------------------------------
// Geometry
// ----------------------------------------------------------------------------

TEST(Rhigh, SegmentsJoinedInSeries) {
    const Cell cell = placed(divider);
    const auto stripes = on(cell, layer::GatPoly);
    ASSERT_EQ(stripes.size(), 4u);
    for (std::size_t k = 0; k < stripes.size(); ++k) {
        EXPECT_EQ(stripes[k].rect.width(), 500);
        EXPECT_EQ(stripes[k].rect.height(), 2000 + 2 * 430);
        if (k > 0) {
            EXPECT_EQ(stripes[k].rect.x0 - stripes[k - 1].rect.x0, 500 + rule::poly_space);
        }
    }
    EXPECT_EQ(on(cell, layer::Cont).size(), 8u);

    // joints alternate above and below, each one Metal1 bar over two heads
    const Coord middle = (stripes[0].rect.y0 + stripes[0].rect.y1) / 2;
    for (int k = 1; k < 4; ++k) {
        const std::string net = "r_" + std::to_string(k);
        std::vector<Rect> bars, cuts;
        for (const Shape &shape : cell.shapes) {
            if (shape.net != net) continue;
            if (shape.layer == layer::Metal1) bars.push_back(shape.rect);
            if (shape.layer == layer::Cont) cuts.push_back(shape.rect);
        }
        ASSERT_EQ(bars.size(), 1u) << net;
        ASSERT_EQ(cuts.size(), 2u) << net;
        EXPECT_EQ(segment_of(stripes, cuts[0]) + segment_of(stripes, cuts[1]), 2 * k - 1) << net;
        for (const Rect &cut : cuts) EXPECT_TRUE(inside(cut, bars[0])) << net;
        EXPECT_EQ(bars[0].y0 > middle, k % 2 == 1) << net;
        EXPECT_EQ(metal1_pieces(cell.shapes, net).size(), 1u) << net;
    }
}

TEST(Rhigh, BodyAsDrawn) {
    const Cell cell = placed(divider);
    const auto bodies = on(cell, layer::PolyRes);
    ASSERT_EQ(bodies.size(), 4u);
    Coord total = 0;
    for (const Shape &body : bodies) {
        EXPECT_EQ(body.rect.width(), 500);
        EXPECT_EQ(body.rect.height(), 2000);
        total += body.rect.height();
    }
    EXPECT_EQ(total, 8000);

    // every contact stands exactly Rhi.d from the SalBlock edge
    const auto salblock = on(cell, layer::SalBlock);
    ASSERT_EQ(salblock.size(), 1u);
    EXPECT_EQ(salblock[0].rect.height(), 2000);
    for (const Shape &cut : on(cell, layer::Cont)) {
        const Coord gap = std::max(salblock[0].rect.y0 - cut.rect.y1, cut.rect.y0 - salblock[0].rect.y1);
        EXPECT_EQ(gap, rule::salblock_cont);
    }
}

TEST(Rhigh, StackOverEverySegment) {
    for (const std::string fingers : {"1", "3", "4"}) {
        const Cell cell = placed(with(divider, "fingers = 4", "fingers = " + fingers));
        const auto stripes = on(cell, layer::GatPoly);
        const auto bodies = on(cell, layer::PolyRes);
        ASSERT_EQ(stripes.size(), static_cast<std::size_t>(std::stoi(fingers)));
        ASSERT_EQ(bodies.size(), stripes.size());
        for (std::size_t k = 0; k < stripes.size(); ++k) {
            const Rect &stripe = stripes[k].rect;
            EXPECT_TRUE(inside(bodies[k].rect, stripe));
            for (LayerId implant : {layer::pSD, layer::nSD, layer::EXTBlock}) {
                const auto held = lower(cell, implant);
                ASSERT_EQ(held.size(), 1u);
                EXPECT_TRUE(inside(grown(stripe, rule::rhigh_implant_over, rule::rhigh_implant_over), held[0]));
            }
            const auto salblock = lower(cell, layer::SalBlock);
            ASSERT_EQ(salblock.size(), 1u);
            EXPECT_TRUE(inside(grown(bodies[k].rect, rule::salblock_over_poly, 0), salblock[0]));
            EXPECT_EQ(salblock[0].y0, bodies[k].rect.y0);
            EXPECT_EQ(salblock[0].y1, bodies[k].rect.y1);
        }
        // identical pSD and nSD (Rhi.b)
        EXPECT_EQ(lower(cell, layer::pSD)[0], lower(cell, layer::nSD)[0]);
        EXPECT_EQ(lower(cell, layer::pSD)[0], lower(cell, layer::EXTBlock)[0]);
    }
}

TEST(Rhigh, EndsOnTheirNets) {
    for (const int fingers : {3, 4}) {
        const Cell cell = placed(with(divider, "fingers = 4", "fingers = " + std::to_string(fingers)));
        const auto stripes = on(cell, layer::GatPoly);
        const Coord middle = (stripes[0].rect.y0 + stripes[0].rect.y1) / 2;

        std::vector<Rect> a, b;
        for (const Shape &cut : on(cell, layer::Cont)) {
            if (cut.net == "A") a.push_back(cut.rect);
            if (cut.net == "B") b.push_back(cut.rect);
        }
        ASSERT_EQ(a.size(), 1u);
        ASSERT_EQ(b.size(), 1u);
        EXPECT_EQ(segment_of(stripes, a[0]), 0);
        EXPECT_LT(a[0].y0, middle);
        EXPECT_EQ(segment_of(stripes, b[0]), fingers - 1);
        EXPECT_EQ(b[0].y0 > middle, fingers % 2 == 1);

        // each end pad holds a cut's pad on a track the router can drop a via on
        for (const std::string net : {"A", "B"}) {
            std::vector<Rect> pads;
            for (const Shape &shape : on(cell, layer::Metal1))
                if (shape.net == net) pads.push_back(shape.rect);
            ASSERT_EQ(pads.size(), 1u) << net;
            EXPECT_GE(pads[0].area(), rule::m1_area) << net;
            bool holds = false;
            for (int track = 4; track <= tmpl::last_signal_track; ++track) {
                const Coord y = track * tmpl::m1_pitch;
                holds = holds || (pads[0].y0 <= y - 105 && pads[0].y1 >= y + 105);
            }
            EXPECT_TRUE(holds) << net;
        }
    }
}

TEST(Rhigh, ProbeRoutedToItsPins) {
    const Cell cell = build_cell(read_symbolic(std::string(IPCALM_CASES) + "/rhigh_probe.sym"));
    std::set<std::string> reached;
    for (const Shape &shape : on(cell, layer::Via1)) reached.insert(shape.net);
    EXPECT_EQ(reached, (std::set<std::string>{"A", "B"}));
    EXPECT_EQ(metal1_pieces(cell.shapes, "r_probe_1").size(), 1u);
    EXPECT_EQ(metal1_pieces(cell.shapes, "r_probe_2").size(), 1u);
}

// Two resistors of one row and one l share one stack; with two lengths they
// must stand apart.
TEST(Rhigh, RowSharesOneStack) {
    const std::string second = R"(
[[device]]
name    = "s"
type    = "rhigh"
row     = "r"
column  = 6
w       = 0.5
l       = 2.0
fingers = 2
ends    = ["B", "VSS"]
)";
    const Cell cell = placed(divider + second);
    for (LayerId layer : {layer::pSD, layer::nSD, layer::EXTBlock, layer::SalBlock}) {
        auto pieces = lower(cell, layer);
        ASSERT_GE(pieces.size(), 2u);
        Coord reach = pieces.front().x1;
        for (const Rect &piece : pieces) {
            EXPECT_LE(piece.x0, reach) << layer.number;
            reach = std::max(reach, piece.x1);
            EXPECT_EQ(piece.y0, pieces.front().y0);
            EXPECT_EQ(piece.y1, pieces.front().y1);
        }
    }

    EXPECT_EQ(refusal(divider + with(second, "l       = 2.0", "l       = 1.5")),
              "inline.sym:21: device 's': stands within 0.82 um of device 'r' in row 'r' with another l, so their "
              "implants cannot be joined");
}

// ----------------------------------------------------------------------------
// Refusals
// ----------------------------------------------------------------------------

TEST(Rhigh, RefusesNarrowSegment) {
    EXPECT_EQ(refusal(with(divider, "w       = 0.5", "w       = 0.45")),
              "inline.sym:16: 'w' = 0.45 um in [[device]] 'r' is below the 0.5 um of Rhi.a");
}

TEST(Rhigh, RefusesShortSegment) {
    EXPECT_EQ(refusal(with(divider, "l       = 2.0", "l       = 0.955")),
              "inline.sym:17: 'l' = 0.955 um in [[device]] 'r' is below the kit's least rhigh length of 0.96 um");
    EXPECT_NO_THROW(placed(with(divider, "l       = 2.0", "l       = 0.96")));
}

TEST(Rhigh, RefusesOffGridLength) {
    EXPECT_EQ(refusal(with(divider, "l       = 2.0", "l       = 2.003")),
              "inline.sym:17: 'l' = 2.003 um in [[device]] 'r' is off the 5 nm grid");
}

TEST(Rhigh, RefusesMissingEnds) {
    EXPECT_EQ(refusal(with(divider, "ends    = [\"A\", \"B\"]\n", "")),
              "inline.sym:11: missing key 'ends' in [[device]] 'r'");
}

TEST(Rhigh, RefusesSideKeepout) {
    // SalBlock 0.14 um from the right edge of an 8-site cell, the implants 0.16 um
    const std::string text = with(with(divider, "sites = 12", "sites = 8"), "column  = 0", "column  = 1");
    EXPECT_EQ(refusal(text), "inline.sym:11: device 'r': a 28/0 shape reaches into the side keep-out");
}

TEST(Rhigh, RefusesImplantsNearTheNWellBand) {
    EXPECT_NO_THROW(placed(with(divider, "l       = 2.0", "l       = 2.16")));
    EXPECT_EQ(refusal(with(divider, "l       = 2.0", "l       = 2.165")),
              "inline.sym:11: device 'r': its implants end at y = 4.315 um, past the keep-out of the NWell band's "
              "pSD at y = 4.31 um (pSD.b, EXTB.c)");
}

TEST(Rhigh, RefusesHeadsNearTheBiasRail) {
    EXPECT_EQ(refusal(with(divider, "y    = 1.11", "y    = 1.105")),
              "inline.sym:11: device 'r': its row lies too close to the bias rail for the Metal1 of its lower heads "
              "(M1.e)");
}

TEST(Rhigh, RefusesNmosBesideItsImplants) {
    const std::string nmos = R"(
[[row]]
name = "n"
kind = "n"
y    = 1.40

[[device]]
name   = "switch"
type   = "nmos"
row    = "n"
column = 6
w      = 1.0
l      = 0.13
drain  = "B"
gate   = "A"
source = "VSS"
)";
    const std::string message = refusal(divider + nmos);
    EXPECT_EQ(message.rfind("inline.sym:11: device 'r': too close to Activ (pSD.d) for its implants at (3.31, ", 0),
              0u)
        << message;

    EXPECT_NO_THROW(placed(divider + with(nmos, "column = 6", "column = 7")));
}

TEST(Rhigh, RefusesPinOverItsHeads) {
    const std::string pin = R"(
[[pin]]
name      = "B"
direction = "output"
track     = 4
from      = 0
to        = 5
)";
    const std::string message = refusal(divider + pin);
    EXPECT_NE(message.find("too close to Metal1 of net 'B' (M1.b) for its Metal1 on net 'A'"), std::string::npos)
        << message;
}

// ----------------------------------------------------------------------------
// NWell band
// ----------------------------------------------------------------------------

namespace {

// four segments of 0.5 x 1.0 um whose bodies start on the NWell's bottom edge
const std::string band = R"(cell  = "case_band"
class = "core"
sites = 12
ports = ["A", "B", "VBN", "VDD", "VSS"]

[[row]]
name = "r"
kind = "r"
y    = 4.19

[[device]]
name    = "r"
type    = "rhigh"
row     = "r"
column  = 1
w       = 0.5
l       = 1.0
fingers = 4
ends    = ["A", "B"]
)";

// a device row and one MOS device, for the keep-outs around a band stack
std::string mos(const std::string &kind, const std::string &y, const std::string &type, int column,
                const std::string &w, const std::string &l, const std::string &nets) {
    return "\n[[row]]\nname = \"" + kind + "\"\nkind = \"" + kind + "\"\ny    = " + y +
           "\n\n[[device]]\nname   = \"m\"\ntype   = \"" + type + "\"\nrow    = \"" + kind +
           "\"\ncolumn = " + std::to_string(column) + "\nw      = " + w + "\nl      = " + l + "\n" + nets;
}

const std::string load_nets = "drain  = \"A\"\ngate   = \"B\"\nsource = \"VDD\"\n";
const std::string tail_nets = "drain  = \"B\"\ngate   = \"VBN\"\nsource = \"VSS\"\n";

bool starts_with(const std::string &text, const std::string &start) { return text.rfind(start, 0) == 0; }

// the band's own pSD, without the stacks
std::vector<Rect> band_psd(const Cell &cell) {
    std::vector<Rect> found;
    for (const Shape &shape : on(cell, layer::pSD))
        if (shape.rect.y0 == tmpl::nwell_bottom) found.push_back(shape.rect);
    return found;
}

}  // namespace

TEST(RhighBand, ImplantsKeepOffTheTopEdge) {
    EXPECT_EQ(refusal(with(band, "l       = 1.0", "l       = 2.025")),
              "inline.sym:11: device 'r': its implants end at y = 7.255 um, past the keep-out of a mirrored row's pSD "
              "at y = 7.25 um (pSD.b, EXTB.c)");
}

TEST(RhighBand, UpperHeadsKeepOffTheVddRail) {
    EXPECT_NO_THROW(placed(with(band, "l       = 1.0", "l       = 1.86")));
    EXPECT_EQ(refusal(with(band, "l       = 1.0", "l       = 1.865")),
              "inline.sym:11: device 'r': the Metal1 of its upper heads ends at y = 6.845 um, past y = 6.84 um, "
              "0.22 um below the VDD rail (M1.e)");
}

TEST(RhighBand, ImplantsKeepOffTheSideEdges) {
    // three segments of 1.21 um end their implants 0.63 um from the right edge
    const std::string wide = with(band, "fingers = 4", "fingers = 3");
    EXPECT_NO_THROW(placed(with(wide, "w       = 0.5", "w       = 1.21")));
    EXPECT_EQ(refusal(with(wide, "w       = 0.5", "w       = 1.215")),
              "inline.sym:11: device 'r': its implants stand 0.615 um from the right edge, inside the 0.62 um that "
              "the NWell band's pSD needs beside them (pSD.a, pSD.b)");
}

TEST(RhighBand, BodiesStayInTheNWell) {
    EXPECT_EQ(refusal(with(band, "y    = 4.19", "y    = 4.185")),
              "inline.sym:11: device 'r': its bodies cross the NWell's bottom edge at y = 4.62 um, so its row must "
              "lie at y = 4.19 um or above");
}

TEST(RhighBand, RefusesPmosActivBesideItsImplants) {
    // one segment, whose implants end 0.49 um (w = 0.66) or 0.485 um (w = 0.665) before the load's Activ
    const std::string single = with(band, "fingers = 4", "fingers = 1");
    const std::string load = mos("p", "5.44", "pmos", 4, "1.0", "0.13", load_nets);
    EXPECT_NO_THROW(placed(with(single, "w       = 0.5", "w       = 0.66") + load));
    const std::string message = refusal(with(single, "w       = 0.5", "w       = 0.665") + load);
    EXPECT_TRUE(starts_with(message, "inline.sym:11: device 'r': too close to P+ Activ (pSD.b, pSD.c) for its "
                                     "implants at (2.29, 5.44)-("))
        << message;
}

// A PFET gate shares the edges of its Activ across the gate, so its limit
// binds only under the stack. The load stands below it for that reason.
TEST(RhighBand, RefusesPfetGateNearItsImplants) {
    const std::string nets = "drain  = \"C\"\ngate   = \"A\"\nsource = \"D\"\n";
    EXPECT_NO_THROW(placed(band + mos("p", "2.90", "pmos", 2, "0.5", "0.13", nets)));
    EXPECT_EQ(refusal(band + mos("p", "2.905", "pmos", 2, "0.5", "0.13", nets)),
              "inline.sym:11: device 'r': too close to a PFET gate (pSD.b, pSD.i) for its implants at "
              "(1.61, 2.905)-(1.74, 3.405) um");
}

TEST(RhighBand, LowerHeadsKeepTheNmosRules) {
    EXPECT_NO_THROW(placed(band + mos("n", "2.71", "nmos", 2, "1.0", "0.5", tail_nets)));
    const std::string gate = refusal(band + mos("n", "2.715", "nmos", 2, "1.0", "0.5", tail_nets));
    EXPECT_TRUE(starts_with(gate, "inline.sym:11: device 'r': too close to a gate (pSD.j) for its implants at "))
        << gate;
    const std::string activ = refusal(band + mos("n", "2.835", "nmos", 2, "1.0", "0.5", tail_nets));
    EXPECT_TRUE(starts_with(activ, "inline.sym:11: device 'r': too close to Activ (pSD.d) for its implants at "))
        << activ;
}

// The probe's stack stands between its load at 0.49 um and its tail at
// 0.30 um, so the band's pSD holds the load's Activ by exactly pSD.c.
TEST(RhighBand, PsdOpenedAroundTheStack) {
    const Cell cell = build_cell(read_symbolic(std::string(IPCALM_CASES) + "/rhigh_band_probe.sym"));
    const auto stacks = on(cell, layer::nSD);
    ASSERT_EQ(stacks.size(), 1u);
    const Rect stack = stacks[0].rect;
    EXPECT_EQ(on(cell, layer::EXTBlock)[0].rect, stack);
    EXPECT_GE(on(cell, layer::PolyRes)[0].rect.y0, tmpl::nwell_bottom);

    const auto pieces = band_psd(cell);
    ASSERT_EQ(pieces.size(), 2u);
    EXPECT_EQ(pieces[0], (Rect{0, tmpl::nwell_bottom, stack.x0 - tmpl::keepout_implant_nwell, cell.height}));
    EXPECT_EQ(pieces[1],
              (Rect{stack.x1 + tmpl::keepout_implant_nwell, tmpl::nwell_bottom, cell.width, cell.height}));
    for (const Rect &piece : pieces) EXPECT_GE(piece.width(), rule::psd_width);

    std::vector<Rect> pactiv;
    for (const Shape &shape : on(cell, layer::Activ))
        if (shape.rect.y0 >= tmpl::nwell_bottom) pactiv.push_back(shape.rect);
    ASSERT_EQ(pactiv.size(), 1u);
    EXPECT_EQ(pactiv[0].x0 - pieces[1].x0, rule::psd_over_pactiv_nw);
    EXPECT_TRUE(inside(pactiv[0], pieces[1]));
}

TEST(RhighBand, RefusedBesideAnNWellTie) {
    const std::string tie = "\n[[device]]\nname   = \"tie_well\"\ntype   = \"ntap\"\ncolumn = 9\nw      = 0.41\n"
                            "net    = \"VDD\"\n";
    EXPECT_EQ(refusal(band + tie),
              "inline.sym:11: device 'r': a resistor in the NWell band cannot stand in a cell with an NWell tie, "
              "whose pSD opening stops below the top edge");
}

TEST(RhighBand, PsdSliversOpened) {
    const std::string second = R"(
[[device]]
name    = "s"
type    = "rhigh"
row     = "r"
column  = 4
w       = 0.5
l       = 1.0
fingers = 1
ends    = ["B", "C"]
)";
    const std::string first = with(band, "fingers = 4", "fingers = 1");

    // implants 0.67 um apart leave 0.05 um of pSD between the openings
    const auto opened = band_psd(placed(first + second));
    ASSERT_EQ(opened.size(), 2u);
    EXPECT_EQ(opened[0].x1, 470);
    EXPECT_EQ(opened[1].x0, 3480);

    // 1.18 um apart they leave a piece of 0.56 um
    const auto kept = band_psd(placed(first + with(second, "column  = 4", "column  = 5")));
    ASSERT_EQ(kept.size(), 3u);
    EXPECT_EQ(kept[1], (Rect{1950, tmpl::nwell_bottom, 2510, tmpl::cell_height}));
}
