// ============================================================================
// writers_test.cpp    GDS, LEF and summary writer cases
// ============================================================================

#include <cmath>
#include <cstdint>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include "writers.hpp"

using namespace ipcalm;

namespace {

// a two-site cell: rails, one signal pin, one internal net and a jumper
Cell small_cell() {
    Cell cell;
    cell.name = "case_small";
    cell.lef_class = "CORE";
    cell.width = 960;
    cell.height = 7560;
    cell.add(layer::prBoundary, {0, 0, 960, 7560});
    cell.add(layer::Metal1, {0, -220, 960, 220}, "VSS");
    cell.add(layer::Metal1, {240, 1180, 720, 1340}, "A");
    cell.add(layer::Metal1, {125, 2005, 835, 2165}, "mid");
    cell.add(layer::Metal2, {380, 300, 580, 3000});
    cell.add(layer::Metal1Pin, {240, 1180, 720, 1340}, "A");
    cell.add(layer::Metal1Pin, {0, -220, 960, 220}, "VSS");
    cell.labels.push_back({"A", layer::Metal1Text, 480, 1260});
    cell.labels.push_back({"VSS", layer::Metal1Text, 480, 0});
    cell.pins.push_back({"A", "INPUT", "SIGNAL", false});
    cell.pins.push_back({"VSS", "INOUT", "GROUND", true});
    return cell;
}

struct GdsRecord {
    int type;  // record type and data type
    std::string data;
};

std::vector<GdsRecord> gds_records(const std::string &stream) {
    std::vector<GdsRecord> records;
    std::size_t at = 0;
    while (at < stream.size()) {
        if (at + 4 > stream.size()) throw std::runtime_error("truncated record header");
        const auto byte = [&](std::size_t k) { return static_cast<unsigned char>(stream[k]); };
        const std::size_t length = byte(at) << 8 | byte(at + 1);
        if (length < 4 || length % 2 || at + length > stream.size()) throw std::runtime_error("bad record length");
        records.push_back({byte(at + 2) << 8 | byte(at + 3), stream.substr(at + 4, length - 4)});
        at += length;
    }
    return records;
}

std::int64_t int16_at(const std::string &data, std::size_t k) {
    return static_cast<std::int16_t>(static_cast<unsigned char>(data[k]) << 8 | static_cast<unsigned char>(data[k + 1]));
}

std::int64_t int32_at(const std::string &data, std::size_t k) {
    std::uint32_t value = 0;
    for (std::size_t i = 0; i < 4; ++i) value = value << 8 | static_cast<unsigned char>(data[k + i]);
    return static_cast<std::int32_t>(value);
}

std::uint64_t word_at(const std::string &data, std::size_t k) {
    std::uint64_t value = 0;
    for (std::size_t i = 0; i < 8; ++i) value = value << 8 | static_cast<unsigned char>(data[k + i]);
    return value;
}

// excess-64 real: sign, exponent of 16, 56-bit fraction
double gds_real(std::uint64_t word) {
    const double fraction = std::ldexp(static_cast<double>(word & 0x00FFFFFFFFFFFFFFull), -56);
    const int exponent = static_cast<int>((word >> 56) & 0x7f) - 64;
    return (word >> 63 ? -1.0 : 1.0) * fraction * std::pow(16.0, exponent);
}

std::string gds_of(const Cell &cell) {
    std::ostringstream out;
    write_gds(cell, out);
    return out.str();
}

std::string lef_of(const Cell &cell) {
    std::ostringstream out;
    write_lef(cell, out);
    return out.str();
}

bool contains(const std::string &text, const std::string &part) { return text.find(part) != std::string::npos; }

}  // namespace

// ----------------------------------------------------------------------------
// GDS
// ----------------------------------------------------------------------------

TEST(Gds, RecordSequence) {
    const auto records = gds_records(gds_of(small_cell()));
    std::vector<int> types;
    for (const GdsRecord &record : records) types.push_back(record.type);

    std::vector<int> expected = {0x0002, 0x0102, 0x0206, 0x0305, 0x0502, 0x0606};
    for (int k = 0; k < 7; ++k) expected.insert(expected.end(), {0x0800, 0x0D02, 0x0E02, 0x1003, 0x1100});
    for (int k = 0; k < 2; ++k) expected.insert(expected.end(), {0x0C00, 0x0D02, 0x1602, 0x1003, 0x1906, 0x1100});
    expected.insert(expected.end(), {0x0700, 0x0400});
    EXPECT_EQ(types, expected);
}

