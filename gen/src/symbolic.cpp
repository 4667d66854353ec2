// ============================================================================
// symbolic.cpp        symbolic source reader
// ============================================================================

#include "symbolic.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <initializer_list>
#include <iterator>
#include <map>
#include <set>
#include <sstream>
#include <string_view>

#include <toml++/toml.hpp>

#include "units.hpp"

namespace ipcalm {

namespace {

// ----------------------------------------------------------------------------
// Keys and values
// ----------------------------------------------------------------------------

// a table of the source and how messages place it ("in [[device]] 'tail'")
struct Scope {
    const std::string &file;
    const toml::table &table;
    std::string where;
};

[[noreturn]] void refuse(const std::string &file, int line, const std::string &reason) {
    throw SourceError(file, line, reason);
}

int line_of(const toml::source_region &region) { return static_cast<int>(region.begin.line); }
int line_of(const toml::node &node) { return line_of(node.source()); }

bool is_identifier(const std::string &name) {
    if (name.empty() || std::isdigit(static_cast<unsigned char>(name[0]))) return false;
    return std::all_of(name.begin(), name.end(),
                       [](char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; });
}

std::string in_quotes(std::string_view text) { return "'" + std::string(text) + "'"; }

// The first unknown key in file order is named, not the first in TOML's
// own sorted order.
void check_keys(const Scope &scope, std::initializer_list<std::string_view> known) {
    const toml::key *unknown = nullptr;
    for (const auto &[key, value] : scope.table)
        if (std::find(known.begin(), known.end(), key.str()) == known.end())
            if (!unknown || line_of(key.source()) < line_of(unknown->source())) unknown = &key;
    if (unknown)
        refuse(scope.file, line_of(unknown->source()), "unknown key " + in_quotes(unknown->str()) + " " + scope.where);
}

const toml::node &required(const Scope &scope, std::string_view key) {
    const toml::node *node = scope.table.get(key);
    if (!node) refuse(scope.file, line_of(scope.table), "missing key " + in_quotes(key) + " " + scope.where);
    return *node;
}

[[noreturn]] void wrong_type(const Scope &scope, const toml::node &node, std::string_view key, const std::string &what) {
    refuse(scope.file, line_of(node), in_quotes(key) + " " + scope.where + " must be " + what);
}

std::string read_string(const Scope &scope, std::string_view key) {
    const toml::node &node = required(scope, key);
    if (!node.is_string()) wrong_type(scope, node, key, "a string");
    return node.as_string()->get();
}

std::string read_name(const Scope &scope, std::string_view key) {
    const std::string name = read_string(scope, key);
    if (!is_identifier(name))
        refuse(scope.file, line_of(*scope.table.get(key)), in_quotes(key) + " " + in_quotes(name) + " " + scope.where +
                                                               " is not a plain name (letters, digits, _)");
    return name;
}

std::string read_choice(const Scope &scope, std::string_view key, std::initializer_list<std::string_view> choices) {
    const std::string value = read_string(scope, key);
    if (std::find(choices.begin(), choices.end(), value) == choices.end()) {
        std::string list;
        for (std::string_view choice : choices) list += (list.empty() ? "" : ", ") + std::string(choice);
        refuse(scope.file, line_of(*scope.table.get(key)),
               in_quotes(key) + " " + in_quotes(value) + " " + scope.where + " is none of " + list);
    }
    return value;
}

// An integer position on one of the grids; a float is off that grid.
int read_integer(const Scope &scope, std::string_view key, const std::string &grid = "") {
    const toml::node &node = required(scope, key);
    if (node.is_floating_point() && !grid.empty()) {
        std::ostringstream value;
        value << node.as_floating_point()->get();
        refuse(scope.file, line_of(node),
               in_quotes(key) + " = " + value.str() + " " + scope.where + " is off the " + grid + " (not an integer)");
    }
    if (!node.is_integer()) wrong_type(scope, node, key, "an integer");
    const std::int64_t value = node.as_integer()->get();
    if (value < -1000000 || value > 1000000)
        refuse(scope.file, line_of(node), in_quotes(key) + " " + scope.where + " is out of range");
    return static_cast<int>(value);
}

// A length in um, returned in nm on the 5 nm grid.
Coord read_length(const Scope &scope, std::string_view key) {
    const toml::node &node = required(scope, key);
    if (node.is_integer()) {
        const std::int64_t um = node.as_integer()->get();
        if (um < -1000000 || um > 1000000)
            refuse(scope.file, line_of(node), in_quotes(key) + " " + scope.where + " is out of range");
        return um * 1000;
    }
    if (!node.is_floating_point()) wrong_type(scope, node, key, "a length in um");

    const double um = node.as_floating_point()->get();
    if (!std::isfinite(um) || std::fabs(um) > 1e6)
        refuse(scope.file, line_of(node), in_quotes(key) + " " + scope.where + " is out of range");
    const Coord nm = std::llround(um * 1000);
    if (std::fabs(um * 1000 - static_cast<double>(nm)) > 1e-6 || nm % tmpl::grid != 0) {
        std::ostringstream value;
        value << um;
        refuse(scope.file, line_of(node),
               in_quotes(key) + " = " + value.str() + " um " + scope.where + " is off the 5 nm grid");
    }
    return nm;
}

// ----------------------------------------------------------------------------
// Tables
// ----------------------------------------------------------------------------

// the [[NAME]] tables, each with the text that places it in messages
std::vector<Scope> tables_of(const std::string &file, const toml::table &root, std::string_view name) {
    std::vector<Scope> found;
    const toml::node *node = root.get(name);
    if (!node) return found;
    const toml::array *array = node->as_array();
    if (!array || !array->is_array_of_tables())
        refuse(file, line_of(*node), in_quotes(name) + " must be an array of tables ([[" + std::string(name) + "]])");

    for (const toml::node &element : *array) {
        const toml::table &table = *element.as_table();
        std::string where = "in [[" + std::string(name) + "]]";
        if (const auto *label = table.get_as<std::string>("name")) where += " " + in_quotes(label->get());
        found.push_back({file, table, where});
    }
    return found;
}

SymRow read_row(const Scope &scope) {
    check_keys(scope, {"name", "kind", "y"});
    SymRow row;
    row.line = line_of(scope.table);
    row.name = read_name(scope, "name");
    row.kind = read_choice(scope, "kind", {"n", "p", "r"});
    row.y = read_length(scope, "y");
    if (row.y < 0 || row.y >= tmpl::cell_height)
        refuse(scope.file, line_of(*scope.table.get("y")), "'y' " + scope.where + " lies outside the cell");
    return row;
}

bool is_mos(const std::string &type) { return type == "nmos" || type == "pmos"; }
bool is_tie(const std::string &type) { return type == "ptap" || type == "ntap"; }
bool is_resistor(const std::string &type) { return type == "rhigh" || type == "rppd"; }

// the two end nets of a resistor, first segment first
std::vector<std::string> read_ends(const Scope &scope) {
    const toml::node &node = required(scope, "ends");
    const toml::array *array = node.as_array();
    if (!array || array->size() != 2) wrong_type(scope, node, "ends", "a list of two net names");
    std::vector<std::string> ends;
    for (const toml::node &end : *array) {
        if (!end.is_string() || !is_identifier(end.as_string()->get()))
            refuse(scope.file, line_of(end), "'ends' " + scope.where + " holds an entry that is not a plain name");
        ends.push_back(end.as_string()->get());
    }
    if (ends[0] == ends[1])
        refuse(scope.file, line_of(node), "'ends' " + scope.where + " puts both ends on net " + in_quotes(ends[0]));
    return ends;
}

SymDevice read_device(const Scope &scope, int &gate_line) {
    check_keys(scope,
               {"name", "type", "row", "column", "w", "l", "fingers", "drain", "gate", "source", "net", "ends", "packed"});
    SymDevice device;
    device.line = line_of(scope.table);
    device.name = read_name(scope, "name");
    device.type = read_choice(scope, "type", {"nmos", "pmos", "moscap", "ptap", "ntap", "rhigh", "rppd"});

    // keys that the device's type does not take
    std::vector<std::string_view> foreign;
    if (is_mos(device.type))
        foreign = {"net", "ends", "packed"};
    else if (device.type == "moscap")
        foreign = {"drain", "net", "ends"};
    else if (device.type == "rhigh")
        foreign = {"drain", "gate", "source", "net", "packed"};
    else if (device.type == "rppd")
        foreign = {"fingers", "drain", "gate", "source", "net", "packed"};
    else
        foreign = {"row", "l", "fingers", "drain", "gate", "source", "ends", "packed"};
    for (std::string_view key : foreign)
        if (const toml::node *node = scope.table.get(key))
            refuse(scope.file, line_of(*node),
                   "key " + in_quotes(key) + " does not belong to a " + device.type + " " + scope.where);

    device.column = read_integer(scope, "column", "poly grid");
    if (device.column < 0) refuse(scope.file, line_of(*scope.table.get("column")), "'column' " + scope.where + " is negative");
    device.w = read_length(scope, "w");
    if (device.w <= 0) refuse(scope.file, line_of(*scope.table.get("w")), "'w' " + scope.where + " must be positive");

    if (is_tie(device.type)) {
        device.net = read_name(scope, "net");
        return device;
    }

    device.row = read_name(scope, "row");
    device.l = read_length(scope, "l");
    if (device.l <= 0) refuse(scope.file, line_of(*scope.table.get("l")), "'l' " + scope.where + " must be positive");
    if (scope.table.get("fingers")) {
        device.fingers = read_integer(scope, "fingers");
        if (device.fingers < 1)
            refuse(scope.file, line_of(*scope.table.get("fingers")), "'fingers' " + scope.where + " must be at least 1");
    }

    // resistors, each kind with its own least width and length; an rppd is
    // always folded once, so it takes no finger count
    if (device.type == "rhigh" || device.type == "rppd") {
        const bool rppd = device.type == "rppd";
        const Coord width = rppd ? rule::rppd_width : rule::rhigh_width;
        const Coord length = rppd ? rule::rppd_length : rule::rhigh_length;
        if (device.w < width)
            refuse(scope.file, line_of(*scope.table.get("w")),
                   "'w' = " + um(device.w) + " um " + scope.where + " is below the " + um(width) + " um of " +
                       (rppd ? "Rppd.a" : "Rhi.a"));
        if (device.l < length)
            refuse(scope.file, line_of(*scope.table.get("l")),
                   "'l' = " + um(device.l) + " um " + scope.where + " is below the kit's least " + device.type +
                       " length of " + um(length) + " um");
        device.ends = read_ends(scope);
        return device;
    }

    if (is_mos(device.type)) device.drain = read_name(scope, "drain");
    if (const toml::node *packed = scope.table.get("packed")) {
        if (!packed->is_boolean()) wrong_type(scope, *packed, "packed", "true or false");
        device.packed = packed->as_boolean()->get();
    }
    device.gate = read_name(scope, "gate");
    gate_line = line_of(*scope.table.get("gate"));
    device.source = read_name(scope, "source");
    return device;
}

SymPin read_pin(const Scope &scope, int sites) {
    check_keys(scope, {"name", "direction", "track", "from", "to"});
    SymPin pin;
    pin.line = line_of(scope.table);
    pin.name = read_name(scope, "name");
    pin.direction = read_choice(scope, "direction", {"input", "output"});

    pin.track = read_integer(scope, "track", "Metal1 track grid");
    if (pin.track < tmpl::first_signal_track || pin.track > tmpl::last_signal_track)
        refuse(scope.file, line_of(*scope.table.get("track")),
               "'track' = " + std::to_string(pin.track) + " " + scope.where + " is off the Metal1 track grid (" +
                   std::to_string(tmpl::first_signal_track) + " to " + std::to_string(tmpl::last_signal_track) + ")");

    for (std::string_view key : {"from", "to"}) {
        const int track = read_integer(scope, key, "Metal2 track grid");
        if (track < 0 || track >= sites)
            refuse(scope.file, line_of(*scope.table.get(key)),
                   in_quotes(key) + " = " + std::to_string(track) + " " + scope.where +
                       " is off the Metal2 track grid (0 to " + std::to_string(sites - 1) + ")");
        (key == "from" ? pin.from : pin.to) = track;
    }
    if (pin.from > pin.to)
        refuse(scope.file, line_of(*scope.table.get("from")),
               "'from' = " + std::to_string(pin.from) + " " + scope.where + " lies past 'to' = " + std::to_string(pin.to));
    return pin;
}

// ----------------------------------------------------------------------------
// Placement
// ----------------------------------------------------------------------------

Coord poly_steps(Coord length) { return (length + poly::pitch - 1) / poly::pitch; }

// Columns that a device takes, from its left column to its right one.
// A gate needs its length plus a contacted diffusion, a moscap its gate
// contact on either side, a tie its own length. An rhigh takes its
// segments and the poly space after the last, so that the next resistor of
// its row may start on the column where it ends. An rppd takes its strap
// lane, heads, legs and bend and the SalBlock past the bend.
std::int64_t device_span(const SymDevice &device) {
    if (is_mos(device.type))
        return device.fingers * poly_steps(device.l + 2 * rule::cont_gate_space + rule::cont_size);
    if (device.type == "moscap") return poly_steps(device.w + 2 * (rule::poly_cont_activ + rule::cont_size));
    if (device.type == "rhigh") return poly_steps(device.fingers * (device.w + rule::poly_space));
    if (device.type == "rppd")
        return poly_steps(rule::m1_width + rule::m1_space + rule::cont_size + rule::rppd_cont_salblock + device.l +
                          device.w + rule::salblock_over_poly);
    return poly_steps(device.w);
}

// Series devices may share their end column when they have a diffusion net
// in common. Which end carries which terminal is left to the placement,
// which flips a device to suit.
bool share_diffusion(const SymDevice &left, const SymDevice &right) {
    if (!is_mos(left.type) || !is_mos(right.type)) return false;
    return left.drain == right.drain || left.drain == right.source || left.source == right.drain ||
           left.source == right.source;
}

void check_places(const Symbolic &source) {
    std::map<std::string, std::vector<const SymDevice *>> rows;
    for (const SymDevice &device : source.devices)
        rows[is_tie(device.type) ? device.type : device.row].push_back(&device);

    for (const auto &[row, devices] : rows) {
        const std::string where = is_tie(row) ? "the " + row + " row" : "row " + in_quotes(row);
        for (std::size_t j = 1; j < devices.size(); ++j) {
            const SymDevice &later = *devices[j];
            const std::int64_t b0 = later.column, b1 = b0 + device_span(later);
            for (std::size_t i = 0; i < j; ++i) {
                const SymDevice &earlier = *devices[i];
                const std::int64_t a0 = earlier.column, a1 = a0 + device_span(earlier);
                const std::string range = std::to_string(b0) + ".." + std::to_string(b1) + " against " +
                                          std::to_string(a0) + ".." + std::to_string(a1);
                if (a0 < b1 && b0 < a1)
                    refuse(source.file, later.line, "device " + in_quotes(later.name) + " overlaps device " +
                                                        in_quotes(earlier.name) + " in " + where + " (columns " + range + ")");
                const bool resistors = is_resistor(earlier.type) && is_resistor(later.type);
                if ((a1 == b0 || b1 == a0) && !share_diffusion(earlier, later) && !resistors)
                    refuse(source.file, later.line,
                           "device " + in_quotes(later.name) + " shares its end column with device " + in_quotes(earlier.name) +
                               " in " + where + " but no diffusion net (columns " + range + ")");
            }
        }
    }
}

}  // namespace

// ----------------------------------------------------------------------------
// Source
// ----------------------------------------------------------------------------

std::string joint_net(const SymDevice &device, int k) { return device.name + "_" + std::to_string(k); }

Symbolic parse_symbolic(const std::string &text, const std::string &path) {
    toml::table root;
    try {
        root = toml::parse(text, path);
    } catch (const toml::parse_error &error) {
        refuse(path, line_of(error.source()), std::string(error.description()));
    }

    // top level
    const Scope top{path, root, "at the top level"};
    check_keys(top, {"cell", "class", "sites", "ports", "row", "device", "pin"});
    Symbolic source;
    source.file = path;
    source.cell = read_name(top, "cell");
    source.lef_class = read_choice(top, "class", {"core", "welltap", "spacer"});
    source.sites = read_integer(top, "sites", "site grid");
    if (source.sites <= 0) refuse(path, line_of(*root.get("sites")), "'sites' must be at least 1");
    if (source.sites > tmpl::max_sites)
        refuse(path, line_of(*root.get("sites")),
               "'sites' is " + std::to_string(source.sites) + ", wider than the " + std::to_string(tmpl::max_sites) +
                   " sites that fit between tap columns");

    const toml::node &ports = required(top, "ports");
    if (!ports.is_array() || ports.as_array()->empty()) wrong_type(top, ports, "ports", "a list of port names");
    for (const toml::node &port : *ports.as_array()) {
        if (!port.is_string() || !is_identifier(port.as_string()->get()))
            refuse(path, line_of(port), "'ports' holds an entry that is not a plain name");
        const std::string &name = port.as_string()->get();
        if (std::find(source.ports.begin(), source.ports.end(), name) != source.ports.end())
            refuse(path, line_of(port), "port " + in_quotes(name) + " is listed twice");
        source.ports.push_back(name);
    }

    // rows
    std::map<std::string, const SymRow *> row_names;
    for (const Scope &scope : tables_of(path, root, "row")) {
        source.rows.push_back(read_row(scope));
        if (std::any_of(source.rows.begin(), source.rows.end() - 1,
                        [&](const SymRow &row) { return row.name == source.rows.back().name; }))
            refuse(path, line_of(*scope.table.get("name")), "row " + in_quotes(source.rows.back().name) + " is named twice");
    }

    // devices
    std::vector<int> gate_lines;
    for (const Scope &scope : tables_of(path, root, "device")) {
        int gate_line = 0;
        SymDevice device = read_device(scope, gate_line);
        if (std::any_of(source.devices.begin(), source.devices.end(),
                        [&](const SymDevice &other) { return other.name == device.name; }))
            refuse(path, line_of(*scope.table.get("name")), "device " + in_quotes(device.name) + " is named twice");

        if (!device.row.empty()) {
            auto row = std::find_if(source.rows.begin(), source.rows.end(),
                                    [&](const SymRow &candidate) { return candidate.name == device.row; });
            if (row == source.rows.end())
                refuse(path, line_of(*scope.table.get("row")), "unknown row " + in_quotes(device.row) + " " + scope.where);
            // a resistor row holds resistors only
            const bool fits = is_mos(device.type) ? row->kind == device.type.substr(0, 1)
                                                  : (row->kind == "r") == is_resistor(device.type);
            if (!fits)
                refuse(path, line_of(*scope.table.get("row")),
                       "a " + device.type + " cannot stand in " + row->kind + " row " + in_quotes(row->name) + " " +
                           scope.where);
        }
        source.devices.push_back(device);
        gate_lines.push_back(gate_line);
    }

    // pins
    for (const Scope &scope : tables_of(path, root, "pin")) {
        SymPin pin = read_pin(scope, source.sites);
        const int name_line = line_of(*scope.table.get("name"));
        if (std::find(source.ports.begin(), source.ports.end(), pin.name) == source.ports.end())
            refuse(path, name_line, "pin " + in_quotes(pin.name) + " is not in the port list");
        for (const SymPin &other : source.pins) {
            if (other.name == pin.name) refuse(path, name_line, "pin " + in_quotes(pin.name) + " is named twice");
            if (other.track == pin.track && other.from <= pin.to && pin.from <= other.to)
                refuse(path, pin.line, "pin " + in_quotes(pin.name) + " overlaps pin " + in_quotes(other.name) +
                                           " on Metal1 track " + std::to_string(pin.track));
        }
        source.pins.push_back(pin);
    }

    check_places(source);

    // every gate net needs a port, a diffusion, a tie or a resistor that drives it
    std::set<std::string> driven(source.ports.begin(), source.ports.end());
    for (const SymDevice &device : source.devices) {
        for (const std::string *net : {&device.drain, &device.source, &device.net})
            if (!net->empty()) driven.insert(*net);
        driven.insert(device.ends.begin(), device.ends.end());
    }
    for (std::size_t k = 0; k < source.devices.size(); ++k) {
        const SymDevice &device = source.devices[k];
        if (!device.gate.empty() && !driven.count(device.gate))
            refuse(path, gate_lines[k],
                   "net " + in_quotes(device.gate) + " on the gate of " + in_quotes(device.name) + " has no driver");
    }

    // a resistor's joints are nets of their own
    std::set<std::string> named = driven;
    for (const SymDevice &device : source.devices)
        if (!device.gate.empty()) named.insert(device.gate);
    for (const SymDevice &device : source.devices)
        for (int k = 1; k < (device.type == "rhigh" ? device.fingers : 0); ++k)
            if (named.count(joint_net(device, k)))
                refuse(path, device.line,
                       "joint net " + in_quotes(joint_net(device, k)) + " of device " + in_quotes(device.name) +
                           " is also a net of the cell");

    return source;
}

Symbolic read_symbolic(const std::string &path) {
    std::error_code error;
    if (std::filesystem::is_directory(path, error)) refuse(path, 0, "is a folder, not a source file");
    errno = 0;
    std::ifstream file(path, std::ios::binary);
    if (!file) refuse(path, 0, errno ? std::string("cannot open: ") + std::strerror(errno) : "cannot open");
    const std::string text{std::istreambuf_iterator<char>(file), std::istreambuf_iterator<char>()};
    if (file.bad()) refuse(path, 0, "cannot read");
    return parse_symbolic(text, path);
}

}  // namespace ipcalm
