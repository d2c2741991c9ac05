// Integer-nanometre geometry shared by every stage.
#pragma once

#include <algorithm>
#include <tuple>
#include <cstdint>
#include <string>
#include <vector>

namespace zgs {

using Coord = std::int64_t;

struct Rect {
    Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;

    Coord width() const { return x1 - x0; }
    Coord height() const { return y1 - y0; }
    Coord area() const { return width() * height(); }
    bool empty() const { return x1 <= x0 || y1 <= y0; }
    Rect bloated(Coord d) const { return {x0 - d, y0 - d, x1 + d, y1 + d}; }
    bool contains(Coord x, Coord y) const { return x >= x0 && x <= x1 && y >= y0 && y <= y1; }
    bool operator==(const Rect& o) const { return x0 == o.x0 && y0 == o.y0 && x1 == o.x1 && y1 == o.y1; }
    bool operator<(const Rect& o) const
    {
        return std::tie(x0, y0, x1, y1) < std::tie(o.x0, o.y0, o.x1, o.y1);
    }
};

inline Rect centred(Coord cx, Coord cy, Coord w, Coord h)
{
    return {cx - w / 2, cy - h / 2, cx - w / 2 + w, cy - h / 2 + h};
}

// overlapping or touching
inline bool touches(const Rect& a, const Rect& b)
{
    return a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1;
}

// interiors overlap
inline bool overlaps(const Rect& a, const Rect& b)
{
    return a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1;
}

// Euclidean separation is what the deck measures, so a corner-to-corner
// gap counts as the diagonal.
inline bool closer_than(const Rect& a, const Rect& b, Coord space)
{
    Coord dx = std::max<Coord>({0, b.x0 - a.x1, a.x0 - b.x1});
    Coord dy = std::max<Coord>({0, b.y0 - a.y1, a.y0 - b.y1});
    return dx * dx + dy * dy < space * space;
}

inline Rect bounding(const Rect& a, const Rect& b)
{
    return {std::min(a.x0, b.x0), std::min(a.y0, b.y0), std::max(a.x1, b.x1), std::max(a.y1, b.y1)};
}

// drawn layers of a cell, mapped to GDS numbers by the rule reader
enum class Layer { Activ, GatPoly, Cont, Metal1, Via1, Metal2, NWell, pSD, Metal1Pin, Metal2Pin, Metal1Text, Metal2Text, Boundary };

const char* layer_name(Layer layer);

}  // namespace zgs
