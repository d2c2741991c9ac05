#include "compact/compact.hpp"

#include <algorithm>
#include <limits>
#include <map>

// gcc 12 warns of maybe-uninitialized iterators inside Boost's Bellman-Ford
#pragma GCC diagnostic push
#pragma GCC diagnostic ignored "-Wmaybe-uninitialized"
#include <boost/graph/adjacency_list.hpp>
#include <boost/graph/bellman_ford_shortest_paths.hpp>
#pragma GCC diagnostic pop

#include "geom/error.hpp"

namespace zgs {

const std::vector<PairRule>& pair_rules()
{
    static const std::vector<PairRule> table = {
        // same layer
        {Layer::Activ, Layer::Activ, "Act_b", true},
        {Layer::GatPoly, Layer::GatPoly, "Gat_b", false},
        {Layer::Cont, Layer::Cont, "Cnt_b", false},
        {Layer::Metal1, Layer::Metal1, "M1_b", false},
        {Layer::Metal2, Layer::Metal2, "Mn_b", false},
        // across layers
        {Layer::Cont, Layer::GatPoly, "Cnt_f", false},
        {Layer::GatPoly, Layer::Activ, "Gat_d", true},
        {Layer::Cont, Layer::Activ, "Cnt_e", true},
    };
    return table;
}

const std::vector<std::pair<Layer, const char*>>& edge_rules()
{
    static const std::vector<std::pair<Layer, const char*>> table = {
        {Layer::Activ, "Act_b"}, {Layer::GatPoly, "Gat_b"}, {Layer::Cont, "Cnt_b"},
        {Layer::Metal1, "M1_b"}, {Layer::Metal2, "Mn_b"},
    };
    return table;
}

namespace {

using Graph = boost::adjacency_list<boost::vecS, boost::vecS, boost::directedS, boost::no_property,
                                    boost::property<boost::edge_weight_t, Coord>>;

// Longest paths in one pass over the nodes in topological order, which is what the columns of a
// row give, so compaction grows with the constraints and not with their product by the columns.
// False when the constraints hold a cycle; Bellman-Ford then decides.
bool longest_acyclic(int source, size_t n, const std::vector<Constraint>& constraints, std::vector<Coord>& x)
{
    std::vector<std::vector<size_t>> out(n);
    std::vector<size_t> incoming(n, 0);
    for (size_t k = 0; k < constraints.size(); ++k) {
        out[constraints[k].from].push_back(k);
        ++incoming[constraints[k].to];
    }
    std::vector<size_t> order;
    for (size_t v = 0; v < n; ++v)
        if (incoming[v] == 0)
            order.push_back(v);
    for (size_t head = 0; head < order.size(); ++head)
        for (size_t k : out[order[head]])
            if (--incoming[constraints[k].to] == 0)
                order.push_back(static_cast<size_t>(constraints[k].to));
    if (order.size() != n)
        return false;
    const Coord unreached = std::numeric_limits<Coord>::min();
    x.assign(n, unreached);
    x[source] = 0;
    for (size_t v : order) {
        if (x[v] == unreached)
            continue;
        for (size_t k : out[v])
            x[constraints[k].to] = std::max(x[constraints[k].to], x[v] + constraints[k].distance);
    }
    return true;
}

std::vector<Coord> longest_from(int source, const std::vector<std::string>& names, const std::vector<Constraint>& constraints)
{
    size_t n = names.size();
    for (const Constraint& c : constraints)
        if (c.from < 0 || c.to < 0 || static_cast<size_t>(c.from) >= n || static_cast<size_t>(c.to) >= n)
            throw ZgsError("compaction: constraint '" + c.reason + "' names a node outside the graph");
    std::vector<Coord> acyclic;
    if (longest_acyclic(source, n, constraints, acyclic))
        return acyclic;

    Graph g(n);
    for (const Constraint& c : constraints)
        boost::add_edge(c.from, c.to, -c.distance, g);
    const Coord far = std::numeric_limits<Coord>::max() / 4;
    std::vector<Coord> dist(n, far);
    std::vector<size_t> pred(n);
    for (size_t v = 0; v < n; ++v)
        pred[v] = v;
    dist[source] = 0;
    bool ok = boost::bellman_ford_shortest_paths(
        g, static_cast<int>(n),
        boost::weight_map(boost::get(boost::edge_weight, g))
            .distance_map(dist.data())
            .predecessor_map(pred.data())
            .root_vertex(source));
    if (ok) {
        std::vector<Coord> x(n);
        for (size_t v = 0; v < n; ++v)
            x[v] = dist[v] == far ? std::numeric_limits<Coord>::min() : -dist[v];
        return x;
    }

    // a positive cycle: an edge that still relaxes leads back into it
    std::vector<long> via(n, -1);
    for (size_t k = 0; k < constraints.size(); ++k)
        if (pred[constraints[k].to] == static_cast<size_t>(constraints[k].from))
            via[constraints[k].to] = static_cast<long>(k);
    size_t start = n;
    for (size_t k = 0; k < constraints.size() && start == n; ++k) {
        const Constraint& c = constraints[k];
        if (dist[c.from] != far && dist[c.from] - c.distance < dist[c.to]) {
            pred[c.to] = c.from;
            via[c.to] = static_cast<long>(k);
            start = c.to;
        }
    }
    std::string path;
    if (start < n) {
        size_t v = start;
        for (size_t i = 0; i < n; ++i)
            v = pred[v];
        size_t first = v;
        std::vector<std::string> steps;
        do {
            long k = via[v];
            if (k < 0)
                break;
            const Constraint& c = constraints[k];
            steps.push_back(names[c.from] + " -> " + names[c.to] + " (" + c.reason + ", " + std::to_string(c.distance) + " nm)");
            v = c.from;
        } while (v != first && steps.size() <= n);
        std::reverse(steps.begin(), steps.end());
        for (const std::string& s : steps)
            path += (path.empty() ? "" : "; ") + s;
    }
    throw ZgsError("compaction: infeasible constraints, a positive cycle through " + (path.empty() ? std::string("(not traced)") : path));
}

std::string shape_name(const Column& column, const ColumnShape& shape)
{
    return column.name + " " + layer_name(shape.layer);
}

}  // namespace

std::vector<Coord> longest_paths(const std::vector<std::string>& names, const std::vector<Constraint>& constraints)
{
    if (names.empty())
        throw ZgsError("compaction: no nodes");
    return longest_from(0, names, constraints);
}

std::vector<Constraint> column_constraints(const std::vector<Column>& columns, const RuleTable& rules)
{
    int n = static_cast<int>(columns.size());
    int right = n + 1;
    // The reason of a constraint is written only when the constraint is the strongest so far,
    // because the pairs of columns grow with the square of a long cell.
    std::map<std::pair<int, int>, Constraint> strongest;
    auto add = [&](int from, int to, Coord distance, auto&& reason) {
        auto key = std::make_pair(from, to);
        auto it = strongest.find(key);
        if (it == strongest.end())
            strongest.emplace(key, Constraint{from, to, distance, reason()});
        else if (distance > it->second.distance)
            it->second = Constraint{from, to, distance, reason()};
    };

    // half of each edge rule between every shape and both cell edges
    for (int i = 0; i < n; ++i) {
        add(0, i + 1, 0, [] { return std::string("left edge"); });
        add(i + 1, right, 0, [] { return std::string("right edge"); });
        for (const ColumnShape& s : columns[i].shapes)
            for (const auto& [layer, rule] : edge_rules())
                if (s.layer == layer) {
                    Coord half = rules.on_grid((rules.nm(rule) + 1) / 2);
                    auto reason = [&, rule = rule] { return std::string("half ") + rule + ", " + shape_name(columns[i], s); };
                    add(0, i + 1, rules.on_grid(s.left + half), reason);
                    add(i + 1, right, rules.on_grid(s.right + half), reason);
                }
    }

    // the rules that bind each ordered pair of layers, with their spacing read once
    struct Binding {
        const PairRule* rule;
        Coord space;
    };
    const int layers = static_cast<int>(Layer::Boundary) + 1;
    std::vector<std::vector<Binding>> bindings(layers * layers);
    for (const PairRule& rule : pair_rules()) {
        Coord space = rules.nm(rule.rule);
        bindings[static_cast<int>(rule.a) * layers + static_cast<int>(rule.b)].push_back({&rule, space});
        if (rule.a != rule.b)
            bindings[static_cast<int>(rule.b) * layers + static_cast<int>(rule.a)].push_back({&rule, space});
    }

    // order, then every rule between shapes that come within its reach in y
    for (int i = 0; i + 1 < n; ++i)
        add(i + 1, i + 2, 0, [] { return std::string("order"); });
    for (int i = 0; i < n; ++i)
        for (int j = i + 1; j < n; ++j)
            for (const ColumnShape& a : columns[i].shapes)
                for (const ColumnShape& b : columns[j].shapes)
                    for (const Binding& binding : bindings[static_cast<int>(a.layer) * layers + static_cast<int>(b.layer)]) {
                        const PairRule& rule = *binding.rule;
                        if (rule.between_islands_only && a.island >= 0 && a.island == b.island)
                            continue;
                        Coord gap_y = std::max<Coord>({0, b.y0 - a.y1, a.y0 - b.y1});
                        if (gap_y >= binding.space)
                            continue;
                        add(i + 1, j + 1, rules.on_grid(a.right + binding.space + b.left), [&] {
                            return std::string(rule.rule) + ", " + shape_name(columns[i], a) + " to " + shape_name(columns[j], b);
                        });
                    }

    std::vector<Constraint> constraints;
    for (auto& [key, c] : strongest)
        constraints.push_back(c);
    return constraints;
}

Compaction compact_columns(const std::vector<Column>& columns, const RuleTable& rules, Coord site, int extra_sites,
                           const std::vector<Constraint>& extra)
{
    int n = static_cast<int>(columns.size());
    std::vector<std::string> names{"left edge"};
    for (const Column& c : columns)
        names.push_back(c.name);
    names.push_back("right edge");
    std::vector<Constraint> constraints = column_constraints(columns, rules);
    constraints.insert(constraints.end(), extra.begin(), extra.end());
    std::vector<Coord> left = longest_paths(names, constraints);

    Compaction result;
    result.least_width = left[n + 1];
    result.width = (result.least_width + site - 1) / site * site + std::max(0, extra_sites) * site;
    result.x.assign(left.begin() + 1, left.begin() + 1 + n);

    // rightmost x of each column within the width, from the longest path to the right edge
    std::vector<Constraint> reversed;
    auto flip = [&](int v) { return v == 0 ? n + 1 : v == n + 1 ? 0 : v; };
    for (const Constraint& c : constraints)
        reversed.push_back({flip(c.to), flip(c.from), c.distance, c.reason});
    std::vector<std::string> reversed_names(names.rbegin(), names.rend());
    for (int v = 1; v <= n; ++v)
        reversed_names[v] = names[v];
    std::vector<Coord> to_right = longest_from(0, reversed_names, reversed);
    Coord grid = rules.grid();
    std::vector<Coord> x(n + 2, 0);
    for (int v = 1; v <= n; ++v) {
        Coord upper = result.width - to_right[v];
        x[v] = left[v] + grid_floor((upper - left[v]) / 2, grid);
    }
    x[n + 1] = left[n + 1];
    // rounding may leave a constraint a grid step short; the constraints run forward only
    for (int pass = 0; pass <= n + 1; ++pass) {
        bool moved = false;
        for (const Constraint& c : constraints)
            if (x[c.to] < x[c.from] + c.distance) {
                x[c.to] = x[c.from] + c.distance;
                moved = true;
            }
        if (!moved)
            break;
    }
    if (x[n + 1] <= result.width)
        result.x.assign(x.begin() + 1, x.begin() + 1 + n);
    return result;
}

}  // namespace zgs
