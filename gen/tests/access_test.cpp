// ============================================================================
// access_test.cpp     access point counter and LEF macro reader cases
// ============================================================================

#include <sstream>
#include <string>

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include "access.hpp"
#include "lef_read.hpp"
#include "writers.hpp"

using namespace ipcalm;

namespace {

// Four sites on the template grid. Pin A holds exactly three points:
// (0.24, 1.26) and (0.72, 1.26) on a bar along Metal1 track 3, and
// (0.72, 1.68) on a stub up to track 4, each with the least enclosure.
const Rect bar{95, 1155, 865, 1365};
const Rect stub{615, 1155, 825, 1825};

Cell frame() {
    Cell cell;
    cell.name = "case_access";
    cell.lef_class = "CORE";
    cell.width = 1920;
    cell.height = 7560;
    cell.add(layer::Metal1, {0, -500, 1920, 500}, "VSS");
    cell.add(layer::Metal1, {0, 720, 1920, 960}, "VBN");
    cell.add(layer::Metal1, {0, 7060, 1920, 8060}, "VDD");
    cell.add(layer::Metal1, {95, 2415, 865, 2625}, "VPWR");
    cell.pins.push_back({"VSS", "INOUT", "GROUND", true});
    cell.pins.push_back({"A", "INPUT", "SIGNAL", false});
    cell.pins.push_back({"VBN", "INOUT", "POWER", false});
    cell.pins.push_back({"VDD", "INOUT", "POWER", true});
    cell.pins.push_back({"VPWR", "INOUT", "POWER", false});
    return cell;
}

Cell minimum_cell() {
    Cell cell = frame();
    cell.add(layer::Metal1, bar, "A");
    cell.add(layer::Metal1, stub, "A");
    return cell;
}

PinAccess pin_a(const Cell &cell) {
    const AccessReport report = count_access(cell, ipcalm_grid);
    EXPECT_EQ(report.pins.size(), 1u);
    if (report.pins.empty()) return {};
    EXPECT_EQ(report.pins[0].pin, "A");
    return report.pins[0];
}

std::size_t points(const Cell &cell) { return pin_a(cell).points.size(); }

bool has_point(const PinAccess &access, Coord x, Coord y) {
    for (const AccessPoint &point : access.points)
        if (point.x == x && point.y == y) return true;
    return false;
}

Escape escape_at(const PinAccess &access, Coord x, Coord y) {
    for (const AccessPoint &point : access.points)
        if (point.x == x && point.y == y) return point.escape;
    ADD_FAILURE() << "no point at " << x << ", " << y;
    return Escape::both;
}

std::string case_path(const std::string &name) { return std::string(IPCALM_ACCESS_CASES) + "/" + name; }

// the reader's message, or a failure if the macro was read
std::string refusal(const std::string &file, const std::string &macro) {
    try {
        read_lef_macro(case_path(file), macro);
    } catch (const LefError &error) {
        return error.what();
    }
    ADD_FAILURE() << macro << " in " << file << " was read";
    return "";
}

}  // namespace

// ----------------------------------------------------------------------------
// Minimum
// ----------------------------------------------------------------------------

TEST(Access, MinimumPasses) {
    const PinAccess access = pin_a(minimum_cell());
    ASSERT_EQ(access.points.size(), 3u);
    EXPECT_EQ(access.tracks, 2);
    EXPECT_TRUE(access.meets_minimum);

    EXPECT_TRUE(has_point(access, 240, 1260));
    EXPECT_TRUE(has_point(access, 720, 1260));
    EXPECT_TRUE(has_point(access, 720, 1680));
    const AccessPoint &top = access.points[2];
    EXPECT_EQ(top.metal1_track, 4);
    EXPECT_EQ(top.metal2_track, 1);
    EXPECT_EQ(top.escape, Escape::both);
}

TEST(Access, OnePointFewerIsBelow) {
    Cell cell = frame();
    cell.add(layer::Metal1, bar, "A");
    const PinAccess access = pin_a(cell);
    EXPECT_EQ(access.points.size(), 2u);
    EXPECT_EQ(access.tracks, 2);
    EXPECT_FALSE(access.meets_minimum);
}

