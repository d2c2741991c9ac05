// Diffusion ordering: each row is a graph with nets as vertices and fingers as
// edges, and a row order is a cover of its edges by trails, one trail per island.
// Small rows are searched exactly by depth-first branch and bound, larger ones by
// randomised Fleury-like constructions. The best orders of both rows are then
// paired, with their gates aligned by a longest common subsequence of gate nets.
#include "place/order.hpp"

#include <algorithm>
#include <map>
#include <random>
#include <set>
#include <string>
#include <tuple>
#include <utility>

#include <boost/graph/adjacency_list.hpp>
#include <boost/graph/connected_components.hpp>
#include <boost/graph/filtered_graph.hpp>

#include "geom/error.hpp"

namespace zgs {

bool OrderScore::operator<(const OrderScore& o) const
{
    return std::tie(breaks, columns, misaligned, density) < std::tie(o.breaks, o.columns, o.misaligned, o.density);
}

namespace {

// expansions of one row's exact search before the greedy search takes over
constexpr long node_budget = 200000;
// expansions spent looking for less density among the best orders
constexpr long refine_budget = 50000;
// orders of each row kept for pair scoring
constexpr size_t kept_orders = 16;
// columns for the end contacts at each row end
constexpr int end_room = 2;

struct FingerEdge {
    int group = 0;
    int rank = 0;  // position within its group
};
using Graph = boost::adjacency_list<boost::vecS, boost::vecS, boost::undirectedS, boost::no_property, FingerEdge>;

// A group takes its members in rank order, so a finger is still in the graph
// while fewer than rank + 1 members of its group are placed.
struct Unplaced {
    const Graph* graph = nullptr;
    const std::vector<int>* used = nullptr;
    template <class Edge>
    bool operator()(const Edge& e) const
    {
        const FingerEdge& f = (*graph)[e];
        return f.rank >= (*used)[f.group];
    }
};

// interchangeable fingers
struct Group {
    int a = 0, b = 0;              // vertices, a <= b
    int gate = 0;                  // net id
    std::vector<size_t> members;   // finger indices, ascending
    int other(int v) const { return v == a ? b : a; }
};

struct Row {
    std::vector<int> nets;                   // vertex to net id
    std::vector<int> left;                   // finger to vertex of its left net
    std::vector<Group> groups;
    std::vector<std::vector<int>> incident;  // vertex to groups
    std::vector<int> cost;                   // columns of a step through the vertex
    Graph graph;
    size_t net_count = 0;                    // nets of both rows
    int devices = 0;
    int edges = 0;
};

struct Step {
    int group = 0;
    int from = 0, to = 0;  // vertices
    bool start = false;    // first finger of an island
    bool operator==(const Step& o) const
    {
        return std::tie(group, from, to, start) == std::tie(o.group, o.from, o.to, o.start);
    }
};
using Sequence = std::vector<Step>;

struct RowKey {
    int breaks = 0;
    int columns = 0;
    long density = 0;  // summed spans of the row's nets
    bool operator<(const RowKey& o) const
    {
        return std::tie(breaks, columns, density) < std::tie(o.breaks, o.columns, o.density);
    }
    bool operator==(const RowKey& o) const { return !(*this < o) && !(o < *this); }
};

struct Candidate {
    Sequence sequence;
    RowKey key;
};

// best orders of one row; an earlier find wins a tie
class Kept {
public:
    bool full() const { return list_.size() >= kept_orders; }
    const RowKey& worst() const { return list_.back().key; }
    const std::vector<Candidate>& list() const { return list_; }

    void offer(const Sequence& sequence, const RowKey& key)
    {
        if (full() && !(key < worst()))
            return;
        for (const Candidate& c : list_)
            if (c.sequence == sequence)
                return;
        auto at = std::upper_bound(list_.begin(), list_.end(), key,
                                   [](const RowKey& k, const Candidate& c) { return k < c.key; });
        list_.insert(at, Candidate{sequence, key});
        if (list_.size() > kept_orders)
            list_.pop_back();
    }

private:
    std::vector<Candidate> list_;
};

// first and last column of each net, with an undo log
class Spans {
public:
    explicit Spans(size_t nets) : low_(nets, 0), high_(nets, 0), seen_(nets, false) {}
    long total() const { return total_; }
    size_t point() const { return log_.size(); }

