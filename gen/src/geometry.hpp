// ============================================================================
// geometry.hpp        rectangles, labels, pins and the drawn cell
// ============================================================================
#pragma once

#include <algorithm>
#include <map>
#include <string>
#include <vector>

#include "rules.hpp"

namespace ipcalm {

struct Rect {
    Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;

    Coord width() const { return x1 - x0; }
    Coord height() const { return y1 - y0; }
    Coord area() const { return width() * height(); }
    bool empty() const { return x1 <= x0 || y1 <= y0; }
    bool overlaps(const Rect &other) const {
        return x0 < other.x1 && other.x0 < x1 && y0 < other.y1 && other.y0 < y1;
    }
    bool operator==(const Rect &other) const {
        return x0 == other.x0 && y0 == other.y0 && x1 == other.x1 && y1 == other.y1;
    }
};

// gap between two spans, zero where they touch or overlap
inline Coord gap_along(Coord a0, Coord a1, Coord b0, Coord b1) {
    const Coord gap = std::max(b0 - a1, a0 - b1);
    return gap > 0 ? gap : 0;
}

// touching or overlapping, edges and corners included
inline bool touches(const Rect &a, const Rect &b) {
    return gap_along(a.x0, a.x1, b.x0, b.x1) == 0 && gap_along(a.y0, a.y1, b.y0, b.y1) == 0;
}

// nearer than space, measured corner to corner as DRC does
inline bool closer_than(const Rect &a, const Rect &b, Coord space) {
    const Coord dx = gap_along(a.x0, a.x1, b.x0, b.x1), dy = gap_along(a.y0, a.y1, b.y0, b.y1);
    return dx * dx + dy * dy < space * space;
}

inline Rect grown(const Rect &rect, Coord dx, Coord dy) { return {rect.x0 - dx, rect.y0 - dy, rect.x1 + dx, rect.y1 + dy}; }

// a drawn rectangle; net is empty where the shape belongs to no port
struct Shape {
    LayerId layer;
    Rect rect;
    std::string net;
};

struct Label {
    std::string text;
    LayerId layer;
    Coord x = 0, y = 0;
};

struct Pin {
    std::string name;
    std::string direction;  // INPUT OUTPUT INOUT
    std::string use;        // SIGNAL POWER GROUND
    bool abutment = false;  // a rail that runs to both side edges
};

struct Cell {
    std::string name;
    std::string lef_class;  // CORE, CORE WELLTAP, ...
    Coord width = 0;
    Coord height = 0;
    std::vector<Shape> shapes;
    std::vector<Label> labels;
    std::vector<Pin> pins;  // in the order of the schematic's ports

    void add(LayerId layer, Rect rect, const std::string &net = "") {
        shapes.push_back({layer, rect, net});
    }
};

}  // namespace ipcalm
