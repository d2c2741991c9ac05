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

// multiples of a grid step at or below, and at or above, a value
inline Coord grid_floor(Coord value, Coord step)
{
    Coord rest = value % step;
    return rest < 0 ? value - rest - step : value - rest;
}

inline Coord grid_ceil(Coord value, Coord step) { return -grid_floor(-value, step); }

// A w by h box around (cx, cy) with its lower edges on the grid. A size of an
// odd number of steps puts the box half a step below the centre.
inline Rect centred(Coord cx, Coord cy, Coord w, Coord h, Coord step)
{
    Coord x0 = grid_floor(cx - w / 2, step), y0 = grid_floor(cy - h / 2, step);
    return {x0, y0, x0 + w, y0 + h};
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
