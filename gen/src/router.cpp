// ============================================================================
// router.cpp          grid maze router over Metal1 and Metal2
// ============================================================================

#include "router.hpp"

#include <algorithm>
#include <cstdlib>
#include <functional>
#include <limits>
#include <map>
#include <queue>
#include <set>

#include "units.hpp"

namespace ipcalm {

namespace {

// ----------------------------------------------------------------------------
// Grid
// ----------------------------------------------------------------------------

constexpr int tracks = tmpl::m1_tracks + 1;  // Metal1 tracks k = 0 .. 18
constexpr int vss_track = 0;
constexpr int bias_track = tmpl::bias_centre / tmpl::m1_pitch;
constexpr int vdd_track = tmpl::m1_tracks;

constexpr Coord m1_half = rule::m1_width / 2;
constexpr Coord m2_half = rule::m2_width / 2;
constexpr Coord cut_half = rule::via1_size / 2;
constexpr Coord m1_pad_long = cut_half + rule::m1_endcap_via1;   // 145
constexpr Coord m1_pad_short = cut_half + rule::m1_over_via1;    // 105
constexpr Coord m2_pad_long = cut_half + rule::m2_endcap_via1;   // 145
constexpr Coord m2_pad_short = cut_half + rule::m2_over_via1;    // 100
constexpr Coord m1_wide = 300;                                   // M1.e applies beside wider Metal1
constexpr Coord stub_reach = tmpl::m2_pitch - m1_half;           // a stub never passes the next column

// The rail vias sit so far inside the cell that the cut of a mirrored row's
// rail via keeps V1.b to it, and their Metal2 runs on to the edge.
constexpr Coord rail_via_inset = tmpl::keepout_edge_via1 + cut_half;  // 205

static_assert(m2_pad_short * 2 == rule::m2_width);
static_assert(bias_track * tmpl::m1_pitch == tmpl::bias_centre);

// costs of one step
constexpr double wire_cost = 1.0;
constexpr double via_cost = 3.0;
constexpr double stub_cost = 0.5;
constexpr double pin_column_cost = 3.0;
constexpr double jog_cost = 1.0;

// A jog reaches a strip a little past midway between two Metal2 columns.
// Its cut leans towards the column as far as an upright pad keeps M1.b from
// strips one poly pitch away, which shortens the Metal2 jog.
constexpr Coord jog_reach = 280;
constexpr Coord jog_shift = poly::pitch - rule::m1_width / 2 - rule::m1_space - m1_pad_short;  // 145

enum Layer { M1 = 0, M2 = 1 };

struct Grid {
    int columns = 0;
    Coord width = 0;

