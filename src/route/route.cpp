#include "route/route.hpp"

#include <algorithm>
#include <limits>
#include <set>

#include <boost/graph/adjacency_list.hpp>
#include <boost/graph/astar_search.hpp>

#include "geom/error.hpp"
#include "grid/grid.hpp"

namespace zgs {

namespace {

enum Level { POLY = 0, M1 = 1, M2 = 2 };
const Layer kLevelLayer[3] = {Layer::GatPoly, Layer::Metal1, Layer::Metal2};

struct RouteRules {
    Coord grid;
    Coord width[3];
    Coord gat_d, cnt, cnt_b, cnt_d, cnt_e, m1_c1, v1, v1_b, v1_c, v1_c1, m2_c, m2_c1;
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
    }

    // farthest distance at which World::conflicts can find a conflict
    Coord reach() const
    {
        return std::max({spacing.poly, spacing.metal1, spacing.wide_metal1, spacing.metal2, cnt_b, v1_b, gat_d, cnt_e});
    }
};

// Shapes of every net drawn so far; new shapes are legal against them by
// construction. Shapes are binned along x with a halo as wide as the farthest
// conflict that the rules allow.
struct World {
    static constexpr Coord kBin = 960;

    const RouteRules& rules;
    const Coord halo;
    std::vector<Shape> shapes;
    std::vector<std::vector<size_t>> bins;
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
        long last = bin_of(s.rect.x1 + halo);
        if (static_cast<long>(bins.size()) <= last)
            bins.resize(last + 1);
        for (long b = bin_of(s.rect.x0 - halo); b <= last; ++b)
            bins[b].push_back(shapes.size() - 1);
    }

