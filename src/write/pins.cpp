#include <fstream>
#include <sstream>
#include <string>

#include "geom/error.hpp"
#include "write/writers.hpp"

namespace zgs {

namespace {

// nanometres as micrometres, up to 3 decimals, no trailing zeros
std::string um(Coord nm)
{
    std::string sign = nm < 0 ? "-" : "";
    Coord magnitude = nm < 0 ? -nm : nm;
    std::string text = sign + std::to_string(magnitude / 1000);
    Coord fraction = magnitude % 1000;
    if (fraction == 0)
        return text;

    std::string digits = std::to_string(fraction);
    digits.insert(0, 3 - digits.size(), '0');
    digits.erase(digits.find_last_not_of('0') + 1);
    return text + "." + digits;
}

const char* direction_word(PinDirection direction)
{
    switch (direction) {
    case PinDirection::Input: return "INPUT";
    case PinDirection::Output: return "OUTPUT";
    case PinDirection::InOut: return "INOUT";
    }
    return "INOUT";
}

const char* use_word(PinUse use)
{
    switch (use) {
    case PinUse::Signal: return "SIGNAL";
    case PinUse::Clock: return "CLOCK";
    case PinUse::Power: return "POWER";
    case PinUse::Ground: return "GROUND";
    }
    return "SIGNAL";
}

}  // namespace

void write_pin_report(const CellLayout& cell, const std::string& path)
{
    std::ostringstream out;
    out << "# zgs pin report for " << cell.name << "\n";

    for (const Pin& pin : cell.pins) {
        out << "\nPIN " << pin.name << ' ' << direction_word(pin.direction) << ' ' << use_word(pin.use) << "\n";
        for (const Rect& r : pin.rects)
            out << "  Metal1 " << um(r.x0) << ' ' << um(r.y0) << ' ' << um(r.x1) << ' ' << um(r.y1) << "\n";
        for (const auto& [x, y] : pin.access)
            out << "  access " << um(x) << ' ' << um(y) << "\n";
    }

    std::ofstream file(path, std::ios::trunc);
    if (!file)
        throw ZgsError("cannot write pin report " + path);
    file << out.str();
    file.close();
    if (!file)
        throw ZgsError("error while writing pin report " + path);
}

}  // namespace zgs
