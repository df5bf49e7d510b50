// Project error type
#pragma once

#include <stdexcept>
#include <string>

namespace imtide {

// Thrown for bad input, a missing file or a failed run. The message names the
// file, cell, layer or point at fault and is printed as it is.
class Error : public std::runtime_error {
public:
    explicit Error(const std::string& message) : std::runtime_error(message) {}
};

}  // namespace imtide
