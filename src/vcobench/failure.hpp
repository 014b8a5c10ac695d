#pragma once

#include <sstream>
#include <string>

#include "oscillator.hpp"

namespace velring::vcobench {

[[noreturn]] inline void fail(const std::string& message) {
    throw MeasureError(message);
}

inline std::string text(double value) {
    std::ostringstream out;
    out << value;
    return out.str();
}

}  // namespace velring::vcobench
