#include "place/place.hpp"

#include <algorithm>
#include <map>
#include <set>
#include <tuple>

#include "geom/error.hpp"
#include "compact/compact.hpp"
#include "place/order.hpp"

namespace zgs {

namespace {

Coord ceil_div(Coord a, Coord b) { return (a + b - 1) / b; }

struct RowPlan {
    std::vector<std::vector<Finger>> islands;
};

struct RowGate {
    Finger finger;
    int min_gap = 0;      // columns after the previous gate, or first column
    bool island_start = true;
    int column = -1;
};

}  // namespace

std::vector<Finger> split_fingers(const Device& device, const Frame& frame)
{
    Coord strip = device.type == MosType::N ? frame.n_y1 - frame.n_y0 : frame.p_y1 - frame.p_y0;
    int per_copy = std::max<int>(device.ng, static_cast<int>(ceil_div(device.w, strip)));
    Coord w = grid_floor(device.w / per_copy, frame.grid);
    if (w < frame.contactable)
        throw ZgsError("device " + device.name + ": finger width " + std::to_string(w) +
                       " nm is below the contactable Activ width " + std::to_string(frame.contactable) +
                       " nm (Cnt_a + 2 Cnt_c)");
    std::vector<Finger> fingers;
    for (int copy = 0; copy < device.m; ++copy)
        for (int i = 0; i < per_copy; ++i) {
            Finger f;
            f.device = device.name;
            f.type = device.type;
            f.gate = device.gate;
            f.left = i % 2 == 0 ? device.source : device.drain;
            f.right = i % 2 == 0 ? device.drain : device.source;
            f.w = w;
            f.l = device.l;
            fingers.push_back(f);
        }
    return fingers;
}

std::vector<std::pair<size_t, size_t>> bridge_pairs(const std::vector<std::string>& nets,
                                                    const std::vector<bool>& folded,
                                                    const std::set<std::string>& inner)
{
    if (folded.size() != nets.size())
        throw ZgsError("bridge_pairs: " + std::to_string(folded.size()) + " folded marks for " +
                       std::to_string(nets.size()) + " contacts");
    std::vector<std::pair<size_t, size_t>> pairs;
    size_t free_from = 0;
    for (size_t i = 0; i + 2 < nets.size(); ++i) {
        if (i < free_from || nets[i] != nets[i + 2] || nets[i + 1] == nets[i] || !folded[i + 1] ||
            !inner.count(nets[i]))
            continue;
        pairs.emplace_back(i, i + 2);
        free_from = i + 2;
    }
    return pairs;
}

namespace {

// A folded device of a series stack leaves its inner net on two contacts with the device's
// middle contact between them. They are joined by a Metal1 bridge on the first track clear of
// the straps, because the router would otherwise need Metal2 over the whole stack for it.
void draw_bridges(PlacedCell& placed, const Technology& tech, const std::vector<std::string>& outside)
{
    const RuleTable& r = tech.rules;
    const Frame& fr = placed.frame;
    Coord m1 = r.nm("M1_a");
    std::set<std::string> inner;
    for (const auto& t : placed.terminals)
        if (!is_supply(t.net) && std::find(outside.begin(), outside.end(), t.net) == outside.end())
            inner.insert(t.net);
    Spacing spacing(r);
    int bridges = 0;
    for (auto type : {MosType::N, MosType::P}) {
        bool is_n = type == MosType::N;
        std::vector<size_t> row;
        for (size_t i = 0; i < placed.terminals.size(); ++i)
            if (placed.terminals[i].type == type)
                row.push_back(i);
        std::stable_sort(row.begin(), row.end(),
                         [&](size_t a, size_t b) { return placed.terminals[a].x < placed.terminals[b].x; });
        std::vector<const PlacedGate*> gates;
        for (const PlacedGate& g : placed.gates)
            if (g.finger.type == type)
                gates.push_back(&g);
        std::stable_sort(gates.begin(), gates.end(), [](const PlacedGate* a, const PlacedGate* b) { return a->x < b->x; });
        std::vector<std::string> nets;
        std::vector<bool> folded;
        for (size_t i : row) {
            const DiffusionTerminal& t = placed.terminals[i];
            nets.push_back(t.net);
            auto right = std::upper_bound(gates.begin(), gates.end(), t.x, [](Coord x, const PlacedGate* g) { return x < g->x; });
            folded.push_back(right != gates.begin() && right != gates.end() &&
                             (*(right - 1))->finger.device == (*right)->finger.device);
        }
        for (auto [a, c] : bridge_pairs(nets, folded, inner)) {
            DiffusionTerminal& left = placed.terminals[row[a]];
            DiffusionTerminal& right = placed.terminals[row[c]];
            const DiffusionTerminal& middle = placed.terminals[row[a + 1]];
            Coord bar_y0 = -1;
            if (is_n) {
                Coord clear = middle.metal.y1 + r.nm("M1_b");
                for (Coord y : fr.m1_tracks)
                    if (bar_y0 < 0 && grid_floor(y - m1 / 2, fr.grid) >= clear)
                        bar_y0 = grid_floor(y - m1 / 2, fr.grid);
            } else {
                Coord clear = middle.metal.y0 - r.nm("M1_b");
                for (Coord y : fr.m1_tracks)
                    if (grid_floor(y - m1 / 2, fr.grid) + m1 <= clear)
                        bar_y0 = grid_floor(y - m1 / 2, fr.grid);
            }
            if (bar_y0 < 0)
                continue;
            Rect bar{left.metal.x0, bar_y0, right.metal.x1, bar_y0 + m1};
            auto leg = [&](const Rect& strap) {
                return is_n ? Rect{strap.x0, strap.y0, strap.x1, std::max(strap.y1, bar.y1)}
                            : Rect{strap.x0, std::min(strap.y0, bar.y0), strap.x1, strap.y1};
            };
            Rect left_leg = leg(left.metal), right_leg = leg(right.metal);
            bool clear = true;
            for (const Shape& other : placed.shapes)
                if (other.layer == Layer::Metal1 && other.net != left.net)
                    for (const Rect& piece : {bar, left_leg, right_leg})
                        if (closer_than(piece, other.rect, spacing.between(Layer::Metal1, piece, other.rect)))
                            clear = false;
            if (!clear)
                continue;
            for (Shape& strap : placed.shapes)
                if (strap.layer == Layer::Metal1 && strap.net == left.net) {
                    if (strap.rect == left.metal)
                        strap.rect = left_leg;
                    else if (strap.rect == right.metal)
                        strap.rect = right_leg;
                }
            left.metal = left_leg;
            right.metal = right_leg;
            placed.shapes.push_back({Layer::Metal1, bar, left.net});
            left.bridge = right.bridge = left.bridge >= 0 ? left.bridge : bridges++;
        }
    }
}

}  // namespace

PlacedCell place_cell(const Subckt& cell, const Technology& tech, const PlaceOptions& options)
{
    const RuleTable& r = tech.rules;
    PlacedCell placed;
    placed.name = cell.name;
    placed.frame = make_frame(tech, options.frame);
    placed.extra_sites = options.extra_sites;
    const Frame& fr = placed.frame;
    Coord site = fr.site;

    if (cell.devices.empty())
        throw ZgsError(cell.name + ": no devices");
    for (const Device& d : cell.devices) {
        if (d.l < r.nm("Gat_a"))
            throw ZgsError("device " + d.name + ": length " + std::to_string(d.l) + " nm is below Gat_a");
        if (d.l % fr.grid != 0)
            throw ZgsError("device " + d.name + ": length " + std::to_string(d.l) +
                           " nm is off the manufacturing grid of " + std::to_string(fr.grid) + " nm");
    }

    std::vector<Finger> n_fingers, p_fingers;
    for (const Device& d : cell.devices) {
        auto fingers = split_fingers(d, fr);
        auto& row = d.type == MosType::N ? n_fingers : p_fingers;
        row.insert(row.end(), fingers.begin(), fingers.end());
    }
    std::vector<std::string> outside;
    for (const Port& port : cell.ports)
        outside.push_back(port.name);
    for (const Device& d : cell.devices)
        outside.push_back(d.gate);
    std::set<std::string> bare = uncontacted_nets(n_fingers, p_fingers, outside);
    auto contacted = [&](const std::string& net) { return bare.count(net) == 0; };

    // minimum column steps from the rules
    Coord cnt = r.nm("Cnt_a"), cnt_f = r.nm("Cnt_f"), cnt_c = r.nm("Cnt_c");
    Coord end_reach = cnt_f + cnt + cnt_c;  // gate edge to the Activ end
    auto row_gates = [&](const RowPlan& plan, Coord margin) {
        std::vector<RowGate> gates;
        for (size_t k = 0; k < plan.islands.size(); ++k) {
            const auto& island = plan.islands[k];
            for (size_t i = 0; i < island.size(); ++i) {
                RowGate g;
                g.finger = island[i];
                g.island_start = i == 0;
                Coord left = fr.gate_left(g.finger.l);
                if (gates.empty()) {
                    Coord x = margin + end_reach + left;
                    g.min_gap = static_cast<int>(ceil_div(std::max<Coord>(0, x - site / 2), site));
                } else if (i == 0) {
                    Coord prev = fr.gate_right(gates.back().finger.l);
                    Coord dx = prev + 2 * end_reach + r.nm("Act_b") + left;
                    g.min_gap = static_cast<int>(ceil_div(dx, site));
                } else {
                    Coord prev = fr.gate_right(gates.back().finger.l);
                    bool c = contacted(g.finger.left);
                    Coord dx = c ? prev + 2 * cnt_f + cnt + left : prev + r.nm("Gat_b") + left;
                    g.min_gap = static_cast<int>(ceil_div(dx, site));
                }
                gates.push_back(g);
            }
        }
        return gates;
    };
    // diffusion order from Euler trails, with the column steps of the rules
    ColumnSteps steps;
    Coord gate = r.nm("Gat_a");
    steps.uncontacted = static_cast<int>(ceil_div(gate + r.nm("Gat_b"), site));
    steps.contacted = static_cast<int>(ceil_div(gate + 2 * cnt_f + cnt, site));
    steps.broken = static_cast<int>(ceil_div(gate + 2 * end_reach + r.nm("Act_b"), site));
    std::vector<PairOrder> candidates = order_candidates(n_fingers, p_fingers, steps, outside, 8, options.order);
    auto plan_of = [](const RowOrder& row, const std::vector<Finger>& fingers) {
        RowPlan plan;
        for (const auto& island : row.islands) {
            std::vector<Finger> placed_island;
            for (const OrderedFinger& f : island) {
                Finger finger = fingers.at(f.index);
                if (f.flipped)
                    std::swap(finger.left, finger.right);
                placed_island.push_back(finger);
            }
            plan.islands.push_back(placed_island);
        }
        return plan;
    };
    // columns: pair N and P gates of one net, keep unlike gates out of a shared column
    using Pairs = std::vector<std::pair<size_t, size_t>>;
    auto assign = [&](const Pairs& pairs, std::vector<RowGate>& nrow, std::vector<RowGate>& prow) {
        std::map<int, std::string> n_at, p_at;
        auto earliest = [](const std::vector<RowGate>& row, size_t i) {
            return i == 0 ? row[0].min_gap : row[i - 1].column + row[i].min_gap;
        };
        auto clash = [](int c, const std::string& net, const std::map<int, std::string>& other) {
            auto it = other.find(c);
            return it != other.end() && it->second != net;
        };
        auto put = [&](std::vector<RowGate>& row, size_t i, std::map<int, std::string>& own,
                       const std::map<int, std::string>& other) {
            int c = earliest(row, i);
            while (clash(c, row[i].finger.gate, other))
                ++c;
            row[i].column = c;
            own[c] = row[i].finger.gate;
        };
        size_t i = 0, k = 0;
        for (const auto& [pi, pk] : pairs) {
            for (; i < pi; ++i)
                put(nrow, i, n_at, p_at);
            for (; k < pk; ++k)
                put(prow, k, p_at, n_at);
            int c = std::max(earliest(nrow, i), earliest(prow, k));
            const std::string& net = nrow[i].finger.gate;
            while (clash(c, net, p_at) || clash(c, net, n_at))
                ++c;
            nrow[i].column = prow[k].column = c;
            n_at[c] = p_at[c] = net;
            ++i;
            ++k;
        }
        for (; i < nrow.size(); ++i)
            put(nrow, i, n_at, p_at);
        for (; k < prow.size(); ++k)
            put(prow, k, p_at, n_at);
        int last = 0;
        for (const auto* row : {&nrow, &prow})
            if (!row->empty())
                last = std::max(last, row->back().column);
        return last;
    };

    // pairings of a row order: the longest common subsequence, the first later match, none
    auto pairings = [](const std::vector<RowGate>& ng, const std::vector<RowGate>& pg) {
        Pairs first_match, common;
        for (size_t i = 0, k = 0; i < ng.size(); ++i)
            for (size_t q = k; q < pg.size(); ++q)
                if (pg[q].finger.gate == ng[i].finger.gate) {
                    first_match.push_back({i, q});
                    k = q + 1;
                    break;
                }
        std::vector<std::vector<int>> table(ng.size() + 1, std::vector<int>(pg.size() + 1, 0));
        for (size_t i = ng.size(); i-- > 0;)
            for (size_t k = pg.size(); k-- > 0;)
                table[i][k] = ng[i].finger.gate == pg[k].finger.gate ? table[i + 1][k + 1] + 1
                                                                     : std::max(table[i + 1][k], table[i][k + 1]);
        for (size_t i = 0, k = 0; i < ng.size() && k < pg.size();) {
            if (ng[i].finger.gate == pg[k].finger.gate && table[i][k] == table[i + 1][k + 1] + 1) {
                common.push_back({i, k});
                ++i;
                ++k;
            } else if (table[i + 1][k] >= table[i][k + 1])
                ++i;
            else
                ++k;
        }
        return std::vector<Pairs>{common, first_match, Pairs{}};
    };

    // the cell's own frame, from its widest fingers
    Coord widest_n = 0, widest_p = 0;
    for (const Finger& f : n_fingers)
        widest_n = std::max(widest_n, f.w);
    for (const Finger& f : p_fingers)
        widest_p = std::max(widest_p, f.w);
    placed.frame = fit_frame(placed.frame, tech, widest_n, widest_p);
    std::vector<Coord> window;
    for (Coord y : fr.m1_tracks)
        if (y >= fr.poly_window_lo && y <= fr.poly_window_hi)
            window.push_back(y);
    if (window.empty())
        throw ZgsError("template: no Metal1 track lies in the gate contact window");

    // heights of a terminal's contacts and strap, and of a gate's poly
    Coord min_strip = r.on_grid(ceil_div(r.area_nm2("M1_d"), r.nm("M1_a")));
    Coord m1 = r.nm("M1_a");
    auto strip_y0 = [&](bool is_n, Coord w) { return is_n ? fr.n_y0 : fr.p_y1 - w; };
    struct TerminalY {
        std::vector<Coord> contacts;   // lower edge of each contact
        Coord strap_y0 = 0, strap_y1 = 0;
    };
    auto terminal_y = [&](const std::string& net, Coord h, bool is_n) {
        TerminalY t;
        Coord y0 = strip_y0(is_n, h);
        Coord span = h - 2 * cnt_c - cnt;
        int count = static_cast<int>(span / (cnt + r.nm("Cnt_b"))) + 1;
        Coord total = count * cnt + (count - 1) * r.nm("Cnt_b");
        Coord lo = grid_floor(y0 + (h - total) / 2, fr.grid);
        for (int c = 0; c < count; ++c)
            t.contacts.push_back(lo + c * (cnt + r.nm("Cnt_b")));
        t.strap_y0 = lo - r.nm("M1_c1");
        t.strap_y1 = lo + total + r.nm("M1_c1");
        // long enough for M1_d and reaching a track, grown towards the gap
        auto covers_track = [&]() {
            for (Coord y : fr.m1_tracks) {
                Coord w0 = grid_floor(y - m1 / 2, fr.grid);
                if (w0 >= t.strap_y0 && w0 + m1 <= t.strap_y1)
                    return true;
            }
            return false;
        };
        while (t.strap_y1 - t.strap_y0 < min_strip || !covers_track()) {
            if (is_n)
                t.strap_y1 += fr.grid;
            else
                t.strap_y0 -= fr.grid;
        }
        if (net == "VSS" && is_n)
            t.strap_y0 = -fr.rail_half;
        if (net == "VDD" && !is_n)
            t.strap_y1 = fr.height + fr.rail_half;
        if (is_supply(net) && (net == "VSS") != is_n)
            throw ZgsError("net " + net + " on a source or drain of the other row is not supported");
        return t;
    };
    auto poly_y = [&](const Finger& f) {
        bool is_n = f.type == MosType::N;
        Coord y0 = strip_y0(is_n, f.w);
        Coord py0 = y0 - r.nm("Gat_c"), py1 = y0 + f.w + r.nm("Gat_c");
        if (is_n)
            py1 = std::max(py1, centred(0, window.front(), r.nm("Gat_a"), r.nm("Gat_a"), fr.grid).y1);
        else
            py0 = std::min(py0, centred(0, window.back(), r.nm("Gat_a"), r.nm("Gat_a"), fr.grid).y0);
        return std::make_pair(py0, py1);
    };

    // x of every gate and contact of a row: contacts left of a gate and at an island's end
    struct RowGeometry {
        std::vector<Coord> gate, left, right;  // left and right hold -1 where no contact lies
    };
    struct Geometry {
        RowGeometry n, p;
        Coord width = 0, least = 0;
    };
    auto has_left = [&](const std::vector<RowGate>& row, size_t k) {
        return row[k].island_start || contacted(row[k].finger.left);
    };
    auto has_right = [&](const std::vector<RowGate>& row, size_t k) {
        return k + 1 == row.size() || row[k + 1].island_start;
    };
    auto symbolic_row = [&](const std::vector<RowGate>& row) {
        RowGeometry g;
        for (size_t k = 0; k < row.size(); ++k) {
            Coord x = fr.column_x(row[k].column);
            Coord gx0 = x - fr.gate_left(row[k].finger.l), gx1 = x + fr.gate_right(row[k].finger.l);
            g.gate.push_back(x);
            if (row[k].island_start)
                g.left.push_back(gx0 - cnt_f - cnt / 2);
            else if (contacted(row[k].finger.left))
                g.left.push_back(grid_floor((fr.column_x(row[k - 1].column) + x) / 2, fr.grid));
            else
                g.left.push_back(-1);
            g.right.push_back(has_right(row, k) ? gx1 + cnt_f + cnt / 2 : -1);
        }
        return g;
    };
    auto symbolic = [&](const std::vector<RowGate>& ng, const std::vector<RowGate>& pg) {
        Geometry g{symbolic_row(ng), symbolic_row(pg)};
        Coord right = 0;
        for (const auto& [row, margin] : {std::make_pair(&ng, fr.n_margin), std::make_pair(&pg, fr.p_margin)})
            if (!row->empty())
                right = std::max(right, fr.column_x(row->back().column) + fr.gate_right(row->back().finger.l) + end_reach + margin);
        g.least = right;
        g.width = ceil_div(right, site) * site + options.extra_sites * site;
        return g;
    };

    // compaction: each gate column and each contact becomes a column of the constraint graph
    auto compacted = [&](const std::vector<RowGate>& ng, const std::vector<RowGate>& pg) {
        Geometry sym = symbolic(ng, pg);
        struct Slot {
            Coord key;
            Column column;
            std::vector<Coord*> targets;
            Coord n_top = -1, p_bottom = -1, narrow = 0;  // poly of paired gates
        };
        std::vector<Slot> slots;
        std::map<int, size_t> gate_slot;
        // two gates on one island with unequal fingers: the wider Activ reaches Act_c past its
        // gate and keeps Gat_d from the other gate's poly
        std::vector<std::tuple<size_t, size_t, Coord, std::string>> steps;
        Geometry g = sym;
        int island_base = 0;
        for (auto [row, geo, type] : {std::make_tuple(&ng, &g.n, MosType::N), std::make_tuple(&pg, &g.p, MosType::P)}) {
            bool is_n = type == MosType::N;
            const char* row_name = is_n ? "N" : "P";
            int island = island_base - 1;
            auto contact_slot = [&](const std::string& net, Coord key, Coord h, Coord activ_h, Coord* target,
                                    const std::string& name) {
                TerminalY t = terminal_y(net, h, is_n);
                Coord y0 = strip_y0(is_n, activ_h);
                Column c{name, {}};
                c.shapes.push_back({Layer::Cont, cnt / 2, cnt - cnt / 2, t.contacts.front(), t.contacts.back() + cnt, island});
                c.shapes.push_back({Layer::Metal1, m1 / 2, m1 - m1 / 2, t.strap_y0, t.strap_y1, island});
                c.shapes.push_back({Layer::Activ, cnt / 2 + cnt_c, cnt - cnt / 2 + cnt_c, y0, y0 + activ_h, island});
                slots.push_back({key, c, {target}});
            };
            for (size_t k = 0; k < row->size(); ++k) {
                const RowGate& gate = (*row)[k];
                if (gate.island_start)
                    ++island;
                if (has_left(*row, k)) {
                    Coord h = gate.island_start ? gate.finger.w : std::min((*row)[k - 1].finger.w, gate.finger.w);
                    Coord activ_h = gate.island_start ? gate.finger.w : std::max((*row)[k - 1].finger.w, gate.finger.w);
                    contact_slot(gate.finger.left, geo->left[k], h, activ_h, &geo->left[k],
                                 std::string(row_name) + " contact " + gate.finger.left);
                }
                auto it = gate_slot.find(gate.column);
                if (it == gate_slot.end()) {
                    it = gate_slot.emplace(gate.column, slots.size()).first;
                    slots.push_back({fr.column_x(gate.column), Column{"gate " + gate.finger.gate + " in column " + std::to_string(gate.column), {}}, {}});
                }
                if (!gate.island_start && (*row)[k - 1].finger.w != gate.finger.w) {
                    const RowGate& before = (*row)[k - 1];
                    steps.emplace_back(gate_slot.at(before.column), it->second,
                                       fr.gate_right(before.finger.l) + r.nm("Act_c") + r.nm("Gat_d") + fr.gate_left(gate.finger.l),
                                       std::string("Act_c and Gat_d at a width step in the ") + row_name + " row");
                }
                Slot& slot = slots[it->second];
                Coord y0 = strip_y0(is_n, gate.finger.w);
                Coord left = fr.gate_left(gate.finger.l), right = fr.gate_right(gate.finger.l);
                auto [py0, py1] = poly_y(gate.finger);
                slot.column.shapes.push_back({Layer::Activ, left, right, y0, y0 + gate.finger.w, island});
                slot.column.shapes.push_back({Layer::GatPoly, left, right, py0, py1, island});
                slot.targets.push_back(&geo->gate[k]);
                if (is_n)
                    slot.n_top = py1;
                else
                    slot.p_bottom = py0;
                slot.narrow = slot.narrow ? std::min(slot.narrow, gate.finger.l) : gate.finger.l;
                if (has_right(*row, k)) {
                    contact_slot(gate.finger.right, geo->right[k], gate.finger.w, gate.finger.w, &geo->right[k],
                                 std::string(row_name) + " contact " + gate.finger.right);
                }
            }
            island_base = island + 1;
        }
        // paired gates: the poly that joins them across the gap
        for (auto& slot : slots)
            if (slot.n_top >= 0 && slot.p_bottom >= 0)
                slot.column.shapes.push_back({Layer::GatPoly, fr.gate_left(slot.narrow), fr.gate_right(slot.narrow),
                                              slot.n_top - fr.grid, slot.p_bottom + fr.grid, -1});
        std::vector<size_t> order(slots.size());
        for (size_t i = 0; i < order.size(); ++i)
            order[i] = i;
        std::stable_sort(order.begin(), order.end(), [&](size_t a, size_t b) { return slots[a].key < slots[b].key; });
        std::vector<int> node(slots.size());
        std::vector<Slot> sorted;
        for (size_t i = 0; i < order.size(); ++i) {
            node[order[i]] = static_cast<int>(i) + 1;
            sorted.push_back(slots[order[i]]);
        }
        slots = sorted;
        std::vector<Constraint> extra;
        for (const auto& [a, b, distance, reason] : steps)
            extra.push_back({node[a], node[b], r.on_grid(distance), reason});
        std::vector<Column> columns;
        for (const Slot& s : slots)
            columns.push_back(s.column);
        Compaction c = compact_columns(columns, r, site, options.extra_sites, extra);
        for (size_t i = 0; i < slots.size(); ++i)
            for (Coord* target : slots[i].targets)
                *target = c.x[i];
        g.least = c.least_width;
        g.width = c.width;
        return g;
    };

    // every candidate order and pairing, narrowest first; an earlier one wins a tie
    struct Layout {
        int last;
        size_t pairs;
        std::vector<RowGate> n, p;
        Geometry geometry;
    };
    std::vector<Layout> layouts;
    for (const PairOrder& order : candidates) {
        std::vector<RowGate> n_order = row_gates(plan_of(order.n, n_fingers), fr.n_margin);
        std::vector<RowGate> p_order = row_gates(plan_of(order.p, p_fingers), fr.p_margin);
        for (const Pairs& pairs : pairings(n_order, p_order)) {
            Layout layout{0, pairs.size(), n_order, p_order, {}};
            layout.last = assign(pairs, layout.n, layout.p);
            auto same = [&](const Layout& other) {
                auto key = [](const std::vector<RowGate>& row) {
                    std::vector<std::tuple<int, std::string, std::string, std::string>> k;
                    for (const RowGate& g : row)
                        k.emplace_back(g.column, g.finger.left, g.finger.gate, g.finger.right);
                    return k;
                };
                return key(other.n) == key(layout.n) && key(other.p) == key(layout.p);
            };
            if (std::none_of(layouts.begin(), layouts.end(), same)) {
                layout.geometry = options.compact ? compacted(layout.n, layout.p) : symbolic(layout.n, layout.p);
                layouts.push_back(layout);
            }
        }
    }
    std::stable_sort(layouts.begin(), layouts.end(), [&](const Layout& a, const Layout& b) {
        if (options.compact && a.geometry.width != b.geometry.width)
            return a.geometry.width < b.geometry.width;
        return a.last != b.last ? a.last < b.last : a.pairs > b.pairs;
    });
    placed.variants = static_cast<int>(layouts.size());
    if (options.variant < 0 || options.variant >= placed.variants)
        throw ZgsError(cell.name + ": placement variant " + std::to_string(options.variant) + " of " +
                       std::to_string(placed.variants) + " asked for");
    const Layout& chosen = layouts[options.variant];
    const std::vector<RowGate>& ng = chosen.n;
    const std::vector<RowGate>& pg = chosen.p;
    placed.width = chosen.geometry.width;
    placed.least_width = chosen.geometry.least;
    placed.compacted = options.compact;

    // devices
    auto draw_row = [&](const std::vector<RowGate>& row, const RowGeometry& geo, MosType type) {
        bool is_n = type == MosType::N;
        auto add_terminal = [&](const std::string& net, Coord x, Coord h) {
            TerminalY t = terminal_y(net, h, is_n);
            for (Coord y : t.contacts)
                placed.shapes.push_back({Layer::Cont, centred(x, y + cnt / 2, cnt, cnt, fr.grid), net});
            Coord strap_x0 = grid_floor(x - m1 / 2, fr.grid);
            Rect m{strap_x0, t.strap_y0, strap_x0 + m1, t.strap_y1};
            placed.shapes.push_back({Layer::Metal1, m, net});
            placed.terminals.push_back({type, net, x, m});
        };
        for (size_t k = 0; k < row.size(); ++k) {
            const RowGate& g = row[k];
            Coord x = geo.gate[k];
            Coord gx0 = x - fr.gate_left(g.finger.l), gx1 = x + fr.gate_right(g.finger.l);
            Coord y0 = strip_y0(is_n, g.finger.w);
            Rect activ{gx0, y0, gx1, y0 + g.finger.w};
            placed.shapes.push_back({Layer::Activ, activ, ""});

            // diffusion to the left
            if (!g.island_start) {
                const RowGate& p = row[k - 1];
                Coord px1 = geo.gate[k - 1] + fr.gate_right(p.finger.l);
                Coord mid = geo.left[k] >= 0 ? geo.left[k] : grid_floor((geo.gate[k - 1] + x) / 2, fr.grid);
                // the wider finger's Activ reaches Act_c past its gate
                if (p.finger.w > g.finger.w)
                    mid = std::min(std::max(mid, px1 + r.nm("Act_c")), gx0 - r.nm("Gat_d"));
                else if (p.finger.w < g.finger.w)
                    mid = std::max(std::min(mid, gx0 - r.nm("Act_c")), px1 + r.nm("Gat_d"));
                placed.shapes.push_back({Layer::Activ, {px1, strip_y0(is_n, p.finger.w), mid, strip_y0(is_n, p.finger.w) + p.finger.w}, ""});
                placed.shapes.push_back({Layer::Activ, {mid, y0, gx0, y0 + g.finger.w}, ""});
                if (geo.left[k] >= 0)
                    add_terminal(g.finger.left, geo.left[k], std::min(p.finger.w, g.finger.w));
            } else {
                Coord cx = geo.left[k];
                placed.shapes.push_back({Layer::Activ, {cx - cnt / 2 - cnt_c, y0, gx0, y0 + g.finger.w}, ""});
                add_terminal(g.finger.left, cx, g.finger.w);
            }
            // diffusion end to the right
            if (geo.right[k] >= 0) {
                Coord cx = geo.right[k];
                placed.shapes.push_back({Layer::Activ, {gx1, y0, cx - cnt / 2 + cnt + cnt_c, y0 + g.finger.w}, ""});
                add_terminal(g.finger.right, cx, g.finger.w);
            }

            // gate poly with its stub to the contact window
            auto [py0, py1] = poly_y(g.finger);
            Rect poly{gx0, py0, gx1, py1};
            placed.shapes.push_back({Layer::GatPoly, poly, g.finger.gate});
            placed.gates.push_back({g.finger, g.column, x, activ, poly});
        }
    };
    draw_row(ng, chosen.geometry.n, MosType::N);
    draw_row(pg, chosen.geometry.p, MosType::P);

    draw_bridges(placed, tech, outside);

    // poly of paired gates joined across the gap
    for (const auto& a : placed.gates)
        for (const auto& b : placed.gates)
            if (a.finger.type == MosType::N && b.finger.type == MosType::P && a.column == b.column &&
                a.finger.gate == b.finger.gate) {
                const Rect& narrow = a.finger.l <= b.finger.l ? a.poly : b.poly;
                placed.shapes.push_back({Layer::GatPoly, {narrow.x0, a.poly.y1 - fr.grid, narrow.x1, b.poly.y0 + fr.grid}, a.finger.gate});
            }

    auto frame = frame_shapes(tech, fr, placed.width);
    placed.shapes.insert(placed.shapes.begin(), frame.begin(), frame.end());
    return placed;
}

}  // namespace zgs
