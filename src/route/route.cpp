#include "route/route.hpp"

#include <algorithm>
#include <cstdint>
#include <functional>
#include <limits>
#include <optional>
#include <set>

#include <boost/graph/detail/d_ary_heap.hpp>
#include <boost/property_map/property_map.hpp>

#include "geom/error.hpp"
#include "grid/grid.hpp"

namespace zgs {

namespace {

enum Level { POLY = 0, M1 = 1, M2 = 2 };
const Layer kLevelLayer[3] = {Layer::GatPoly, Layer::Metal1, Layer::Metal2};

struct RouteRules {
    Coord grid;
    Coord width[3];
    Coord gat_d, cnt, cnt_b, cnt_d, cnt_e, m1_c1, v1, v1_b, v1_c, v1_c1, m2_c, m2_c1, m2_area;
    Spacing spacing;

    explicit RouteRules(const RuleTable& r) : spacing(r)
    {
        grid = r.grid();
        width[POLY] = r.nm("Gat_a");
        width[M1] = r.nm("M1_a");
        width[M2] = r.nm("Mn_a");
        gat_d = r.nm("Gat_d");
        cnt = r.nm("Cnt_a");
        cnt_b = r.nm("Cnt_b");
        cnt_d = r.nm("Cnt_d");
        cnt_e = r.nm("Cnt_e");
        m1_c1 = r.nm("M1_c1");
        v1 = r.nm("V1_a");
        v1_b = r.nm("V1_b");
        v1_c = r.nm("V1_c");
        v1_c1 = r.nm("V1_c1");
        m2_c = r.nm("Mn_c");
        // the kit's files hold no Mn_c1; Vn_c1 carries the same Metal2 endcap of a via
        m2_c1 = r.nm("Vn_c1");
        m2_area = r.area_nm2("Mn_d");
    }

    // farthest distance at which World::conflicts can find a conflict
    Coord reach() const
    {
        return std::max({spacing.poly, spacing.metal1, spacing.wide_metal1, spacing.metal2, cnt_b, v1_b, gat_d, cnt_e});
    }
};

// Shapes of every net drawn so far; new shapes are legal against them by
// construction. Shapes are binned by layer and along x with a halo as wide as
// the farthest conflict that the rules allow.
struct World {
    static constexpr Coord kBin = 480;
    static constexpr int kLayers = static_cast<int>(Layer::Boundary) + 1;

    const RouteRules& rules;
    const Coord halo;
    std::vector<Shape> shapes;
    std::vector<std::vector<size_t>> bins[kLayers];
    mutable std::vector<unsigned> seen;
    mutable unsigned stamp = 0;

    World(const RouteRules& r, const std::vector<Shape>& fixed) : rules(r), halo(r.reach())
    {
        for (const Shape& s : fixed)
            add(s);
    }

    static long bin_of(Coord x) { return x < 0 ? 0 : x / kBin; }

    void add(const Shape& s)
    {
        shapes.push_back(s);
        seen.push_back(0);
        if (s.layer == Layer::NWell || s.layer == Layer::pSD || s.layer == Layer::Boundary)
            return;
        auto& layer_bins = bins[static_cast<int>(s.layer)];
        long last = bin_of(s.rect.x1 + halo);
        if (static_cast<long>(layer_bins.size()) <= last)
            layer_bins.resize(last + 1);
        for (long b = bin_of(s.rect.x0 - halo); b <= last; ++b)
            layer_bins[b].push_back(shapes.size() - 1);
    }

    // the shapes that can conflict with a candidate: its own layer, and Activ under poly and contacts
    bool legal(const Shape& c, const std::string& net) const
    {
        ++stamp;
        bool on_activ = c.layer == Layer::GatPoly || c.layer == Layer::Cont;
        for (Layer layer : {c.layer, Layer::Activ}) {
            if (layer == Layer::Activ && !on_activ)
                continue;
            const auto& layer_bins = bins[static_cast<int>(layer)];
            long last = std::min<long>(bin_of(c.rect.x1), static_cast<long>(layer_bins.size()) - 1);
            for (long b = bin_of(c.rect.x0); b <= last; ++b)
                for (size_t i : layer_bins[b]) {
                    if (seen[i] == stamp)
                        continue;
                    seen[i] = stamp;
                    if (conflicts(c, shapes[i], net))
                        return false;
                }
        }
        return true;
    }

    // whether a shape of the net on that layer overlaps the rectangle
    bool covers(const Rect& r, Layer layer, const std::string& net) const
    {
        const auto& layer_bins = bins[static_cast<int>(layer)];
        long last = std::min<long>(bin_of(r.x1), static_cast<long>(layer_bins.size()) - 1);
        for (long b = bin_of(r.x0); b <= last; ++b)
            for (size_t i : layer_bins[b])
                if (shapes[i].net == net && overlaps(shapes[i].rect, r))
                    return true;
        return false;
    }