TEST(Access, OneTrackFewerIsBelow) {
    Cell cell = frame();
    cell.add(layer::Metal1, {615, 1115, 825, 2245}, "A");
    const PinAccess access = pin_a(cell);
    EXPECT_EQ(access.points.size(), 3u);
    EXPECT_EQ(access.tracks, 1);
    EXPECT_FALSE(access.meets_minimum);
}

TEST(Access, PinWithoutMetal1HasNoPoint) {
    const PinAccess access = pin_a(frame());
    EXPECT_TRUE(access.points.empty());
    EXPECT_EQ(access.tracks, 0);
    EXPECT_FALSE(access.meets_minimum);
}

TEST(Access, SupplyAndBiasPinsAreNotCounted) {
    Cell cell = minimum_cell();
    cell.pins.push_back({"B", "OUTPUT", "", false});
    const AccessReport report = count_access(cell, ipcalm_grid);
    ASSERT_EQ(report.pins.size(), 2u);
    EXPECT_EQ(report.pins[0].pin, "A");
    EXPECT_EQ(report.pins[1].pin, "B");
}

TEST(Access, RailPinsAreNotCountedWithoutUse) {
    Cell cell = minimum_cell();
    for (Pin &pin : cell.pins)
        if (pin.name != "VPWR") pin.use.clear();
    const AccessReport report = count_access(cell, ipcalm_grid);
    ASSERT_EQ(report.pins.size(), 1u);
    EXPECT_EQ(report.pins[0].pin, "A");
}

// ----------------------------------------------------------------------------
// Metal1 enclosure (V1.c, V1.c1)
// ----------------------------------------------------------------------------

TEST(Access, EndcapAlongTrackJustInsideAndOutside) {
    Cell outside = frame();
    outside.add(layer::Metal1, bar, "A");
    outside.add(layer::Metal1, {615, 1155, 825, 1820}, "A");
    EXPECT_EQ(points(minimum_cell()), 3u);
    EXPECT_EQ(points(outside), 2u);
    EXPECT_FALSE(has_point(pin_a(outside), 720, 1680));
}

TEST(Access, EndcapAcrossTrackJustInsideAndOutside) {
    Cell outside = frame();
    outside.add(layer::Metal1, {100, 1155, 865, 1365}, "A");
    outside.add(layer::Metal1, stub, "A");
    EXPECT_EQ(points(outside), 2u);
    EXPECT_FALSE(has_point(pin_a(outside), 240, 1260));
}

TEST(Access, SideEnclosureJustOutside) {
    Cell outside = frame();
    outside.add(layer::Metal1, bar, "A");
    outside.add(layer::Metal1, {620, 1155, 825, 1825}, "A");
    EXPECT_EQ(points(outside), 2u);
}

TEST(Access, EnclosureMayUseTheUnionOfRects) {
    Cell cell = frame();
    cell.add(layer::Metal1, {95, 1155, 240, 1365}, "A");
    cell.add(layer::Metal1, {240, 1155, 865, 1365}, "A");
    cell.add(layer::Metal1, stub, "A");
    EXPECT_EQ(points(cell), 3u);
}

TEST(Access, OtherNetMetal1DoesNotBlock) {
    Cell cell = minimum_cell();
    cell.add(layer::Metal1, {0, 1300, 1920, 1460}, "B");
    EXPECT_EQ(points(cell), 3u);
}

// ----------------------------------------------------------------------------
// Metal2 landing and escape (M2.b)
// ----------------------------------------------------------------------------

TEST(Access, Metal2BesideTrackBlocksBothWays) {
    // full-height Metal2 0.205 um right of the 0.20 um wire on x = 0.72
    Cell cell = minimum_cell();
    cell.add(layer::Metal2, {1025, 0, 1225, 7560}, "B");
    const PinAccess access = pin_a(cell);
    EXPECT_EQ(access.points.size(), 1u);
    EXPECT_TRUE(has_point(access, 240, 1260));
    EXPECT_FALSE(access.meets_minimum);
}

