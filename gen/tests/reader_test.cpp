// ============================================================================
// reader_test.cpp     symbolic source reader cases
// ============================================================================

#include <string>

#include <gtest/gtest.h>

#include "symbolic.hpp"

using namespace ipcalm;

namespace {

std::string case_path(const std::string &name) { return std::string(IPCALM_CASES) + "/" + name; }

// the reader's message for a refused case file, or a failure if it was accepted
std::string refusal(const std::string &name) {
    try {
        read_symbolic(case_path(name));
    } catch (const SourceError &error) {
        return error.what();
    }
    ADD_FAILURE() << name << " was accepted";
    return "";
}

std::string refusal_of_text(const std::string &text) {
    try {
        parse_symbolic(text, "inline.sym");
    } catch (const SourceError &error) {
        return error.what();
    }
    ADD_FAILURE() << "the source was accepted";
    return "";
}

// the tap cell's source as filed
const char *const tap_source = R"(
cell  = "ipcalm_tap_1"
class = "welltap"
sites = 8
ports = ["VBN", "VDD", "VSS"]

[[row]]
name = "cap"
kind = "n"
y    = 1.20

[[device]]
name   = "tie_sub"
type   = "ptap"
column = 0
w      = 0.98
net    = "VSS"

[[device]]
name   = "tie_well"
type   = "ntap"
column = 0
w      = 3.18
net    = "VDD"

[[device]]
name    = "cap"
type    = "moscap"
row     = "cap"
column  = 0
w       = 2.65
l       = 1.0
fingers = 2
gate    = "VBN"
source  = "VSS"
)";

// a one-device cell that the inline cases extend
const char *const base_source = R"(cell  = "case_inline"
class = "core"
sites = 4
ports = ["A", "VDD", "VSS", "VBN"]

[[row]]
name = "nrow"
kind = "n"
y    = 1.20

[[device]]
name   = "tail"
type   = "nmos"
row    = "nrow"
column = 0
w      = 2.0
l      = 0.5
drain  = "VSS"
gate   = "A"
source = "VSS"
)";

}  // namespace

// ----------------------------------------------------------------------------
// Accepted sources
// ----------------------------------------------------------------------------

TEST(Reader, AcceptsTapSource) {
    const Symbolic source = parse_symbolic(tap_source, "sym/ipcalm_tap_1.sym");
    EXPECT_EQ(source.file, "sym/ipcalm_tap_1.sym");
    EXPECT_EQ(source.cell, "ipcalm_tap_1");
    EXPECT_EQ(source.lef_class, "welltap");
    EXPECT_EQ(source.sites, 8);
    EXPECT_EQ(source.ports, (std::vector<std::string>{"VBN", "VDD", "VSS"}));
    ASSERT_EQ(source.rows.size(), 1u);
    EXPECT_EQ(source.rows[0].y, 1200);
    EXPECT_EQ(source.rows[0].line, 7);

    ASSERT_EQ(source.devices.size(), 3u);
    EXPECT_EQ(source.devices[0].type, "ptap");
    EXPECT_EQ(source.devices[0].w, 980);
    EXPECT_EQ(source.devices[0].net, "VSS");
    EXPECT_EQ(source.devices[0].row, "");
    EXPECT_EQ(source.devices[1].w, 3180);
    const SymDevice &cap = source.devices[2];
    EXPECT_EQ(cap.type, "moscap");
    EXPECT_EQ(cap.row, "cap");
    EXPECT_EQ(cap.w, 2650);
    EXPECT_EQ(cap.l, 1000);
    EXPECT_EQ(cap.fingers, 2);
    EXPECT_EQ(cap.gate, "VBN");
    EXPECT_EQ(cap.source, "VSS");
    EXPECT_EQ(cap.drain, "");
    EXPECT_EQ(cap.line, 26);
    EXPECT_TRUE(source.pins.empty());
}

