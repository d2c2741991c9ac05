// Per-net merging with Boost.Polygon: notch filling and minimum area.
#pragma once

#include <utility>
#include <vector>

#include "geom/layout.hpp"

namespace zgs {

// union of rectangles as non-overlapping rectangles
std::vector<Rect> merge_rects(const std::vector<Rect>& rects);

// Closing by half the spacing: gaps and notches narrower than space are filled.
std::vector<Rect> close_gaps(const std::vector<Rect>& rects, Coord space);

// Pairs of rectangles of one net's union that lie closer than space across an
// empty gap. These are the notches and the corner-to-corner gaps that the deck
// measures and close_gaps leaves open.
std::vector<std::pair<Rect, Rect>> narrow_gaps(const std::vector<Rect>& rects, Coord space);

// Rectangles at least width wide that join a and b across the gap between
// them, the deepest overlap with both first.
std::vector<Rect> bridges(const Rect& a, const Rect& b, Coord width);

// Necks of a union narrower than width, as the boxes between two inner
// corners that lie closer than width across the shape. The deck measures width
// from corner to corner, so two rectangles that overlap only at their corners
// leave such a neck although each is wide enough.
std::vector<Rect> narrow_necks(const std::vector<Rect>& rects, Coord width);

// connected pieces of a union, each as rectangles
std::vector<std::vector<Rect>> pieces(const std::vector<Rect>& rects);

Coord area(const std::vector<Rect>& piece);
Rect bounds(const std::vector<Rect>& piece);

}  // namespace zgs
