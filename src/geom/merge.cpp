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
