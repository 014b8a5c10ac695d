#include "numerics.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace velring::tables {

namespace {

void check_samples(const std::vector<double>& x, const std::vector<double>& y, std::size_t minimum,
                   const char* what) {
    if (x.size() != y.size())
        throw NumericError(std::string(what) + ": " + std::to_string(x.size()) + " abscissae but " +
                           std::to_string(y.size()) + " values");
    if (x.size() < minimum)
        throw NumericError(std::string(what) + ": needs at least " + std::to_string(minimum) +
                           " samples, got " + std::to_string(x.size()));
    for (std::size_t i = 0; i < x.size(); ++i)
        if (!std::isfinite(x[i]) || !std::isfinite(y[i]))
            throw NumericError(std::string(what) + ": non-finite sample at index " +
                               std::to_string(i));
}

// +1 for strictly increasing, -1 for strictly decreasing
int direction(const std::vector<double>& x, const char* what) {
    const int sign = x[1] > x[0] ? 1 : -1;
    for (std::size_t i = 1; i < x.size(); ++i) {
        const double step = x[i] - x[i - 1];
        if (!(step * sign > 0.0))
            throw NumericError(std::string(what) + ": abscissa not strictly monotonic at index " +
                               std::to_string(i));
    }
    return sign;
}

}  // namespace

std::vector<double> derivative(const std::vector<double>& x, const std::vector<double>& y) {
    check_samples(x, y, 3, "derivative");
    direction(x, "derivative");

    const std::size_t n = x.size();
    std::vector<double> slope(n);

    for (std::size_t i = 1; i + 1 < n; ++i) {
        const double h1 = x[i] - x[i - 1];
        const double h2 = x[i + 1] - x[i];
        slope[i] = -h2 / (h1 * (h1 + h2)) * y[i - 1] + (h2 - h1) / (h1 * h2) * y[i] +
                   h1 / (h2 * (h1 + h2)) * y[i + 1];
    }

    {
        const double h1 = x[1] - x[0];
        const double h2 = x[2] - x[1];
        slope[0] = -(2.0 * h1 + h2) / (h1 * (h1 + h2)) * y[0] + (h1 + h2) / (h1 * h2) * y[1] -
                   h1 / (h2 * (h1 + h2)) * y[2];
    }
    {
        const double h1 = x[n - 2] - x[n - 3];
        const double h2 = x[n - 1] - x[n - 2];
        slope[n - 1] = h2 / (h1 * (h1 + h2)) * y[n - 3] - (h1 + h2) / (h1 * h2) * y[n - 2] +
                       (h1 + 2.0 * h2) / (h2 * (h1 + h2)) * y[n - 1];
    }
    return slope;
}

std::vector<double> hysteresis_crossings(const std::vector<double>& x, const std::vector<double>& y,
                                         double level, Edge edge, double hysteresis) {
    check_samples(x, y, 2, "hysteresis_crossings");
    direction(x, "hysteresis_crossings");
    if (!std::isfinite(level)) throw NumericError("hysteresis_crossings: non-finite level");
    if (!(hysteresis > 0.0) || !std::isfinite(hysteresis))
        throw NumericError("hysteresis_crossings: hysteresis must be positive and finite");

    const double sign = edge == Edge::rising ? 1.0 : -1.0;
    std::vector<double> found;
    bool armed = false;
    for (std::size_t i = 0; i + 1 < x.size(); ++i) {
        const double before = sign * (y[i] - level);
        const double after = sign * (y[i + 1] - level);
        if (before <= -hysteresis) armed = true;
        if (armed && before < 0.0 && after >= 0.0) {
            found.push_back(x[i] + (x[i + 1] - x[i]) * (-before) / (after - before));
            armed = false;
        }
    }
    return found;
}

double frequency(const std::vector<double>& time, const std::vector<double>& value, double level,
                 int cycles, double hysteresis) {
    if (cycles < 1) throw NumericError("frequency: cycle count must be positive");
    check_samples(time, value, 2, "frequency");
    if (direction(time, "frequency") < 0) throw NumericError("frequency: time runs backwards");

    const std::vector<double> edges =
        hysteresis_crossings(time, value, level, Edge::rising, hysteresis);
    const std::size_t needed = static_cast<std::size_t>(cycles) + 1;
    if (edges.size() < needed)
        throw NumericError("frequency: " + std::to_string(edges.size()) +
                           " rising crossings, needs " + std::to_string(needed));
    return meas::mean_frequency(edges, edges[edges.size() - needed], edges.back());
}

Range extremes(const std::vector<double>& time, const std::vector<double>& value, double from) {
    check_samples(time, value, 2, "extremes");
    if (direction(time, "extremes") < 0) throw NumericError("extremes: time runs backwards");

    const auto start = std::lower_bound(time.begin(), time.end(), from);
    const std::size_t offset = static_cast<std::size_t>(start - time.begin());
    if (time.size() - offset < 2)
        throw NumericError("extremes: fewer than two samples after " + std::to_string(from));

    const auto [low, high] = std::minmax_element(value.begin() + offset, value.end());
    return {*low, *high};
}

}  // namespace velring::tables