    void mark(int net, int x)
    {
        log_.push_back(Entry{net, low_[net], high_[net], seen_[net]});
        total_ -= high_[net] - low_[net];
        low_[net] = seen_[net] ? std::min(low_[net], x) : x;
        high_[net] = seen_[net] ? std::max(high_[net], x) : x;
        seen_[net] = true;
        total_ += high_[net] - low_[net];
    }

    // growth of the net's span if it were marked at x
    int stretch(int net, int x) const
    {
        if (!seen_[net])
            return 0;
        return std::max(0, x - high_[net]) + std::max(0, low_[net] - x);
    }

    void undo(size_t point)
    {
        for (; log_.size() > point; log_.pop_back()) {
            const Entry& e = log_.back();
            total_ += (e.high - e.low) - (high_[e.net] - low_[e.net]);
            low_[e.net] = e.low;
            high_[e.net] = e.high;
            seen_[e.net] = e.seen;
        }
    }

private:
    struct Entry {
        int net;
        int low, high;
        bool seen;
    };
    std::vector<int> low_, high_;
    std::vector<bool> seen_;
    std::vector<Entry> log_;
    long total_ = 0;
};

// input checks

void check_row(const std::vector<Finger>& fingers, MosType type, const char* row)
{
    std::map<std::string, const Finger*> first;
    for (const Finger& f : fingers) {
        if (f.device.empty())
            throw ZgsError(std::string("finger without a device name in the ") + row + " row");
        if (f.type != type)
            throw ZgsError("device " + f.device + " is not of the " + row + " row's type");
        if (f.left.empty() || f.right.empty())
            throw ZgsError("device " + f.device + ": empty diffusion net name");
        if (f.gate.empty() && f.left == f.right)
            throw ZgsError("device " + f.device + ": shorted finger without a gate");
        if (f.gate.empty())
            throw ZgsError("device " + f.device + ": empty gate net name");
        auto [it, added] = first.emplace(f.device, &f);
        const Finger& g = *it->second;
        if (!added && (g.gate != f.gate || std::minmax(g.left, g.right) != std::minmax(f.left, f.right)))
            throw ZgsError("device " + f.device + ": fingers disagree on their nets");
    }
}

void check_options(const ColumnSteps& steps, const std::vector<std::string>& outside_nets, const OrderOptions& options)
{
    if (steps.uncontacted < 1 || steps.contacted < 1 || steps.broken < 1)
        throw ZgsError("column steps must be at least 1");
    if (options.exact_limit < 0)
        throw ZgsError("negative exact search limit");
    if (options.greedy_iterations < 1)
        throw ZgsError("greedy search needs at least one iteration");
    for (const std::string& net : outside_nets)
        if (net.empty())
            throw ZgsError("empty outside net name");
}

// row graph

size_t find_root(std::vector<size_t>& parent, size_t i)
{
    while (parent[i] != i)
        i = parent[i] = parent[parent[i]];
    return i;
}

Row build_row(const std::vector<Finger>& fingers, const std::map<std::string, int>& ids,
              const std::vector<bool>& contacted, const ColumnSteps& steps)
{
    Row row;
    row.net_count = ids.size();
    row.edges = static_cast<int>(fingers.size());

    // vertices in net name order
    std::set<int> nets;
    for (const Finger& f : fingers) {
        nets.insert(ids.at(f.left));
        nets.insert(ids.at(f.right));
    }
    row.nets.assign(nets.begin(), nets.end());
    std::map<int, int> vertex;
    for (size_t v = 0; v < row.nets.size(); ++v) {
        vertex[row.nets[v]] = static_cast<int>(v);
        row.cost.push_back(contacted[row.nets[v]] ? steps.contacted : steps.uncontacted);
    }

    // interchangeable fingers: same device, or same gate, nets, W and L
    std::vector<size_t> parent(fingers.size());
    for (size_t i = 0; i < parent.size(); ++i)
        parent[i] = i;
    std::map<std::string, size_t> by_device;
    std::map<std::tuple<std::string, std::string, std::string, Coord, Coord>, size_t> by_shape;
    for (size_t i = 0; i < fingers.size(); ++i) {
        const Finger& f = fingers[i];
        auto [low, high] = std::minmax(f.left, f.right);
        size_t device = by_device.emplace(f.device, i).first->second;
        size_t shape = by_shape.emplace(std::make_tuple(f.gate, low, high, f.w, f.l), i).first->second;
        parent[find_root(parent, i)] = find_root(parent, device);
        parent[find_root(parent, i)] = find_root(parent, shape);
    }
    row.devices = static_cast<int>(by_device.size());

    // groups in order of their first finger
    std::map<size_t, int> group_of_root;
    row.graph = Graph(row.nets.size());
    row.incident.resize(row.nets.size());
    for (size_t i = 0; i < fingers.size(); ++i) {
        const Finger& f = fingers[i];
        auto [it, added] = group_of_root.emplace(find_root(parent, i), static_cast<int>(row.groups.size()));
        int l = vertex.at(ids.at(f.left)), r = vertex.at(ids.at(f.right));
        if (added) {
            Group g;
            g.a = std::min(l, r);
            g.b = std::max(l, r);
            g.gate = ids.at(f.gate);
            row.groups.push_back(g);
            row.incident[g.a].push_back(it->second);
            if (g.b != g.a)
                row.incident[g.b].push_back(it->second);
        }
        Group& g = row.groups[it->second];
        boost::add_edge(l, r, FingerEdge{it->second, static_cast<int>(g.members.size())}, row.graph);
        g.members.push_back(i);
        row.left.push_back(l);
    }
    return row;
}

// components and degrees of the unplaced fingers
struct Remaining {
    std::vector<int> component;  // per vertex
    std::vector<int> degree;     // per vertex
    std::vector<int> odd;        // odd vertices per component
    std::vector<bool> edges;     // per component
};

Remaining analyse(const Row& row, const std::vector<int>& used)
{
    boost::filtered_graph<Graph, Unplaced> view(row.graph, Unplaced{&row.graph, &used});
    size_t count = boost::num_vertices(row.graph);
    Remaining r;
    r.component.resize(count);
    r.degree.resize(count);
    auto index = boost::get(boost::vertex_index, row.graph);
    int components = boost::connected_components(view, boost::make_iterator_property_map(r.component.begin(), index));
    r.odd.assign(components, 0);
    r.edges.assign(components, false);
    for (size_t v = 0; v < count; ++v) {
        r.degree[v] = static_cast<int>(boost::out_degree(v, view));
        if (r.degree[v] > 0)
            r.edges[r.component[v]] = true;
        if (r.degree[v] % 2 == 1)
            ++r.odd[r.component[v]];
    }
    return r;
}

// Least trails, beyond the open one, that cover the unplaced fingers when the
// open trail goes on from cur (-1 when there is none). A trail that leaves an
// even vertex of a component with odd vertices must end there again.
int new_trails(const Remaining& r, int cur)
{
    bool open = cur >= 0 && r.degree[cur] > 0;
    int trails = 0;
    for (size_t c = 0; c < r.edges.size(); ++c) {
        if (!r.edges[c])
            continue;
        int least = std::max(1, r.odd[c] / 2);
        if (open && static_cast<int>(c) == r.component[cur])
            trails += r.degree[cur] % 2 == 1 ? least - 1 : (r.odd[c] == 0 ? 0 : r.odd[c] / 2);
        else
            trails += least;
    }
    return trails;
}

// Lower bound on the key of every completion. With the fewest trails, a trail
// ends once at each odd vertex, and a closed trail twice at its start, which
// is best placed at the dearest net of its component; every other pair of
// diffusion sides at a net is a step through it.
RowKey bound(const Row& row, const ColumnSteps& steps, const Remaining& r, int cur, int islands, int columns,
             long density)
{
    int trails = new_trails(r, cur);
    int breaks = std::max(0, islands + trails - 1);
    bool open = cur >= 0 && r.degree[cur] > 0;

    int total = 2 * end_room + columns + (trails - (islands == 0 ? 1 : 0)) * steps.broken;
    std::vector<int> dearest(r.edges.size(), 0);
    for (size_t v = 0; v < r.degree.size(); ++v) {
        if (r.degree[v] == 0)
            continue;
        int sides = r.degree[v] + (open && static_cast<int>(v) == cur ? 1 : 0);
        total += sides / 2 * row.cost[v];
        dearest[r.component[v]] = std::max(dearest[r.component[v]], row.cost[v]);
    }
    for (size_t c = 0; c < r.edges.size(); ++c)
        if (r.edges[c] && r.odd[c] == 0 && !(open && static_cast<int>(c) == r.component[cur]))
            total -= dearest[c];
    return {breaks, total, density};
}

// pair scoring

// one row order as net ids by position
struct Layout {
    std::vector<int> gates;
    std::vector<int> steps;  // columns after the previous gate or the row end
    std::vector<int> left, right;
    std::vector<bool> start, end;
};

Layout lay_out(const Row& row, const Sequence& sequence, const ColumnSteps& steps)
{
    Layout layout;
    for (size_t i = 0; i < sequence.size(); ++i) {
        const Step& s = sequence[i];
        layout.gates.push_back(row.groups[s.group].gate);
        layout.steps.push_back(i == 0 ? end_room : s.start ? steps.broken : row.cost[s.from]);
        layout.left.push_back(row.nets[s.from]);
        layout.right.push_back(row.nets[s.to]);
        layout.start.push_back(s.start);
        layout.end.push_back(i + 1 == sequence.size() || sequence[i + 1].start);
    }
    return layout;
}

// matched positions of a longest common subsequence
std::vector<std::pair<size_t, size_t>> common_gates(const std::vector<int>& a, const std::vector<int>& b)
{
    size_t n = a.size(), m = b.size();
    std::vector<int> suffix((n + 1) * (m + 1), 0);
    auto at = [&](size_t i, size_t j) -> int& { return suffix[i * (m + 1) + j]; };
    for (size_t i = n; i-- > 0;)
        for (size_t j = m; j-- > 0;)
            at(i, j) = a[i] == b[j] ? at(i + 1, j + 1) + 1 : std::max(at(i + 1, j), at(i, j + 1));

    std::vector<std::pair<size_t, size_t>> matches;
    size_t i = 0, j = 0;
    while (i < n && j < m) {
        if (a[i] == b[j] && at(i, j) == at(i + 1, j + 1) + 1)
            matches.emplace_back(i++, j++);
        else if (at(i + 1, j) >= at(i, j + 1))
            ++i;
        else
            ++j;
    }
    return matches;
}

// columns, misaligned gates and density of one pair; breaks are added by the caller
OrderScore score_pair(const Layout& n, const Layout& p, int pairable, size_t nets)
{
    OrderScore score;
    auto matches = common_gates(n.gates, p.gates);
    score.misaligned = pairable - static_cast<int>(matches.size());

    // gate columns, aligned gates at the later of their two columns
    std::vector<int> xn(n.gates.size()), xp(p.gates.size());
    size_t i = 0, j = 0;
    int last_n = 0, last_p = 0;
    auto place = [](const Layout& row, std::vector<int>& x, size_t& k, int& last, size_t upto) {
        for (; k < upto; ++k)
            last = x[k] = last + row.steps[k];
    };
    for (auto [a, b] : matches) {
        place(n, xn, i, last_n, a);
        place(p, xp, j, last_p, b);
        last_n = last_p = xn[a] = xp[b] = std::max(last_n + n.steps[a], last_p + p.steps[b]);
        i = a + 1;
        j = b + 1;
    }
    place(n, xn, i, last_n, n.gates.size());
    place(p, xp, j, last_p, p.gates.size());
    score.columns = n.gates.empty() && p.gates.empty() ? 0 : std::max(last_n, last_p) + end_room;

    // net spans
    Spans spans(nets);
    auto mark_row = [&](const Layout& row, const std::vector<int>& x) {
        for (size_t k = 0; k < row.gates.size(); ++k) {
            spans.mark(row.gates[k], x[k]);
            spans.mark(row.left[k], row.start[k] ? x[k] - 1 : (x[k - 1] + x[k]) / 2);
            if (row.end[k])
                spans.mark(row.right[k], x[k] + 1);
        }
    };
    mark_row(n, xn);
    mark_row(p, xp);
    score.density = spans.total();
    return score;
}

RowKey evaluate(const Row& row, const Sequence& sequence, const ColumnSteps& steps)
{
    if (sequence.empty())
        return {};
    int islands = 0;
    for (const Step& s : sequence)
        islands += s.start ? 1 : 0;
    OrderScore alone = score_pair(lay_out(row, sequence, steps), {}, 0, row.net_count);
    return {islands - 1, alone.columns, alone.density};
}

// exact search

// Depth-first search of trail covers. The first pass ranks by breaks and
// columns only and proves them; the second looks among the ties for less
// density, and running out of nodes there only ends the refinement.
class ExactSearch {
public:
    ExactSearch(const Row& row, const ColumnSteps& steps, Kept& kept, RowKey floor, bool by_density)
        : row_(row), steps_(steps), kept_(kept), floor_(floor), by_density_(by_density), used_(row.groups.size(), 0),
          gates_left_(row.net_count, 0), spans_(row.net_count), left_(row.edges)
    {
        for (const Group& g : row.groups)
            gates_left_[g.gate] += static_cast<int>(g.members.size());
    }

