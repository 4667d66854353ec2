// ============================================================================
// geometry.hpp        rectangles, labels, pins and the drawn cell
// ============================================================================
#pragma once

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
