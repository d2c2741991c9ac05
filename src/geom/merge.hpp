// Per-net merging with Boost.Polygon: notch filling and minimum area.
#pragma once

#include <vector>

#include "geom/layout.hpp"

namespace zgs {

// union of rectangles as non-overlapping rectangles
std::vector<Rect> merge_rects(const std::vector<Rect>& rects);

// Closing by half the spacing: gaps and notches narrower than space are filled.
std::vector<Rect> close_gaps(const std::vector<Rect>& rects, Coord space);

// connected pieces of a union, each as rectangles
std::vector<std::vector<Rect>> pieces(const std::vector<Rect>& rects);

Coord area(const std::vector<Rect>& piece);
Rect bounds(const std::vector<Rect>& piece);

}  // namespace zgs
