#include "pump_measure.hpp"

#include <algorithm>
#include <cmath>

namespace velring::pumpbench {

namespace {

constexpr double pi = 3.14159265358979323846;

void check_trace(const std::vector<double>& time, const std::vector<double>& value) {
    if (time.size() != value.size()) throw MeasureError("time and value differ in length");
    if (time.size() < 2) throw MeasureError("fewer than two samples");
    for (std::size_t k = 0; k < time.size(); ++k) {
        if (!std::isfinite(time[k]) || !std::isfinite(value[k]))
            throw MeasureError("sample that is not a number");
        if (k > 0 && !(time[k] > time[k - 1])) throw MeasureError("time does not rise");
    }
}

void check_span(const std::vector<double>& time, double from, double to) {
    if (!(to > from)) throw MeasureError("empty window");
    if (from < time.front() || to > time.back()) throw MeasureError("window outside the trace");
}

double interpolate(const std::vector<double>& time, const std::vector<double>& value, double at) {
    const auto upper = std::lower_bound(time.begin(), time.end(), at);
    if (upper == time.begin()) return value.front();
    if (upper == time.end()) return value.back();
    const std::size_t k = static_cast<std::size_t>(upper - time.begin());
    const double share = (at - time[k - 1]) / (time[k] - time[k - 1]);
    return value[k - 1] + share * (value[k] - value[k - 1]);
}

}  // namespace

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Edge edge) {
    check_trace(time, value);
    std::vector<double> result;
    for (std::size_t k = 1; k < time.size(); ++k) {
        const bool up = value[k - 1] < level && value[k] >= level;
        const bool down = value[k - 1] > level && value[k] <= level;
        if ((edge == Edge::rising && up) || (edge == Edge::falling && down)) {
            const double share = (level - value[k - 1]) / (value[k] - value[k - 1]);
            result.push_back(time[k - 1] + share * (time[k] - time[k - 1]));
        }
    }
    return result;
}

double first_crossing(const std::vector<double>& time, const std::vector<double>& value,
                      double level, Edge edge, double after) {
    for (double at : crossings(time, value, level, edge))
        if (at >= after) return at;
    throw MeasureError("no crossing after the given time");
}

double mean_frequency(const std::vector<double>& edges, double from, double to) {
    std::vector<double> inside;
    for (double edge : edges)
        if (edge >= from && edge <= to) inside.push_back(edge);
    if (inside.size() < 2) throw MeasureError("fewer than two edges in the window");
    return static_cast<double>(inside.size() - 1) / (inside.back() - inside.front());
}

double tone_amplitude(const std::vector<double>& time, const std::vector<double>& value,
                      double frequency, double from, double to) {
    check_trace(time, value);
    check_span(time, from, to);
    if (!(frequency > 0.0)) throw MeasureError("frequency must be positive");
    const double exact = (to - from) * frequency;
    const int periods = static_cast<int>(std::lround(exact));
    if (periods < 2 || std::fabs(exact - periods) > 1e-6)
        throw MeasureError("window is not a whole number of periods, two or more");

    // uniform resampling keeps the short steps around an edge from weighting the sums
    const int per_period = 1000;
    const int samples = per_period * periods;
    std::vector<double> uniform(samples);
    for (int k = 0; k < samples; ++k)
        uniform[k] = interpolate(time, value, from + (to - from) * (k + 0.5) / samples);

    // the mean of each period rises exactly with the ramp, whatever the periodic shape
    std::vector<double> means(periods, 0.0);
    for (int k = 0; k < samples; ++k) means[k / per_period] += uniform[k] / per_period;
    const double centre = 0.5 * (periods - 1);
    double numerator = 0.0;
    double denominator = 0.0;
    for (int p = 0; p < periods; ++p) {
        numerator += (p - centre) * means[p];
        denominator += (p - centre) * (p - centre);
    }
    const double slope = numerator / denominator;   // per period

    double in_phase = 0.0;
    double quadrature = 0.0;
    for (int k = 0; k < samples; ++k) {
        const double position = (k + 0.5) / per_period;   // in periods
        const double level = uniform[k] - slope * (position - 0.5 - centre);
        in_phase += level * std::cos(2.0 * pi * position);
        quadrature += level * std::sin(2.0 * pi * position);
    }
    return 2.0 * std::hypot(in_phase, quadrature) / samples;
}

double spur_dbc(double gain_hz_per_v, double ripple, double reference_hz) {
    if (!(gain_hz_per_v > 0.0) || !(ripple > 0.0) || !(reference_hz > 0.0))
        throw MeasureError("spur needs a positive gain, ripple and reference");
    return 20.0 * std::log10(gain_hz_per_v * ripple / (2.0 * reference_hz));
}

double highest_local_gain(const std::vector<double>& control, const std::vector<double>& frequency) {
    if (control.size() != frequency.size() || control.size() < 2)
        throw MeasureError("local gain needs two or more points");
    double highest = -1e300;
    for (std::size_t k = 1; k < control.size(); ++k) {
        if (!(control[k] > control[k - 1])) throw MeasureError("control voltages do not rise");
        highest = std::max(highest, (frequency[k] - frequency[k - 1]) / (control[k] - control[k - 1]));
    }
    if (!std::isfinite(highest)) throw MeasureError("local gain is not a number");
    return highest;
}