    int nodes() const { return 2 * tracks * columns; }
    int id(int layer, int column, int track) const { return (layer * tracks + track) * columns + column; }
    int layer(int node) const { return node / (tracks * columns); }
    int track(int node) const { return node / columns % tracks; }
    int column(int node) const { return node % columns; }
    Coord x(int column) const { return tmpl::m2_offset + column * tmpl::m2_pitch; }
    static Coord y(int track) { return track * tmpl::m1_pitch; }
    bool edge_column(int column) const { return column == 0 || column == columns - 1; }
};

// ----------------------------------------------------------------------------
// Geometry of grid elements
// ----------------------------------------------------------------------------

Rect around(Coord x, Coord y, Coord half_x, Coord half_y) { return {x - half_x, y - half_y, x + half_x, y + half_y}; }

Coord on_grid(Coord value) { return value / tmpl::grid * tmpl::grid; }

Rect m1_square(const Grid &grid, int column, int track) { return around(grid.x(column), Grid::y(track), m1_half, m1_half); }

// Metal1 around a cut, its endcaps along the track; at the side columns the
// endcaps turn upright to keep out of the side keep-out.
Rect m1_pad(const Grid &grid, int column, int track) {
    if (grid.edge_column(column)) return around(grid.x(column), Grid::y(track), m1_pad_short, m1_pad_long);
    return around(grid.x(column), Grid::y(track), m1_pad_long, m1_pad_short);
}

Rect m1_edge(const Grid &grid, int column, int track) {
    return {grid.x(column) - m1_half, Grid::y(track) - m1_half, grid.x(column + 1) + m1_half, Grid::y(track) + m1_half};
}

Coord m2_bottom(int track) { return track == vss_track ? 0 : Grid::y(track) - m2_half; }
Coord m2_top(int track) { return track == vdd_track ? tmpl::cell_height : Grid::y(track) + m2_half; }

Rect m2_square(const Grid &grid, int column, int track) {
    return {grid.x(column) - m2_half, m2_bottom(track), grid.x(column) + m2_half, m2_top(track)};
}

Rect m2_edge(const Grid &grid, int column, int track) {
    return {grid.x(column) - m2_half, m2_bottom(track), grid.x(column) + m2_half, m2_top(track + 1)};
}

// the cut's height on a track: rail vias are set in from the cell's edge
Coord cut_y(int track) {
    if (track == vss_track) return rail_via_inset;
    if (track == vdd_track) return tmpl::cell_height - rail_via_inset;
    return Grid::y(track);
}

Rect cut(const Grid &grid, int column, int track) { return around(grid.x(column), cut_y(track), cut_half, cut_half); }
Rect m2_pad(const Grid &grid, int column, int track) {
    return around(grid.x(column), cut_y(track), m2_pad_short, m2_pad_long);
}

// ----------------------------------------------------------------------------
// Clearance against the fixed shapes
// ----------------------------------------------------------------------------

struct Layers {
    std::vector<Shape> metal1, metal2, cuts;
};

// one lies within the other along x or along y, so that their union has no
// sliver
bool aligned(const Rect &a, const Rect &b) {
    return (a.y0 >= b.y0 && a.y1 <= b.y1) || (a.x0 >= b.x0 && a.x1 <= b.x1) || (b.y0 >= a.y0 && b.y1 <= a.y1) ||
           (b.x0 >= a.x0 && b.x1 <= a.x1);
}

// A shape of the same net may be touched where the union stays clean, or
// passed closer than the spacing along a track, where bridge_gaps joins the
// two afterwards. DRC does not know nets, so any other near miss is refused.
bool clear(const std::vector<Shape> &shapes, const Rect &rect, const std::string &net, Coord space, Coord wide_space,
           Coord wide) {
    for (const Shape &shape : shapes) {
        const Coord dx = gap_along(rect.x0, rect.x1, shape.rect.x0, shape.rect.x1);
        const Coord dy = gap_along(rect.y0, rect.y1, shape.rect.y0, shape.rect.y1);
        if (shape.net == net && !net.empty()) {
            if (dx == 0 && dy == 0) {
                if (!aligned(rect, shape.rect)) return false;
                continue;
            }
            const Coord along_y = std::min(rect.y1, shape.rect.y1) - std::max(rect.y0, shape.rect.y0);
            const Coord along_x = std::min(rect.x1, shape.rect.x1) - std::max(rect.x0, shape.rect.x0);
            if (dy == 0 && along_y >= rule::m1_width) continue;
            if (dx == 0 && along_x >= rule::m1_width) continue;
            if (dx * dx + dy * dy < space * space) return false;
            continue;
        }
        if (dx == 0 && dy == 0) return false;
        const bool is_wide = std::min(shape.rect.width(), shape.rect.height()) > wide ||
                             std::min(rect.width(), rect.height()) > wide;
        Coord needed = is_wide ? wide_space : space;
        if (shape.net == "VBN" && shape.layer == layer::Metal1) needed = std::max(needed, tmpl::bias_space);
        if (dx * dx + dy * dy < needed * needed) return false;
    }
    return true;
}

struct Clearance {
    const Layers &fixed;
    const Grid &grid;

