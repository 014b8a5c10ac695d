#pragma once

#include <stdexcept>
#include <vector>

namespace velring::tables {

struct NumericError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

enum class Edge { rising, falling };

// three-point lagrange derivative, second order also at the ends and on uneven grids
std::vector<double> derivative(const std::vector<double>& x, const std::vector<double>& y);

// with hysteresis, a crossing counts only after the signal has been at least that far on the
// near side of the level, so ripple around the level is not taken for edges
std::vector<double> crossings(const std::vector<double>& x, const std::vector<double>& y,
                              double level, Edge edge, double hysteresis = 0.0);
double first_crossing(const std::vector<double>& x, const std::vector<double>& y, double level,
                      Edge edge);

// mean frequency over the last `cycles` periods between rising crossings
double frequency(const std::vector<double>& time, const std::vector<double>& value, double level,
                 int cycles, double hysteresis = 0.0);

struct Range {
    double low;
    double high;
};
Range extremes(const std::vector<double>& time, const std::vector<double>& value, double from);

}  // namespace velring::tables