    // false when the node budget ran out
    bool run()
    {
        visit(-1);
        return !overflow_;
    }

private:
    bool worth(const Remaining& r, int cur) const
    {
        if (!kept_.full())
            return true;
        RowKey least = bound(row_, steps_, r, cur, islands_, columns_, by_density_ ? least_density(r, cur) : 0);
        RowKey worst = kept_.worst();
        if (!by_density_)
            worst.density = 0;
        return least < worst;
    }

    // A net with fingers still to come reaches at least the last of them: the
    // k-th finger from here has its gate k steps on and its sides one step back.
    long least_density(const Remaining& r, int cur) const
    {
        int x = end_room + columns_;
        int step = steps_.broken;
        for (size_t v = 0; v < r.degree.size(); ++v)
            if (r.degree[v] > 0)
                step = std::min(step, row_.cost[v]);

        long total = spans_.total();
        for (size_t v = 0; v < r.degree.size(); ++v) {
            int fingers = 0;
            for (int g : row_.incident[v])
                fingers += static_cast<int>(row_.groups[g].members.size()) - used_[g];
            if (fingers > 0)
                total += spans_.stretch(row_.nets[v], x + (fingers - 1) * step);
            else if (static_cast<int>(v) == cur)
                total += spans_.stretch(row_.nets[v], x + 1);
        }
        for (size_t net = 0; net < gates_left_.size(); ++net)
            if (gates_left_[net] > 0)
                total += spans_.stretch(static_cast<int>(net), x + gates_left_[net] * step);
        return total;
    }

