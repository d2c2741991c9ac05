// A finished cell: shapes per layer and net, pins and labels, ready for the writers.
#pragma once

#include <string>
#include <vector>

#include "geom/geom.hpp"

namespace zgs {

inline bool is_supply(const std::string& net) { return net == "VDD" || net == "VSS"; }

struct Shape {
    Layer layer;
    Rect rect;
    std::string net;  // empty for implants, wells and the boundary
};

struct Label {
    Layer layer;
    std::string text;
    Coord x = 0, y = 0;
};

enum class PinDirection { Input, Output, InOut };
enum class PinUse { Signal, Clock, Power, Ground };

struct Pin {
    std::string name;
    PinDirection direction = PinDirection::Input;
    PinUse use = PinUse::Signal;
    std::vector<Rect> rects;       // Metal1, merged per net
    bool abutment = false;         // a rail, written as SHAPE ABUTMENT
    std::vector<std::pair<Coord, Coord>> access;  // LEF track crossings (x, y) covered by the pin
    std::vector<Rect> metal2;      // the net's own Metal2, part of the pin so that no landing sees it as obstruction
};

struct CellLayout {
    std::string name;
    Coord width = 0, height = 0;
    std::vector<Shape> shapes;     // merged drawn shapes, pins included on their drawn layer
    std::vector<Pin> pins;
    std::vector<Label> labels;
};

}  // namespace zgs