    bool conflicts(const Shape& c, const Shape& e, const std::string& net) const
    {
        if (c.layer == e.layer) {
            switch (c.layer) {
            case Layer::GatPoly:
            case Layer::Metal1:
            case Layer::Metal2:
                return e.net != net && closer_than(c.rect, e.rect, rules.spacing.between(c.layer, c.rect, e.rect));
            case Layer::Cont:
                return !(c.rect == e.rect && e.net == net) && closer_than(c.rect, e.rect, rules.cnt_b);
            case Layer::Via1:
                return !(c.rect == e.rect && e.net == net) && closer_than(c.rect, e.rect, rules.v1_b);
            default:
                return false;
            }
        }
        if (e.layer == Layer::Activ) {
            if (c.layer == Layer::GatPoly && closer_than(c.rect, e.rect, rules.gat_d))
                return true;
            if (c.layer == Layer::Cont && closer_than(c.rect, e.rect, rules.cnt_e))
                return true;
        }
        return false;
    }
};

// The routing grid. Each node's level and column and row are tabled once, because the search
// asks for them at every step and a division there costs more than the step.
struct Lattice {
    std::vector<Coord> xs, ys;
    size_t nx() const { return xs.size(); }
    size_t ny() const { return ys.size(); }
    size_t size() const { return 3 * nx() * ny(); }
    size_t index(int z, size_t xi, size_t yi) const { return (z * ny() + yi) * nx() + xi; }
    int level(size_t v) const { return levels_[v]; }
    size_t xi(size_t v) const { return columns_[v]; }
    size_t yi(size_t v) const { return rows_[v]; }
    size_t plane(size_t v) const { return rows_[v] * nx() + columns_[v]; }
    Coord x(size_t v) const { return xs[xi(v)]; }
    Coord y(size_t v) const { return ys[yi(v)]; }
    size_t find_x(Coord x) const { return std::lower_bound(xs.begin(), xs.end(), x) - xs.begin(); }

    void set(std::vector<Coord> x_lines, std::vector<Coord> y_lines)
    {
        xs = std::move(x_lines);
        ys = std::move(y_lines);
        levels_.resize(size());
        columns_.resize(size());
        rows_.resize(size());
        for (int z = 0; z < 3; ++z)
            for (size_t yi = 0; yi < ny(); ++yi)
                for (size_t xi = 0; xi < nx(); ++xi) {
                    size_t v = index(z, xi, yi);
                    levels_[v] = static_cast<std::uint8_t>(z);
                    columns_[v] = static_cast<std::uint32_t>(xi);
                    rows_[v] = static_cast<std::uint32_t>(yi);
                }
    }

private:
    std::vector<std::uint8_t> levels_;
    std::vector<std::uint32_t> columns_, rows_;
};

// the nodes that a net's wires already join
struct Tree {
    std::vector<char> holds;
    std::vector<size_t> nodes;

    explicit Tree(size_t size) : holds(size, 0) {}
    bool has(size_t v) const { return holds[v] != 0; }
    void add(size_t v)
    {
        if (!holds[v]) {
            holds[v] = 1;
            nodes.push_back(v);
        }
    }
};

std::vector<Shape> via_shapes(int lower, Coord x, Coord y, const RouteRules& r, const std::string& net)
{
    std::vector<Shape> s;
    Coord g = r.grid;
    if (lower == POLY) {
        s.push_back({Layer::Cont, centred(x, y, r.cnt, r.cnt, g), net});
        s.push_back({Layer::GatPoly, centred(x, y, r.cnt + 2 * r.cnt_d, r.cnt + 2 * r.cnt_d, g), net});
        s.push_back({Layer::Metal1, centred(x, y, r.cnt + 2 * r.m1_c1, r.cnt, g), net});
    } else {
        s.push_back({Layer::Via1, centred(x, y, r.v1, r.v1, g), net});
        s.push_back({Layer::Metal1, centred(x, y, r.v1 + 2 * r.v1_c1, r.v1 + 2 * r.v1_c, g), net});
        s.push_back({Layer::Metal2, centred(x, y, r.v1 + 2 * r.m2_c, r.v1 + 2 * r.m2_c1, g), net});
    }
    return s;
}

// the wire from (xa, ya) to (xb, yb): the union of the square ends drawn at both points
Shape segment(int z, Coord xa, Coord ya, Coord xb, Coord yb, const RouteRules& r, const std::string& net)
{
    Coord w = r.width[z];
    Rect low = centred(std::min(xa, xb), std::min(ya, yb), w, w, r.grid);
    Rect high = centred(std::max(xa, xb), std::max(ya, yb), w, w, r.grid);
    return {kLevelLayer[z], bounding(low, high), net};
}

// landing for a Via1 dropped by the block router on a pin crossing
Shape access_pad(Coord x, Coord y, const RouteRules& r, const std::string& net)
{
    return {Layer::Metal1, centred(x, y, r.v1 + 2 * r.v1_c1, r.v1 + 2 * r.v1_c, r.grid), net};
}

// Shapes just outside both cell edges, so that nothing drawn comes nearer to an edge than half
// its spacing, and a flipped neighbour stays legal.
std::vector<Shape> edge_blockers(Coord width, Coord height, const RouteRules& r)
{
    std::vector<Shape> blockers;
    const std::pair<Layer, Coord> spaced[] = {{Layer::GatPoly, r.spacing.poly}, {Layer::Metal1, r.spacing.metal1},
                                              {Layer::Metal2, r.spacing.metal2}, {Layer::Cont, r.cnt_b},
                                              {Layer::Via1, r.v1_b}};
    Coord narrow = r.width[M1];
    for (const auto& [layer, space] : spaced) {
        Coord h = grid_floor(space / 2, r.grid);
        blockers.push_back({layer, {-h - narrow, -height, -h, 2 * height}, "(cell edge)"});
        blockers.push_back({layer, {width + h, -height, width + h + narrow, 2 * height}, "(cell edge)"});
    }
    return blockers;
}

// The nearest of a set of goal nodes in the plane, by the goal rows of each goal column.
class GoalDistance {
public:
    GoalDistance(const Lattice& lattice, const std::vector<size_t>& goals)
    {
        std::map<Coord, std::vector<Coord>> rows;
        for (size_t v : goals)
            rows[lattice.x(v)].push_back(lattice.y(v));
        for (auto& [x, ys] : rows) {
            std::sort(ys.begin(), ys.end());
            columns_.push_back({x, ys});
        }
    }

