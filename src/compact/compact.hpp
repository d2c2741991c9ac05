// Compaction of the placed columns in x. Each column and each cell edge is a
// node of a constraint graph whose edges hold the least distance that the rules
// allow between the shapes of two columns, from a table of layer pairs keyed by
// rule name. The longest path from the left edge gives each column its x.
#pragma once

#include <string>
#include <vector>

#include "geom/geom.hpp"
#include "rules/rules.hpp"

namespace zgs {

// a shape that a column will carry, in x relative to the column
struct ColumnShape {
    Layer layer = Layer::Activ;
    Coord left = 0, right = 0;  // extent to each side of the column's x
    Coord y0 = 0, y1 = 0;
    int island = -1;            // diffusion island, for rules that hold only between islands
};

struct Column {
    std::string name;
    std::vector<ColumnShape> shapes;
};

// the least distance between a shape on layer a of one column and a shape on
// layer b of another, unless both lie on one diffusion island and the rule
// holds only between islands
struct PairRule {
    Layer a, b;
    const char* rule;
    bool between_islands_only;
};

const std::vector<PairRule>& pair_rules();

// half of these rules lies between every column's shapes and each cell edge
const std::vector<std::pair<Layer, const char*>>& edge_rules();

// x_to - x_from >= distance
struct Constraint {
    int from = 0, to = 0;
    Coord distance = 0;
    std::string reason;
};

// Longest path from node 0 over the constraints; a positive cycle throws a
// ZgsError that names the nodes and reasons along it.
std::vector<Coord> longest_paths(const std::vector<std::string>& names, const std::vector<Constraint>& constraints);

struct Compaction {
    std::vector<Coord> x;       // of each column
    Coord least_width = 0;      // the right edge's longest path, before rounding
    Coord width = 0;            // whole sites
};

// The constraint set of columns given in their left-to-right order: node 0 is
// the left edge, columns are 1..n, node n + 1 is the right edge. A column never
// passes the one before it.
std::vector<Constraint> column_constraints(const std::vector<Column>& columns, const RuleTable& rules);

// The width is the longest path rounded up to whole sites, plus extra_sites.
// Every column then moves halfway from its leftmost towards its rightmost x
// within that width, so the room that rounding and widening leave is shared
// among the gaps.
// extra holds constraints of the caller's own between columns, as nodes 1..n.
Compaction compact_columns(const std::vector<Column>& columns, const RuleTable& rules, Coord site, int extra_sites = 0,
                           const std::vector<Constraint>& extra = {});

}  // namespace zgs
