#include "meas.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace velring::meas {

namespace {

[[noreturn]] void fail(const std::string& message) {
    throw MeasureError(message);
}

void check_waveform(const std::vector<double>& time, const std::vector<double>& value,
                    const std::string& what) {
    if (time.size() != value.size()) {
        fail(what + ": " + std::to_string(time.size()) + " times but " +
             std::to_string(value.size()) + " values");
    }
    if (time.size() < 2) {
        fail(what + ": fewer than two samples");
    }
    for (std::size_t i = 0; i < time.size(); ++i) {
        if (!std::isfinite(time[i]) || !std::isfinite(value[i])) {
            fail(what + ": sample " + std::to_string(i) + " is not finite");
        }
        if (i > 0 && !(time[i] > time[i - 1])) {
            fail(what + ": time does not increase at sample " + std::to_string(i));
        }
    }
}

double final_value(const std::vector<DetectorSample>& samples, int final_samples,
                   const std::string& what) {
    if (final_samples < 1) {
        fail(what + ": final_samples must be at least 1");
    }
    const auto count = static_cast<std::size_t>(final_samples);
    if (samples.size() < count) {
        fail(what + ": " + std::to_string(samples.size()) + " samples, fewer than final_samples");
    }
    double sum = 0.0;
    for (auto sample = samples.end() - static_cast<std::ptrdiff_t>(count); sample != samples.end();
         ++sample) {
        sum += sample->error;
    }
    return sum / static_cast<double>(count);
}

double trapezoid(const std::vector<double>& time, const std::vector<double>& value, double from,
                 double to, const std::string& what) {
    check_waveform(time, value, what);
    if (!(from < to)) {
        fail(what + ": empty range, from must be below to");
    }
    if (from < time.front() || to > time.back()) {
        fail(what + ": range lies outside the data");
    }

    const auto at = [&](std::size_t i, double t) {
        return value[i] + (value[i + 1] - value[i]) * (t - time[i]) / (time[i + 1] - time[i]);
    };

    auto i = static_cast<std::size_t>(std::upper_bound(time.begin(), time.end(), from) -
                                      time.begin()) - 1;
    double sum = 0.0;
    for (; i + 1 < time.size() && time[i] < to; ++i) {
        const double start = std::max(time[i], from);
        const double stop = std::min(time[i + 1], to);
        sum += (stop - start) * (at(i, start) + at(i, stop)) / 2.0;
    }
    return sum;
}

}  // namespace

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Edge edge) {
    check_waveform(time, value, "crossings");
    if (!std::isfinite(level)) {
        fail("crossings: level is not finite");
    }

    const int wanted = edge == Edge::rising ? 1 : -1;
    constexpr std::size_t none = std::numeric_limits<std::size_t>::max();

    // a waveform that rests on the level is taken to cross when it first reaches it,
    // so a sample exactly on the level gives one edge and not two
    std::vector<double> result;
    int last_side = 0;
    std::size_t last = 0;
    std::size_t touched = none;
    for (std::size_t i = 0; i < time.size(); ++i) {
        const int side = (value[i] > level) - (value[i] < level);
        if (side == 0) {
            if (touched == none) {
                touched = i;
            }
            continue;
        }
        if (side == wanted && last_side == -wanted) {
            if (touched != none) {
                result.push_back(time[touched]);
            } else {
                result.push_back(time[last] + (level - value[last]) * (time[i] - time[last]) /
                                                  (value[i] - value[last]));
            }
        }
        last_side = side;
        last = i;
        touched = none;
    }
    return result;
}

double mean_frequency(const std::vector<double>& edges, double from, double to) {
    std::size_t count = 0;
    double first = std::numeric_limits<double>::infinity();
    double last = -first;
    for (const double edge : edges) {
        if (edge >= from && edge <= to) {
            ++count;
            first = std::min(first, edge);
            last = std::max(last, edge);
        }
    }
    if (count < 2) {
        fail("mean_frequency: fewer than two edges in the range");
    }
    if (!(last > first)) {
        fail("mean_frequency: edges in the range coincide");
    }
    return static_cast<double>(count - 1) / (last - first);
}