    Coord operator()(Coord x, Coord y) const
    {
        Coord best = std::numeric_limits<Coord>::max();
        for (const Column& c : columns_) {
            auto above = std::lower_bound(c.ys.begin(), c.ys.end(), y);
            Coord dy = std::numeric_limits<Coord>::max();
            if (above != c.ys.end())
                dy = *above - y;
            if (above != c.ys.begin())
                dy = std::min(dy, y - *(above - 1));
            best = std::min(best, std::abs(c.x - x) + dy);
        }
        return best;
    }

private:
    struct Column {
        Coord x;
        std::vector<Coord> ys;
    };
    std::vector<Column> columns_;
};

class NetRouter {
public:
    NetRouter(const Lattice& lattice, World& world, const RouteRules& rules, const RouteOptions& options,
              const std::string& net, const std::vector<Coord>& history, SearchBudget* budget)
        : lattice_(lattice), world_(world), rules_(rules), options_(options), net_(net),
          history_(history), budget_(budget), edge_state_(lattice.size() * 6, -1)
    {
    }

    // Cheapest path from the tree to any goal; false when none exists. Each
    // node is held twice, moving along x or along y, so that a bend costs.
    bool connect(const Tree& tree, const std::vector<size_t>& goals, std::vector<size_t>& path)
    {
        if (walled_in(tree, goals))
            return false;
        // the world does not yet hold the path's own cuts, so two of them may crowd each other
        for (int attempt = 0; attempt < 8; ++attempt) {
            if (!search(tree, goals, path))
                return false;
            size_t crowded = crowded_via(path);
            if (crowded == 0)
                return true;
            edge_state_[path[crowded] * 6 + direction(path[crowded], path[crowded + 1])] = 0;
            edge_state_[path[crowded + 1] * 6 + direction(path[crowded + 1], path[crowded])] = 0;
        }
        return false;
    }

private:
    // A search with no path explores every node that the tree reaches, which on a long cell is most
    // of the lattice. The goals are often the ones walled in, so a flood from them, which ends after
    // a sixteenth of the lattice, proves most such misses at a small cost. Edges are legal both ways.
    bool walled_in(const Tree& tree, const std::vector<size_t>& goals)
    {
        const size_t limit = lattice_.size() / 16;
        prepare();
        ++stamp_;
        std::vector<size_t> queue;
        for (size_t v : goals)
            if (marks_[v].flooded != stamp_) {
                marks_[v].flooded = stamp_;
                queue.push_back(v);
            }
        for (size_t head = 0; head < queue.size(); ++head) {
            if (tree.has(queue[head]) || queue.size() > limit)
                return false;
            // a spent budget fails the connection as a wall would
            if (budget_ && !budget_->take())
                return true;
            for (int d = 0; d < 6; ++d) {
                size_t u;
                Coord cost;
                if (step(queue[head], d, u, cost) && marks_[u].flooded != stamp_) {
                    marks_[u].flooded = stamp_;
                    queue.push_back(u);
                }
            }
        }
        return true;
    }

    // index k of a via step path[k] -> path[k + 1] whose cut is too close to an earlier cut of the path, or 0
    size_t crowded_via(const std::vector<size_t>& path) const
    {
        std::vector<Shape> cuts;
        for (size_t k = 0; k + 1 < path.size(); ++k) {
            if (lattice_.level(path[k]) == lattice_.level(path[k + 1]))
                continue;
            for (const Shape& s : edge_shapes(path[k], path[k + 1])) {
                if (s.layer != Layer::Cont && s.layer != Layer::Via1)
                    continue;
                Coord space = s.layer == Layer::Cont ? rules_.cnt_b : rules_.v1_b;
                for (const Shape& c : cuts)
                    if (c.layer == s.layer && closer_than(c.rect, s.rect, space))
                        return k;
                cuts.push_back(s);
            }
        }
        return 0;
    }

    int direction(size_t from, size_t to) const
    {
        for (int d = 0; d < 6; ++d) {
            size_t u;
            if (neighbour(from, d, u) && u == to)
                return d;
        }
        throw ZgsError("route: path steps between nodes that are not neighbours");
    }

public:
    // A* over states (node, axis of travel) and one start state joined to every node of the tree,
    // in the order of Boost's astar_search on its 4-ary heap, so that ties fall as they did when
    // the whole graph was built for every search. Edges are checked as the search reaches them,
    // and the scratch arrays carry a stamp, so no search clears them.
    bool search(const Tree& tree, const std::vector<size_t>& goals, std::vector<size_t>& path)
    {
        size_t start = 2 * lattice_.size();
        prepare();
        ++stamp_;
        for (size_t v : goals)
            marks_[v].goal = stamp_;
        GoalDistance distance(lattice_, goals);
        auto estimate = [&](size_t s) {
            if (s == start)
                return Coord(0);
            Estimate& memo = estimates_[lattice_.plane(s / 2)];
            if (memo.stamp != stamp_) {
                memo.stamp = stamp_;
                memo.value = distance(lattice_.x(s / 2), lattice_.y(s / 2));
            }
            return memo.value;
        };

        auto cost_map = boost::make_iterator_property_map(cost_.data(), boost::typed_identity_property_map<size_t>());
        auto index_map = boost::make_iterator_property_map(heap_index_.data(), boost::typed_identity_property_map<size_t>());
        boost::d_ary_heap_indirect<size_t, 4, decltype(index_map), decltype(cost_map), std::less<Coord>> open(cost_map, index_map);
        auto reach = [&](size_t from, size_t to, Coord weight) {
            State& target = states_[to];
            Coord g = states_[from].g + weight;
            if (target.stamp != stamp_) {
                target = {g, from, stamp_, State::kOpen};
                cost_[to] = g + estimate(to);
                open.push(to);
            } else if (g < target.g) {
                target.g = g;
                target.from = from;
                cost_[to] = g + estimate(to);
                if (target.mark == State::kOpen)
                    open.update(to);
                else {
                    target.mark = State::kOpen;
                    open.push(to);
                }
            }
        };

        states_[start] = {0, start, stamp_, State::kOpen};
        cost_[start] = 0;
        open.push(start);
        std::vector<size_t> roots(tree.nodes);
        std::sort(roots.begin(), roots.end());
        while (!open.empty()) {
            size_t s = open.top();
            open.pop();
            if (budget_ && !budget_->take())
                return false;
            if (s == start) {
                for (size_t v : roots) {
                    reach(start, 2 * v, 0);
                    reach(start, 2 * v + 1, 0);
                }
            } else {
                size_t v = s / 2;
                if (marks_[v].goal == stamp_) {
                    trace(s, start, path);
                    return true;
                }
                int from = static_cast<int>(s % 2);
                for (int d = 0; d < 6; ++d) {
                    size_t u;
                    Coord cost;
                    if (!step(v, d, u, cost))
                        continue;
                    int to = d < 2 ? 0 : d < 4 ? 1 : from;
                    Coord bend = d < 4 && from != to ? options_.bend_cost : 0;
                    reach(s, 2 * u + to, cost + bend);
                }
            }
            states_[s].mark = State::kClosed;
        }
        return false;
    }

