#include "geom/merge.hpp"

#include <boost/polygon/polygon.hpp>

namespace zgs {

namespace bp = boost::polygon;
using PolygonSet = bp::polygon_90_set_data<Coord>;
using BoxData = bp::rectangle_data<Coord>;

namespace {

PolygonSet to_set(const std::vector<Rect>& rects)
{
    PolygonSet set;
    for (const Rect& r : rects)
        if (!r.empty())
            set.insert(BoxData(r.x0, r.y0, r.x1, r.y1));
    return set;
}

std::vector<Rect> to_rects(const PolygonSet& set)
{
    std::vector<BoxData> boxes;
    set.get_rectangles(boxes);
    std::vector<Rect> rects;
    for (const BoxData& b : boxes)
        rects.push_back({bp::xl(b), bp::yl(b), bp::xh(b), bp::yh(b)});
    std::sort(rects.begin(), rects.end());
    return rects;
}

// the span between two intervals, or their overlap when they overlap
std::pair<Coord, Coord> between(Coord a0, Coord a1, Coord b0, Coord b1)
{
    if (a1 < b0)
        return {a1, b0};
    if (b1 < a0)
        return {b1, a0};
    return {std::max(a0, b0), std::min(a1, b1)};
}

struct Span {
    Coord lo, hi;
    bool into_a, into_b;  // shares more than a point with a, with b
};

// Spans across the gap between two intervals, reaching up to width into either
// side or not, or the overlap of the intervals widened to width.
std::vector<Span> spans_across(Coord a0, Coord a1, Coord b0, Coord b1, Coord width)
{
    if (b1 <= a0) {
        std::vector<Span> spans = spans_across(b0, b1, a0, a1, width);
        for (Span& s : spans)
            std::swap(s.into_a, s.into_b);
        return spans;
    }
    if (a1 <= b0) {
        Coord reach_a = std::min(width, a1 - a0), reach_b = std::min(width, b1 - b0);
        return {{a1 - reach_a, b0 + reach_b, true, true},
                {a1 - reach_a, b0, true, false},
                {a1, b0 + reach_b, false, true},
                {a1, b0, false, false}};
    }
    Coord lo = std::max(a0, b0), hi = std::min(a1, b1);
    hi = std::max(hi, std::min(lo + width, std::max(a1, b1)));
    lo = std::min(lo, std::max(hi - width, std::min(a0, b0)));
    return {{lo, hi, true, true}};
}

}  // namespace

std::vector<Rect> merge_rects(const std::vector<Rect>& rects) { return to_rects(to_set(rects)); }

std::vector<Rect> close_gaps(const std::vector<Rect>& rects, Coord space)
{
    PolygonSet set = to_set(rects);
    Coord half = (space + 1) / 2;
    set.bloat(half, half, half, half);
    set.shrink(half, half, half, half);
    return to_rects(set);
}

std::vector<Rect> narrow_necks(const std::vector<Rect>& rects, Coord width)
{
    PolygonSet set = to_set(rects);
    std::vector<bp::polygon_90_with_holes_data<Coord>> polygons;
    set.get_polygons(polygons);
    auto inside = [&](Coord x4, Coord y4) {
        // a point given at four times its coordinates, tested against the union
        for (const Rect& r : rects)
            if (4 * r.x0 < x4 && x4 < 4 * r.x1 && 4 * r.y0 < y4 && y4 < 4 * r.y1)
                return true;
        return false;
    };
    // an inner corner has the shape in three of the four quadrants around it
    auto inner = [&](Coord x, Coord y) {
        int count = 0;
        for (Coord dx : {-1, 1})
            for (Coord dy : {-1, 1})
                count += inside(4 * x + dx, 4 * y + dy);
        return count == 3;
    };
    std::vector<std::pair<Coord, Coord>> corners;
    auto collect = [&](auto begin, auto end) {
        for (auto it = begin; it != end; ++it) {
            bp::point_data<Coord> p = *it;
            if (inner(p.x(), p.y()))
                corners.push_back({p.x(), p.y()});
        }
    };
    for (const auto& polygon : polygons) {
        collect(polygon.begin(), polygon.end());
        for (auto hole = polygon.begin_holes(); hole != polygon.end_holes(); ++hole)
            collect(hole->begin(), hole->end());
    }
    std::sort(corners.begin(), corners.end());
    corners.erase(std::unique(corners.begin(), corners.end()), corners.end());

    std::vector<Rect> found;
    for (size_t i = 0; i < corners.size(); ++i)
        for (size_t k = i + 1; k < corners.size(); ++k) {
            auto [x0, y0] = corners[i];
            auto [x1, y1] = corners[k];
            Coord dx = x1 - x0, dy = y1 - y0;
            if (dx * dx + dy * dy >= width * width)
                continue;
            // the midpoint inside the union, also where it lies on an edge between two rectangles
            bool across = true;
            for (Coord ox : {-1, 1})
                for (Coord oy : {-1, 1})
                    across = across && inside(2 * (x0 + x1) + ox, 2 * (y0 + y1) + oy);
            if (!across)
                continue;
            found.push_back({std::min(x0, x1), std::min(y0, y1), std::max(x0, x1), std::max(y0, y1)});
        }
    // parallel edges that face each other across the shape closer than width
    struct Edge {
        Coord at, lo, hi;
    };
    std::vector<Edge> vertical, horizontal;
    for (const Rect& r : merge_rects(rects)) {
        vertical.push_back({r.x0, r.y0, r.y1});
        vertical.push_back({r.x1, r.y0, r.y1});
        horizontal.push_back({r.y0, r.x0, r.x1});
        horizontal.push_back({r.y1, r.x0, r.x1});
    }
    auto facing = [&](const std::vector<Edge>& edges, bool is_vertical) {
        for (size_t i = 0; i < edges.size(); ++i)
            for (size_t k = 0; k < edges.size(); ++k) {
                const Edge& a = edges[i];
                const Edge& b = edges[k];
                Coord lo = std::max(a.lo, b.lo), hi = std::min(a.hi, b.hi);
                if (b.at <= a.at || b.at - a.at >= width || hi <= lo)
                    continue;
                Coord mid_along = 2 * (lo + hi), mid_across = 2 * (a.at + b.at);
                // a boundary on both sides: just outside a, and just outside b
                bool a_open = is_vertical ? !inside(4 * a.at - 1, mid_along) : !inside(mid_along, 4 * a.at - 1);
                bool b_open = is_vertical ? !inside(4 * b.at + 1, mid_along) : !inside(mid_along, 4 * b.at + 1);
                bool filled = is_vertical ? inside(mid_across, mid_along) || inside(mid_across + 1, mid_along)
                                          : inside(mid_along, mid_across) || inside(mid_along, mid_across + 1);
                if (!a_open || !b_open || !filled)
                    continue;
                found.push_back(is_vertical ? Rect{a.at, lo, b.at, hi} : Rect{lo, a.at, hi, b.at});
            }
    };
    facing(vertical, true);
    facing(horizontal, false);

    std::sort(found.begin(), found.end());
    found.erase(std::unique(found.begin(), found.end()), found.end());
    return found;
}

std::vector<std::pair<Rect, Rect>> narrow_gaps(const std::vector<Rect>& rects, Coord space)
{
    std::vector<Rect> parts = merge_rects(rects);
    PolygonSet set = to_set(parts);
    std::vector<std::pair<Rect, Rect>> gaps;
    for (size_t i = 0; i < parts.size(); ++i)
        for (size_t k = i + 1; k < parts.size(); ++k) {
            const Rect& a = parts[i];
            const Rect& b = parts[k];
            if (touches(a, b) || !closer_than(a, b, space))
                continue;
            auto [x0, x1] = between(a.x0, a.x1, b.x0, b.x1);
            auto [y0, y1] = between(a.y0, a.y1, b.y0, b.y1);
            // a gap of no width lies between two edges that meet end to end
            Rect gap{x0, y0, x1, y1};
            if (gap.x0 == gap.x1)
                gap = {x0 - 1, y0, x1 + 1, y1};
            if (gap.y0 == gap.y1)
                gap = {gap.x0, y0 - 1, gap.x1, y1 + 1};
            // any of the union inside the gap shields the two sides from each other
            using namespace bp::operators;
            if (area(to_rects(set & to_set({gap}))) == 0)
                gaps.push_back({a, b});
        }
    return gaps;
}

std::vector<Rect> bridges(const Rect& a, const Rect& b, Coord width)
{
    std::vector<std::pair<int, Rect>> ranked;
    for (const Span& x : spans_across(a.x0, a.x1, b.x0, b.x1, width))
        for (const Span& y : spans_across(a.y0, a.y1, b.y0, b.y1, width)) {
            Rect joint{x.lo, y.lo, x.hi, y.hi};
            bool joins = (x.into_a || y.into_a) && (x.into_b || y.into_b);
            if (joins && joint.width() >= width && joint.height() >= width)
                ranked.push_back({x.into_a + x.into_b + y.into_a + y.into_b, joint});
        }
    std::stable_sort(ranked.begin(), ranked.end(), [](const auto& p, const auto& q) { return p.first > q.first; });
    std::vector<Rect> result;
    for (const auto& entry : ranked)
        result.push_back(entry.second);
    return result;
}

std::vector<std::vector<Rect>> pieces(const std::vector<Rect>& rects)
{
    PolygonSet set = to_set(rects);
    std::vector<bp::polygon_90_with_holes_data<Coord>> polygons;
    set.get_polygons(polygons);
    std::vector<std::vector<Rect>> result;
    for (const auto& polygon : polygons) {
        PolygonSet one;
        one.insert(polygon);
        result.push_back(to_rects(one));
    }
    return result;
}

Coord area(const std::vector<Rect>& piece)
{
    Coord total = 0;
    for (const Rect& r : piece)
        total += r.area();
    return total;
}

Rect bounds(const std::vector<Rect>& piece)
{
    Rect b = piece.front();
    for (const Rect& r : piece)
        b = bounding(b, r);
    return b;
}

}  // namespace zgs