    bool legal(const Shape& c, const std::string& net) const
    {
        ++stamp;
        long last = std::min<long>(bin_of(c.rect.x1), static_cast<long>(bins.size()) - 1);
        for (long b = bin_of(c.rect.x0); b <= last; ++b)
            for (size_t i : bins[b]) {
                if (seen[i] == stamp)
                    continue;
                seen[i] = stamp;
                if (conflicts(c, shapes[i], net))
                    return false;
            }
        return true;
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

struct Lattice {
    std::vector<Coord> xs, ys;
    size_t nx() const { return xs.size(); }
    size_t ny() const { return ys.size(); }
    size_t size() const { return 3 * nx() * ny(); }
    size_t index(int z, size_t xi, size_t yi) const { return (z * ny() + yi) * nx() + xi; }
    int level(size_t v) const { return static_cast<int>(v / (nx() * ny())); }
    size_t xi(size_t v) const { return v % nx(); }
    size_t yi(size_t v) const { return (v / nx()) % ny(); }
    Coord x(size_t v) const { return xs[xi(v)]; }
    Coord y(size_t v) const { return ys[yi(v)]; }
    size_t find_x(Coord x) const { return std::lower_bound(xs.begin(), xs.end(), x) - xs.begin(); }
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

struct Found {
    size_t vertex;
};

using Graph = boost::adjacency_list<boost::vecS, boost::vecS, boost::directedS, boost::no_property,
                                    boost::property<boost::edge_weight_t, Coord>>;
using Vertex = boost::graph_traits<Graph>::vertex_descriptor;

struct GoalVisitor : boost::default_astar_visitor {
    const std::vector<char>* goal;
    template <class G>
    void examine_vertex(Vertex u, const G&)
    {
        if (u < goal->size() && (*goal)[u])
            throw Found{u};
    }
};

struct Heuristic : boost::astar_heuristic<Graph, Coord> {
    const Lattice* lattice;
    const std::vector<std::pair<Coord, Coord>>* goals;
    Coord operator()(Vertex v) const
    {
        if (v >= 2 * lattice->size())
            return 0;
        Coord best = std::numeric_limits<Coord>::max();
        for (const auto& g : *goals)
            best = std::min(best, std::abs(g.first - lattice->x(v / 2)) + std::abs(g.second - lattice->y(v / 2)));
        return best;
    }
};

class NetRouter {
public:
    NetRouter(const Lattice& lattice, World& world, const RouteRules& rules, const RouteOptions& options,
              const std::string& net, const std::vector<Coord>& history)
        : lattice_(lattice), world_(world), rules_(rules), options_(options), net_(net),
          history_(history), edge_state_(lattice.size() * 6, -1)
    {
    }

    // Cheapest path from the tree to any goal; false when none exists. Each
    // node is held twice, moving along x or along y, so that a bend costs.
    bool connect(std::vector<char>& tree, const std::vector<size_t>& goals, std::vector<size_t>& path)
    {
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
    bool search(std::vector<char>& tree, const std::vector<size_t>& goals, std::vector<size_t>& path)
    {
        size_t n = lattice_.size();
        size_t source = 2 * n;
        Graph g(2 * n + 1);
        for (size_t v = 0; v < n; ++v)
            for (int d = 0; d < 6; ++d) {
                size_t u;
                Coord cost;
                if (!step(v, d, u, cost))
                    continue;
                for (int from = 0; from < 2; ++from) {
                    int to = d < 2 ? 0 : d < 4 ? 1 : from;
                    Coord bend = d < 4 && from != to ? options_.bend_cost : 0;
                    boost::add_edge(2 * v + from, 2 * u + to, cost + bend, g);
                }
            }
        for (size_t v = 0; v < n; ++v)
            if (tree[v]) {
                boost::add_edge(source, 2 * v, 0, g);
                boost::add_edge(source, 2 * v + 1, 0, g);
            }

        std::vector<char> goal(2 * n + 1, 0);
        std::vector<std::pair<Coord, Coord>> points;
        for (size_t v : goals) {
            goal[2 * v] = goal[2 * v + 1] = 1;
            points.push_back({lattice_.x(v), lattice_.y(v)});
        }
        std::vector<Vertex> pred(2 * n + 1);
        std::vector<Coord> dist(2 * n + 1), rank(2 * n + 1);
        GoalVisitor visitor;
        visitor.goal = &goal;
        Heuristic heuristic;
        heuristic.lattice = &lattice_;
        heuristic.goals = &points;
        try {
            boost::astar_search(g, source, heuristic,
                                boost::visitor(visitor)
                                    .predecessor_map(boost::make_iterator_property_map(pred.begin(), boost::get(boost::vertex_index, g)))
                                    .distance_map(boost::make_iterator_property_map(dist.begin(), boost::get(boost::vertex_index, g)))
                                    .rank_map(boost::make_iterator_property_map(rank.begin(), boost::get(boost::vertex_index, g))));
        } catch (const Found& found) {
            path.clear();
            for (size_t v = found.vertex; v != source; v = pred[v]) {
                if (path.empty() || path.back() != v / 2)
                    path.push_back(v / 2);
                if (pred[v] == v)
                    return false;
            }
            std::reverse(path.begin(), path.end());
            return true;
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
        for (size_t v = 0; v < lattice_.size() && !cuts.empty(); ++v)
            for (const Rect& cut : cuts)
                if (closer_than(cut, Rect{lattice_.x(v), lattice_.y(v), lattice_.x(v), lattice_.y(v)}, reach)) {
                    edge_state_[v * 6 + 4] = edge_state_[v * 6 + 5] = -1;
                    break;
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

    const Lattice& lattice_;
    World& world_;
    const RouteRules& rules_;
    const RouteOptions& options_;
    std::string net_;
    const std::vector<Coord>& history_;
    std::vector<signed char> edge_state_;
};

struct NetPlan {
    std::string net;
    std::vector<std::vector<size_t>> groups;  // each group is joined already
    bool needs_access = false;
};

}  // namespace

Coord conflict_reach(const RuleTable& rules) { return RouteRules(rules).reach(); }

RouteResult route_cell(const PlacedCell& placed, const Subckt& cell, const Technology& tech, const RouteOptions& options)
{
    RouteRules rules(tech.rules);
    const Frame& fr = placed.frame;
    Coord site = fr.site;

    // lattice: columns, site edges, contact positions and both kinds of tracks
    Lattice lattice;
    std::set<Coord> xs, ys;
    for (Coord x = site / 2; x < placed.width; x += site)
        xs.insert(x);
    for (Coord x = site; x < placed.width; x += site)
        xs.insert(x);
    for (const auto& t : placed.terminals)
        xs.insert(t.x);
    for (const auto& g : placed.gates)
        xs.insert(g.x);
    for (Coord y : fr.m1_tracks)
        ys.insert(y);
    Coord pitch = tech.cell.m1_track_pitch, offset = tech.cell.m1_track_offset;
    for (Coord y = offset; y <= fr.height; y += pitch)
        if (y >= fr.m1_tracks.front() && y <= fr.m1_tracks.back())
            ys.insert(y);
    lattice.xs.assign(xs.begin(), xs.end());
    lattice.ys.assign(ys.begin(), ys.end());

    // terminal groups of each routed net
    std::map<std::string, NetPlan> plans;
    std::set<std::string> ports;
    for (const Port& p : cell.ports)
        ports.insert(p.name);
    // a node joins a terminal when its square wire end lies inside the terminal's shape
    auto inside = [&](int z, Coord x, Coord y, const Rect& shape) {
        Rect end = segment(z, x, y, x, y, rules, "").rect;
        return end.y0 >= shape.y0 && end.y1 <= shape.y1;
    };
    for (const auto& g : placed.gates) {
        std::vector<size_t> group;
        for (size_t yi = 0; yi < lattice.ny(); ++yi)
            if (inside(POLY, g.x, lattice.ys[yi], g.poly))
                group.push_back(lattice.index(POLY, lattice.find_x(g.x), yi));
        plans[g.finger.gate].net = g.finger.gate;
        plans[g.finger.gate].groups.push_back(group);
    }
    // a tied gate reaches the rail through the straps of its supply, which the rail joins into one group
    std::map<std::string, std::vector<size_t>> supply_group;
    for (const auto& t : placed.terminals) {
        std::vector<size_t> group;
        for (size_t yi = 0; yi < lattice.ny(); ++yi)
            if (inside(M1, t.x, lattice.ys[yi], t.metal))
                group.push_back(lattice.index(M1, lattice.find_x(t.x), yi));
        if (is_supply(t.net)) {
            supply_group[t.net].insert(supply_group[t.net].end(), group.begin(), group.end());
            continue;
        }
        if (group.empty())
            throw ZgsError("terminal of " + t.net + " at x = " + std::to_string(t.x) + " reaches no Metal1 track");
        plans[t.net].net = t.net;
        plans[t.net].groups.push_back(group);
    }
    for (auto& [net, group] : supply_group)
        if (plans.count(net)) {
            if (group.empty())
                throw ZgsError("gate tied to " + net + " but no " + net + " strap reaches a track");
            plans[net].groups.insert(plans[net].groups.begin(), group);
        }
    for (const auto& [net, plan] : plans)
        if (is_supply(net) && !supply_group.count(net))
            throw ZgsError("gate tied to " + net + " but the cell has no " + net + " strap");
    for (auto& [net, plan] : plans)
        plan.needs_access = ports.count(net) > 0 && !is_supply(net);
    for (const Port& p : cell.ports)
        if (!is_supply(p.name) && !plans.count(p.name))
            throw ZgsError("port " + p.name + " of " + cell.name + " connects to no device");

    // pin crossings inside the cell, clear of the rails
    std::vector<size_t> crossings;
    for (size_t xi = 0; xi < lattice.nx(); ++xi) {
        Coord x = lattice.xs[xi];
        if ((x - tech.cell.m2_track_offset) % tech.cell.m2_track_pitch != 0 || x <= 0 || x >= placed.width)
            continue;
        for (size_t yi = 0; yi < lattice.ny(); ++yi)
            if ((lattice.ys[yi] - offset) % pitch == 0)
                crossings.push_back(lattice.index(M1, xi, yi));
    }

    // bigger nets first; failures move to the front in the next round
    std::vector<std::string> order;
    for (const auto& [net, plan] : plans)
        order.push_back(net);
    std::stable_sort(order.begin(), order.end(), [&](const std::string& a, const std::string& b) {
        return plans[a].groups.size() > plans[b].groups.size();
    });

    // negotiated congestion: nodes that other nets took from a failed net grow dearer each round
    RouteResult result;
    std::vector<Coord> history(lattice.size(), 0);
    for (int round = 0; round < options.rounds; ++round) {
        World world(rules, placed.shapes);
        std::vector<std::string> failed;
        std::map<std::string, std::vector<size_t>> taken;
        std::map<std::string, std::vector<std::pair<Coord, Coord>>> access;
        for (const std::string& net : order) {
            const NetPlan& plan = plans[net];
            NetRouter router(lattice, world, rules, options, net, history);
            std::vector<char> tree(lattice.size(), 0);
            for (size_t v : plan.groups[0])
                tree[v] = 1;
            bool ok = true;
            for (size_t k = 1; k < plan.groups.size() && ok; ++k) {
                const auto& group = plan.groups[k];
                bool joined = std::any_of(group.begin(), group.end(), [&](size_t v) { return tree[v]; });
                if (!joined) {
                    std::vector<size_t> path;
                    ok = router.connect(tree, group, path);
                    if (ok) {
                        router.commit(path);
                        taken[net].insert(taken[net].end(), path.begin(), path.end());
                        for (size_t v : path)
                            tree[v] = 1;
                    }
                }
                for (size_t v : group)
                    tree[v] = 1;
            }
            if (ok && plan.needs_access) {
                std::vector<size_t> goals;
                for (size_t v : crossings)
                    if (world.legal(access_pad(lattice.x(v), lattice.y(v), rules, net), net))
                        goals.push_back(v);
                std::vector<size_t> path;
                ok = !goals.empty() && router.connect(tree, goals, path);
                if (ok) {
                    router.commit(path);
                    taken[net].insert(taken[net].end(), path.begin(), path.end());
                    size_t v = path.back();
                    world.add(access_pad(lattice.x(v), lattice.y(v), rules, net));
                    access[net].push_back({lattice.x(v), lattice.y(v)});
                }
            }
            if (!ok)
                failed.push_back(net);
        }
        result.rounds_used = round + 1;
        if (failed.empty()) {
            result.complete = true;
            result.unrouted.clear();
            result.shapes.assign(world.shapes.begin() + placed.shapes.size(), world.shapes.end());
            result.access = access;
            return result;
        }
        result.unrouted = failed;
        for (const auto& [net, nodes] : taken)
            for (size_t v : nodes)
                history[v] += options.history_cost;
        std::vector<std::string> next = failed;
        for (const std::string& net : order)
            if (std::find(failed.begin(), failed.end(), net) == failed.end())
                next.push_back(net);
        order = next;
    }
    return result;
}

}  // namespace zgs
