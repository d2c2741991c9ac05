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
};

// Places, routes and finishes a cell. When the router gives up, or a finished
// piece cannot grow to its minimum area, the next placement of the same width
// is tried, then the cell is placed one site wider, up to four.
// Progress lines go to log when it is given.
Synthesis place_and_route(const Subckt& cell, const Technology& tech, PlaceOptions place_options,
                          const RouteOptions& route_options, std::ostream* log = nullptr, bool verbose = false);

}  // namespace zgs
