#include "check.hpp"

using namespace velring::meas;

namespace {

constexpr double reference_period = 20e-9;

std::vector<double> edges(int count, double offset) {
    std::vector<double> result;
    for (int k = 0; k < count; ++k) {
        result.push_back(k * reference_period + offset);
    }
    return result;
}

void reference_leads() {
    const auto reference = edges(100, 0.0);
    const auto samples = detector_errors(reference, edges(100, 2e-9), reference_period);
    CHECK(samples.size() == 100);
    for (std::size_t k = 0; k < samples.size(); ++k) {
        CHECK_NEAR(samples[k].error, 2e-9, 1e-15);
        CHECK(samples[k].time == reference[k]);
    }
}

void reference_lags() {
    const auto samples = detector_errors(edges(100, 0.0), edges(100, -3e-9), reference_period);
    CHECK(samples.size() == 100);
    for (const auto& sample : samples) {
        CHECK_NEAR(sample.error, -3e-9, 1e-15);
    }
}

void nearest_after() {
    const auto samples = detector_errors({100e-9}, {97e-9, 101.5e-9}, reference_period);
    CHECK(samples.size() == 1);
    CHECK_NEAR(samples.at(0).error, 1.5e-9, 1e-15);
    CHECK(samples.at(0).time == 100e-9);
}

void nearest_before() {
    const auto samples = detector_errors({100e-9}, {98.5e-9, 103e-9}, reference_period);
    CHECK(samples.size() == 1);
    CHECK_NEAR(samples.at(0).error, -1.5e-9, 1e-15);
}

void tie_takes_earlier() {
    const auto samples = detector_errors({4.0}, {3.0, 5.0}, 8.0);
    CHECK(samples.size() == 1);
    CHECK(samples.at(0).error == -1.0);
}

void half_period_gate() {
    const auto samples = detector_errors({0.0, 20e-9, 40e-9}, {10.5e-9}, reference_period);
    CHECK(samples.size() == 1);
    CHECK(samples.at(0).time == 20e-9);
    CHECK_NEAR(samples.at(0).error, -9.5e-9, 1e-15);

    CHECK(detector_errors({0.0}, {10e-9}, reference_period).empty());
    CHECK(detector_errors({0.0}, {-10e-9}, reference_period).empty());
    CHECK(detector_errors({0.0}, {9.99e-9}, reference_period).size() == 1);
}

void missing_feedback_edge() {
    auto feedback = edges(100, 1e-9);
    feedback.erase(feedback.begin() + 5);
    const auto samples = detector_errors(edges(100, 0.0), feedback, reference_period);
    CHECK(samples.size() == 99);
    CHECK(samples.at(4).time == 4 * reference_period);
    CHECK(samples.at(5).time == 6 * reference_period);
    CHECK(detector_errors(edges(10, 0.0), {}, reference_period).empty());
}

void bad_arguments() {
    CHECK_THROWS(detector_errors({0.0}, {1e-9}, 0.0));
    CHECK_THROWS(detector_errors({0.0}, {1e-9}, -reference_period));
    CHECK_THROWS(detector_errors({0.0}, {1e-9}, std::nan("")));
    CHECK_THROWS(detector_errors({0.0, 20e-9}, {21e-9, 1e-9}, reference_period));
}

}  // namespace

int main() {
    return check::run("meas_detector", {
                                           {"reference_leads", reference_leads},
                                           {"reference_lags", reference_lags},
                                           {"nearest_after", nearest_after},
                                           {"nearest_before", nearest_before},
                                           {"tie_takes_earlier", tie_takes_earlier},
                                           {"half_period_gate", half_period_gate},
                                           {"missing_feedback_edge", missing_feedback_edge},
                                           {"bad_arguments", bad_arguments},
                                       });
}
