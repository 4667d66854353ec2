// ============================================================================
// router.hpp          grid maze router over Metal1 and Metal2
// ============================================================================
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

#include "geometry.hpp"

namespace ipcalm {

class RouteError : public std::runtime_error {
  public:
    using std::runtime_error::runtime_error;
};

// Metal2 columns that other nets avoid where they can, so that a pin keeps
// its access points
struct PinColumns {
    std::string net;
    int from = 0, to = 0;
};

struct RouteRequest {
    std::string cell;
    Coord width = 0;
    std::vector<Shape> fixed;       // every shape drawn so far
    std::vector<std::string> nets;  // nets to connect
    std::vector<PinColumns> pins;
    int passes = 60;                // rip-up and reroute passes at most
};

struct RouteResult {
    std::vector<Shape> shapes;  // wires, pads, cuts and stubs, each with its net
    int passes = 0;             // passes used until no track was shared
    int vias = 0;
};

// The Metal1 of a net in the pieces that nothing joins yet, counting the
// diffusion of ties and tongues, which carries a net, and the contacts onto it.
std::vector<std::vector<Rect>> metal1_pieces(const std::vector<Shape> &shapes, const std::string &net);

// Throws RouteError naming the cell, the net and the blocked region.
RouteResult route(const RouteRequest &request);

}  // namespace ipcalm
