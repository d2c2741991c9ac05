#pragma once

#include <ostream>

#include "route/route.hpp"
#include "write/finish.hpp"

namespace zgs {

// Counts that bound the work on one cell. Attempts are routes tried, each placement under each
// landing strategy; search steps are shared by all of them. Fingers bound the cell that is
// placed at all, because placement and compaction grow with the square of the columns.
struct SynthesisLimits {
    int attempts = 240;
    long long search_steps = 12000000;
    int fingers = 256;
};

struct Synthesis {
    PlacedCell placed;
    RouteResult routed;
    CellLayout layout;             // valid when routed.complete
    int first_sites = 0;
    bool first_routed = false;
    int attempts = 0;              // routes tried, each placement under each landing strategy
    long long search_steps = 0;
    std::string stopped;           // why no further attempt was made, empty when routed
};

// Places, routes and finishes a cell. Each placement is routed under each
// landing strategy in turn. When the router gives up, a finished piece cannot
// grow to its minimum area or the finished shapes break the router's spacing,
// the next placement of the same width is tried, then the cell is placed one
// site wider, up to four. The compacted columns come first and the gates on
// site centres after them. The limits end the search early, as a miss.
// Progress lines go to log when it is given.
Synthesis place_and_route(const Subckt& cell, const Technology& tech, PlaceOptions place_options,
                          RouteOptions route_options, const SynthesisLimits& limits, std::ostream* log = nullptr,
                          bool verbose = false);

// fingers of the cell as the template folds them
int count_fingers(const Subckt& cell, const Technology& tech, const TemplateOptions& options);

}  // namespace zgs