    bool inside(const Rect &rect) const {
        return rect.x0 >= tmpl::keepout_inner && rect.x1 <= grid.width - tmpl::keepout_inner;
    }
    bool metal1(const Rect &rect, const std::string &net) const {
        return inside(rect) && clear(fixed.metal1, rect, net, rule::m1_space, rule::m1_wide_space, m1_wide);
    }
    bool metal2(const Rect &rect, const std::string &net) const {
        return inside(rect) && clear(fixed.metal2, rect, net, rule::m2_space, rule::m2_space, rule::m2_width * 2);
    }
    bool via(const Rect &rect, const std::string &net) const {
        return inside(rect) && clear(fixed.cuts, rect, net, rule::via1_space, rule::via1_space, rule::via1_size * 2);
    }
};

// ----------------------------------------------------------------------------
// Terminals
// ----------------------------------------------------------------------------

struct Access {
    int node = 0;
    double cost = 0;
    Rect stub;             // empty where the node touches the terminal itself
    bool rail_via = false;  // a cut onto a rail below the node
    std::vector<int> halo;  // nodes that the stub or the jog comes too close to
    bool jog = false;       // a cut on the strip itself, its Metal2 jogged to the node's column
    Coord jog_x = 0;        // centre of that cut
};

struct Terminal {
    std::vector<Rect> shapes;
    Rect box;
    std::vector<Access> access;
};

std::string region(const Rect &box) {
    return "(" + um(box.x0) + ", " + um(box.y0) + ")-(" + um(box.x1) + ", " + um(box.y1) + ") um";
}

std::vector<Terminal> terminals_of(const std::vector<Shape> &shapes, const std::string &net) {
    std::vector<Terminal> terminals;
    for (std::vector<Rect> &piece : metal1_pieces(shapes, net)) {
        Terminal terminal;
        terminal.box = piece.front();
        for (const Rect &rect : piece)
            terminal.box = {std::min(terminal.box.x0, rect.x0), std::min(terminal.box.y0, rect.y0),
                            std::max(terminal.box.x1, rect.x1), std::max(terminal.box.y1, rect.y1)};
        terminal.shapes = std::move(piece);
        terminals.push_back(std::move(terminal));
    }
    return terminals;
}

// the rail track that a full-width shape lies on, or -1
int rail_track(const Rect &rect, Coord width) {
    if (rect.x0 > 0 || rect.x1 < width) return -1;
    const Coord centre = (rect.y0 + rect.y1) / 2;
    if (centre == 0) return vss_track;
    if (centre == tmpl::cell_height) return vdd_track;
    if (centre == tmpl::bias_centre) return bias_track;
    return -1;
}

// ----------------------------------------------------------------------------
// Legal moves of one net
// ----------------------------------------------------------------------------

struct NetGrid {
    std::string net;
    std::vector<char> node_ok;     // node square
    std::vector<char> via_ok;      // cut at a Metal1 node, with both pads
    std::vector<char> step_ok;     // wire from a node to the next one along its layer's direction
    std::vector<Terminal> terminals;
};

bool signal_track(int track) { return track >= tmpl::first_signal_track && track <= tmpl::last_signal_track; }

// A device strip between two strips of other nets, which no Metal2 track
// passes close enough for an ordinary pad, takes its cut on the strip, with
// an upright Metal1 pad, and a Metal2 jog along the track to one of the
// nearest columns. The nodes that the jog's pads come too close to are left
// to the net.
Rect jog_metal1(Coord x, int track) { return around(x, Grid::y(track), m1_pad_short, m1_pad_long); }
Rect jog_cut(Coord x, int track) { return around(x, Grid::y(track), cut_half, cut_half); }
Rect jog_metal2(const Grid &grid, Coord x, int column, int track) {
    const Coord y = Grid::y(track);
    return {std::min(x, grid.x(column)) - m2_pad_short, y - m2_pad_long, std::max(x, grid.x(column)) + m2_pad_short,
            y + m2_pad_long};
}

std::vector<Access> jog_accesses(const Grid &grid, const Clearance &clearance, const NetGrid &moves, const Rect &strip) {
    std::vector<Access> found;
    if (strip.width() >= 2 * m1_pad_short) return found;
    const Coord centre = on_grid((strip.x0 + strip.x1) / 2);
    for (int column = 0; column < grid.columns; ++column) {
        const Coord offset = grid.x(column) - centre;
        if (std::abs(offset) > jog_reach) continue;
        const Coord x = centre + std::clamp(offset, -jog_shift, jog_shift);
        for (int track = tmpl::first_signal_track; track <= tmpl::last_signal_track; ++track) {
            const int node = grid.id(M2, column, track);
            const Rect metal1 = jog_metal1(x, track), metal2 = jog_metal2(grid, x, column, track);
            if (!moves.node_ok[node] || moves.via_ok[grid.id(M1, column, track)]) continue;
            if (metal1.y0 < strip.y0 || metal1.y1 > strip.y1) continue;
            if (!clearance.metal1(metal1, moves.net) || !clearance.via(jog_cut(x, track), moves.net) ||
                !clearance.metal2(metal2, moves.net))
                continue;

            Access access{node, jog_cost, {}, false, {}, true, x};
            for (int side = column - 1; side <= column + 1; ++side) {
                if (side < 0 || side >= grid.columns) continue;
                for (int near = track - 2; near <= track + 2; ++near) {
                    if (near < 0 || near >= tracks) continue;
                    if (side != column && closer_than(metal2, m2_pad(grid, side, near), rule::m2_space))
                        access.halo.push_back(grid.id(M2, side, near));
                    if (signal_track(near) && closer_than(metal1, m1_pad(grid, side, near), rule::m1_space))
                        access.halo.push_back(grid.id(M1, side, near));
                }
            }
            found.push_back(access);
        }
    }
    return found;
}

NetGrid legal_moves(const Grid &grid, const Clearance &clearance, const std::vector<Shape> &shapes,
                    const std::string &net) {
    NetGrid moves;
    moves.net = net;
    moves.node_ok.assign(grid.nodes(), 0);
    moves.via_ok.assign(grid.nodes(), 0);
    moves.step_ok.assign(grid.nodes(), 0);

    for (int column = 0; column < grid.columns; ++column) {
        for (int track = 0; track < tracks; ++track) {
            const int m1 = grid.id(M1, column, track), m2 = grid.id(M2, column, track);
            if (signal_track(track)) {
                moves.node_ok[m1] = clearance.metal1(m1_square(grid, column, track), net);
                moves.via_ok[m1] = moves.node_ok[m1] && clearance.metal1(m1_pad(grid, column, track), net) &&
                                   clearance.metal2(m2_pad(grid, column, track), net) &&
                                   clearance.via(cut(grid, column, track), net);
                if (column + 1 < grid.columns)
                    moves.step_ok[m1] = clearance.metal1(m1_edge(grid, column, track), net);
            }
            if (track > vss_track && track < vdd_track) moves.node_ok[m2] = clearance.metal2(m2_square(grid, column, track), net);
            if (track + 1 < tracks) moves.step_ok[m2] = clearance.metal2(m2_edge(grid, column, track), net);
        }
    }

    moves.terminals = terminals_of(shapes, net);
    for (Terminal &terminal : moves.terminals) {
        std::map<int, Access> best;
        auto offer = [&](const Access &access) {
            auto found = best.find(access.node);
            if (found == best.end() || access.cost < found->second.cost) best[access.node] = access;
        };

        for (const Rect &shape : terminal.shapes) {
            // a rail is reached by a cut from the Metal2 above or below it
            const int rail = rail_track(shape, grid.width);
            if (rail >= 0) {
                for (int column = 0; column < grid.columns; ++column) {
                    const int node = grid.id(M2, column, rail);
                    const bool ok = clearance.metal2(m2_square(grid, column, rail), net) &&
                                    clearance.metal2(m2_pad(grid, column, rail), net) &&
                                    clearance.via(cut(grid, column, rail), net);
                    if (ok) {
                        moves.node_ok[node] = 1;
                        offer({node, 0.0, {}, true, {}});
                    }
                }
                continue;
            }

            for (int column = 0; column < grid.columns; ++column) {
                for (int track = tmpl::first_signal_track; track <= tmpl::last_signal_track; ++track) {
                    const int node = grid.id(M1, column, track);
                    if (!moves.node_ok[node]) continue;
                    const Rect square = m1_square(grid, column, track);
                    if (touches(square, shape)) {
                        offer({node, 0.0, {}, false, {}});
                        continue;
                    }

                    // a stub along the track into a shape that spans the wire,
                    // or across it into one that lies over the column
                    const Coord x = grid.x(column), y = Grid::y(track);
                    const Coord mid_x = on_grid((shape.x0 + shape.x1) / 2), mid_y = on_grid((shape.y0 + shape.y1) / 2);
                    Rect stub{};
                    if (shape.y0 <= y - m1_half && shape.y1 >= y + m1_half) {
                        if (shape.x0 > x && shape.x0 - x <= stub_reach)
                            stub = {x - m1_half, y - m1_half, mid_x, y + m1_half};
                        else if (shape.x1 < x && x - shape.x1 <= stub_reach)
                            stub = {mid_x, y - m1_half, x + m1_half, y + m1_half};
                    } else if (shape.x0 <= x - m1_half && shape.x1 >= x + m1_half) {
                        if (shape.y0 > y && shape.y0 - y < tmpl::m1_pitch)
                            stub = {x - m1_half, y - m1_half, x + m1_half, mid_y};
                        else if (shape.y1 < y && y - shape.y1 < tmpl::m1_pitch)
                            stub = {x - m1_half, mid_y, x + m1_half, y + m1_half};
                    }
                    if (stub.empty() || !clearance.metal1(stub, net)) continue;

                    Access access{node, stub_cost, stub, false, {}};
                    for (int side : {column - 1, column + 1}) {
                        if (side < 0 || side >= grid.columns) continue;
                        const Rect pad = m1_pad(grid, side, track);
                        const Coord dx = gap_along(stub.x0, stub.x1, pad.x0, pad.x1);
                        const Coord dy = gap_along(stub.y0, stub.y1, pad.y0, pad.y1);
                        if (dx * dx + dy * dy < rule::m1_space * rule::m1_space) access.halo.push_back(grid.id(M1, side, track));
                    }
                    offer(access);
                }
            }
        }
        // an access that leads nowhere, a Metal1 node with no cut and no wire, does not count
        const bool open = std::any_of(best.begin(), best.end(), [&](const auto &entry) {
            const int node = entry.first, column = grid.column(node);
            return grid.layer(node) == M2 || moves.via_ok[node] || moves.step_ok[node] ||
                   (column > 0 && moves.step_ok[node - 1]);
        });
        if (!open)
            for (const Rect &shape : terminal.shapes)
                for (const Access &access : jog_accesses(grid, clearance, moves, shape)) offer(access);
        for (auto &[node, access] : best) terminal.access.push_back(access);
    }
    return moves;
}

// ----------------------------------------------------------------------------
// Routes
// ----------------------------------------------------------------------------

struct Route {
    std::vector<int> nodes;                      // every node the net holds
    std::vector<std::pair<int, int>> steps;      // wire from a node to the next, along its layer
    std::vector<int> vias;                       // Metal1 nodes with a cut above them
    std::vector<std::pair<int, int>> accesses;   // terminal, index of its access
    std::vector<int> halo;                       // nodes that other nets must leave free
};

struct Usage {
    std::vector<std::set<int>> users, halos;  // net indices by node
    explicit Usage(int nodes) : users(nodes), halos(nodes) {}

