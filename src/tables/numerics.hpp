#pragma once

#include <stdexcept>
#include <vector>

#include "meas.hpp"

namespace velring::tables {

struct NumericError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

using meas::Edge;

// three-point lagrange derivative, second order also at the ends and on uneven grids
std::vector<double> derivative(const std::vector<double>& x, const std::vector<double>& y);

// a crossing counts only after the signal has been at least `hysteresis` on the near side of the
// level, so ripple around the level is not taken for edges; plain crossings are meas::crossings
std::vector<double> hysteresis_crossings(const std::vector<double>& x, const std::vector<double>& y,
                                         double level, Edge edge, double hysteresis);

// mean frequency over the last `cycles` periods between rising hysteresis crossings
double frequency(const std::vector<double>& time, const std::vector<double>& value, double level,
                 int cycles, double hysteresis);

struct Range {
    double low;
    double high;
};
Range extremes(const std::vector<double>& time, const std::vector<double>& value, double from);

}  // namespace velring::tables