// tracks 3 and 16, span 0 to sites - 1, series devices sharing a column
TEST(Reader, AcceptsLimits) {
    const Symbolic source = read_symbolic(case_path("good.sym"));
    ASSERT_EQ(source.pins.size(), 2u);
    EXPECT_EQ(source.pins[0].track, 3);
    EXPECT_EQ(source.pins[0].from, 0);
    EXPECT_EQ(source.pins[0].to, 5);
    EXPECT_EQ(source.pins[0].line, 55);
    EXPECT_EQ(source.pins[1].track, 16);
    EXPECT_EQ(source.pins[1].direction, "output");
    ASSERT_EQ(source.devices.size(), 3u);
    EXPECT_EQ(source.devices[1].l, 130);
    EXPECT_EQ(source.devices[1].fingers, 1);
    EXPECT_EQ(source.devices[2].fingers, 2);
    EXPECT_EQ(source.devices[2].type, "pmos");
}

TEST(Reader, AcceptsIntegerLengths) {
    std::string text = base_source;
    text.replace(text.find("w      = 2.0"), 12, "w      = 2");
    EXPECT_EQ(parse_symbolic(text, "inline.sym").devices[0].w, 2000);
}

// ----------------------------------------------------------------------------
// Refused case files
// ----------------------------------------------------------------------------

TEST(Reader, RefusesUnknownKey) {
    EXPECT_EQ(refusal("unknown_key.sym"), case_path("unknown_key.sym") + ":22: unknown key 'colour' in [[device]] 'tail'");
}

TEST(Reader, RefusesOffGridLength) {
    EXPECT_EQ(refusal("off_grid_length.sym"),
              case_path("off_grid_length.sym") + ":20: 'w' = 2.003 um in [[device]] 'tail' is off the 5 nm grid");
}

TEST(Reader, RefusesOffGridRow) {
    EXPECT_EQ(refusal("off_grid_y.sym"),
              case_path("off_grid_y.sym") + ":13: 'y' = 1.202 um in [[row]] 'nrow' is off the 5 nm grid");
}

TEST(Reader, RefusesOverlap) {
    EXPECT_EQ(refusal("overlap.sym"), case_path("overlap.sym") +
                                          ":26: device 'switch' overlaps device 'tail' in row 'nrow' (columns 1..2 "
                                          "against 0..2)");
}

TEST(Reader, RefusesSharedColumnWithoutCommonNet) {
    EXPECT_EQ(refusal("shared_column.sym"),
              case_path("shared_column.sym") +
                  ":26: device 'switch' shares its end column with device 'tail' in row 'nrow' but no diffusion net "
                  "(columns 2..3 against 0..2)");
}

TEST(Reader, RefusesTrackBelowSignalTracks) {
    EXPECT_EQ(refusal("track_low.sym"),
              case_path("track_low.sym") + ":29: 'track' = 2 in [[pin]] 'A' is off the Metal1 track grid (3 to 16)");
}

TEST(Reader, RefusesTrackAboveSignalTracks) {
    EXPECT_EQ(refusal("track_high.sym"),
              case_path("track_high.sym") + ":29: 'track' = 17 in [[pin]] 'A' is off the Metal1 track grid (3 to 16)");
}

TEST(Reader, RefusesBackwardSpan) {
    EXPECT_EQ(refusal("from_after_to.sym"),
              case_path("from_after_to.sym") + ":30: 'from' = 3 in [[pin]] 'A' lies past 'to' = 2");
}

TEST(Reader, RefusesSpanPastLastSite) {
    EXPECT_EQ(refusal("to_past_sites.sym"),
              case_path("to_past_sites.sym") + ":31: 'to' = 4 in [[pin]] 'A' is off the Metal2 track grid (0 to 3)");
}

TEST(Reader, RefusesMissingKey) {
    EXPECT_EQ(refusal("missing_key.sym"), case_path("missing_key.sym") + ":15: missing key 'l' in [[device]] 'tail'");
}