TEST(Gds, HeaderLibraryAndUnits) {
    const auto records = gds_records(gds_of(small_cell()));
    ASSERT_GE(records.size(), 6u);
    EXPECT_EQ(records[0].data, std::string("\x02\x58", 2));  // 600
    EXPECT_EQ(records[1].data.size(), 24u);
    EXPECT_EQ(int16_at(records[1].data, 0), 1970);
    EXPECT_EQ(records[2].data, "ipcalm");

    ASSERT_EQ(records[3].data.size(), 16u);
    EXPECT_EQ(word_at(records[3].data, 0), 0x3E4189374BC6A7EFull);
    EXPECT_EQ(word_at(records[3].data, 8), 0x3944B82FA09B5A53ull);
    EXPECT_EQ(gds_real(word_at(records[3].data, 0)), 0.001);
    EXPECT_EQ(gds_real(word_at(records[3].data, 8)), 1e-9);

    EXPECT_EQ(records[4].data.size(), 24u);
    EXPECT_EQ(records[5].data, "case_small");
}

TEST(Gds, BoundaryAndText) {
    const auto records = gds_records(gds_of(small_cell()));

    // second boundary: the VSS rail, 8/0, closed on its first point
    const std::size_t rail = 6 + 5;
    EXPECT_EQ(int16_at(records[rail + 1].data, 0), 8);
    EXPECT_EQ(int16_at(records[rail + 2].data, 0), 0);
    const std::string &xy = records[rail + 3].data;
    ASSERT_EQ(xy.size(), 40u);
    const std::vector<std::int64_t> points = {0, -220, 960, -220, 960, 220, 0, 220, 0, -220};
    for (std::size_t k = 0; k < points.size(); ++k) EXPECT_EQ(int32_at(xy, 4 * k), points[k]) << "value " << k;

    // prBoundary keeps its datatype
    EXPECT_EQ(int16_at(records[6 + 1].data, 0), 189);
    EXPECT_EQ(int16_at(records[6 + 2].data, 0), 4);

    // last text: VSS on 8/25, padded to an even length
    const std::size_t text = 6 + 7 * 5 + 6;
    EXPECT_EQ(int16_at(records[text + 1].data, 0), 8);
    EXPECT_EQ(int16_at(records[text + 2].data, 0), 25);
    EXPECT_EQ(int32_at(records[text + 3].data, 0), 480);
    EXPECT_EQ(int32_at(records[text + 3].data, 4), 0);
    EXPECT_EQ(records[text + 4].data, std::string("VSS\0", 4));
}

TEST(Gds, SameBytesEveryRun) { EXPECT_EQ(gds_of(small_cell()), gds_of(small_cell())); }

TEST(Gds, RefusesShapeOffGrid) {
    Cell cell = small_cell();
    cell.add(layer::Metal1, {240, 3000, 725, 3160});
    EXPECT_NO_THROW(gds_of(cell));

    cell.shapes.back().rect.x1 = 724;
    std::ostringstream out;
    try {
        write_gds(cell, out);
        FAIL() << "an off-grid shape was written";
    } catch (const std::runtime_error &error) {
        EXPECT_EQ(std::string(error.what()), "case_small: 8/0 shape (240 3000 724 3160) is off the 5 nm grid");
    }
    EXPECT_TRUE(out.str().empty());
}

TEST(Gds, RefusesEmptyShape) {
    Cell cell = small_cell();
    cell.add(layer::Metal2, {400, 500, 400, 900});
    EXPECT_THROW(gds_of(cell), std::runtime_error);

    cell.shapes.back().rect = {400, 900, 600, 500};
    EXPECT_THROW(gds_of(cell), std::runtime_error);
}

// ----------------------------------------------------------------------------
// LEF
// ----------------------------------------------------------------------------

TEST(Lef, MacroPinsAndObstructions) {
    const std::string lef = lef_of(small_cell());
    EXPECT_EQ(lef.rfind("# generated by ipcalm gen\nVERSION 5.8 ;\n", 0), 0u);
    EXPECT_TRUE(contains(lef, "MACRO case_small\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n  FOREIGN case_small 0 0 ;\n"
                              "  SIZE 0.96 BY 7.56 ;\n  SYMMETRY X Y ;\n  SITE ipcalm_site ;\n"));
    EXPECT_TRUE(contains(lef, "  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER Metal1 ;\n"
                              "        RECT 0.24 1.18 0.72 1.34 ;\n    END\n  END A\n"));
    EXPECT_TRUE(contains(lef, "  PIN VSS\n    DIRECTION INOUT ;\n    USE GROUND ;\n    SHAPE ABUTMENT ;\n    PORT\n"
                              "      LAYER Metal1 ;\n        RECT 0 -0.22 0.96 0.22 ;\n    END\n  END VSS\n"));
    EXPECT_TRUE(contains(lef, "  OBS\n    LAYER Metal1 ;\n      RECT 0.125 2.005 0.835 2.165 ;\n"
                              "    LAYER Metal2 ;\n      RECT 0.38 0.3 0.58 3 ;\n  END\nEND case_small\n\nEND LIBRARY\n"));
    EXPECT_FALSE(contains(lef, "SHAPE ABUTMENT ;\n    PORT\n      LAYER Metal1 ;\n        RECT 0.24"));
}

