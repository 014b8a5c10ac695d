#include "check.hpp"

#include <algorithm>

using namespace velring::meas;

namespace {

constexpr double amplitude = 2e-9;
constexpr double tau = 200e-9;
constexpr double offset = 120e-12;

std::vector<DetectorSample> decay(double first, double spacing, int count, double sign) {
    std::vector<DetectorSample> samples;
    for (int k = 0; k < count; ++k) {
        const double t = first + k * spacing;
        samples.push_back({t, sign * amplitude * std::exp(-t / tau) + offset});
    }
    return samples;
}

std::vector<DetectorSample> series(const std::vector<double>& errors) {
    std::vector<DetectorSample> samples;
    for (std::size_t k = 0; k < errors.size(); ++k) {
        samples.push_back({static_cast<double>(k), errors[k]});
    }
    return samples;
}

void decay_on_reference_grid() {
    // 590 ns is 104.7 ps from final and 610 ns is 94.7 ps, either side of the 100 ps band
    const auto samples = decay(10e-9, 20e-9, 300, 1.0);
    CHECK_NEAR(settling_time(samples, amplitude, 0.05, 20), 610e-9, 1e-15);
    CHECK_NEAR(settling_time(samples, -amplitude, 0.05, 20), 610e-9, 1e-15);
}

void decay_analytic() {
    const auto samples = decay(0.0, 0.5e-9, 12001, 1.0);
    CHECK_NEAR(settling_time(samples, amplitude, 0.05, 100), tau * std::log(20.0), 0.5e-9);
    CHECK_NEAR(settling_time(samples, amplitude, 0.02, 100), tau * std::log(50.0), 0.5e-9);
    CHECK_NEAR(settling_time(samples, 2.0 * amplitude, 0.05, 100), tau * std::log(10.0), 0.5e-9);
}

void decay_from_below() {
    const auto samples = decay(0.0, 0.5e-9, 12001, -1.0);
    CHECK_NEAR(settling_time(samples, -amplitude, 0.05, 100), tau * std::log(20.0), 0.5e-9);
    CHECK_NEAR(peak_excursion(samples, 100), -amplitude, 1e-15);
}

void last_entry_into_band() {
    const auto samples = series({1.0, 0.03, 0.2, -0.04, 0.01, 0.0, 0.0, 0.0});
    CHECK(settling_time(samples, 1.0, 0.05, 3) == 3.0);
    CHECK(settling_time(samples, 1.0, 0.25, 3) == 1.0);
}

void final_value_offset() {
    const auto samples = series({0.0, 1.2, 0.97, 1.04, 1.0, 1.0, 1.0});
    CHECK(settling_time(samples, 1.0, 0.05, 3) == 2.0);
    CHECK(settling_time(samples, 1.0, 0.01, 3) == 4.0);
}

void never_settles() {
    CHECK_THROWS(settling_time(series({0.0, 0.0, 0.0, 1.0}), 1.0, 0.05, 4));
}

void peak_positive_larger() {
    CHECK_NEAR(peak_excursion(series({0.0, 3.0, -2.0, 0.5, 0.0, 0.0, 0.0}), 3), 3.0, 1e-15);
    CHECK_NEAR(peak_excursion(series({0.0, -2.0, 3.0, 0.5, 0.0, 0.0, 0.0}), 3), 3.0, 1e-15);
}

void peak_negative_larger() {
    CHECK_NEAR(peak_excursion(series({0.0, 2.0, -3.0, 0.5, 0.0, 0.0, 0.0}), 3), -3.0, 1e-15);
    CHECK_NEAR(peak_excursion(series({0.0, -3.0, 2.0, 0.5, 0.0, 0.0, 0.0}), 3), -3.0, 1e-15);
}

void peak_from_final_value() {
    CHECK_NEAR(peak_excursion(series({1.0, 4.0, 1.0, 1.0, 1.0}), 3), 3.0, 1e-15);
    CHECK_NEAR(peak_excursion(series({1.0, -2.5, 2.0, 1.0, 1.0, 1.0}), 3), -3.5, 1e-15);
    CHECK_NEAR(peak_excursion(decay(0.0, 20e-9, 300, 1.0), 20), amplitude, 1e-15);
}

void bad_arguments() {
    const auto samples = series({1.0, 0.5, 0.0, 0.0});
    CHECK_THROWS(settling_time(samples, 0.0, 0.05, 2));
    CHECK_THROWS(settling_time(samples, 1.0, 0.0, 2));
    CHECK_THROWS(settling_time(samples, 1.0, 0.05, 0));
    CHECK_THROWS(settling_time(samples, 1.0, 0.05, 5));
    CHECK_THROWS(settling_time({}, 1.0, 0.05, 1));
    CHECK_THROWS(peak_excursion(samples, 0));
    CHECK_THROWS(peak_excursion(samples, 5));
    CHECK_THROWS(peak_excursion({}, 1));
}

}  // namespace

int main() {
    return check::run("meas_settling", {
                                           {"decay_on_reference_grid", decay_on_reference_grid},
                                           {"decay_analytic", decay_analytic},
                                           {"decay_from_below", decay_from_below},
                                           {"last_entry_into_band", last_entry_into_band},
                                           {"final_value_offset", final_value_offset},
                                           {"never_settles", never_settles},
                                           {"peak_positive_larger", peak_positive_larger},
                                           {"peak_negative_larger", peak_negative_larger},
                                           {"peak_from_final_value", peak_from_final_value},
                                           {"bad_arguments", bad_arguments},
                                       });
}
