#include "write/finish.hpp"

#include <algorithm>
#include <map>
#include <set>

#include "geom/error.hpp"
#include "geom/merge.hpp"
#include "grid/grid.hpp"

namespace zgs {

namespace {

bool conducting(Layer layer) { return layer == Layer::GatPoly || layer == Layer::Metal1 || layer == Layer::Metal2; }

}  // namespace

CellLayout finish_cell(const PlacedCell& placed, const RouteResult& routed, const Subckt& cell, const Technology& tech)
{
    const RuleTable& r = tech.rules;
    CellLayout out;
    out.name = cell.name;
    out.width = placed.width;
    out.height = placed.frame.height;

    std::map<std::pair<Layer, std::string>, std::vector<Rect>> groups;
    auto add = [&](const Shape& s) { groups[{s.layer, s.net}].push_back(s.rect); };
    for (const Shape& s : placed.shapes)
        add(s);
    for (const Shape& s : routed.shapes)
        add(s);

    // Activ, wells and implants merge whatever their net
    std::map<Layer, std::vector<Rect>> plain;
    for (auto& [key, rects] : groups)
        if (!conducting(key.first) && key.first != Layer::Cont && key.first != Layer::Via1)
            plain[key.first].insert(plain[key.first].end(), rects.begin(), rects.end());

    Spacing spacing(r);
    auto space_of = [&](Layer layer) {
        return layer == Layer::GatPoly ? spacing.poly : layer == Layer::Metal1 ? spacing.metal1 : spacing.metal2;
    };
    auto area_of = [&](Layer layer) {
        return layer == Layer::GatPoly ? r.area_nm2("Gat_e") : layer == Layer::Metal1 ? r.area_nm2("M1_d") : r.area_nm2("Mn_d");
    };
    auto width_of = [&](Layer layer) {
        return layer == Layer::GatPoly ? r.nm("Gat_a") : layer == Layer::Metal1 ? r.nm("M1_a") : r.nm("Mn_a");
    };

    std::map<std::pair<Layer, std::string>, std::vector<Rect>> merged;
    for (auto& [key, rects] : groups)
        if (conducting(key.first))
            merged[key] = close_gaps(rects, space_of(key.first));

    // room for added metal or poly of a net beside every other net
    auto clear = [&](Layer layer, const std::string& net, const Rect& added) {
        for (auto& [other, other_rects] : merged) {
            if (other.first != layer || other.second == net)
                continue;
            for (const Rect& e : other_rects)
                if (closer_than(added, e, spacing.between(layer, added, e)))
                    return false;
        }
        if (layer == Layer::GatPoly)
            for (const Rect& e : plain[Layer::Activ])
                if (closer_than(added, e, r.nm("Gat_d")))
                    return false;
        return true;
    };
    auto where = [](const Rect& b) {
        return "(" + std::to_string(b.x0) + ", " + std::to_string(b.y0) + ")-(" + std::to_string(b.x1) + ", " +
               std::to_string(b.y1) + ") nm";
    };

    // small pieces grow along their long side where other nets leave room
    for (auto& [key, rects] : merged) {
        Layer layer = key.first;
        Coord need_area = area_of(layer), space = space_of(layer);
        std::vector<Rect> added;
        for (const auto& piece : pieces(rects)) {
            Coord have = area(piece);
            if (have >= need_area)
                continue;
            Rect b = bounds(piece);
            // grow along the long side first, then across; both ends take half and a grid step
            Coord grow_y = r.on_grid((need_area - have + b.width() - 1) / b.width());
            Coord grow_x = r.on_grid((need_area - have + b.height() - 1) / b.height());
            Coord half_y = r.on_grid(grow_y / 2) + r.grid(), half_x = r.on_grid(grow_x / 2) + r.grid();
            std::vector<Rect> along_y = {{b.x0, b.y1, b.x1, b.y1 + grow_y},
                                         {b.x0, b.y0 - grow_y, b.x1, b.y0},
                                         {b.x0, b.y0 - half_y, b.x1, b.y1 + half_y}};
            std::vector<Rect> along_x = {{b.x1, b.y0, b.x1 + grow_x, b.y1},
                                         {b.x0 - grow_x, b.y0, b.x0, b.y1},
                                         {b.x0 - half_x, b.y0, b.x1 + half_x, b.y1}};
            std::vector<Rect> options = b.height() >= b.width() ? along_y : along_x;
            const auto& across = b.height() >= b.width() ? along_x : along_y;
            options.insert(options.end(), across.begin(), across.end());
            auto room = std::find_if(options.begin(), options.end(),
                                     [&](const Rect& o) { return clear(layer, key.second, o); });
            if (room == options.end())
                throw ZgsError(std::string("no room to grow a ") + layer_name(layer) + " piece of net " + key.second +
                               " at " + where(b) + " to the minimum area");
            added.push_back(*room);
        }
        if (!added.empty()) {
            rects.insert(rects.end(), added.begin(), added.end());
            rects = close_gaps(rects, space);
        }
    }

    // The deck measures spacing and width within one net as well, so a notch or a
    // corner-to-corner gap that the closing left is bridged, and a neck where two
    // pieces overlap only at their corners is filled with a square of the least
    // width. Each added piece can open a new gap, hence the rounds.
    const int bridge_rounds = 4;
    for (auto& [key, rects] : merged) {
        Layer layer = key.first;
        Coord space = space_of(layer), width = width_of(layer);
        for (int round = 0;; ++round) {
            auto gaps = narrow_gaps(rects, space);
            auto necks = narrow_necks(rects, width);
            if (gaps.empty() && necks.empty())
                break;
            if (round == bridge_rounds)
                throw ZgsError(std::string("gaps below ") + std::to_string(space) + " nm or necks below " +
                               std::to_string(width) + " nm remain in " + layer_name(layer) + " of net " + key.second +
                               " after " + std::to_string(bridge_rounds) + " rounds of bridging, first at " +
                               where(gaps.empty() ? necks[0] : bounding(gaps[0].first, gaps[0].second)));
            for (const auto& [a, b] : gaps) {
                std::vector<Rect> options = bridges(a, b, width);
                auto room = std::find_if(options.begin(), options.end(),
                                         [&](const Rect& o) { return clear(layer, key.second, o); });
                if (room == options.end())
                    throw ZgsError(std::string("no room to bridge a gap below ") + std::to_string(space) + " nm in " +
                                   layer_name(layer) + " of net " + key.second + " between " + where(a) + " and " +
                                   where(b));
                rects.push_back(*room);
            }
            for (const Rect& neck : necks) {
                Coord cx = (neck.x0 + neck.x1) / 2, cy = (neck.y0 + neck.y1) / 2;
                std::vector<Rect> options = {centred(cx, cy, width, width, r.grid())};
                // a thin run widened along its whole length
                if (neck.height() > width)
                    options.insert(options.begin(), Rect{centred(cx, cy, width, width, r.grid()).x0, neck.y0,
                                                         centred(cx, cy, width, width, r.grid()).x1, neck.y1});
                if (neck.width() > width)
                    options.insert(options.begin(), Rect{neck.x0, centred(cx, cy, width, width, r.grid()).y0,
                                                         neck.x1, centred(cx, cy, width, width, r.grid()).y1});
                for (Coord dx : {-width / 2, width / 2})
                    for (Coord dy : {-width / 2, width / 2})
                        options.push_back(centred(cx + dx, cy + dy, width, width, r.grid()));
                auto room = std::find_if(options.begin(), options.end(),
                                         [&](const Rect& o) { return clear(layer, key.second, o); });
                if (room == options.end())
                    throw ZgsError(std::string("no room to fill a neck below ") + std::to_string(width) + " nm in " +
                                   layer_name(layer) + " of net " + key.second + " at " + where(neck));
                rects.push_back(*room);
            }
            rects = close_gaps(rects, space);
        }
    }

    for (auto& [layer, rects] : plain)
        for (const Rect& rect : merge_rects(rects))
            out.shapes.push_back({layer, rect, ""});
    for (auto& [key, rects] : merged)
        for (const Rect& rect : rects)
            out.shapes.push_back({key.first, rect, key.second});
    for (auto& [key, rects] : groups)
        if (key.first == Layer::Cont || key.first == Layer::Via1) {
            std::set<Rect> unique(rects.begin(), rects.end());
            for (const Rect& rect : unique)
                out.shapes.push_back({key.first, rect, key.second});
        }

    // pins: every Metal1 and Metal2 piece of a port net
    for (const Port& port : cell.ports) {
        Pin pin;
        pin.name = port.name;
        pin.direction = port.direction;
        pin.use = port.name == "VDD" ? PinUse::Power : port.name == "VSS" ? PinUse::Ground : PinUse::Signal;
        pin.abutment = is_supply(port.name);
        auto it = merged.find({Layer::Metal1, port.name});
        if (it == merged.end())
            throw ZgsError("port " + port.name + " has no Metal1");
        pin.rects = it->second;
        for (const Rect& rect : pin.rects)
            out.shapes.push_back({Layer::Metal1Pin, rect, port.name});
        auto upper = merged.find({Layer::Metal2, port.name});
        if (upper != merged.end() && !is_supply(port.name)) {
            pin.metal2 = upper->second;
            for (const Rect& rect : pin.metal2)
                out.shapes.push_back({Layer::Metal2Pin, rect, port.name});
        }
        auto access = routed.access.find(port.name);
        if (access != routed.access.end())
            pin.access = access->second;
        Coord lx, ly;
        if (is_supply(port.name)) {
            lx = out.width / 2;
            ly = port.name == "VDD" ? out.height : 0;
        } else {
            if (pin.access.empty())
                throw ZgsError("port " + port.name + " has no access crossing");
            lx = pin.access.front().first;
            ly = pin.access.front().second;
        }
        out.labels.push_back({Layer::Metal1Text, port.name, lx, ly});
        out.pins.push_back(pin);
    }
    return out;
}

}  // namespace zgs