TEST(Lef, PinOrderFollowsCell) {
    Cell cell = small_cell();
    std::swap(cell.pins[0], cell.pins[1]);
    const std::string lef = lef_of(cell);
    EXPECT_LT(lef.find("PIN VSS"), lef.find("PIN A"));
}

TEST(Lef, OmitsEmptyObstructionLayers) {
    Cell cell = small_cell();
    cell.shapes.erase(cell.shapes.begin() + 4);  // the Metal2 jumper
    std::string lef = lef_of(cell);
    EXPECT_TRUE(contains(lef, "  OBS\n    LAYER Metal1 ;\n      RECT 0.125 2.005 0.835 2.165 ;\n  END\n"));
    EXPECT_FALSE(contains(lef, "Metal2"));

    cell.shapes.erase(cell.shapes.begin() + 3);  // the internal Metal1
    lef = lef_of(cell);
    EXPECT_FALSE(contains(lef, "OBS"));
}

TEST(Lef, RefusesPinWithoutShape) {
    Cell cell = small_cell();
    cell.pins.push_back({"Y", "OUTPUT", "SIGNAL", false});
    std::ostringstream out;
    EXPECT_THROW(write_lef(cell, out), std::runtime_error);
    EXPECT_TRUE(out.str().empty());
}

TEST(Lef, Site) {
    std::ostringstream out;
    write_site_lef(out);
    EXPECT_EQ(out.str(),
              "# generated by ipcalm gen\n"
              "VERSION 5.8 ;\n"
              "BUSBITCHARS \"[]\" ;\n"
              "DIVIDERCHAR \"/\" ;\n\n"
              "SITE ipcalm_site\n"
              "  CLASS CORE ;\n"
              "  SYMMETRY X ;\n"
              "  SIZE 0.48 BY 7.56 ;\n"
              "END ipcalm_site\n\n"
              "END LIBRARY\n");
}

// ----------------------------------------------------------------------------
// Summary
// ----------------------------------------------------------------------------

TEST(Summary, CountsAreasAndLabels) {
    std::ostringstream out;
    write_summary(small_cell(), out);
    const auto summary = nlohmann::json::parse(out.str());

    EXPECT_EQ(summary["cell"], "case_small");
    EXPECT_EQ(summary["width_nm"], 960);
    EXPECT_EQ(summary["height_nm"], 7560);
    EXPECT_EQ(summary["bbox"], nlohmann::json({0, -220, 960, 7560}));

    const auto &layers = summary["layers"];
    EXPECT_EQ(layers.size(), 4u);
    EXPECT_EQ(layers["8/0"]["shapes"], 3);
    EXPECT_EQ(layers["8/0"]["area_nm2"], 960 * 440 + 480 * 160 + 710 * 160);
    EXPECT_EQ(layers["8/2"]["shapes"], 2);
    EXPECT_EQ(layers["10/0"]["area_nm2"], 200 * 2700);
    EXPECT_EQ(layers["189/4"]["area_nm2"], 960 * 7560);

    ASSERT_EQ(summary["labels"].size(), 2u);
    EXPECT_EQ(summary["labels"][1], nlohmann::json({{"text", "VSS"}, {"layer", "8/25"}, {"x", 480}, {"y", 0}}));
}

// The box takes the extreme of every side, whichever shape comes first.
TEST(Summary, BoxOverShapesInEitherOrder) {
    Cell cell = small_cell();
    cell.add(layer::Metal2, {-100, 7000, 200, 7800});
    for (int order = 0; order < 2; ++order) {
        if (order) std::swap(cell.shapes.front(), cell.shapes.back());
        std::ostringstream out;
        write_summary(cell, out);
        EXPECT_EQ(nlohmann::json::parse(out.str())["bbox"], nlohmann::json({-100, -220, 960, 7800}));
    }
}

TEST(Summary, EmptyCellHasNoBox) {
    Cell cell;
    cell.name = "case_empty";
    std::ostringstream out;
    write_summary(cell, out);
    const auto summary = nlohmann::json::parse(out.str());
    EXPECT_TRUE(summary["bbox"].is_null());
    EXPECT_TRUE(summary["layers"].empty());
}