    // shapes of a path, appended to the world
    void commit(const std::vector<size_t>& path)
    {
        for (size_t k = 0; k + 1 < path.size(); ++k) {
            for (const Shape& s : edge_shapes(path[k], path[k + 1]))
                world_.add(s);
        }
        if (path.size() == 1)
            world_.add(segment(lattice_.level(path[0]), lattice_.x(path[0]), lattice_.y(path[0]),
                                            lattice_.x(path[0]), lattice_.y(path[0]), rules_, net_));
        // the new cuts bind this net's later vias too
        std::vector<Rect> cuts;
        for (size_t k = 0; k + 1 < path.size(); ++k)
            if (lattice_.level(path[k]) != lattice_.level(path[k + 1]))
                for (const Shape& s : edge_shapes(path[k], path[k + 1]))
                    if (s.layer == Layer::Cont || s.layer == Layer::Via1)
                        cuts.push_back(s.rect);
        Coord reach = std::max(rules_.cnt_b + rules_.cnt, rules_.v1_b + rules_.v1);
        for (const Rect& cut : cuts) {
            size_t first = lattice_.find_x(cut.x0 - reach);
            size_t last = std::upper_bound(lattice_.xs.begin(), lattice_.xs.end(), cut.x1 + reach) - lattice_.xs.begin();
            for (int z = 0; z < 3; ++z)
                for (size_t yi = 0; yi < lattice_.ny(); ++yi)
                    for (size_t xi = first; xi < last; ++xi) {
                        size_t v = lattice_.index(z, xi, yi);
                        if (closer_than(cut, Rect{lattice_.x(v), lattice_.y(v), lattice_.x(v), lattice_.y(v)}, reach))
                            edge_state_[v * 6 + 4] = edge_state_[v * 6 + 5] = -1;
                    }
        }
    }

private:
    // neighbour in direction d: -x +x -y +y -z +z
    bool neighbour(size_t v, int d, size_t& u) const
    {
        int z = lattice_.level(v);
        size_t xi = lattice_.xi(v), yi = lattice_.yi(v);
        switch (d) {
        case 0: if (xi == 0) return false; --xi; break;
        case 1: if (xi + 1 >= lattice_.nx()) return false; ++xi; break;
        case 2: if (yi == 0) return false; --yi; break;
        case 3: if (yi + 1 >= lattice_.ny()) return false; ++yi; break;
        case 4: if (z == 0) return false; --z; break;
        case 5: if (z == 2) return false; ++z; break;
        }
        u = lattice_.index(z, xi, yi);
        return true;
    }

    std::vector<Shape> edge_shapes(size_t a, size_t b) const
    {
        int za = lattice_.level(a), zb = lattice_.level(b);
        if (za == zb)
            return {segment(za, lattice_.x(a), lattice_.y(a), lattice_.x(b), lattice_.y(b), rules_, net_)};
        return via_shapes(std::min(za, zb), lattice_.x(a), lattice_.y(a), rules_, net_);
    }

    bool step(size_t v, int d, size_t& u, Coord& cost)
    {
        if (!neighbour(v, d, u))
            return false;
        signed char& state = edge_state_[v * 6 + d];
        if (state < 0) {
            state = 1;
            for (const Shape& s : edge_shapes(v, u))
                if (!world_.legal(s, net_)) {
                    state = 0;
                    break;
                }
        }
        if (!state)
            return false;
        int z = lattice_.level(v), zu = lattice_.level(u);
        if (z != zu)
            cost = std::min(z, zu) == POLY ? options_.cont_cost : options_.via_cost;
        else {
            Coord length = std::abs(lattice_.x(v) - lattice_.x(u)) + std::abs(lattice_.y(v) - lattice_.y(u));
            int factor = z == POLY ? options_.poly_factor : z == M2 ? options_.metal2_factor : 1;
            cost = std::max<Coord>(1, length * factor);
        }
        cost += history_[u];
        return true;
    }