TEST(Access, Metal2BesideLandingOnlyRemovesPoint) {
    // 0.205 um beside the landing of (0.72, 1.68), 0.215 um from both its wires
    Cell cell = minimum_cell();
    cell.add(layer::Metal2, {1025, 1600, 1225, 1760}, "B");
    const PinAccess access = pin_a(cell);
    EXPECT_EQ(access.points.size(), 2u);
    EXPECT_FALSE(has_point(access, 720, 1680));
    EXPECT_EQ(escape_at(access, 720, 1260), Escape::down);

    Cell clear = minimum_cell();
    clear.add(layer::Metal2, {1030, 1600, 1230, 1760}, "B");
    EXPECT_EQ(escape_at(pin_a(clear), 720, 1680), Escape::both);
}

TEST(Access, Metal2AtSpacingDoesNotBlock) {
    Cell cell = minimum_cell();
    cell.add(layer::Metal2, {1030, 0, 1230, 7560}, "B");
    EXPECT_EQ(points(cell), 3u);
}

TEST(Access, Metal2AboveAndBelowRemovesPoint) {
    Cell cell = minimum_cell();
    cell.add(layer::Metal2, {140, 3000, 340, 3500}, "B");
    cell.add(layer::Metal2, {140, 200, 340, 600}, "C");
    const PinAccess access = pin_a(cell);
    EXPECT_EQ(access.points.size(), 2u);
    EXPECT_FALSE(has_point(access, 240, 1260));
    EXPECT_EQ(access.tracks, 1);
}

TEST(Access, Metal2OneWayKeepsPoint) {
    Cell above = minimum_cell();
    above.add(layer::Metal2, {140, 3000, 340, 3500}, "B");
    EXPECT_EQ(points(above), 3u);
    EXPECT_EQ(escape_at(pin_a(above), 240, 1260), Escape::down);

    Cell below = minimum_cell();
    below.add(layer::Metal2, {140, 200, 340, 600}, "B");
    EXPECT_EQ(points(below), 3u);
    EXPECT_EQ(escape_at(pin_a(below), 240, 1260), Escape::up);
}

TEST(Access, EscapeWireKeepsSpacingJustPastLimit) {
    // beside the wire on x = 0.72 and well above its landings
    Cell near = minimum_cell();
    near.add(layer::Metal2, {1025, 2500, 1225, 3000}, "B");
    EXPECT_EQ(points(near), 3u);
    EXPECT_EQ(escape_at(pin_a(near), 720, 1680), Escape::down);

    Cell clear = minimum_cell();
    clear.add(layer::Metal2, {1030, 2500, 1230, 3000}, "B");
    EXPECT_EQ(escape_at(pin_a(clear), 720, 1680), Escape::both);
}

TEST(Access, ObstructionBlocksLikeAnotherNet) {
    Cell cell = minimum_cell();
    cell.add(layer::Metal2, {1025, 0, 1225, 7560});
    EXPECT_EQ(points(cell), 1u);
}

// ----------------------------------------------------------------------------
// Metal2 and cuts of the pin's own net
// ----------------------------------------------------------------------------

TEST(Access, OwnMetal2TrackBlocksLikeAnotherNet) {
    // a full-height strap of net A on x = 0.72 with its cut at (0.72, 1.68)
    Cell cell = minimum_cell();
    cell.add(layer::Metal2, {620, 0, 820, 7560}, "A");
    cell.add(layer::Via1, {625, 1585, 815, 1775}, "A");
    const PinAccess access = pin_a(cell);
    EXPECT_EQ(access.points.size(), 1u);
    EXPECT_TRUE(has_point(access, 240, 1260));
    EXPECT_FALSE(access.meets_minimum);
}

TEST(Access, OwnJumperOnAPointRemovesIt) {
    // Net A's jumper stands on the landing of (0.72, 1.68) and rises from
    // 0.225 um above the landing of (0.72, 1.26), which keeps only its way down.
    Cell cell = minimum_cell();
    cell.add(layer::Metal2, {620, 1630, 820, 3000}, "A");
    const PinAccess access = pin_a(cell);
    EXPECT_EQ(access.points.size(), 2u);
    EXPECT_FALSE(has_point(access, 720, 1680));
    EXPECT_EQ(escape_at(access, 720, 1260), Escape::down);
    EXPECT_EQ(escape_at(access, 240, 1260), Escape::both);
    EXPECT_EQ(access.tracks, 2);
    EXPECT_FALSE(access.meets_minimum);
}