TEST(Reader, RefusesNetWithoutDriver) {
    EXPECT_EQ(refusal("no_driver.sym"),
              case_path("no_driver.sym") + ":34: net 'bias' on the gate of 'switch' has no driver");
}

TEST(Reader, RefusesSyntaxError) {
    const std::string message = refusal("syntax.sym");
    EXPECT_EQ(message.rfind(case_path("syntax.sym") + ":23: ", 0), 0u) << message;
    EXPECT_NE(message.find("string"), std::string::npos) << message;
}

TEST(Reader, RefusesMissingFile) {
    const std::string message = refusal("nofile.sym");
    EXPECT_EQ(message, case_path("nofile.sym") + ":0: cannot open: No such file or directory");
}

TEST(Reader, RefusesFolder) {
    EXPECT_EQ(refusal(""), case_path("") + ":0: is a folder, not a source file");
}

// ----------------------------------------------------------------------------
// Refused inline sources
// ----------------------------------------------------------------------------

TEST(Reader, RefusesUnknownTopLevelKey) {
    std::string text = base_source;
    text.insert(text.find("\n[[row]]"), "width = 3\n");
    EXPECT_EQ(refusal_of_text(text), "inline.sym:5: unknown key 'width' at the top level");
}

TEST(Reader, RefusesUnknownPinKey) {
    const std::string text = std::string(base_source) +
                             "\n[[pin]]\nname = \"A\"\ndirection = \"input\"\ntrack = 4\nlayer = 1\nfrom = 0\nto = 1\n";
    EXPECT_EQ(refusal_of_text(text), "inline.sym:26: unknown key 'layer' in [[pin]] 'A'");
}

TEST(Reader, RefusesWrongType) {
    std::string text = base_source;
    text.replace(text.find("sites = 4"), 9, "sites = \"4\"");
    EXPECT_EQ(refusal_of_text(text), "inline.sym:3: 'sites' at the top level must be an integer");

    text = base_source;
    text.replace(text.find("w      = 2.0"), 12, "w      = \"2.0\"");
    EXPECT_EQ(refusal_of_text(text), "inline.sym:16: 'w' in [[device]] 'tail' must be a length in um");
}

TEST(Reader, RefusesFractionalColumn) {
    std::string text = base_source;
    text.replace(text.find("column = 0"), 10, "column = 1.5");
    EXPECT_EQ(refusal_of_text(text), "inline.sym:15: 'column' = 1.5 in [[device]] 'tail' is off the poly grid (not an integer)");
}

// one nanometre past the grid, and a length that is not a whole nanometre
TEST(Reader, RefusesLengthsJustOffGrid) {
    std::string text = base_source;
    text.replace(text.find("l      = 0.5"), 12, "l      = 0.501");
    EXPECT_EQ(refusal_of_text(text), "inline.sym:17: 'l' = 0.501 um in [[device]] 'tail' is off the 5 nm grid");

    text = base_source;
    text.replace(text.find("l      = 0.5"), 12, "l      = 0.5052");
    EXPECT_EQ(refusal_of_text(text), "inline.sym:17: 'l' = 0.5052 um in [[device]] 'tail' is off the 5 nm grid");

    text = base_source;
    text.replace(text.find("l      = 0.5"), 12, "l      = 0.505");
    EXPECT_EQ(parse_symbolic(text, "inline.sym").devices[0].l, 505);
}