    // the scratch arrays, made on the first search of the net
    void prepare()
    {
        if (!marks_.empty())
            return;
        size_t n = lattice_.size();
        marks_.resize(n);
        estimates_.resize(lattice_.nx() * lattice_.ny());
        states_.resize(2 * n + 1);
        cost_.resize(2 * n + 1);
        heap_index_.resize(2 * n + 1);
    }

    // the nodes of the path that ends in state s, from the tree on
    void trace(size_t s, size_t start, std::vector<size_t>& path) const
    {
        path.clear();
        for (size_t at = s; at != start; at = states_[at].from)
            if (path.empty() || path.back() != at / 2)
                path.push_back(at / 2);
        std::reverse(path.begin(), path.end());
    }

    struct State {
        enum Mark : unsigned char { kOpen, kClosed };
        Coord g = 0;
        size_t from = 0;
        unsigned stamp = 0;
        Mark mark = kOpen;
    };
    // per node: a goal of this search, reached by this flood
    struct Mark {
        unsigned goal = 0, flooded = 0;
    };
    // per column and row, whatever the level: the distance to the goals
    struct Estimate {
        unsigned stamp = 0;
        Coord value = 0;
    };

    const Lattice& lattice_;
    World& world_;
    const RouteRules& rules_;
    const RouteOptions& options_;
    std::string net_;
    const std::vector<Coord>& history_;
    SearchBudget* budget_;
    std::vector<signed char> edge_state_;
    std::vector<State> states_;
    std::vector<Mark> marks_;
    std::vector<Estimate> estimates_;
    std::vector<Coord> cost_;
    std::vector<size_t> heap_index_;
    unsigned stamp_ = 0;
};

struct NetPlan {
    std::string net;
    std::vector<std::vector<size_t>> groups;  // each group is joined already
    bool needs_access = false;
};

}  // namespace

Coord conflict_reach(const RuleTable& rules) { return RouteRules(rules).reach(); }

std::vector<std::string> spacing_conflicts(const std::vector<Shape>& shapes, const std::vector<Shape>& reserved,
                                           const RuleTable& rule_table)
{
    RouteRules rules(rule_table);
    std::vector<std::string> found;
    auto where = [](const Shape& s) {
        return std::string(layer_name(s.layer)) + " of " + (s.net.empty() ? "(no net)" : s.net) + " at (" +
               std::to_string(s.rect.x0) + ", " + std::to_string(s.rect.y0) + ")-(" + std::to_string(s.rect.x1) + ", " +
               std::to_string(s.rect.y1) + ")";
    };
    std::vector<const Shape*> checked;
    for (const Shape& s : shapes)
        if (s.layer == Layer::GatPoly || s.layer == Layer::Metal1 || s.layer == Layer::Metal2 || s.layer == Layer::Cont ||
            s.layer == Layer::Via1)
            checked.push_back(&s);
    World world(rules, {});
    for (const Shape* s : checked)
        world.add(*s);
    for (size_t i = 0; i < checked.size(); ++i) {
        const Shape& a = *checked[i];
        for (size_t j = i + 1; j < checked.size(); ++j) {
            const Shape& b = *checked[j];
            if (a.layer != b.layer)
                continue;
            bool cut = a.layer == Layer::Cont || a.layer == Layer::Via1;
            if (cut ? a.rect == b.rect : a.net == b.net)
                continue;
            if (world.conflicts(a, b, a.net))
                found.push_back(where(a) + " and " + where(b));
        }
    }
    for (const Shape& held : reserved)
        for (const Shape* s : checked)
            if (s->layer == held.layer && s->net != held.net && world.conflicts(*s, held, s->net))
                found.push_back(where(*s) + " on the landing " + where(held));
    return found;
}

namespace {

// One routing of a placed cell: the lattice, the terminal groups of each net, the pin landings
// and the rounds of negotiated congestion, each a step of its own.
class CellRouter {
public:
    CellRouter(const PlacedCell& placed, const Subckt& cell, const Technology& tech, const RouteOptions& options,
               SearchBudget* budget)
        : placed_(placed), cell_(cell), tech_(tech), options_(options), budget_(budget), rules_(tech.rules),
          pitch_(tech.cell.m1_track_pitch), offset_(tech.cell.m1_track_offset),
          blockers_(edge_blockers(placed.width, placed.frame.height, rules_))
    {
    }

    RouteResult run()
    {
        build_lattice();
        plan_nets();
        find_crossings();
        rank_landings();
        return route_rounds();
    }

private:
    // columns, contact positions, the block's vertical tracks and both kinds of horizontal tracks
    void build_lattice()
    {
        const Frame& fr = placed_.frame;
        Coord site = fr.site;
        std::set<Coord> xs, ys;
        Coord m2_pitch = tech_.cell.m2_track_pitch, m2_offset = tech_.cell.m2_track_offset;
        if (!placed_.compacted) {
            for (Coord x = site / 2; x < placed_.width; x += site)
                xs.insert(x);
            for (Coord x = site; x < placed_.width; x += site)
                xs.insert(x);
        }
        for (Coord x = m2_offset; x < placed_.width; x += m2_pitch)
            if (x > 0)
                xs.insert(x);
        for (const auto& t : placed_.terminals)
            xs.insert(t.x);
        for (const auto& g : placed_.gates)
            xs.insert(g.x);
        if (placed_.compacted) {
            // an empty column in every gap that holds two wires
            std::vector<Coord> lines(xs.begin(), xs.end());
            Coord wide = 2 * fr.m1_pitch;
            for (size_t i = 0; i + 1 < lines.size(); ++i)
                if (lines[i + 1] - lines[i] >= wide)
                    xs.insert(grid_floor((lines[i] + lines[i + 1]) / 2, rules_.grid));
        }
        for (Coord y : fr.m1_tracks)
            ys.insert(y);
        for (Coord y = offset_; y <= fr.height; y += pitch_)
            if (y >= fr.m1_tracks.front() && y <= fr.m1_tracks.back())
                ys.insert(y);
        lattice_.set({xs.begin(), xs.end()}, {ys.begin(), ys.end()});
    }

