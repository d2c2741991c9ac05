// Words and numbers shared by the text writers.
#pragma once

#include <string>

#include "geom/layout.hpp"

namespace zgs {

// nanometres as micrometres, up to 3 decimals, no trailing zeros
std::string um(Coord nm);

const char* direction_word(PinDirection direction);
const char* use_word(PinUse use);

}  // namespace zgs