TEST(Access, OwnMetal2BesideLandingJustPastSpacing) {
    // 0.205 um and 0.21 um beside the landing of (0.72, 1.68)
    Cell near = minimum_cell();
    near.add(layer::Metal2, {1025, 1600, 1225, 1760}, "A");
    EXPECT_EQ(points(near), 2u);
    EXPECT_FALSE(has_point(pin_a(near), 720, 1680));

    Cell clear = minimum_cell();
    clear.add(layer::Metal2, {1030, 1600, 1230, 1760}, "A");
    EXPECT_EQ(points(clear), 3u);
    EXPECT_EQ(escape_at(pin_a(clear), 720, 1680), Escape::both);
}

TEST(Access, OwnMetal2BesideEscapeJustPastSpacing) {
    Cell near = minimum_cell();
    near.add(layer::Metal2, {1025, 2500, 1225, 3000}, "A");
    EXPECT_EQ(points(near), 3u);
    EXPECT_EQ(escape_at(pin_a(near), 720, 1680), Escape::down);

    Cell clear = minimum_cell();
    clear.add(layer::Metal2, {1030, 2500, 1230, 3000}, "A");
    EXPECT_EQ(escape_at(pin_a(clear), 720, 1680), Escape::both);
}

TEST(Access, OwnCutJustPastSpacing) {
    // 0.215 um and 0.22 um above the cut of (0.24, 1.26)
    Cell near = minimum_cell();
    near.add(layer::Via1, {145, 1570, 335, 1760}, "A");
    EXPECT_EQ(points(near), 2u);
    EXPECT_FALSE(has_point(pin_a(near), 240, 1260));

    Cell clear = minimum_cell();
    clear.add(layer::Via1, {145, 1575, 335, 1765}, "A");
    EXPECT_EQ(points(clear), 3u);
}

TEST(Access, OwnJumperCountsAlikeInCellAndLef) {
    // The LEF gives the jumper as an obstruction and leaves out the cut, and
    // the count read back from it must be the generator's own.
    Cell cell = frame();
    const std::vector<Shape> rails = cell.shapes;
    for (const Shape &rail : rails) cell.add(layer::Metal1Pin, rail.rect, rail.net);
    cell.add(layer::Metal1, bar, "A");
    cell.add(layer::Metal1, stub, "A");
    cell.add(layer::Metal1Pin, bar, "A");
    cell.add(layer::Metal1Pin, stub, "A");
    cell.add(layer::Metal2, {620, 1535, 820, 3000}, "A");
    cell.add(layer::Via1, {625, 1585, 815, 1775}, "A");

    std::ostringstream lef;
    write_lef(cell, lef);
    const Cell read = parse_lef_macro(lef.str(), "case.lef", cell.name);

    const PinAccess drawn = pin_a(cell), abstract = pin_a(read);
    ASSERT_EQ(drawn.points.size(), 1u);
    EXPECT_TRUE(has_point(drawn, 240, 1260));
    ASSERT_EQ(abstract.points.size(), drawn.points.size());
    EXPECT_EQ(abstract.points[0].x, drawn.points[0].x);
    EXPECT_EQ(abstract.points[0].y, drawn.points[0].y);
    EXPECT_EQ(abstract.points[0].escape, drawn.points[0].escape);
}

// ----------------------------------------------------------------------------
// Cut spacing (V1.b)
// ----------------------------------------------------------------------------

TEST(Access, CutOfAnotherNetJustPastSpacing) {
    // 0.215 um and 0.22 um above the cut of (0.24, 1.26), which ends at 1.355 um
    Cell near = minimum_cell();
    near.add(layer::Via1, {145, 1570, 335, 1760}, "B");
    EXPECT_EQ(points(near), 2u);
    EXPECT_FALSE(has_point(pin_a(near), 240, 1260));

    Cell clear = minimum_cell();
    clear.add(layer::Via1, {145, 1575, 335, 1765}, "B");
    EXPECT_EQ(points(clear), 3u);
}