    // a node joins a terminal when its square wire end lies inside the terminal's shape
    std::vector<size_t> column_group(int z, Coord x, const Rect& shape) const
    {
        std::vector<size_t> group;
        for (size_t yi = 0; yi < lattice_.ny(); ++yi) {
            Rect end = segment(z, x, lattice_.ys[yi], x, lattice_.ys[yi], rules_, "").rect;
            if (end.y0 >= shape.y0 && end.y1 <= shape.y1)
                group.push_back(lattice_.index(z, lattice_.find_x(x), yi));
        }
        return group;
    }

    // terminal groups of each routed net
    void plan_nets()
    {
        std::set<std::string> ports;
        for (const Port& p : cell_.ports)
            ports.insert(p.name);
        for (const auto& g : placed_.gates) {
            plans_[g.finger.gate].net = g.finger.gate;
            plans_[g.finger.gate].groups.push_back(column_group(POLY, g.x, g.poly));
        }
        // a tied gate reaches the rail through the straps of its supply, which the rail joins into one group
        std::map<std::string, std::vector<size_t>> supply_group;
        // terminals joined by a drawn bridge make one group
        std::map<std::pair<std::string, int>, size_t> bridged;
        for (const auto& t : placed_.terminals) {
            std::vector<size_t> group = column_group(M1, t.x, t.metal);
            if (is_supply(t.net)) {
                supply_group[t.net].insert(supply_group[t.net].end(), group.begin(), group.end());
                continue;
            }
            if (group.empty())
                throw ZgsError("terminal of " + t.net + " at x = " + std::to_string(t.x) + " reaches no Metal1 track");
            NetPlan& plan = plans_[t.net];
            plan.net = t.net;
            if (t.bridge >= 0) {
                auto [it, added] = bridged.emplace(std::make_pair(t.net, t.bridge), plan.groups.size());
                if (!added) {
                    auto& joined = plan.groups[it->second];
                    joined.insert(joined.end(), group.begin(), group.end());
                    continue;
                }
            }
            plan.groups.push_back(group);
        }
        for (auto& [net, group] : supply_group)
            if (plans_.count(net)) {
                if (group.empty())
                    throw ZgsError("gate tied to " + net + " but no " + net + " strap reaches a track");
                plans_[net].groups.insert(plans_[net].groups.begin(), group);
            }
        for (const auto& [net, plan] : plans_)
            if (is_supply(net) && !supply_group.count(net))
                throw ZgsError("gate tied to " + net + " but the cell has no " + net + " strap");
        for (auto& [net, plan] : plans_)
            plan.needs_access = ports.count(net) > 0 && !is_supply(net);
        for (const Port& p : cell_.ports)
            if (!is_supply(p.name) && !plans_.count(p.name))
                throw ZgsError("port " + p.name + " of " + cell_.name + " connects to no device");
    }

    // Pin landings: crossings of the block's tracks, x = m2 pitch k and y = m1 pitch j.
    void find_crossings()
    {
        Coord m2_pitch = tech_.cell.m2_track_pitch, m2_offset = tech_.cell.m2_track_offset;
        for (size_t xi = 0; xi < lattice_.nx(); ++xi) {
            Coord x = lattice_.xs[xi];
            if ((x - m2_offset) % m2_pitch != 0 || x <= 0 || x >= placed_.width)
                continue;
            for (size_t yi = 0; yi < lattice_.ny(); ++yi)
                if ((lattice_.ys[yi] - offset_) % pitch_ == 0)
                    crossings_.push_back(lattice_.index(M1, xi, yi));
        }
    }

    // A landing is held from the start: the Metal1 pad that the pin's net must reach, and the
    // Via1, its largest Metal2 enclosure and a Metal2 stub along the track, which no other net
    // may come near. The stub is as long as the Metal2 minimum area asks of a wire and centred on
    // the via (side 0), or wholly below (-1) or above (1) it from the via's centre, which is where
    // OpenROAD's pin access looks for it.
    std::vector<Shape> keep_out(size_t v, const std::string& net, int side = 0) const
    {
        Coord x = lattice_.x(v), y = lattice_.y(v);
        // the Metal2 enclosure of a Via1 on a vertical track, with the larger end cap along it
        Coord pad_w = rules_.v1 + 2 * rules_.m2_c, pad_h = rules_.v1 + 2 * rules_.m2_c1;
        Coord stub = std::max(pad_h, rules_.grid * ((rules_.m2_area + rules_.width[M2] * rules_.grid - 1) /
                                                    (rules_.width[M2] * rules_.grid)));
        Coord half = rules_.width[M2] / 2;
        Rect held = side == 0 ? centred(x, y, rules_.width[M2], stub, rules_.grid)
                    : side < 0 ? Rect{x - half, y - stub, x + half, y}
                               : Rect{x - half, y, x + half, y + stub};
        // The LEF gives the cell's Metal2 as obstruction with no net, so the pin's own Metal2
        // must keep its distance too: the held shapes belong to a net of their own.
        return {{Layer::Via1, centred(x, y, rules_.v1, rules_.v1, rules_.grid), net},
                {Layer::Metal2, centred(x, y, pad_w, pad_h, rules_.grid), net},
                {Layer::Metal2, held, net}};
    }

    Shape pad(size_t v, const std::string& net) const { return access_pad(lattice_.x(v), lattice_.y(v), rules_, net); }

