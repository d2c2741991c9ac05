#include "write/finish.hpp"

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

    std::map<std::pair<Layer, std::string>, std::vector<Rect>> merged;
    for (auto& [key, rects] : groups)
        if (conducting(key.first))
            merged[key] = close_gaps(rects, space_of(key.first));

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
            // grow along the long side first, then across
            Coord grow_y = r.on_grid((need_area - have + b.width() - 1) / b.width());
            Coord grow_x = r.on_grid((need_area - have + b.height() - 1) / b.height());
            std::vector<Rect> along_y = {{b.x0, b.y1, b.x1, b.y1 + grow_y},
                                         {b.x0, b.y0 - grow_y, b.x1, b.y0},
                                         {b.x0, b.y0 - grow_y / 2 - 5, b.x1, b.y1 + grow_y / 2 + 5}};
            std::vector<Rect> along_x = {{b.x1, b.y0, b.x1 + grow_x, b.y1},
                                         {b.x0 - grow_x, b.y0, b.x0, b.y1},
                                         {b.x0 - grow_x / 2 - 5, b.y0, b.x1 + grow_x / 2 + 5, b.y1}};
            std::vector<Rect> options = b.height() >= b.width() ? along_y : along_x;
            const auto& across = b.height() >= b.width() ? along_x : along_y;
            options.insert(options.end(), across.begin(), across.end());
            bool done = false;
            for (const Rect& o : options) {
                bool clear = true;
                for (auto& [other, other_rects] : merged) {
                    if (other.first != layer || other.second == key.second)
                        continue;
                    for (const Rect& e : other_rects)
                        if (closer_than(o, e, spacing.between(layer, o, e)))
                            clear = false;
                }
                if (layer == Layer::GatPoly)
                    for (const Rect& e : plain[Layer::Activ])
                        if (closer_than(o, e, r.nm("Gat_d")))
                            clear = false;
                if (clear) {
                    added.push_back(o);
                    done = true;
                    break;
                }
            }
            if (!done)
                throw ZgsError(std::string("no room to grow a ") + layer_name(layer) + " piece of net " + key.second +
                               " at (" + std::to_string(b.x0) + ", " + std::to_string(b.y0) + ")-(" +
                               std::to_string(b.x1) + ", " + std::to_string(b.y1) + ") nm to the minimum area");
        }
        if (!added.empty()) {
            rects.insert(rects.end(), added.begin(), added.end());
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

    // pins: every Metal1 piece of a port net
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
