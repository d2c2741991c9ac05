#include "place/place.hpp"

#include <algorithm>
#include <map>
#include <set>

#include "geom/error.hpp"

namespace zgs {

namespace {

bool is_supply(const std::string& net) { return net == "VDD" || net == "VSS"; }

Coord ceil_div(Coord a, Coord b) { return (a + b - 1) / b; }

struct RowPlan {
    std::vector<std::vector<Finger>> islands;
};

// Chain fingers so that neighbours share a diffusion net; a finger that
// cannot continue the chain starts a new island.
RowPlan chain_row(std::vector<Finger> fingers)
{
    RowPlan plan;
    std::vector<bool> used(fingers.size(), false);
    for (size_t start = 0; start < fingers.size(); ++start) {
        if (used[start])
            continue;
        std::vector<Finger> island{fingers[start]};
        used[start] = true;
        // grow at the right end, then at the left
        for (;;) {
            const std::string right = island.back().right, left = island.front().left;
            bool found = false;
            for (size_t i = 0; i < fingers.size() && !found; ++i) {
                if (used[i])
                    continue;
                Finger f = fingers[i];
                if (f.left != right && f.right == right)
                    std::swap(f.left, f.right);
                if (f.left == right) {
                    island.push_back(f);
                    used[i] = found = true;
                }
            }
            for (size_t i = 0; i < fingers.size() && !found; ++i) {
                if (used[i])
                    continue;
                Finger f = fingers[i];
                if (f.right != left && f.left == left)
                    std::swap(f.left, f.right);
                if (f.right == left) {
                    island.insert(island.begin(), f);
                    used[i] = found = true;
                }
            }
            if (!found)
                break;
        }
        plan.islands.push_back(island);
    }
    return plan;
}

// a net is contacted unless it joins exactly two diffusion sides and nothing else
std::map<std::string, int> net_uses(const Subckt& cell)
{
    std::map<std::string, int> uses;
    for (const Port& port : cell.ports)
        uses[port.name] += 2;
    for (const Device& d : cell.devices) {
        uses[d.gate] += 2;
        uses[d.drain] += 1;
        uses[d.source] += 1;
    }
    return uses;
}

struct RowGate {
    Finger finger;
    int min_gap = 0;      // columns after the previous gate, or first column
    bool contact_before = true;
    bool island_start = true;
    int column = -1;
};

}  // namespace

std::vector<Finger> split_fingers(const Device& device, const Frame& frame)
{
    Coord strip = device.type == MosType::N ? frame.n_y1 - frame.n_y0 : frame.p_y1 - frame.p_y0;
    int per_copy = std::max<int>(device.ng, static_cast<int>(ceil_div(device.w, strip)));
    Coord w = device.w / per_copy;
    w -= w % 5;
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
    for (const Device& d : cell.devices)
        if (d.l < r.nm("Gat_a"))
            throw ZgsError("device " + d.name + ": length " + std::to_string(d.l) + " nm is below Gat_a");

    std::vector<Finger> n_fingers, p_fingers;
    for (const Device& d : cell.devices) {
        auto fingers = split_fingers(d, fr);
        auto& row = d.type == MosType::N ? n_fingers : p_fingers;
        row.insert(row.end(), fingers.begin(), fingers.end());
    }
    auto uses = net_uses(cell);
    auto contacted = [&](const std::string& net) { return uses[net] != 2; };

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
                Coord half = g.finger.l / 2;
                if (gates.empty()) {
                    Coord x = margin + end_reach + half;
                    g.min_gap = static_cast<int>(ceil_div(std::max<Coord>(0, x - site / 2), site));
                } else if (i == 0) {
                    Coord prev = gates.back().finger.l / 2;
                    Coord dx = prev + 2 * end_reach + r.nm("Act_b") + half;
                    g.min_gap = static_cast<int>(ceil_div(dx, site));
                } else {
                    Coord prev = gates.back().finger.l / 2;
                    bool c = contacted(g.finger.left);
                    Coord dx = c ? prev + 2 * cnt_f + cnt + half : prev + r.nm("Gat_b") + half;
                    g.min_gap = static_cast<int>(ceil_div(dx, site));
                    g.contact_before = c;
                }
                gates.push_back(g);
            }
        }
        return gates;
    };
    RowPlan n_plan = chain_row(n_fingers), p_plan = chain_row(p_fingers);
    std::vector<RowGate> ng = row_gates(n_plan, fr.n_margin), pg = row_gates(p_plan, fr.p_margin);

    // columns: pair N and P gates of one net, keep unlike gates out of a shared column
    std::map<int, std::string> n_at, p_at;
    auto earliest = [&](std::vector<RowGate>& row, size_t i) {
        return i == 0 ? row[0].min_gap : row[i - 1].column + row[i].min_gap;
    };
    auto free_column = [&](int c, const std::string& net, const std::map<int, std::string>& other) {
        for (;;) {
            auto it = other.find(c);
            if (it == other.end() || it->second == net)
                return c;
            ++c;
        }
    };
    size_t i = 0, j = 0;
    while (i < ng.size() || j < pg.size()) {
        size_t k = pg.size();
        if (i < ng.size())
            for (size_t q = j; q < pg.size(); ++q)
                if (pg[q].finger.gate == ng[i].finger.gate) {
                    k = q;
                    break;
                }
        if (i < ng.size() && k < pg.size()) {
            for (; j < k; ++j) {
                pg[j].column = free_column(earliest(pg, j), pg[j].finger.gate, n_at);
                p_at[pg[j].column] = pg[j].finger.gate;
            }
            int c = std::max(earliest(ng, i), earliest(pg, k));
            while (free_column(c, ng[i].finger.gate, p_at) != c || free_column(c, ng[i].finger.gate, n_at) != c)
                ++c;
            ng[i].column = pg[k].column = c;
            n_at[c] = p_at[c] = ng[i].finger.gate;
            ++i;
            j = k + 1;
        } else if (i < ng.size()) {
            ng[i].column = free_column(earliest(ng, i), ng[i].finger.gate, p_at);
            n_at[ng[i].column] = ng[i].finger.gate;
            ++i;
        } else {
            pg[j].column = free_column(earliest(pg, j), pg[j].finger.gate, n_at);
            p_at[pg[j].column] = pg[j].finger.gate;
            ++j;
        }
    }

    // cell width from the last Activ end
    Coord right = 0;
    auto last_end = [&](const std::vector<RowGate>& row, Coord margin) {
        if (!row.empty())
            right = std::max(right, fr.column_x(row.back().column) + row.back().finger.l / 2 + end_reach + margin);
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
            lo -= lo % 5;
            for (int c = 0; c < count; ++c) {
                Coord cy = lo + c * (cnt + r.nm("Cnt_b"));
                placed.shapes.push_back({Layer::Cont, {x - cnt / 2, cy, x + cnt / 2, cy + cnt}, net});
            }
            Rect m{x - r.nm("M1_a") / 2, lo - r.nm("M1_c1"), x + r.nm("M1_a") / 2, lo + total + r.nm("M1_c1")};
            // long enough for M1_d and reaching a track, grown towards the gap
            auto covers_track = [&](const Rect& s) {
                for (Coord t : fr.m1_tracks)
                    if (t - r.nm("M1_a") / 2 >= s.y0 && t + r.nm("M1_a") / 2 <= s.y1)
                        return true;
                return false;
            };
            while (m.height() < min_strip || !covers_track(m)) {
                if (is_n)
                    m.y1 += 5;
                else
                    m.y0 -= 5;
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
            Coord half = g.finger.l / 2;
            Coord y0 = strip_y0(g.finger.w);
            Rect activ{x - half, y0, x + half, y0 + g.finger.w};
            placed.shapes.push_back({Layer::Activ, activ, ""});

            // diffusion to the left
            if (!g.island_start) {
                const RowGate& p = row[k - 1];
                Coord px = fr.column_x(p.column), phalf = p.finger.l / 2;
                Coord mid = (px + x) / 2;
                placed.shapes.push_back({Layer::Activ, {px + phalf, strip_y0(p.finger.w), mid, strip_y0(p.finger.w) + p.finger.w}, ""});
                placed.shapes.push_back({Layer::Activ, {mid, y0, x - half, y0 + g.finger.w}, ""});
                if (contacted(g.finger.left))
                    add_terminal(g.finger.left, mid, std::min(p.finger.w, g.finger.w));
            } else {
                Coord cx = x - half - cnt_f - cnt / 2;
                placed.shapes.push_back({Layer::Activ, {x - half - end_reach, y0, x - half, y0 + g.finger.w}, ""});
                add_terminal(g.finger.left, cx, g.finger.w);
            }
            // diffusion end to the right
            if (k + 1 == row.size() || row[k + 1].island_start) {
                Coord cx = x + half + cnt_f + cnt / 2;
                placed.shapes.push_back({Layer::Activ, {x + half, y0, x + half + end_reach, y0 + g.finger.w}, ""});
                add_terminal(g.finger.right, cx, g.finger.w);
            }

            // gate poly with its stub to the contact window
            Coord py0 = activ.y0 - r.nm("Gat_c"), py1 = activ.y1 + r.nm("Gat_c");
            if (is_n)
                py1 = std::max(py1, window.front() + r.nm("Gat_a") / 2);
            else
                py0 = std::min(py0, window.back() - r.nm("Gat_a") / 2);
            Rect poly{x - half, py0, x + half, py1};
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
                Coord half = std::min(a.finger.l, b.finger.l) / 2;
                placed.shapes.push_back({Layer::GatPoly, {a.x - half, a.poly.y1 - 5, a.x + half, b.poly.y0 + 5}, a.finger.gate});
            }

    auto frame = frame_shapes(tech, fr, placed.width);
    placed.shapes.insert(placed.shapes.begin(), frame.begin(), frame.end());
    return placed;
}

}  // namespace zgs