TEST(Reader, RefusesDuplicateNames) {
    const std::string device = "\n[[device]]\nname = \"tail\"\ntype = \"ptap\"\ncolumn = 0\nw = 1.0\nnet = \"VSS\"\n";
    EXPECT_EQ(refusal_of_text(std::string(base_source) + device), "inline.sym:23: device 'tail' is named twice");

    const std::string row = "\n[[row]]\nname = \"nrow\"\nkind = \"p\"\ny = 5.0\n";
    EXPECT_EQ(refusal_of_text(std::string(base_source) + row), "inline.sym:23: row 'nrow' is named twice");

    const std::string pin = "\n[[pin]]\nname = \"A\"\ndirection = \"input\"\ntrack = 4\nfrom = 0\nto = 1\n";
    EXPECT_EQ(refusal_of_text(std::string(base_source) + pin + pin), "inline.sym:30: pin 'A' is named twice");
}

TEST(Reader, RefusesUnknownRow) {
    std::string text = base_source;
    text.replace(text.find("row    = \"nrow\""), 15, "row    = \"prow\"");
    EXPECT_EQ(refusal_of_text(text), "inline.sym:14: unknown row 'prow' in [[device]] 'tail'");
}

TEST(Reader, RefusesMosInRowOfOtherKind) {
    std::string text = base_source;
    text.replace(text.find("nmos"), 4, "pmos");
    EXPECT_EQ(refusal_of_text(text), "inline.sym:14: a pmos cannot stand in n row 'nrow' in [[device]] 'tail'");
}

TEST(Reader, RefusesKeyOfOtherDeviceType) {
    const std::string tie =
        "\n[[device]]\nname = \"tie\"\ntype = \"ptap\"\nrow = \"nrow\"\ncolumn = 0\nw = 1.0\nnet = \"VSS\"\n";
    EXPECT_EQ(refusal_of_text(std::string(base_source) + tie),
              "inline.sym:25: key 'row' does not belong to a ptap in [[device]] 'tie'");
}

TEST(Reader, RefusesPinMissingFromPorts) {
    const std::string pin = "\n[[pin]]\nname = \"B\"\ndirection = \"input\"\ntrack = 4\nfrom = 0\nto = 1\n";
    EXPECT_EQ(refusal_of_text(std::string(base_source) + pin), "inline.sym:23: pin 'B' is not in the port list");
}

TEST(Reader, RefusesPinsOnOnePlace) {
    const std::string text = std::string(base_source) + R"(
[[pin]]
name = "A"
direction = "input"
track = 4
from = 0
to = 1

[[pin]]
name = "VDD"
direction = "input"
track = 4
from = 1
to = 2
)";
    EXPECT_EQ(refusal_of_text(text), "inline.sym:29: pin 'VDD' overlaps pin 'A' on Metal1 track 4");
}

// A gate takes ceil((l + 0.38 um) / 0.51 um) columns for each finger.
TEST(Reader, PlacesGateByLength) {
    const std::string series = R"(
[[device]]
name   = "switch"
type   = "nmos"
row    = "nrow"
column = 2
w      = 2.0
l      = 0.13
drain  = "Y"
gate   = "A"
source = "VSS"
)";
    std::string text = std::string(base_source) + series;
    text.replace(text.find("l      = 0.5"), 12, "l      = 0.64");
    EXPECT_EQ(parse_symbolic(text, "inline.sym").devices.size(), 2u);

    text.replace(text.find("l      = 0.64"), 13, "l      = 0.645");
    EXPECT_EQ(refusal_of_text(text),
              "inline.sym:22: device 'switch' overlaps device 'tail' in row 'nrow' (columns 2..3 against 0..3)");

    text.replace(text.find("l      = 0.645"), 14, "l      = 0.13\nfingers = 2");
    EXPECT_EQ(parse_symbolic(text, "inline.sym").devices[0].fingers, 2);

    text.replace(text.find("fingers = 2"), 11, "fingers = 3");
    EXPECT_EQ(refusal_of_text(text),
              "inline.sym:23: device 'switch' overlaps device 'tail' in row 'nrow' (columns 2..3 against 0..3)");
}

