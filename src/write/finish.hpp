#pragma once

#include "cdl/cdl.hpp"
#include "geom/layout.hpp"
#include "place/place.hpp"
#include "route/route.hpp"

namespace zgs {

// Merged shapes per layer and net, gaps closed, small pieces grown to the
// minimum area, and the pins with their labels. Throws ZgsError when a piece
// cannot grow.
CellLayout finish_cell(const PlacedCell& placed, const RouteResult& routed, const Subckt& cell, const Technology& tech);

}  // namespace zgs
