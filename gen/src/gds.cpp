// ============================================================================
// gds.cpp             GDSII stream writer
// ============================================================================

#include <cstdint>
#include <initializer_list>
#include <limits>
#include <stdexcept>
#include <string>
#include <utility>

#include "writers.hpp"

namespace ipcalm {

namespace {

// ----------------------------------------------------------------------------
// Records
// ----------------------------------------------------------------------------

// record type and data type in one word
enum Record : std::uint16_t {
    HEADER   = 0x0002,
    BGNLIB   = 0x0102,
    LIBNAME  = 0x0206,
    UNITS    = 0x0305,
    ENDLIB   = 0x0400,
    BGNSTR   = 0x0502,
    STRNAME  = 0x0606,
    ENDSTR   = 0x0700,
    BOUNDARY = 0x0800,
    TEXT     = 0x0C00,
    LAYER    = 0x0D02,
    DATATYPE = 0x0E02,
    XY       = 0x1003,
    ENDEL    = 0x1100,
    TEXTTYPE = 0x1602,
    STRING   = 0x1906,
};

// UNITS: 0.001 user unit and 1e-9 m per database unit as excess-64 reals.
// Each reads back as exactly the double 0.001 or 1e-9.
constexpr std::uint64_t user_unit  = 0x3E4189374BC6A7EFull;
constexpr std::uint64_t meter_unit = 0x3944B82FA09B5A53ull;

// A fixed modification and access time (1970-01-01 00:00:00), so that
// one cell always gives the same bytes.
constexpr std::int16_t timestamp[12] = {1970, 1, 1, 0, 0, 0, 1970, 1, 1, 0, 0, 0};

void put16(std::string &bytes, std::int64_t value) {
    bytes += static_cast<char>((value >> 8) & 0xff);
    bytes += static_cast<char>(value & 0xff);
}

void put32(std::string &bytes, std::int64_t value) {
    put16(bytes, value >> 16);
    put16(bytes, value);
}

void put64(std::string &bytes, std::uint64_t value) {
    for (int shift = 56; shift >= 0; shift -= 8) bytes += static_cast<char>((value >> shift) & 0xff);
}

void record(std::string &stream, Record type, const std::string &data = "") {
    put16(stream, static_cast<std::int64_t>(data.size()) + 4);
    put16(stream, type);
    stream += data;
}

void number_record(std::string &stream, Record type, std::int64_t value) {
    std::string data;
    put16(data, value);
    record(stream, type, data);
}

void string_record(std::string &stream, Record type, std::string text) {
    if (text.size() % 2) text += '\0';
    record(stream, type, text);
}

void points_record(std::string &stream, std::initializer_list<std::pair<Coord, Coord>> points) {
    std::string data;
    for (const auto &[x, y] : points) {
        put32(data, x);
        put32(data, y);
    }
    record(stream, XY, data);
}

// ----------------------------------------------------------------------------
// Checks
// ----------------------------------------------------------------------------

std::string layer_text(const LayerId &layer) {
    return std::to_string(layer.number) + "/" + std::to_string(layer.datatype);
}

void check_layer(const Cell &cell, const LayerId &layer) {
    if (layer.number < 0 || layer.number > 32767 || layer.datatype < 0 || layer.datatype > 32767)
        throw std::runtime_error(cell.name + ": layer " + layer_text(layer) + " cannot be written to GDS");
}

bool fits(Coord value) {
    return value >= std::numeric_limits<std::int32_t>::min() && value <= std::numeric_limits<std::int32_t>::max();
}

void check_shape(const Cell &cell, const Shape &shape) {
    const Rect &r = shape.rect;
    const std::string where = cell.name + ": " + layer_text(shape.layer) + " shape (" + std::to_string(r.x0) + " " +
                              std::to_string(r.y0) + " " + std::to_string(r.x1) + " " + std::to_string(r.y1) + ")";
    check_layer(cell, shape.layer);
    if (r.empty()) throw std::runtime_error(where + " is empty");
    for (Coord value : {r.x0, r.y0, r.x1, r.y1}) {
        if (value % tmpl::grid != 0) throw std::runtime_error(where + " is off the 5 nm grid");
        if (!fits(value)) throw std::runtime_error(where + " lies outside the GDS coordinate range");
    }
}

}  // namespace

// ----------------------------------------------------------------------------
// Library
// ----------------------------------------------------------------------------

// The stream is assembled in memory, so a refused shape writes nothing.
void write_gds(const Cell &cell, std::ostream &out) {
    if (cell.name.empty()) throw std::runtime_error("a cell without a name cannot be written to GDS");

    std::string stream, data;
    number_record(stream, HEADER, 600);

    for (std::int16_t value : timestamp) put16(data, value);
    record(stream, BGNLIB, data);
    string_record(stream, LIBNAME, "ipcalm");
    data.clear();
    put64(data, user_unit);
    put64(data, meter_unit);
    record(stream, UNITS, data);

    data.clear();
    for (std::int16_t value : timestamp) put16(data, value);
    record(stream, BGNSTR, data);
    string_record(stream, STRNAME, cell.name);

    for (const Shape &shape : cell.shapes) {
        check_shape(cell, shape);
        const Rect &r = shape.rect;
        record(stream, BOUNDARY);
        number_record(stream, LAYER, shape.layer.number);
        number_record(stream, DATATYPE, shape.layer.datatype);
        points_record(stream, {{r.x0, r.y0}, {r.x1, r.y0}, {r.x1, r.y1}, {r.x0, r.y1}, {r.x0, r.y0}});
        record(stream, ENDEL);
    }

    for (const Label &label : cell.labels) {
        check_layer(cell, label.layer);
        if (label.text.empty() || label.text.size() > 512)
            throw std::runtime_error(cell.name + ": a label on " + layer_text(label.layer) + " has no usable text");
        if (!fits(label.x) || !fits(label.y))
            throw std::runtime_error(cell.name + ": label " + label.text + " lies outside the GDS coordinate range");
        record(stream, TEXT);
        number_record(stream, LAYER, label.layer.number);
        number_record(stream, TEXTTYPE, label.layer.datatype);
        points_record(stream, {{label.x, label.y}});
        string_record(stream, STRING, label.text);
        record(stream, ENDEL);
    }

    record(stream, ENDSTR);
    record(stream, ENDLIB);
    out.write(stream.data(), static_cast<std::streamsize>(stream.size()));
}

}  // namespace ipcalm