// A tie takes ceil(w / 0.51 um) columns and shares a row with its own type only.
TEST(Reader, PlacesTiesInTheirOwnRows) {
    const std::string ties = R"(
[[device]]
name   = "sub"
type   = "ptap"
column = 0
w      = 1.02
net    = "VSS"

[[device]]
name   = "well"
type   = "ntap"
column = 0
w      = 1.02
net    = "VDD"

[[device]]
name   = "sub2"
type   = "ptap"
column = 3
w      = 0.5
net    = "VSS"
)";
    std::string text = std::string(base_source) + ties;
    EXPECT_EQ(parse_symbolic(text, "inline.sym").devices.size(), 4u);

    text.replace(text.find("w      = 1.02"), 13, "w      = 1.025");
    EXPECT_EQ(refusal_of_text(text),
              "inline.sym:36: device 'sub2' shares its end column with device 'sub' in the ptap row but no diffusion "
              "net (columns 3..4 against 0..3)");
}

// A moscap takes ceil((w + 0.60 um) / 0.51 um) columns.
TEST(Reader, PlacesMoscapByWidth) {
    const std::string cap = R"(
[[device]]
name   = "cap"
type   = "moscap"
row    = "nrow"
column = 4
w      = 2.46
l      = 1.0
gate   = "VBN"
source = "VSS"
)";
    std::string text = std::string(base_source) + cap;
    text.replace(text.find("column = 0"), 10, "column = 10");
    EXPECT_EQ(refusal_of_text(text),
              "inline.sym:22: device 'cap' shares its end column with device 'tail' in row 'nrow' but no diffusion net "
              "(columns 4..10 against 10..12)");

    text.replace(text.find("column = 10"), 11, "column = 11");
    EXPECT_EQ(parse_symbolic(text, "inline.sym").devices.size(), 2u);

    text.replace(text.find("w      = 2.46"), 13, "w      = 2.47");
    EXPECT_EQ(refusal_of_text(text),
              "inline.sym:22: device 'cap' shares its end column with device 'tail' in row 'nrow' but no diffusion net "
              "(columns 4..11 against 11..13)");
}

// ----------------------------------------------------------------------------
// Resistors
// ----------------------------------------------------------------------------

namespace {

const char *const resistor_source = R"(cell  = "case_divider"
class = "core"
sites = 12
ports = ["VREF", "VDD", "VSS", "VBN"]

[[row]]
name = "r"
kind = "r"
y    = 1.40

[[device]]
name    = "r_top"
type    = "rhigh"
row     = "r"
column  = 0
w       = 0.5
l       = 1.5
fingers = 4
ends    = ["VDD", "VREF"]
)";

std::string resistor_with(const std::string &from, const std::string &to) {
    std::string text = resistor_source;
    return text.replace(text.find(from), from.size(), to);
}

}  // namespace

TEST(Reader, AcceptsResistor) {
    const Symbolic source = parse_symbolic(resistor_source, "inline.sym");
    ASSERT_EQ(source.rows.size(), 1u);
    EXPECT_EQ(source.rows[0].kind, "r");
    EXPECT_EQ(source.rows[0].y, 1400);
    ASSERT_EQ(source.devices.size(), 1u);
    const SymDevice &resistor = source.devices[0];
    EXPECT_EQ(resistor.type, "rhigh");
    EXPECT_EQ(resistor.row, "r");
    EXPECT_EQ(resistor.w, 500);
    EXPECT_EQ(resistor.l, 1500);
    EXPECT_EQ(resistor.fingers, 4);
    EXPECT_EQ(resistor.ends, (std::vector<std::string>{"VDD", "VREF"}));
    EXPECT_EQ(resistor.drain + resistor.gate + resistor.source + resistor.net, "");
    EXPECT_EQ(resistor.line, 11);
    EXPECT_EQ(joint_net(resistor, 3), "r_top_3");
}