double duty_cycle(const std::vector<double>& time, const std::vector<double>& value, double level,
                  double from, double to) {
    if (!(to > from)) {
        fail("duty_cycle: empty range");
    }
    const std::vector<double> rises = crossings(time, value, level, Edge::rising);
    const std::vector<double> falls = crossings(time, value, level, Edge::falling);
    double high = 0.0;
    double whole = 0.0;
    for (std::size_t k = 0; k + 1 < rises.size(); ++k) {
        if (rises[k] < from || rises[k + 1] > to) {
            continue;
        }
        const auto fall = std::upper_bound(falls.begin(), falls.end(), rises[k]);
        if (fall == falls.end() || *fall >= rises[k + 1]) {
            fail("duty_cycle: no falling edge inside a period");
        }
        high += *fall - rises[k];
        whole += rises[k + 1] - rises[k];
    }
    if (!(whole > 0.0)) {
        fail("duty_cycle: no whole period in the range");
    }
    return high / whole;
}

std::vector<DetectorSample> detector_errors(const std::vector<double>& reference_edges,
                                            const std::vector<double>& feedback_edges,
                                            double reference_period) {
    if (!(reference_period > 0.0) || !std::isfinite(reference_period)) {
        fail("detector_errors: reference period must be positive");
    }
    if (!std::is_sorted(feedback_edges.begin(), feedback_edges.end())) {
        fail("detector_errors: feedback edges are out of order");
    }

    // on an exact tie the earlier feedback edge wins
    std::vector<DetectorSample> samples;
    for (const double reference : reference_edges) {
        const auto after =
            std::lower_bound(feedback_edges.begin(), feedback_edges.end(), reference);
        double nearest = std::numeric_limits<double>::infinity();
        if (after != feedback_edges.end()) {
            nearest = *after;
        }
        if (after != feedback_edges.begin() && reference - *(after - 1) <= nearest - reference) {
            nearest = *(after - 1);
        }
        const double error = nearest - reference;
        if (std::abs(error) < reference_period / 2.0) {
            samples.push_back({reference, error});
        }
    }
    return samples;
}

LockResult lock_check(const std::vector<DetectorSample>& samples, double window, int hold_cycles) {
    if (samples.empty()) {
        fail("lock_check: no samples");
    }
    if (hold_cycles < 1) {
        fail("lock_check: hold_cycles must be at least 1");
    }

    std::size_t start = samples.size();
    while (start > 0 && std::abs(samples[start - 1].error) <= window) {
        --start;
    }
    const std::size_t run = samples.size() - start;

    LockResult result;
    result.held_cycles = static_cast<int>(std::min<std::size_t>(run, std::numeric_limits<int>::max()));
    result.locked = run >= static_cast<std::size_t>(hold_cycles);

    // a loop whose last sample is outside the window has no settle time
    if (run == 0) {
        result.settle_time = std::numeric_limits<double>::quiet_NaN();
        result.static_error = samples.back().error;
        return result;
    }

    result.settle_time = samples[start].time;
    const std::size_t counted = std::min(run, static_cast<std::size_t>(hold_cycles));
    double sum = 0.0;
    for (std::size_t i = samples.size() - counted; i < samples.size(); ++i) {
        sum += samples[i].error;
    }
    result.static_error = sum / static_cast<double>(counted);
    return result;
}

double settling_time(const std::vector<DetectorSample>& samples, double step, double tolerance,
                     int final_samples) {
    if (step == 0.0 || !std::isfinite(step)) {
        fail("settling_time: step must be nonzero");
    }
    if (!(tolerance > 0.0)) {
        fail("settling_time: tolerance must be positive");
    }
    const double final = final_value(samples, final_samples, "settling_time");
    const double band = tolerance * std::abs(step);

    std::size_t start = samples.size();
    while (start > 0 && std::abs(samples[start - 1].error - final) <= band) {
        --start;
    }
    if (start == samples.size()) {
        fail("settling_time: last sample lies outside the band");
    }
    return samples[start].time;
}

double peak_excursion(const std::vector<DetectorSample>& samples, int final_samples) {
    const double final = final_value(samples, final_samples, "peak_excursion");
    double peak = 0.0;
    for (const auto& sample : samples) {
        const double excursion = sample.error - final;
        if (std::abs(excursion) > std::abs(peak)) {
            peak = excursion;
        }
    }
    return peak;
}

double mean_value(const std::vector<double>& time, const std::vector<double>& value, double from,
                  double to) {
    return trapezoid(time, value, from, to, "mean_value") / (to - from);
}

double integral(const std::vector<double>& time, const std::vector<double>& value, double from,
                double to) {
    return trapezoid(time, value, from, to, "integral");
}

}  // namespace velring::meas