    void visit(int cur)
    {
        if (stop_)
            return;
        if (++nodes_ > (by_density_ ? refine_budget : node_budget)) {
            overflow_ = stop_ = true;
            return;
        }
        if (left_ == 0) {
            size_t point = spans_.point();
            spans_.mark(row_.nets[sequence_.back().to], end_room + columns_ + 1);
            kept_.offer(sequence_, {islands_ - 1, 2 * end_room + columns_, spans_.total()});
            spans_.undo(point);
            const RowKey& worst = kept_.worst();
            stop_ = kept_.full() && worst.breaks == floor_.breaks && worst.columns == floor_.columns &&
                    (!by_density_ || worst.density == floor_.density);
            return;
        }
        Remaining r = analyse(row_, used_);
        if (!worth(r, cur))
            return;

        // a trail goes on while it can; ending it early never saves a break
        if (cur >= 0 && r.degree[cur] > 0) {
            for (int g : row_.incident[cur])
                if (used_[g] < static_cast<int>(row_.groups[g].members.size()))
                    extend(g, cur, false);
            return;
        }

        // new trails start at odd vertices where the component has them
        for (size_t v = 0; v < r.degree.size(); ++v) {
            if (r.degree[v] == 0 || (r.odd[r.component[v]] > 0 && r.degree[v] % 2 == 0))
                continue;
            for (int g : row_.incident[v])
                if (used_[g] < static_cast<int>(row_.groups[g].members.size()))
                    extend(g, static_cast<int>(v), true);
        }
    }