TEST(Reader, ResistorEndDrivesAGate) {
    const std::string gate = R"(
[[row]]
name = "n"
kind = "n"
y    = 1.40

[[device]]
name   = "amp"
type   = "nmos"
row    = "n"
column = 12
w      = 1.0
l      = 0.5
drain  = "VBN"
gate   = "mid"
source = "VSS"
)";
    const std::string text = resistor_with("[\"VDD\", \"VREF\"]", "[\"VDD\", \"mid\"]") + gate;
    EXPECT_EQ(parse_symbolic(text, "inline.sym").devices[0].ends[1], "mid");
}

TEST(Reader, RefusesKeyOfOtherTypeOnResistor) {
    EXPECT_EQ(refusal_of_text(std::string(resistor_source) + "gate    = \"VBN\"\n"),
              "inline.sym:20: key 'gate' does not belong to a rhigh in [[device]] 'r_top'");

    const std::string tie = "\n[[device]]\nname = \"tie\"\ntype = \"ptap\"\ncolumn = 0\nw = 1.0\nnet = \"VSS\"\n"
                            "ends = [\"VSS\", \"VDD\"]\n";
    EXPECT_EQ(refusal_of_text(std::string(resistor_source) + tie),
              "inline.sym:27: key 'ends' does not belong to a ptap in [[device]] 'tie'");
}

TEST(Reader, RefusesBadEnds) {
    EXPECT_EQ(refusal_of_text(resistor_with("[\"VDD\", \"VREF\"]", "[\"VDD\"]")),
              "inline.sym:19: 'ends' in [[device]] 'r_top' must be a list of two net names");
    EXPECT_EQ(refusal_of_text(resistor_with("[\"VDD\", \"VREF\"]", "\"VDD\"")),
              "inline.sym:19: 'ends' in [[device]] 'r_top' must be a list of two net names");
    EXPECT_EQ(refusal_of_text(resistor_with("[\"VDD\", \"VREF\"]", "[\"VDD\", \"2x\"]")),
              "inline.sym:19: 'ends' in [[device]] 'r_top' holds an entry that is not a plain name");
    EXPECT_EQ(refusal_of_text(resistor_with("[\"VDD\", \"VREF\"]", "[\"VDD\", \"VDD\"]")),
              "inline.sym:19: 'ends' in [[device]] 'r_top' puts both ends on net 'VDD'");
}

TEST(Reader, RefusesResistorOutsideResistorRow) {
    EXPECT_EQ(refusal_of_text(resistor_with("kind = \"r\"", "kind = \"n\"")),
              "inline.sym:14: a rhigh cannot stand in n row 'r' in [[device]] 'r_top'");

    std::string text = base_source;
    text.replace(text.find("kind = \"n\""), 10, "kind = \"r\"");
    EXPECT_EQ(refusal_of_text(text), "inline.sym:14: a nmos cannot stand in r row 'nrow' in [[device]] 'tail'");
}

TEST(Reader, RefusesJointNamedLikeANet) {
    EXPECT_EQ(refusal_of_text(resistor_with("\"VBN\"]", "\"VBN\", \"r_top_2\"]")),
              "inline.sym:11: joint net 'r_top_2' of device 'r_top' is also a net of the cell");
}

// A resistor takes ceil(fingers x (w + 0.18 um) / 0.51 um) columns, and the
// next resistor of its row may start on the column where it ends.
TEST(Reader, PlacesResistorsBySegments) {
    const std::string next = R"(
[[device]]
name    = "r_mid"
type    = "rhigh"
row     = "r"
column  = 6
w       = 0.5
l       = 1.5
fingers = 4
ends    = ["VREF", "VSS"]
)";
    std::string text = std::string(resistor_source) + next;
    EXPECT_EQ(parse_symbolic(text, "inline.sym").devices.size(), 2u);

    text.replace(text.find("column  = 6"), 11, "column  = 5");
    EXPECT_EQ(refusal_of_text(text),
              "inline.sym:21: device 'r_mid' overlaps device 'r_top' in row 'r' (columns 5..11 against 0..6)");
}
