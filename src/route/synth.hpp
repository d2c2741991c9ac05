#pragma once

#include <ostream>

#include "route/route.hpp"
#include "write/finish.hpp"

namespace zgs {

struct Synthesis {
    PlacedCell placed;
    RouteResult routed;
    CellLayout layout;             // valid when routed.complete
    int first_sites = 0;
    bool first_routed = false;
    int attempts = 0;              // routes tried, each placement under each landing strategy
};

// Places, routes and finishes a cell. Each placement is routed under each
// landing strategy in turn. When the router gives up, a finished piece cannot
// grow to its minimum area or the finished shapes break the router's spacing,
// the next placement of the same width is tried, then the cell is placed one
// site wider, up to four. The compacted columns come first and the gates on
// site centres after them.
// Progress lines go to log when it is given.
Synthesis place_and_route(const Subckt& cell, const Technology& tech, PlaceOptions place_options,
                          RouteOptions route_options, std::ostream* log = nullptr, bool verbose = false);

}  // namespace zgs