    // the sides on which the strategy holds a landing's stub
    std::vector<int> sides() const
    {
        return options_.landings == Landings::OneSided ? std::vector<int>{-1, 1} : std::vector<int>{0};
    }

    // the first side on which a landing's held shapes and pad are legal in a world, if any
    std::optional<int> landing_side(const World& in, size_t v, const std::string& net) const
    {
        if (!in.legal(pad(v, net), net))
            return std::nullopt;
        for (int side : sides()) {
            auto shapes = keep_out(v, net, side);
            if (std::all_of(shapes.begin(), shapes.end(), [&](const Shape& h) { return in.legal(h, h.net); }))
                return side;
        }
        return std::nullopt;
    }

    // a landing's shapes, the held ones with the pad or the pad alone, each legal in a world
    bool lands(const World& in, size_t v, const std::string& net, bool hold) const
    {
        if (hold)
            return landing_side(in, v, net).has_value();
        return in.legal(pad(v, net), net);
    }

    // OpenROAD's pin access takes a Via1 as reachable only where a Metal2 wire as long as the
    // minimum area asks fits from the via's centre up or down the track. The held stub is centred
    // on the via, so a finished round is checked for one of the two as well.
    bool reachable(const World& in, size_t v, const std::string& net) const
    {
        Coord x = lattice_.x(v), y = lattice_.y(v), half = rules_.width[M2] / 2;
        Coord reach = rules_.grid * ((rules_.m2_area + rules_.width[M2] * rules_.grid - 1) /
                                     (rules_.width[M2] * rules_.grid));
        for (Rect stub : {Rect{x - half, y - reach, x + half, y}, Rect{x - half, y, x + half, y + reach}})
            if (in.legal(Shape{Layer::Metal2, stub, net}, net))
                return true;
        return false;
    }

    // the crossings of each pin net, nearest to its terminals first
    void rank_landings()
    {
        for (auto& [net, plan] : plans_) {
            if (!plan.needs_access)
                continue;
            std::vector<std::pair<Coord, size_t>> ranked;
            for (size_t v : crossings_) {
                Coord best = std::numeric_limits<Coord>::max();
                for (const auto& group : plan.groups)
                    for (size_t u : group)
                        best = std::min(best, std::abs(lattice_.x(u) - lattice_.x(v)) + std::abs(lattice_.y(u) - lattice_.y(v)));
                ranked.push_back({best, v});
            }
            std::stable_sort(ranked.begin(), ranked.end());
            for (const auto& [cost, v] : ranked)
                landing_order_[net].push_back(v);
        }
    }

    World empty_world() const
    {
        World world(rules_, placed_.shapes);
        for (const Shape& b : blockers_)
            world.add(b);
        return world;
    }

    // the landing of each pin net for a round, the pins that found none left out
    std::map<std::string, size_t> choose_landings(std::vector<std::string>& without)
    {
        std::map<std::string, size_t> chosen;
        World probe = empty_world();
        for (const auto& [net, order] : landing_order_) {
            auto legal = legal_landings(probe, order, net);
            if (legal.empty()) {
                without.push_back(net);
                continue;
            }
            // where the net landed in the first round comes first
            auto found = found_landing_.find(net);
            if (found != found_landing_.end()) {
                auto at = std::find_if(legal.begin(), legal.end(), [&](const auto& l) { return l.first == found->second; });
                if (at != legal.end())
                    std::rotate(legal.begin(), at, at + 1);
            }
            auto [v, side] = legal[landing_skip_[net] % legal.size()];
            chosen[net] = v;
            side_[net] = side;
            for (const Shape& h : keep_out(v, net, side))
                probe.add(h);
            probe.add(pad(v, net));
        }
        return chosen;
    }

    // Every crossing of a net's order with each side of the strategy on which its landing is legal,
    // so that a net that fails with one held tries the next in a later round.
    std::vector<std::pair<size_t, int>> legal_landings(const World& probe, const std::vector<size_t>& order,
                                                       const std::string& net) const
    {
        std::vector<std::pair<size_t, int>> legal;
        for (size_t v : order) {
            if (!probe.legal(pad(v, net), net))
                continue;
            for (int side : sides()) {
                auto shapes = keep_out(v, net, side);
                if (std::all_of(shapes.begin(), shapes.end(), [&](const Shape& h) { return probe.legal(h, h.net); }))
                    legal.push_back({v, side});
            }
        }
        return legal;
    }

    // Each pin's landing for the later rounds: on its own Metal1 where no other net's Metal2
    // comes near, else the nearest crossing.
    void keep_probed_landings(const World& world)
    {
        for (const auto& [net, ranked] : landing_order_) {
            int best_score = 3;
            for (size_t v : ranked) {
                bool own = world.covers(pad(v, net).rect, Layer::Metal1, net);
                bool clear = lands(world, v, net, true);
                int score = (clear ? 0 : 2) + (own ? 0 : 1);
                if (score < best_score) {
                    best_score = score;
                    found_landing_[net] = v;
                }
            }
        }
    }