    void extend(int group, int from, bool start)
    {
        int to = row_.groups[group].other(from);
        int step = start ? (islands_ > 0 ? steps_.broken : 0) : row_.cost[from];
        int before = end_room + columns_, x = before + step;
        size_t point = spans_.point();
        spans_.mark(row_.groups[group].gate, x);
        if (!start) {
            spans_.mark(row_.nets[from], (before + x) / 2);
        } else {
            if (islands_ > 0)
                spans_.mark(row_.nets[sequence_.back().to], before + 1);
            spans_.mark(row_.nets[from], x - 1);
        }
        sequence_.push_back(Step{group, from, to, start});
        ++used_[group];
        --gates_left_[row_.groups[group].gate];
        --left_;
        columns_ += step;
        islands_ += start ? 1 : 0;
        visit(to);
        islands_ -= start ? 1 : 0;
        columns_ -= step;
        ++left_;
        ++gates_left_[row_.groups[group].gate];
        --used_[group];
        sequence_.pop_back();
        spans_.undo(point);
    }

    const Row& row_;
    const ColumnSteps& steps_;
    Kept& kept_;
    RowKey floor_;
    bool by_density_ = false;
    std::vector<int> used_;
    std::vector<int> gates_left_;  // per net
    Spans spans_;
    Sequence sequence_;
    int left_ = 0;
    int islands_ = 0;
    int columns_ = 0;
    long nodes_ = 0;
    bool stop_ = false;
    bool overflow_ = false;
};

// greedy search

bool is_bridge(const Row& row, std::vector<int>& used, int group)
{
    const Group& g = row.groups[group];
    if (g.a == g.b || used[group] + 1 < static_cast<int>(g.members.size()))
        return false;
    ++used[group];
    Remaining r = analyse(row, used);
    --used[group];
    return r.component[g.a] != r.component[g.b];
}

void greedy_search(const Row& row, const ColumnSteps& steps, const OrderOptions& options, Kept& kept, RowKey floor)
{
    // modulo rather than a distribution, whose output differs between libraries
    std::mt19937 random(options.seed);
    auto pick = [&](const std::vector<int>& choices) { return choices[random() % choices.size()]; };

    for (int iteration = 0; iteration < options.greedy_iterations; ++iteration) {
        std::vector<int> used(row.groups.size(), 0);
        Sequence sequence;
        int cur = -1;
        for (int left = row.edges; left > 0; --left) {
            Remaining r = analyse(row, used);
            bool start = cur < 0 || r.degree[cur] == 0;
            if (start) {
                std::vector<int> odd, any;
                for (size_t v = 0; v < r.degree.size(); ++v) {
                    if (r.degree[v] > 0)
                        any.push_back(static_cast<int>(v));
                    if (r.degree[v] % 2 == 1)
                        odd.push_back(static_cast<int>(v));
                }
                cur = pick(odd.empty() ? any : odd);
            }

            // Fleury: cross a bridge only when nothing else is left
            std::vector<int> open, safe;
            for (int g : row.incident[cur]) {
                if (used[g] == static_cast<int>(row.groups[g].members.size()))
                    continue;
                open.push_back(g);
                if (!is_bridge(row, used, g))
                    safe.push_back(g);
            }
            int g = pick(safe.empty() ? open : safe);
            int to = row.groups[g].other(cur);
            sequence.push_back(Step{g, cur, to, start});
            ++used[g];
            cur = to;
        }
        kept.offer(sequence, evaluate(row, sequence, steps));
        if (kept.full() && kept.worst() == floor)
            break;
    }
}

// best orders of one row; exact is cleared when the greedy search decided them
Kept order_row(const Row& row, const ColumnSteps& steps, const OrderOptions& options, bool& exact)
{
    Kept kept;
    if (row.edges == 0) {
        kept.offer({}, {});
        return kept;
    }
    std::vector<int> none(row.groups.size(), 0);
    Remaining all = analyse(row, none);
    RowKey floor = bound(row, steps, all, -1, 0, 0, 0);

    if (row.devices <= options.exact_limit && ExactSearch(row, steps, kept, floor, false).run()) {
        ExactSearch(row, steps, kept, floor, true).run();
        return kept;
    }
    exact = false;
    greedy_search(row, steps, options, kept, floor);
    return kept;
}

RowOrder to_row_order(const Row& row, const Sequence& sequence)
{
    RowOrder order;
    std::vector<size_t> next(row.groups.size(), 0);
    for (const Step& s : sequence) {
        if (s.start)
            order.islands.emplace_back();
        size_t index = row.groups[s.group].members[next[s.group]++];
        order.islands.back().push_back(OrderedFinger{index, row.left[index] != s.from});
    }
    return order;
}

}  // namespace

std::set<std::string> uncontacted_nets(const std::vector<Finger>& n, const std::vector<Finger>& p,
                                       const std::vector<std::string>& outside_nets)
{
    std::map<std::string, int> sides;
    for (const auto* row : {&n, &p})
        for (const Finger& f : *row) {
            ++sides[f.left];
            ++sides[f.right];
        }
    std::set<std::string> outside(outside_nets.begin(), outside_nets.end());
    for (const auto* row : {&n, &p})
        for (const Finger& f : *row)
            outside.insert(f.gate);
    std::set<std::string> bare;
    for (const auto& [net, count] : sides)
        if (count == 2 && !outside.count(net))
            bare.insert(net);
    return bare;
}

PairOrder order_rows(const std::vector<Finger>& n, const std::vector<Finger>& p, const ColumnSteps& steps,
                     const std::vector<std::string>& outside_nets, const OrderOptions& options)
{
    return order_candidates(n, p, steps, outside_nets, 1, options).front();
}

std::vector<PairOrder> order_candidates(const std::vector<Finger>& n, const std::vector<Finger>& p,
                                        const ColumnSteps& steps, const std::vector<std::string>& outside_nets,
                                        size_t count, const OrderOptions& options)
{
    if (count == 0)
        throw ZgsError("order: no candidate asked for");
    check_options(steps, outside_nets, options);
    check_row(n, MosType::N, "N");
    check_row(p, MosType::P, "P");
    std::set<std::string> n_devices;
    for (const Finger& f : n)
        n_devices.insert(f.device);
    for (const Finger& f : p)
        if (n_devices.count(f.device))
            throw ZgsError("device " + f.device + " is in both rows");

    // net ids in name order
    std::map<std::string, int> ids;
    for (const auto* row : {&n, &p})
        for (const Finger& f : *row)
            for (const std::string* net : {&f.gate, &f.left, &f.right})
                ids.emplace(*net, 0);
    for (const std::string& net : outside_nets)
        ids.emplace(net, 0);
    int next_id = 0;
    for (auto& [net, id] : ids)
        id = next_id++;

    // diffusion joining exactly two sides and nothing else needs no contact
    std::set<std::string> bare = uncontacted_nets(n, p, outside_nets);
    std::vector<bool> contacted(ids.size(), true);
    for (const auto& [net, id] : ids)
        contacted[id] = bare.count(net) == 0;

    Row rows[2] = {build_row(n, ids, contacted, steps), build_row(p, ids, contacted, steps)};
    PairOrder result;
    Kept kept[2] = {order_row(rows[0], steps, options, result.exact), order_row(rows[1], steps, options, result.exact)};

    // gate pairs that could share a column
    std::map<int, int> n_gates, p_gates;
    for (const Group& g : rows[0].groups)
        n_gates[g.gate] += static_cast<int>(g.members.size());
    for (const Group& g : rows[1].groups)
        p_gates[g.gate] += static_cast<int>(g.members.size());
    int pairable = 0;
    for (auto [net, count] : n_gates)
        if (p_gates.count(net))
            pairable += std::min(count, p_gates[net]);

    std::vector<Layout> layouts[2];
    for (int r = 0; r < 2; ++r)
        for (const Candidate& c : kept[r].list())
            layouts[r].push_back(lay_out(rows[r], c.sequence, steps));

    // pairs by score; the earlier pair wins a tie
    struct Scored {
        OrderScore score;
        size_t n, p;
    };
    std::vector<Scored> scored;
    for (size_t i = 0; i < layouts[0].size(); ++i)
        for (size_t j = 0; j < layouts[1].size(); ++j) {
            OrderScore score = score_pair(layouts[0][i], layouts[1][j], pairable, ids.size());
            score.breaks = kept[0].list()[i].key.breaks + kept[1].list()[j].key.breaks;
            scored.push_back({score, i, j});
        }
    if (scored.empty())
        scored.push_back({OrderScore{}, 0, 0});
    std::stable_sort(scored.begin(), scored.end(), [](const Scored& a, const Scored& b) { return a.score < b.score; });
    std::vector<PairOrder> candidates;
    for (size_t k = 0; k < scored.size() && k < count; ++k) {
        PairOrder candidate = result;
        candidate.score = scored[k].score;
        if (!layouts[0].empty())
            candidate.n = to_row_order(rows[0], kept[0].list()[scored[k].n].sequence);
        if (!layouts[1].empty())
            candidate.p = to_row_order(rows[1], kept[1].list()[scored[k].p].sequence);
        candidates.push_back(candidate);
    }
    return candidates;
}

}  // namespace zgs
