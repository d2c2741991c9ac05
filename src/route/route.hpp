// A* router over GatPoly, Metal1 and Metal2 on the cell's grid.
#pragma once

#include <map>
#include <string>
#include <vector>

#include "cdl/cdl.hpp"
#include "place/place.hpp"

namespace zgs {

struct RouteOptions {
    Coord cont_cost = 600;     // GatPoly to Metal1, in nm of Metal1
    Coord via_cost = 900;      // Metal1 to Metal2
    Coord bend_cost = 300;     // per change between x and y
    int metal2_factor = 2;
    int poly_factor = 3;
    int rounds = 6;            // rip-up and reroute
    Coord history_cost = 500;  // added per round to nodes that routed nets held
};

struct RouteResult {
    bool complete = false;
    std::vector<std::string> unrouted;
    std::vector<Shape> shapes;                                   // wires, vias and pads
    std::map<std::string, std::vector<std::pair<Coord, Coord>>> access;  // pin net -> crossings
    int rounds_used = 0;
};

RouteResult route_cell(const PlacedCell& placed, const Subckt& cell, const Technology& tech,
                       const RouteOptions& options);

// the farthest distance at which the router looks for a conflict between two shapes
Coord conflict_reach(const RuleTable& rules);

}  // namespace zgs