double control_for_frequency(const std::vector<double>& control,
                             const std::vector<double>& frequency, double target) {
    highest_local_gain(control, frequency);
    for (std::size_t k = 1; k < control.size(); ++k) {
        const double low = std::min(frequency[k - 1], frequency[k]);
        const double high = std::max(frequency[k - 1], frequency[k]);
        if (target >= low && target <= high && high > low)
            return control[k - 1] + (target - frequency[k - 1]) * (control[k] - control[k - 1]) /
                                        (frequency[k] - frequency[k - 1]);
    }
    throw MeasureError("target frequency outside the points");
}

double integral(const std::vector<double>& time, const std::vector<double>& value, double from,
                double to) {
    check_trace(time, value);
    check_span(time, from, to);
    double sum = 0.0;
    double previous_time = from;
    double previous_value = interpolate(time, value, from);
    for (std::size_t k = 0; k < time.size(); ++k) {
        if (time[k] <= from) continue;
        if (time[k] >= to) break;
        sum += 0.5 * (value[k] + previous_value) * (time[k] - previous_time);
        previous_time = time[k];
        previous_value = value[k];
    }
    sum += 0.5 * (interpolate(time, value, to) + previous_value) * (to - previous_time);
    return sum;
}

double mean_value(const std::vector<double>& time, const std::vector<double>& value, double from,
                  double to) {
    return integral(time, value, from, to) / (to - from);
}

double minimum(const std::vector<double>& time, const std::vector<double>& value, double from,
               double to) {
    check_trace(time, value);
    check_span(time, from, to);
    double lowest = std::min(interpolate(time, value, from), interpolate(time, value, to));
    for (std::size_t k = 0; k < time.size(); ++k)
        if (time[k] > from && time[k] < to) lowest = std::min(lowest, value[k]);
    return lowest;
}

double value_at(const std::vector<double>& time, const std::vector<double>& value, double at) {
    check_trace(time, value);
    if (at < time.front() || at > time.back()) throw MeasureError("time outside the trace");
    return interpolate(time, value, at);
}

double overlap(const std::vector<double>& time, const std::vector<double>& first,
               const std::vector<double>& second, double level, double after) {
    const double first_rise = first_crossing(time, first, level, Edge::rising, after);
    const double second_rise = first_crossing(time, second, level, Edge::rising, after);
    const double first_fall = first_crossing(time, first, level, Edge::falling, first_rise);
    const double second_fall = first_crossing(time, second, level, Edge::falling, second_rise);
    const double width = std::min(first_fall, second_fall) - std::max(first_rise, second_rise);
    if (!(width > 0.0)) throw MeasureError("the two pulses do not overlap");
    return width;
}

double complement_skew(const std::vector<double>& time, const std::vector<double>& pulse,
                       const std::vector<double>& complement, double level, double after) {
    const double rise = first_crossing(time, pulse, level, Edge::rising, after);
    const double fall = first_crossing(time, pulse, level, Edge::falling, rise);
    const double complement_fall = first_crossing(time, complement, level, Edge::falling, after);
    const double complement_rise = first_crossing(time, complement, level, Edge::rising, complement_fall);
    return std::max(std::fabs(complement_fall - rise), std::fabs(complement_rise - fall));
}

double period_change_pct(const std::vector<double>& edges, const std::vector<double>& steps,
                         double end, int reference_periods) {
    if (steps.empty()) throw MeasureError("no steps");
    if (reference_periods < 1) throw MeasureError("no reference periods");
    double largest = 0.0;
    for (std::size_t s = 0; s < steps.size(); ++s) {
        const double step = steps[s];
        const double stop = s + 1 < steps.size() ? steps[s + 1] : end;
        if (!(stop > step)) throw MeasureError("steps out of order");

        std::vector<double> before;
        for (double edge : edges)
            if (edge <= step) before.push_back(edge);
        if (static_cast<int>(before.size()) < reference_periods + 1)
            throw MeasureError("too few edges before a step");
        const double reference =
            (before.back() - before[before.size() - 1 - reference_periods]) / reference_periods;

        for (std::size_t k = 1; k < edges.size(); ++k) {
            if (edges[k] <= step || edges[k] > stop) continue;
            largest = std::max(largest, std::fabs((edges[k] - edges[k - 1]) / reference - 1.0));
        }

        // a ring that stalls shows as the open interval since its last edge
        const auto last = std::upper_bound(edges.begin(), edges.end(), stop);
        if (last != edges.begin()) largest = std::max(largest, (stop - *(last - 1)) / reference - 1.0);
    }
    return 100.0 * largest;
}

double sweep_value(const std::vector<double>& sweep, const std::vector<double>& value,
                   double point, double tolerance) {
    if (sweep.size() != value.size() || sweep.empty()) throw MeasureError("empty sweep");
    for (std::size_t k = 0; k < sweep.size(); ++k)
        if (std::fabs(sweep[k] - point) <= tolerance) {
            if (!std::isfinite(value[k])) throw MeasureError("sweep value is not a number");
            return value[k];
        }
    throw MeasureError("sweep has no point at the requested level");
}

}  // namespace velring::pumpbench