    void add(const Route &route, int net) {
        for (int node : route.nodes) users[node].insert(net);
        for (int node : route.halo) halos[node].insert(net);
    }
    void remove(const Route &route, int net) {
        for (int node : route.nodes) users[node].erase(net);
        for (int node : route.halo) halos[node].erase(net);
    }
    int others(int node, int net) const {
        std::set<int> found = users[node];
        found.insert(halos[node].begin(), halos[node].end());
        found.erase(net);
        return static_cast<int>(found.size());
    }
    bool shared(int node) const {
        if (users[node].size() > 1) return true;
        if (users[node].size() == 1)
            for (int net : halos[node])
                if (!users[node].count(net)) return true;
        return false;
    }
};

// Metal2 wires on one column keep a free node between nets, because two
// pads on neighbouring tracks would be 0.13 um apart (M2.b); so do the
// upright pads of the side columns on Metal1.
void add_halo(const Grid &grid, Route &route) {
    std::set<int> held(route.nodes.begin(), route.nodes.end());
    std::set<int> halo;
    for (int node : route.nodes) {
        if (grid.layer(node) != M2) continue;
        for (int side : {-1, 1}) {
            const int track = grid.track(node) + side;
            if (track >= 0 && track < tracks) halo.insert(grid.id(M2, grid.column(node), track));
        }
    }
    for (int node : route.vias) {
        if (!grid.edge_column(grid.column(node))) continue;
        for (int side : {-1, 1}) {
            const int track = grid.track(node) + side;
            if (signal_track(track)) halo.insert(grid.id(M1, grid.column(node), track));
        }
    }
    for (int node : route.halo) halo.insert(node);
    route.halo.clear();
    for (int node : halo)
        if (!held.count(node)) route.halo.push_back(node);
}

struct Search {
    const Grid &grid;
    const NetGrid &moves;
    const Usage &usage;
    const std::vector<double> &history;
    const std::vector<double> &reserve;  // extra cost of each node for this net
    int net = 0;
    double present = 0;

