#include "place/place.hpp"

#include <algorithm>
#include <map>
#include <set>
#include <tuple>

#include "geom/error.hpp"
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

    // every candidate order and pairing, narrowest first; an earlier one wins a tie
    struct Layout {
        int last;
        size_t pairs;
        std::vector<RowGate> n, p;
    };
    std::vector<Layout> layouts;
    for (const PairOrder& order : candidates) {
        std::vector<RowGate> n_order = row_gates(plan_of(order.n, n_fingers), fr.n_margin);
        std::vector<RowGate> p_order = row_gates(plan_of(order.p, p_fingers), fr.p_margin);
        for (const Pairs& pairs : pairings(n_order, p_order)) {
            Layout layout{0, pairs.size(), n_order, p_order};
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
            if (std::none_of(layouts.begin(), layouts.end(), same))
                layouts.push_back(layout);
        }
    }
    std::stable_sort(layouts.begin(), layouts.end(), [](const Layout& a, const Layout& b) {
        return a.last != b.last ? a.last < b.last : a.pairs > b.pairs;
    });
    placed.variants = static_cast<int>(layouts.size());
    if (options.variant < 0 || options.variant >= placed.variants)
        throw ZgsError(cell.name + ": placement variant " + std::to_string(options.variant) + " of " +
                       std::to_string(placed.variants) + " asked for");
    std::vector<RowGate> ng = layouts[options.variant].n, pg = layouts[options.variant].p;

    // cell width from the last Activ end
    Coord right = 0;
    auto last_end = [&](const std::vector<RowGate>& row, Coord margin) {
        if (!row.empty())
            right = std::max(right, fr.column_x(row.back().column) + fr.gate_right(row.back().finger.l) + end_reach + margin);
    };
    last_end(ng, fr.n_margin);
    last_end(pg, fr.p_margin);
    placed.width = ceil_div(right, site) * site + options.extra_sites * site;

    // gate contact rows between the strips
    std::vector<Coord> window;
    for (Coord y : fr.m1_tracks)
        if (y >= fr.poly_window_lo && y <= fr.poly_window_hi)
            window.push_back(y);
    if (window.empty())
        throw ZgsError("template: no Metal1 track lies in the gate contact window");

    // devices
    Coord min_strip = r.on_grid(ceil_div(r.area_nm2("M1_d"), r.nm("M1_a")));
    auto draw_row = [&](const std::vector<RowGate>& row, MosType type) {
        bool is_n = type == MosType::N;
        auto strip_y0 = [&](Coord w) { return is_n ? fr.n_y0 : fr.p_y1 - w; };
        auto add_terminal = [&](const std::string& net, Coord x, Coord h) {
            Coord y0 = strip_y0(h);
            Coord span = (h - 2 * cnt_c - cnt);
            int count = static_cast<int>(span / (cnt + r.nm("Cnt_b"))) + 1;
            Coord total = count * cnt + (count - 1) * r.nm("Cnt_b");
            Coord lo = y0 + (h - total) / 2;
            lo = grid_floor(lo, fr.grid);
            for (int c = 0; c < count; ++c) {
                Coord cy = lo + c * (cnt + r.nm("Cnt_b"));
                placed.shapes.push_back({Layer::Cont, centred(x, cy + cnt / 2, cnt, cnt, fr.grid), net});
            }
            Coord strap_x0 = grid_floor(x - r.nm("M1_a") / 2, fr.grid);
            Rect m{strap_x0, lo - r.nm("M1_c1"), strap_x0 + r.nm("M1_a"), lo + total + r.nm("M1_c1")};
            // long enough for M1_d and reaching a track, grown towards the gap
            auto covers_track = [&](const Rect& s) {
                for (Coord t : fr.m1_tracks) {
                    Rect wire = centred(x, t, r.nm("M1_a"), r.nm("M1_a"), fr.grid);
                    if (wire.y0 >= s.y0 && wire.y1 <= s.y1)
                        return true;
                }
                return false;
            };
            while (m.height() < min_strip || !covers_track(m)) {
                if (is_n)
                    m.y1 += fr.grid;
                else
                    m.y0 -= fr.grid;
            }
            if (net == "VSS" && is_n)
                m.y0 = -fr.rail_half;
            if (net == "VDD" && !is_n)
                m.y1 = fr.height + fr.rail_half;
            if (is_supply(net) && (net == "VSS") != is_n)
                throw ZgsError("net " + net + " on a source or drain of the other row is not supported");
            placed.shapes.push_back({Layer::Metal1, m, net});
            placed.terminals.push_back({type, net, x, m});
        };
        for (size_t k = 0; k < row.size(); ++k) {
            const RowGate& g = row[k];
            Coord x = fr.column_x(g.column);
            Coord gx0 = x - fr.gate_left(g.finger.l), gx1 = x + fr.gate_right(g.finger.l);
            Coord y0 = strip_y0(g.finger.w);
            Rect activ{gx0, y0, gx1, y0 + g.finger.w};
            placed.shapes.push_back({Layer::Activ, activ, ""});

            // diffusion to the left
            if (!g.island_start) {
                const RowGate& p = row[k - 1];
                Coord px = fr.column_x(p.column), px1 = px + fr.gate_right(p.finger.l);
                Coord mid = grid_floor((px + x) / 2, fr.grid);
                placed.shapes.push_back({Layer::Activ, {px1, strip_y0(p.finger.w), mid, strip_y0(p.finger.w) + p.finger.w}, ""});
                placed.shapes.push_back({Layer::Activ, {mid, y0, gx0, y0 + g.finger.w}, ""});
                if (contacted(g.finger.left))
                    add_terminal(g.finger.left, mid, std::min(p.finger.w, g.finger.w));
            } else {
                Coord cx = gx0 - cnt_f - cnt / 2;
                placed.shapes.push_back({Layer::Activ, {gx0 - end_reach, y0, gx0, y0 + g.finger.w}, ""});
                add_terminal(g.finger.left, cx, g.finger.w);
            }
            // diffusion end to the right
            if (k + 1 == row.size() || row[k + 1].island_start) {
                Coord cx = gx1 + cnt_f + cnt / 2;
                placed.shapes.push_back({Layer::Activ, {gx1, y0, gx1 + end_reach, y0 + g.finger.w}, ""});
                add_terminal(g.finger.right, cx, g.finger.w);
            }

            // gate poly with its stub to the contact window
            Coord py0 = activ.y0 - r.nm("Gat_c"), py1 = activ.y1 + r.nm("Gat_c");
            if (is_n)
                py1 = std::max(py1, centred(x, window.front(), r.nm("Gat_a"), r.nm("Gat_a"), fr.grid).y1);
            else
                py0 = std::min(py0, centred(x, window.back(), r.nm("Gat_a"), r.nm("Gat_a"), fr.grid).y0);
            Rect poly{gx0, py0, gx1, py1};
            placed.shapes.push_back({Layer::GatPoly, poly, g.finger.gate});
            placed.gates.push_back({g.finger, g.column, x, activ, poly});
        }
    };
    draw_row(ng, MosType::N);
    draw_row(pg, MosType::P);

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
