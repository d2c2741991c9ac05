// A* router over GatPoly, Metal1 and Metal2 on the cell's grid.
#pragma once

#include <map>
#include <string>
#include <vector>

#include "cdl/cdl.hpp"
#include "place/place.hpp"

namespace zgs {

// How pins find their landings before the rounds that hold them from the start:
// FirstRound probes once with no landing held; HeldProbe probes once and holds
// each landing as it is found; Probes repeats held probes until one completes.
enum class Landings { FirstRound, HeldProbe, Probes, OneSided };

struct RouteOptions {
    Coord cont_cost = 600;     // GatPoly to Metal1, in nm of Metal1
    Coord via_cost = 900;      // Metal1 to Metal2
    Coord bend_cost = 300;     // per change between x and y
    int metal2_factor = 2;
    int poly_factor = 3;
    int rounds = 8;            // rip-up and reroute
    Coord history_cost = 500;  // added per round to nodes that routed nets held
    Landings landings = Landings::FirstRound;
};

// A count of search steps (A* node expansions and flood nodes) shared by every attempt on one
// cell, so that the work on a cell is bounded by a count and not by time. When it is spent, the
// attempt in hand ends with the nets that it has not routed, and no other attempt is made.
struct SearchBudget {
    long long limit = 0;
    long long used = 0;

    bool spent() const { return used >= limit; }
    bool take()
    {
        if (spent())
            return false;
        ++used;
        return true;
    }
};

struct RouteResult {
    bool complete = false;
    std::vector<std::string> unrouted;
    std::vector<Shape> shapes;                                   // wires, vias and pads
    std::vector<Shape> reserved;                                 // landing Via1 and Metal2 kept for the block router, not drawn
    std::map<std::string, std::vector<std::pair<Coord, Coord>>> access;  // pin net -> crossings
    int rounds_used = 0;
};

// The budget, when given, counts the search steps of this routing.
RouteResult route_cell(const PlacedCell& placed, const Subckt& cell, const Technology& tech,
                       const RouteOptions& options, SearchBudget* budget = nullptr);

// the farthest distance at which the router looks for a conflict between two shapes
Coord conflict_reach(const RuleTable& rules);

// Conflicts of finished shapes under the router's own spacing rules: shapes of
// different nets on GatPoly, Metal1 and Metal2, cuts closer than their
// spacing, and other nets' Metal2 or Via1 on a reserved landing. One line each.
std::vector<std::string> spacing_conflicts(const std::vector<Shape>& shapes, const std::vector<Shape>& reserved,
                                           const RuleTable& rules);

}  // namespace zgs
