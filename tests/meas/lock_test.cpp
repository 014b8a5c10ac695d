#include "check.hpp"

using namespace velring::meas;

namespace {

constexpr double reference_period = 20e-9;
constexpr double window = 200e-12;

std::vector<DetectorSample> series(const std::vector<double>& errors) {
    std::vector<DetectorSample> samples;
    for (std::size_t k = 0; k < errors.size(); ++k) {
        samples.push_back({k * reference_period, errors[k]});
    }
    return samples;
}

std::vector<double> acquisition(int count) {
    std::vector<double> errors;
    for (int k = 0; k < count; ++k) {
        errors.push_back(k % 2 == 0 ? 1e-9 : -1e-9);
    }
    return errors;
}

void locked_after_acquisition() {
    auto errors = acquisition(30);
    for (int k = 0; k < 25; ++k) {
        errors.push_back(k % 2 == 0 ? 150e-12 : 50e-12);
    }
    const auto result = lock_check(series(errors), window, 20);
    CHECK(result.locked);
    CHECK(result.held_cycles == 25);
    CHECK_NEAR(result.settle_time, 30 * reference_period, 1e-15);
    CHECK_NEAR(result.static_error, 100e-12, 1e-18);
}

void negative_static_error() {
    auto errors = acquisition(10);
    for (int k = 0; k < 40; ++k) {
        errors.push_back(k < 20 ? -190e-12 : -80e-12);
    }
    const auto result = lock_check(series(errors), window, 20);
    CHECK(result.locked);
    CHECK(result.held_cycles == 40);
    CHECK_NEAR(result.settle_time, 10 * reference_period, 1e-15);
    CHECK_NEAR(result.static_error, -80e-12, 1e-18);
}

void run_too_short() {
    auto errors = acquisition(30);
    errors.insert(errors.end(), 10, 120e-12);
    const auto result = lock_check(series(errors), window, 20);
    CHECK(!result.locked);
    CHECK(result.held_cycles == 10);
    CHECK_NEAR(result.settle_time, 30 * reference_period, 1e-15);
    CHECK_NEAR(result.static_error, 120e-12, 1e-18);
}

void glitch_restarts_run() {
    std::vector<double> errors(60, 20e-12);
    errors[35] = -250e-12;
    const auto result = lock_check(series(errors), window, 20);
    CHECK(result.locked);
    CHECK(result.held_cycles == 24);
    CHECK_NEAR(result.settle_time, 36 * reference_period, 1e-15);

    errors[45] = 250e-12;
    const auto broken = lock_check(series(errors), window, 20);
    CHECK(!broken.locked);
    CHECK(broken.held_cycles == 14);
}

void last_sample_outside() {
    std::vector<double> errors(40, 30e-12);
    errors.back() = 250e-12;
    const auto result = lock_check(series(errors), window, 20);
    CHECK(!result.locked);
    CHECK(result.held_cycles == 0);
    CHECK(std::isnan(result.settle_time));
    CHECK_NEAR(result.static_error, 250e-12, 1e-18);
}

void window_edge_counts_inside() {
    const std::vector<double> errors{window, -window, window, -window};
    const auto result = lock_check(series(errors), window, 4);
    CHECK(result.locked);
    CHECK(result.held_cycles == 4);
    CHECK(result.settle_time == 0.0);
}

void bad_arguments() {
    CHECK_THROWS(lock_check({}, window, 20));
    CHECK_THROWS(lock_check(series({0.0, 0.0}), window, 0));
    CHECK_THROWS(lock_check(series({0.0, 0.0}), window, -1));
}

}  // namespace

int main() {
    return check::run("meas_lock", {
                                       {"locked_after_acquisition", locked_after_acquisition},
                                       {"negative_static_error", negative_static_error},
                                       {"run_too_short", run_too_short},
                                       {"glitch_restarts_run", glitch_restarts_run},
                                       {"last_sample_outside", last_sample_outside},
                                       {"window_edge_counts_inside", window_edge_counts_inside},
                                       {"bad_arguments", bad_arguments},
                                   });
}
