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

RouteResult route_cell(const PlacedCell& placed, const Subckt& cell, const Technology& tech, const RouteOptions& options)
{
    RouteRules rules(tech.rules);
    const Frame& fr = placed.frame;
    Coord site = fr.site;

    // lattice: columns, contact positions, the block's vertical tracks and both kinds of horizontal tracks
    Lattice lattice;
    std::set<Coord> xs, ys;
    Coord m2_pitch = tech.cell.m2_track_pitch, m2_offset = tech.cell.m2_track_offset;
    if (!placed.compacted) {
        for (Coord x = site / 2; x < placed.width; x += site)
            xs.insert(x);
        for (Coord x = site; x < placed.width; x += site)
            xs.insert(x);
    }
    for (Coord x = m2_offset; x < placed.width; x += m2_pitch)
        if (x > 0)
            xs.insert(x);
    for (const auto& t : placed.terminals)
        xs.insert(t.x);
    for (const auto& g : placed.gates)
        xs.insert(g.x);
    if (placed.compacted) {
        // an empty column in every gap that holds two wires
        std::vector<Coord> lines(xs.begin(), xs.end());
        Coord wide = 2 * fr.m1_pitch;
        for (size_t i = 0; i + 1 < lines.size(); ++i)
            if (lines[i + 1] - lines[i] >= wide)
                xs.insert(grid_floor((lines[i] + lines[i + 1]) / 2, rules.grid));
    }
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

    // Pin landings: crossings of the block's tracks, x = m2 pitch k and y = m1 pitch j. A landing
    // is held from the start: the Metal1 pad that the pin's net must reach, and the Via1, its
    // largest Metal2 enclosure and a Metal2 stub along the track, which no other net may come near.
    std::vector<size_t> crossings;
    for (size_t xi = 0; xi < lattice.nx(); ++xi) {
        Coord x = lattice.xs[xi];
        if ((x - m2_offset) % m2_pitch != 0 || x <= 0 || x >= placed.width)
            continue;
        for (size_t yi = 0; yi < lattice.ny(); ++yi)
            if ((lattice.ys[yi] - offset) % pitch == 0)
                crossings.push_back(lattice.index(M1, xi, yi));
    }
    auto keep_out = [&](size_t v, const std::string& net) {
        Coord x = lattice.x(v), y = lattice.y(v);
        // the Metal2 enclosure of a Via1 on a vertical track, with the larger end cap along it, and
        // a stub along the track as long as the Metal2 minimum area asks of a wire
        Coord pad_w = rules.v1 + 2 * rules.m2_c, pad_h = rules.v1 + 2 * rules.m2_c1;
        Coord stub = std::max(pad_h, rules.grid * ((rules.m2_area + rules.width[M2] * rules.grid - 1) / (rules.width[M2] * rules.grid)));
        // The LEF gives the cell's Metal2 as obstruction with no net, so the pin's own Metal2
        // must keep its distance too: the held shapes belong to a net of their own.
        std::string held = net;
        return std::vector<Shape>{{Layer::Via1, centred(x, y, rules.v1, rules.v1, rules.grid), held},
                                  {Layer::Metal2, centred(x, y, pad_w, pad_h, rules.grid), held},
                                  {Layer::Metal2, centred(x, y, rules.width[M2], stub, rules.grid), held}};
    };
    // a landing's shapes, the held ones with the pad or the pad alone, each legal in a world
    auto lands = [&](const World& in, size_t v, const std::string& net, bool hold) {
        std::vector<Shape> shapes = hold ? keep_out(v, net) : std::vector<Shape>{};
        shapes.push_back(access_pad(lattice.x(v), lattice.y(v), rules, net));
        return std::all_of(shapes.begin(), shapes.end(), [&](const Shape& h) { return in.legal(h, h.net); });
    };
    std::vector<Shape> blockers = edge_blockers(placed.width, fr.height, rules);
    std::map<std::string, std::vector<size_t>> landing_order;
    for (auto& [net, plan] : plans) {
        if (!plan.needs_access)
            continue;
        std::vector<std::pair<Coord, size_t>> ranked;
        for (size_t v : crossings) {
            Coord best = std::numeric_limits<Coord>::max();
            for (const auto& group : plan.groups)
                for (size_t u : group)
                    best = std::min(best, std::abs(lattice.x(u) - lattice.x(v)) + std::abs(lattice.y(u) - lattice.y(v)));
            ranked.push_back({best, v});
        }
        std::stable_sort(ranked.begin(), ranked.end());
        for (const auto& [cost, v] : ranked)
            landing_order[net].push_back(v);
    }
    std::map<std::string, size_t> landing_skip;
    std::map<std::string, size_t> found_landing;  // where the first round's nets landed
    // the landing of each pin net for a round, the pins that found none left out
    auto choose_landings = [&](std::vector<std::string>& without) {
        std::map<std::string, size_t> chosen;
        World probe(rules, placed.shapes);
        for (const Shape& b : blockers)
            probe.add(b);
        for (const auto& [net, order] : landing_order) {
            std::vector<size_t> legal;
            for (size_t v : order) {
                if (lands(probe, v, net, true))
                    legal.push_back(v);
            }
            if (legal.empty()) {
                without.push_back(net);
                continue;
            }
            // where the net landed in the first round comes first
            auto found = found_landing.find(net);
            if (found != found_landing.end()) {
                auto at = std::find(legal.begin(), legal.end(), found->second);
                if (at != legal.end())
                    std::rotate(legal.begin(), at, at + 1);
            }
            size_t v = legal[landing_skip[net] % legal.size()];
            chosen[net] = v;
            for (const Shape& h : keep_out(v, net))
                probe.add(h);
            probe.add(access_pad(lattice.x(v), lattice.y(v), rules, net));
        }
        return chosen;
    };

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
    // A probe round lets each pin find its landing as its net reaches it. The rounds after it
    // hold those landings from the start, so no net can take one that a pin needs.
    bool confirm = false;
    for (int round = 0; round < options.rounds; ++round) {
        std::vector<std::string> failed;
        bool probe = options.landings == Landings::Probes ? !confirm : round == 0;
        std::map<std::string, size_t> landings;
        if (!probe)
            landings = choose_landings(failed);
        World world(rules, placed.shapes);
        for (const Shape& b : blockers)
            world.add(b);
        std::vector<Shape> reserved;
        for (const auto& [net, v] : landings)
            for (const Shape& h : keep_out(v, net)) {
                world.add(h);
                reserved.push_back(h);
            }
        size_t written_from = world.shapes.size();
        std::map<std::string, std::vector<std::pair<Coord, Coord>>> access;
        for (const auto& [net, v] : landings) {
            world.add(access_pad(lattice.x(v), lattice.y(v), rules, net));
            access[net].push_back({lattice.x(v), lattice.y(v)});
        }
        std::map<std::string, std::vector<size_t>> taken;
        for (const std::string& net : order) {
            if (std::find(failed.begin(), failed.end(), net) != failed.end())
                continue;
            NetPlan plan = plans[net];
            auto landing = landings.find(net);
            if (landing != landings.end())
                plan.groups.push_back({landing->second});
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
            if (ok && probe && plan.needs_access) {
                bool hold = options.landings != Landings::FirstRound;
                std::vector<size_t> goals;
                for (size_t v : crossings) {
                    if (lands(world, v, net, hold))
                        goals.push_back(v);
                }
                std::vector<size_t> path;
                ok = !goals.empty() && router.connect(tree, goals, path);
                if (ok) {
                    router.commit(path);
                    taken[net].insert(taken[net].end(), path.begin(), path.end());
                    size_t v = path.back();
                    if (hold)
                        for (const Shape& h : keep_out(v, net))
                            world.add(h);
                    world.add(access_pad(lattice.x(v), lattice.y(v), rules, net));
                }
            }
            if (!ok) {
                failed.push_back(net);
                if (!probe)
                    ++landing_skip[net];
            }
        }
        if (probe) {
            // each pin's landing for the later rounds: on its own Metal1 where no other net's
            // Metal2 comes near, else the nearest crossing
            for (const auto& [net, ranked] : landing_order) {
                int best_score = 3;
                for (size_t v : ranked) {
                    Shape pad = access_pad(lattice.x(v), lattice.y(v), rules, net);
                    bool own = std::any_of(world.shapes.begin(), world.shapes.end(), [&](const Shape& e) {
                        return e.layer == Layer::Metal1 && e.net == net && overlaps(e.rect, pad.rect);
                    });
                    bool clear = lands(world, v, net, true);
                    int score = (clear ? 0 : 2) + (own ? 0 : 1);
                    if (score < best_score) {
                        best_score = score;
                        found_landing[net] = v;
                    }
                }
            }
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