TEST(Access, CutSpacingIsEuclidean) {
    // diagonal from the cut of (0.72, 1.68): 0.155 um each way is 0.219 um
    Cell near = minimum_cell();
    near.add(layer::Via1, {970, 1930, 1160, 2120}, "B");
    EXPECT_FALSE(has_point(pin_a(near), 720, 1680));

    Cell clear = minimum_cell();
    clear.add(layer::Via1, {971, 1931, 1161, 2121}, "B");
    EXPECT_TRUE(has_point(pin_a(clear), 720, 1680));
}

// ----------------------------------------------------------------------------
// Tracks and report
// ----------------------------------------------------------------------------

TEST(Access, TracksFollowTheGivenGrid) {
    // shifted half a pitch on both layers, no crossing lands on the pin
    const TrackGrid shifted{{210, tmpl::m1_pitch}, {0, tmpl::m2_pitch}};
    EXPECT_TRUE(count_access(minimum_cell(), shifted).pins.at(0).points.empty());
    EXPECT_THROW(count_access(minimum_cell(), {{0, 0}, {240, 480}}), std::runtime_error);
}

TEST(Access, ReportHoldsGridMinimumAndPoints) {
    std::ostringstream text;
    write_access(count_access(minimum_cell(), ipcalm_grid), text);
    const auto json = nlohmann::json::parse(text.str());

    EXPECT_EQ(json["cell"], "case_access");
    EXPECT_EQ(json["grid"]["metal1"]["offset_nm"], 0);
    EXPECT_EQ(json["grid"]["metal1"]["pitch_nm"], 420);
    EXPECT_EQ(json["grid"]["metal2"]["offset_nm"], 240);
    EXPECT_EQ(json["grid"]["metal2"]["pitch_nm"], 480);
    EXPECT_EQ(json["minimum"]["points"], 3);
    EXPECT_EQ(json["minimum"]["tracks"], 2);

    ASSERT_EQ(json["pins"].size(), 1u);
    const auto &pin = json["pins"][0];
    EXPECT_EQ(pin["pin"], "A");
    EXPECT_EQ(pin["point_count"], 3);
    EXPECT_EQ(pin["track_count"], 2);
    EXPECT_EQ(pin["meets_minimum"], true);
    ASSERT_EQ(pin["points"].size(), 3u);
    EXPECT_EQ(pin["points"][0]["x_nm"], 240);
    EXPECT_EQ(pin["points"][0]["y_nm"], 1260);
    EXPECT_EQ(pin["points"][0]["metal1_track"], 3);
    EXPECT_EQ(pin["points"][0]["metal2_track"], 0);
    EXPECT_EQ(pin["points"][0]["escape"], "both");
}

// ----------------------------------------------------------------------------
// LEF macro reader
// ----------------------------------------------------------------------------

TEST(LefRead, GoodMacro) {
    const Cell cell = read_lef_macro(case_path("good.lef"), "case_access");
    EXPECT_EQ(cell.name, "case_access");
    EXPECT_EQ(cell.lef_class, "CORE");
    EXPECT_EQ(cell.width, 1920);
    EXPECT_EQ(cell.height, 7560);

    ASSERT_EQ(cell.pins.size(), 4u);
    EXPECT_EQ(cell.pins[0].name, "A");
    EXPECT_EQ(cell.pins[0].direction, "INPUT");
    EXPECT_EQ(cell.pins[0].use, "SIGNAL");
    EXPECT_EQ(cell.pins[2].use, "POWER");
    EXPECT_EQ(cell.pins[3].use, "GROUND");

    // pin A's rect and square polygon, pin B's L polygon in two bands
    int a = 0, b = 0, obstructions = 0, metal3 = 0;
    for (const Shape &shape : cell.shapes) {
        if (shape.net == "A") ++a;
        if (shape.net == "B") {
            ++b;
            EXPECT_TRUE((shape.rect == Rect{1115, 2035, 1755, 2245}) || (shape.rect == Rect{1115, 2245, 1285, 2905}));
        }
        if (shape.net.empty()) ++obstructions;
        if (!(shape.layer == layer::Metal1 || shape.layer == layer::Via1 || shape.layer == layer::Metal2)) ++metal3;
    }
    EXPECT_EQ(a, 2);
    EXPECT_EQ(b, 2);
    EXPECT_EQ(obstructions, 3);
    EXPECT_EQ(metal3, 0);

    const AccessReport report = count_access(cell, ipcalm_grid);
    ASSERT_EQ(report.pins.size(), 2u);
    EXPECT_EQ(report.pins[0].points.size(), 3u);
    EXPECT_TRUE(report.pins[0].meets_minimum);
}

