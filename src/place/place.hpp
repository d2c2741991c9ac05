// Device placement: fingers in diffusion rows on the symbolic grid of gate
// columns, compacted in x to the rule minima, and the drawn devices with their
// terminals for the router.
#pragma once

#include <set>
#include <string>
#include <utility>
#include <vector>

#include "cdl/cdl.hpp"
#include "geom/layout.hpp"
#include "grid/grid.hpp"

namespace zgs {

struct Finger {
    std::string device;
    MosType type = MosType::N;
    std::string gate, left, right;  // nets
    Coord w = 0, l = 0;
};

// a finger placed at a gate column
struct PlacedGate {
    Finger finger;
    int column = 0;
    Coord x = 0;
    Rect activ;                     // Activ under the gate
    Rect poly;                      // drawn gate poly
};

// a contacted source or drain
struct DiffusionTerminal {
    MosType type = MosType::N;
    std::string net;
    Coord x = 0;
    Rect metal;                     // Metal1 over the contacts
    int bridge = -1;                // terminals of one bridge are joined by drawn Metal1
};

struct PlacedCell {
    std::string name;
    Coord width = 0;
    bool compacted = false;         // x from the constraint graph, not the site centres
    Coord least_width = 0;          // before rounding to whole sites
    Frame frame;
    std::vector<Shape> shapes;      // drawn devices and the frame
    std::vector<PlacedGate> gates;
    std::vector<DiffusionTerminal> terminals;
    int extra_sites = 0;
    int variants = 1;               // distinct placements at hand, narrowest first
};

struct OrderOptions {
    int exact_limit = 12;        // devices of a type searched exactly
    int greedy_iterations = 2000;
    unsigned seed = 1;
};

struct PlaceOptions {
    TemplateOptions frame;
    OrderOptions order;
    int extra_sites = 0;            // widening after a failed route
    int variant = 0;                // which placement, narrowest first
    bool compact = true;            // false keeps the gates on site centres
};

// Every failure (a finger below the contactable width, an unknown net) throws ZgsError.
PlacedCell place_cell(const Subckt& cell, const Technology& tech, const PlaceOptions& options);

// fingers of one device, alternating source and drain
std::vector<Finger> split_fingers(const Device& device, const Frame& frame);

// Contacts of one row, left to right, to be joined by a Metal1 bridge over the contact between
// them: pairs (i, i + 2) of one inner net (no gate, port or supply) where contact i + 1 lies
// between two fingers of one device (folded) and no earlier pair overlaps.
std::vector<std::pair<size_t, size_t>> bridge_pairs(const std::vector<std::string>& nets,
                                                    const std::vector<bool>& folded,
                                                    const std::set<std::string>& inner);

}  // namespace zgs