    // One net's groups joined into a tree, and in a probe round its path to a landing. The nodes
    // of its paths go to taken; false when a group or the landing cannot be reached.
    bool route_net(const std::string& net, World& world, const std::map<std::string, size_t>& landings, bool probe,
                   std::vector<size_t>& taken)
    {
        NetPlan plan = plans_.at(net);
        auto landing = landings.find(net);
        if (landing != landings.end())
            plan.groups.push_back({landing->second});
        NetRouter router(lattice_, world, rules_, options_, net, history_, budget_);
        Tree tree(lattice_.size());
        for (size_t v : plan.groups[0])
            tree.add(v);
        for (size_t k = 1; k < plan.groups.size(); ++k) {
            const auto& group = plan.groups[k];
            bool joined = std::any_of(group.begin(), group.end(), [&](size_t v) { return tree.has(v); });
            if (!joined) {
                std::vector<size_t> path;
                if (!router.connect(tree, group, path))
                    return false;
                router.commit(path);
                taken.insert(taken.end(), path.begin(), path.end());
                for (size_t v : path)
                    tree.add(v);
            }
            for (size_t v : group)
                tree.add(v);
        }
        if (!probe || !plan.needs_access)
            return true;
        bool hold = options_.landings != Landings::FirstRound;
        std::vector<size_t> goals;
        for (size_t v : crossings_)
            if (lands(world, v, net, hold))
                goals.push_back(v);
        std::vector<size_t> path;
        if (goals.empty() || !router.connect(tree, goals, path))
            return false;
        router.commit(path);
        taken.insert(taken.end(), path.begin(), path.end());
        size_t v = path.back();
        if (hold)
            for (const Shape& h : keep_out(v, net, landing_side(world, v, net).value_or(0)))
                world.add(h);
        world.add(pad(v, net));
        return true;
    }

    // Negotiated congestion: nodes that other nets took from a failed net grow dearer each
    // round. A probe round lets each pin find its landing as its net reaches it. The rounds after
    // it hold those landings from the start, so no net can take one that a pin needs.
    RouteResult route_rounds()
    {
        std::vector<std::string> order;
        for (const auto& [net, plan] : plans_)
            order.push_back(net);
        // bigger nets first; failures move to the front in the next round
        std::stable_sort(order.begin(), order.end(), [&](const std::string& a, const std::string& b) {
            return plans_.at(a).groups.size() > plans_.at(b).groups.size();
        });
        history_.assign(lattice_.size(), 0);
        RouteResult result;
        bool confirm = false;
        for (int round = 0; round < options_.rounds; ++round) {
            std::vector<std::string> failed;
            bool repeated = options_.landings == Landings::Probes || options_.landings == Landings::OneSided;
            bool probe = repeated ? !confirm : round == 0;
            std::map<std::string, size_t> landings;
            if (!probe)
                landings = choose_landings(failed);
            World world = empty_world();
            std::vector<Shape> reserved;
            for (const auto& [net, v] : landings)
                for (const Shape& h : keep_out(v, net, side_.at(net))) {
                    world.add(h);
                    reserved.push_back(h);
                }
            size_t written_from = world.shapes.size();
            std::map<std::string, std::vector<std::pair<Coord, Coord>>> access;
            for (const auto& [net, v] : landings) {
                world.add(pad(v, net));
                access[net].push_back({lattice_.x(v), lattice_.y(v)});
            }
            std::map<std::string, std::vector<size_t>> taken;
            for (const std::string& net : order) {
                if (std::find(failed.begin(), failed.end(), net) != failed.end())
                    continue;
                if (budget_ && budget_->spent()) {
                    failed.push_back(net);
                    continue;
                }
                if (!route_net(net, world, landings, probe, taken[net])) {
                    failed.push_back(net);
                    if (!probe)
                        ++landing_skip_[net];
                }
            }
            if (budget_ && budget_->spent() && !failed.empty()) {
                result.rounds_used = round + 1;
                result.unrouted = failed;
                return result;
            }
            // A landing that OpenROAD could not reach fails its net, which takes another one next
            // round. OpenROAD sees the drawn shapes only, not the Metal2 that zgs holds for other pins.
            World drawn = empty_world();
            for (size_t k = written_from; k < world.shapes.size(); ++k)
                drawn.add(world.shapes[k]);
            for (const auto& [net, v] : landings)
                if (std::find(failed.begin(), failed.end(), net) == failed.end() && !reachable(drawn, v, net)) {
                    failed.push_back(net);
                    ++landing_skip_[net];
                }
            if (probe) {
                keep_probed_landings(world);
                if (failed.empty()) {
                    confirm = true;
                    continue;
                }
            }
            confirm = false;
            result.rounds_used = round + 1;
            if (failed.empty()) {
                result.complete = true;
                result.unrouted.clear();
                result.shapes.assign(world.shapes.begin() + written_from, world.shapes.end());
                result.reserved = reserved;
                result.access = access;
                return result;
            }
            result.unrouted = failed;
            for (const auto& [net, nodes] : taken)
                for (size_t v : nodes)
                    history_[v] += options_.history_cost;
            std::vector<std::string> next = failed;
            for (const std::string& net : order)
                if (std::find(failed.begin(), failed.end(), net) == failed.end())
                    next.push_back(net);
            order = next;
        }
        return result;
    }

    const PlacedCell& placed_;
    const Subckt& cell_;
    const Technology& tech_;
    const RouteOptions& options_;
    SearchBudget* budget_;
    RouteRules rules_;
    Coord pitch_, offset_;
    std::vector<Shape> blockers_;
    Lattice lattice_;
    std::map<std::string, NetPlan> plans_;
    std::vector<size_t> crossings_;
    std::map<std::string, std::vector<size_t>> landing_order_;
    std::map<std::string, size_t> landing_skip_;
    std::map<std::string, size_t> found_landing_;  // where the probe round's nets landed
    std::map<std::string, int> side_;              // the side of each chosen landing's stub
    std::vector<Coord> history_;
};

}  // namespace

RouteResult route_cell(const PlacedCell& placed, const Subckt& cell, const Technology& tech, const RouteOptions& options,
                       SearchBudget* budget)
{
    return CellRouter(placed, cell, tech, options, budget).run();
}

}  // namespace zgs