TEST(LefRead, PortMetal2BlocksItsOwnPin) {
    // the Metal2 port stands where OwnJumperOnAPointRemovesIt puts the jumper
    const Cell cell = read_lef_macro(case_path("port_metal2.lef"), "case_port_metal2");
    const PinAccess access = pin_a(cell);
    EXPECT_EQ(access.points.size(), 2u);
    EXPECT_FALSE(has_point(access, 720, 1680));
    EXPECT_EQ(escape_at(access, 720, 1260), Escape::down);
}

TEST(LefRead, OriginShiftsShapes) {
    const Cell cell = read_lef_macro(case_path("good.lef"), "case_shifted");
    ASSERT_EQ(cell.shapes.size(), 1u);
    EXPECT_EQ(cell.shapes[0].rect, (Rect{80, 1200, 580, 1400}));
}

TEST(LefRead, MissingMacroFails) {
    EXPECT_EQ(refusal("good.lef", "case_absent"), case_path("good.lef") + ":90: no MACRO case_absent");
}

TEST(LefRead, MissingFileFails) {
    EXPECT_EQ(refusal("absent.lef", "case_access"), case_path("absent.lef") + ": no such file");
}

TEST(LefRead, UnparsedLinesFail) {
    const std::string file = case_path("unparsed.lef");
    EXPECT_EQ(refusal("unparsed.lef", "case_macro"), file + ":10: unparsed statement 'CELLHEIGHT' in MACRO case_macro");
    EXPECT_EQ(refusal("unparsed.lef", "case_pin"), file + ":18: unparsed statement 'CAPACITANCE' in PIN A");
    EXPECT_EQ(refusal("unparsed.lef", "case_port"), file + ":34: unparsed statement 'CIRCLE' in a PORT of PIN A");
    EXPECT_EQ(refusal("unparsed.lef", "case_slanted"), file + ":44: POLYGON is not Manhattan");
    EXPECT_EQ(refusal("unparsed.lef", "case_offgrid"), file + ":53: '0.7005' is not a length on the 1 nm grid");
    EXPECT_EQ(refusal("unparsed.lef", "case_unended"), file + ":59: MACRO case_unended has no END");
}

TEST(LefRead, Microns) {
    Coord nm = 0;
    EXPECT_TRUE(parse_microns("0.285", nm));
    EXPECT_EQ(nm, 285);
    EXPECT_TRUE(parse_microns("-0.22", nm));
    EXPECT_EQ(nm, -220);
    EXPECT_TRUE(parse_microns("4", nm));
    EXPECT_EQ(nm, 4000);
    EXPECT_TRUE(parse_microns("1.50000", nm));
    EXPECT_EQ(nm, 1500);
    EXPECT_FALSE(parse_microns("0.0001", nm));
    EXPECT_FALSE(parse_microns("1e-3", nm));
    EXPECT_FALSE(parse_microns("", nm));
    EXPECT_FALSE(parse_microns("-", nm));
}

// ----------------------------------------------------------------------------
// Pin shapes
// ----------------------------------------------------------------------------

TEST(Access, CountsOnlyInsideThePinShapesWhereTheCellHasThem) {
    // The stub stays Metal1 of net A but is no pin shape, as in the LEF,
    // where only the pin shapes are the port, so its point at (0.72, 1.68)
    // no longer counts.
    Cell cell = minimum_cell();
    cell.add(layer::Metal1Pin, bar, "A");
    const PinAccess access = pin_a(cell);
    EXPECT_EQ(access.points.size(), 2u);
    EXPECT_TRUE(has_point(access, 240, 1260));
    EXPECT_TRUE(has_point(access, 720, 1260));
    EXPECT_FALSE(has_point(access, 720, 1680));
}
