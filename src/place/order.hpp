// Diffusion ordering: Euler trails through the N and P diffusion graphs.
#pragma once

#include <set>
#include <string>
#include <vector>

#include "place/place.hpp"

namespace zgs {

// a finger of the input list, with left and right exchanged when flipped
struct OrderedFinger {
    size_t index = 0;
    bool flipped = false;
};

// islands of one row, left to right; neighbours inside an island share a net
struct RowOrder {
    std::vector<std::vector<OrderedFinger>> islands;
};

struct OrderScore {
    int breaks = 0;        // diffusion breaks in both rows
    int columns = 0;       // estimated cell width in gate columns
    int misaligned = 0;    // N and P gates of one net that cannot share a column
    long density = 0;      // routing density estimate: summed column spans of the nets
    bool operator<(const OrderScore& o) const;
};

struct PairOrder {
    RowOrder n, p;
    OrderScore score;
    bool exact = true;     // false when the greedy search decided a row
};

// Width steps in gate columns between two neighbouring gates, given by the
// placer from the rules: shared net uncontacted, shared net contacted, break.
struct ColumnSteps {
    int uncontacted = 1;
    int contacted = 2;
    int broken = 3;
};

// Nets whose diffusion needs no contact: exactly two finger sides and no gate
// or port (outside_nets) among both rows.
std::set<std::string> uncontacted_nets(const std::vector<Finger>& n, const std::vector<Finger>& p,
                                       const std::vector<std::string>& outside_nets);

// outside_nets: nets that also reach a gate or a port, so their diffusion is always contacted
PairOrder order_rows(const std::vector<Finger>& n, const std::vector<Finger>& p, const ColumnSteps& steps,
                     const std::vector<std::string>& outside_nets, const OrderOptions& options = {});

// the count best pairs by score, best first
std::vector<PairOrder> order_candidates(const std::vector<Finger>& n, const std::vector<Finger>& p,
                                        const ColumnSteps& steps, const std::vector<std::string>& outside_nets,
                                        size_t count, const OrderOptions& options = {});

}  // namespace zgs
