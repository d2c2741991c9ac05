#include "write/text.hpp"

namespace zgs {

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

}  // namespace zgs
