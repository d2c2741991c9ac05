#pragma once

#include <stdexcept>
#include <string>

namespace zgs {

// every user-facing failure: bad input, a missing kit file, an unroutable cell
struct ZgsError : std::runtime_error {
    explicit ZgsError(const std::string& what) : std::runtime_error(what) {}
};

}  // namespace zgs