    double enter(int node) const {
        return history[node] + reserve[node] + present * usage.others(node, net);
    }

    // A jog also pays for the nodes of other nets that its halo takes, so
    // that the net which holds the halo gives way too.
    double access_cost(const Access &access) const {
        double cost = access.cost;
        if (!access.jog) return cost;
        for (int node : access.halo) {
            std::set<int> found = usage.users[node];
            found.erase(net);
            if (!found.empty()) cost += history[node] + present * static_cast<double>(found.size());
        }
        return cost;
    }

    // neighbours of a node with the cost of the step
    template <typename Visit>
    void neighbours(int node, Visit visit) const {
        const int layer = grid.layer(node), column = grid.column(node), track = grid.track(node);
        if (layer == M1) {
            if (column + 1 < grid.columns && moves.step_ok[node]) visit(grid.id(M1, column + 1, track), wire_cost);
            if (column > 0 && moves.step_ok[grid.id(M1, column - 1, track)]) visit(grid.id(M1, column - 1, track), wire_cost);
            if (moves.via_ok[node]) visit(grid.id(M2, column, track), via_cost);
        } else {
            // only a rail's own net may hold the nodes at the edges
            if (track + 1 < tracks && moves.step_ok[node]) visit(grid.id(M2, column, track + 1), wire_cost);
            if (track > 0 && moves.step_ok[grid.id(M2, column, track - 1)]) visit(grid.id(M2, column, track - 1), wire_cost);
            if (signal_track(track) && moves.via_ok[grid.id(M1, column, track)]) visit(grid.id(M1, column, track), via_cost);
        }
    }
};

[[noreturn]] void blocked(const std::string &cell, const std::string &net, const Terminal &terminal, const std::string &why) {
    throw RouteError("cell '" + cell + "', net '" + net + "': " + why + " at " + region(terminal.box));
}

// Connects the terminals one by one to a growing tree, nearest first.
Route route_net(const RouteRequest &request, const Search &search) {
    const Grid &grid = search.grid;
    const NetGrid &moves = search.moves;
    const int count = static_cast<int>(moves.terminals.size());
    const int states = grid.nodes() + count;
    const double infinity = std::numeric_limits<double>::infinity();

    for (const Terminal &terminal : moves.terminals)
        if (terminal.access.empty()) blocked(request.cell, moves.net, terminal, "no legal access to the terminal");

    Route route;
    std::vector<char> connected(count, 0), in_tree(grid.nodes(), 0);
    connected[0] = 1;

    for (int joined = 1; joined < count; ++joined) {
        std::vector<double> cost(states, infinity);
        std::vector<int> from(states, -1), target_access(count, -1);
        std::vector<std::pair<int, int>> source_access(grid.nodes(), {-1, -1});  // terminal, access
        using Entry = std::pair<double, int>;
        std::priority_queue<Entry, std::vector<Entry>, std::greater<Entry>> queue;

        // sources: the tree and every access of a connected terminal
        for (int node = 0; node < grid.nodes(); ++node)
            if (in_tree[node]) {
                cost[node] = 0;
                queue.push({0, node});
            }
        for (int t = 0; t < count; ++t) {
            if (!connected[t]) continue;
            for (std::size_t a = 0; a < moves.terminals[t].access.size(); ++a) {
                const Access &access = moves.terminals[t].access[a];
                const double start = search.access_cost(access) + search.enter(access.node);
                if (start < cost[access.node]) {
                    cost[access.node] = start;
                    source_access[access.node] = {t, static_cast<int>(a)};
                    queue.push({start, access.node});
                }
            }
        }

        // targets: the access nodes of the terminals still apart
        std::multimap<int, std::pair<int, int>> targets;
        for (int t = 0; t < count; ++t)
            if (!connected[t])
                for (std::size_t a = 0; a < moves.terminals[t].access.size(); ++a)
                    targets.insert({moves.terminals[t].access[a].node, {t, static_cast<int>(a)}});

        int reached = -1;
        while (!queue.empty()) {
            const auto [here, state] = queue.top();
            queue.pop();
            if (here > cost[state]) continue;
            if (state >= grid.nodes()) {
                reached = state - grid.nodes();
                break;
            }
            auto [first, last] = targets.equal_range(state);
            for (auto hit = first; hit != last; ++hit) {
                const auto [t, a] = hit->second;
                const double total = here + search.access_cost(moves.terminals[t].access[a]);
                const int goal = grid.nodes() + t;
                if (total < cost[goal]) {
                    cost[goal] = total;
                    from[goal] = state;
                    target_access[t] = a;
                    queue.push({total, goal});
                }
            }
            search.neighbours(state, [&](int next, double step) {
                if (!moves.node_ok[next]) return;
                const double total = here + step + search.enter(next);
                if (total < cost[next]) {
                    cost[next] = total;
                    from[next] = state;
                    source_access[next] = {-1, -1};
                    queue.push({total, next});
                }
            });
        }

        if (reached < 0) {
            for (int t = 0; t < count; ++t)
                if (!connected[t]) blocked(request.cell, moves.net, moves.terminals[t], "no legal path to the terminal");
        }

        // walk back from the terminal to the tree
        std::vector<int> path;
        for (int node = from[grid.nodes() + reached]; node >= 0; node = from[node]) path.push_back(node);
        std::reverse(path.begin(), path.end());
        route.accesses.push_back({reached, target_access[reached]});
        if (source_access[path.front()].first >= 0 && !in_tree[path.front()])
            route.accesses.push_back(source_access[path.front()]);
        for (std::size_t k = 0; k < path.size(); ++k) {
            if (!in_tree[path[k]]) route.nodes.push_back(path[k]);
            in_tree[path[k]] = 1;
            if (k == 0) continue;
            const int a = path[k - 1], b = path[k];
            if (grid.layer(a) != grid.layer(b))
                route.vias.push_back(grid.layer(a) == M1 ? a : b);
            else
                route.steps.push_back({std::min(a, b), std::max(a, b)});
        }
        connected[reached] = 1;
    }

    for (const auto &[t, a] : route.accesses)
        for (int node : moves.terminals[t].access[a].halo) route.halo.push_back(node);
    add_halo(grid, route);
    return route;
}

// ----------------------------------------------------------------------------
// Shapes
// ----------------------------------------------------------------------------

void merge_metal2_area(std::vector<Shape> &shapes, const std::string &net) {
    // runs of Metal2 on one column, bottom to top, jogs aside
    std::map<Coord, std::vector<Rect>> columns;
    for (const Shape &shape : shapes)
        if (shape.layer == layer::Metal2 && shape.net == net && shape.rect.width() == rule::m2_width)
            columns[shape.rect.x0].push_back(shape.rect);

    const Coord least = (rule::m2_area + rule::m2_width - 1) / rule::m2_width;
    for (auto &[x0, rects] : columns) {
        std::sort(rects.begin(), rects.end(), [](const Rect &a, const Rect &b) { return a.y0 < b.y0; });
        std::vector<Rect> runs;
        for (const Rect &rect : rects) {
            if (!runs.empty() && rect.y0 <= runs.back().y1)
                runs.back().y1 = std::max(runs.back().y1, rect.y1);
            else
                runs.push_back(rect);
        }
        for (const Rect &run : runs) {
            const Coord missing = least - run.height();
            if (missing <= 0) continue;
            const Coord half = (missing + 2 * tmpl::grid - 1) / (2 * tmpl::grid) * tmpl::grid;
            shapes.push_back({layer::Metal2, {run.x0, run.y0 - half, run.x1, run.y1 + half}, net});
        }
    }
}

// a Metal1 bridge over a gap below M1.b between two shapes, face to face
void bridge(std::vector<Shape> &bridges, const Rect &a, const Rect &b, const std::string &net) {
    const Coord x0 = std::max(a.x0, b.x0), x1 = std::min(a.x1, b.x1);
    const Coord y0 = std::max(a.y0, b.y0), y1 = std::min(a.y1, b.y1);
    const Coord dx = gap_along(a.x0, a.x1, b.x0, b.x1), dy = gap_along(a.y0, a.y1, b.y0, b.y1);
    if (dy == 0 && y1 - y0 >= rule::m1_width && dx > 0 && dx < rule::m1_space)
        bridges.push_back({layer::Metal1, {x1, y0, x0, y1}, net});
    if (dx == 0 && x1 - x0 >= rule::m1_width && dy > 0 && dy < rule::m1_space)
        bridges.push_back({layer::Metal1, {x0, y1, x1, y0}, net});
}

// DRC does not know nets, so Metal1 that stops closer than M1.b to Metal1
// of its own net, face to face, is joined to it. The route's own shapes are
// joined too, because the upright pads of two cuts on neighbouring tracks of
// a side column stand 0.13 um apart.
void bridge_gaps(std::vector<Shape> &shapes, const std::vector<Shape> &fixed, const std::string &net) {
    std::vector<Shape> bridges;
    for (std::size_t k = 0; k < shapes.size(); ++k) {
        const Shape &wire = shapes[k];
        if (!(wire.layer == layer::Metal1)) continue;
        for (const Shape &shape : fixed)
            if (shape.net == net) bridge(bridges, wire.rect, shape.rect, net);
        for (std::size_t j = k + 1; j < shapes.size(); ++j)
            if (shapes[j].layer == layer::Metal1) bridge(bridges, wire.rect, shapes[j].rect, net);
    }
    shapes.insert(shapes.end(), bridges.begin(), bridges.end());
}

std::vector<Shape> shapes_of(const Grid &grid, const NetGrid &moves, const Route &route, const std::vector<Shape> &fixed) {
    std::vector<Shape> shapes;
    const std::string &net = moves.net;
    auto add = [&](LayerId layer, const Rect &rect) { shapes.push_back({layer, rect, net}); };

    for (int node : route.nodes) {
        const int column = grid.column(node), track = grid.track(node);
        if (grid.layer(node) == M1)
            add(layer::Metal1, m1_square(grid, column, track));
        else
            add(layer::Metal2, m2_square(grid, column, track));
    }
    for (const auto &[a, b] : route.steps) {
        if (grid.layer(a) == M1)
            add(layer::Metal1, m1_edge(grid, grid.column(a), grid.track(a)));
        else
            add(layer::Metal2, m2_edge(grid, grid.column(a), grid.track(a)));
    }
    for (int node : route.vias) {
        const int column = grid.column(node), track = grid.track(node);
        add(layer::Metal1, m1_pad(grid, column, track));
        add(layer::Via1, cut(grid, column, track));
        add(layer::Metal2, m2_pad(grid, column, track));
    }
    for (const auto &[t, a] : route.accesses) {
        const Access &access = moves.terminals[t].access[a];
        const int column = grid.column(access.node), track = grid.track(access.node);
        if (!access.stub.empty()) add(layer::Metal1, access.stub);
        if (access.rail_via) {
            add(layer::Via1, cut(grid, column, track));
            add(layer::Metal2, m2_pad(grid, column, track));
        }
        if (access.jog) {
            add(layer::Metal1, jog_metal1(access.jog_x, track));
            add(layer::Via1, jog_cut(access.jog_x, track));
            add(layer::Metal2, jog_metal2(grid, access.jog_x, column, track));
        }
    }
    bridge_gaps(shapes, fixed, net);
    merge_metal2_area(shapes, net);
    return shapes;
}

}  // namespace

// ----------------------------------------------------------------------------
// Router
// ----------------------------------------------------------------------------

std::vector<std::vector<Rect>> metal1_pieces(const std::vector<Shape> &shapes, const std::string &net) {
    std::vector<const Shape *> held;
    for (const Shape &shape : shapes)
        if (shape.net == net && (shape.layer == layer::Metal1 || shape.layer == layer::Activ || shape.layer == layer::Cont))
            held.push_back(&shape);

    // shapes of one layer join where they touch, contacts join what they touch
    auto linked = [](const Shape &a, const Shape &b) {
        if (!touches(a.rect, b.rect)) return false;
        return a.layer == b.layer ? !(a.layer == layer::Cont) : a.layer == layer::Cont || b.layer == layer::Cont;
    };
    std::vector<int> group(held.size());
    for (std::size_t k = 0; k < held.size(); ++k) group[k] = static_cast<int>(k);
    std::function<int(int)> root = [&](int k) { return group[k] == k ? k : group[k] = root(group[k]); };
    for (std::size_t a = 0; a < held.size(); ++a)
        for (std::size_t b = a + 1; b < held.size(); ++b)
            if (linked(*held[a], *held[b])) group[root(static_cast<int>(a))] = root(static_cast<int>(b));

    std::map<int, std::vector<Rect>> found;
    for (std::size_t k = 0; k < held.size(); ++k)
        if (held[k]->layer == layer::Metal1) found[root(static_cast<int>(k))].push_back(held[k]->rect);
    std::vector<std::vector<Rect>> pieces;
    for (auto &[key, piece] : found) pieces.push_back(std::move(piece));
    return pieces;
}

RouteResult route(const RouteRequest &request) {
    if (request.width <= 0 || request.width % tmpl::site_width != 0)
        throw RouteError("cell '" + request.cell + "': width " + um(request.width) + " um is not a whole number of sites");
    Grid grid;
    grid.columns = static_cast<int>(request.width / tmpl::site_width);
    grid.width = request.width;

    Layers fixed;
    for (const Shape &shape : request.fixed) {
        if (shape.layer == layer::Metal1) fixed.metal1.push_back(shape);
        if (shape.layer == layer::Metal2) fixed.metal2.push_back(shape);
        if (shape.layer == layer::Via1) fixed.cuts.push_back(shape);
    }
    const Clearance clearance{fixed, grid};

    // legal moves, and nets in order of span
    std::vector<NetGrid> nets;
    for (const std::string &net : request.nets) {
        if (net.empty()) throw RouteError("cell '" + request.cell + "': a net to route has no name");
        nets.push_back(legal_moves(grid, clearance, request.fixed, net));
        const std::size_t pins = nets.back().terminals.size();
        if (pins < 2)
            throw RouteError("cell '" + request.cell + "', net '" + net + "': " +
                             (pins == 0 ? "no pin" : "one pin") + ", nothing to connect");
    }
    auto span = [](const NetGrid &net) {
        Rect box = net.terminals.front().box;
        for (const Terminal &terminal : net.terminals)
            box = {std::min(box.x0, terminal.box.x0), std::min(box.y0, terminal.box.y0),
                   std::max(box.x1, terminal.box.x1), std::max(box.y1, terminal.box.y1)};
        return box.width() + box.height();
    };
    std::stable_sort(nets.begin(), nets.end(), [&](const NetGrid &a, const NetGrid &b) { return span(a) < span(b); });

    // Metal2 columns over each pin, dearer for every other net
    std::vector<std::vector<double>> reserve(nets.size(), std::vector<double>(grid.nodes(), 0.0));
    for (std::size_t n = 0; n < nets.size(); ++n)
        for (const PinColumns &pin : request.pins) {
            if (pin.net == nets[n].net) continue;
            for (int column = std::max(pin.from, 0); column <= std::min(pin.to, grid.columns - 1); ++column)
                for (int track = 0; track < tracks; ++track) reserve[n][grid.id(M2, column, track)] += pin_column_cost;
        }

    // negotiated congestion: every pass reroutes every net
    Usage usage(grid.nodes());
    std::vector<double> history(grid.nodes(), 0.0);
    std::vector<Route> routes(nets.size());
    std::vector<char> placed(nets.size(), 0);
    double present = 0.0;
    int pass = 0;
    for (pass = 1; pass <= request.passes; ++pass) {
        for (std::size_t n = 0; n < nets.size(); ++n) {
            if (placed[n]) usage.remove(routes[n], static_cast<int>(n));
            const Search search{grid, nets[n], usage, history, reserve[n], static_cast<int>(n), present};
            routes[n] = route_net(request, search);
            usage.add(routes[n], static_cast<int>(n));
            placed[n] = 1;
        }

        bool shared = false;
        for (int node = 0; node < grid.nodes(); ++node)
            if (usage.shared(node)) {
                shared = true;
                history[node] += 1.0;
            }
        if (!shared) break;
        present = present == 0.0 ? 0.5 : present * 1.5;
    }

    if (pass > request.passes) {
        for (int node = 0; node < grid.nodes(); ++node) {
            if (!usage.shared(node)) continue;
            std::set<int> owners = usage.users[node];
            owners.insert(usage.halos[node].begin(), usage.halos[node].end());
            std::string names;
            for (int owner : owners) names += (names.empty() ? "'" : " and '") + nets[owner].net + "'";
            const Rect box = grid.layer(node) == M1 ? m1_square(grid, grid.column(node), grid.track(node))
                                                    : m2_square(grid, grid.column(node), grid.track(node));
            throw RouteError("cell '" + request.cell + "': nets " + names + " still share " +
                             (grid.layer(node) == M1 ? "Metal1" : "Metal2") + " at " + region(box) + " after " +
                             std::to_string(request.passes) + " passes");
        }
    }

    RouteResult result;
    result.passes = pass;
    for (std::size_t n = 0; n < nets.size(); ++n) {
        const std::vector<Shape> shapes = shapes_of(grid, nets[n], routes[n], fixed.metal1);
        result.shapes.insert(result.shapes.end(), shapes.begin(), shapes.end());
        result.vias += static_cast<int>(routes[n].vias.size());
    }
    return result;
}

}  // namespace ipcalm
