#include <cmath>
#include <limits>
#include <stdexcept>
#include <vector>

#include "check.hpp"
#include "rest.hpp"

using namespace velring::loopbench;
using velring::meas::DetectorSample;

namespace {

constexpr double period = 20e-9;
const double nan = std::numeric_limits<double>::quiet_NaN();

// 40 cycles from 18.7 ns: a 150 ps start decaying over the settling cycles, then `offset` with
// +-3 ps of alternating ripple
std::vector<DetectorSample> from_rest(double offset) {
    std::vector<DetectorSample> samples;
    for (int k = 0; k < 40; ++k) {
        const double settling = k < 20 ? 150e-12 * std::exp(-k / 4.0) : 0.0;
        samples.push_back({18.7e-9 + period * k, offset + settling + (k % 2 == 0 ? 3e-12 : -3e-12)});
    }
    return samples;
}

void placed(const std::string&) {
    check_close(reference_source_for(18.8e-9, 16.8e-9, 16.9e-9), 18.7e-9, 1e-18, "100 ps buffer");
    check_close(reference_source_for(18.8e-9, 16.8e-9, 17.0e-9), 18.6e-9, 1e-18, "200 ps buffer");
    check_close(reference_source_for(5e-9, 10e-9, 10.05e-9), 4.95e-9, 1e-18, "target before the source");
}

void placed_garbled(const std::string&) {
    check_throws<std::runtime_error>([] { reference_source_for(18.8e-9, 16.9e-9, 16.8e-9); },
                                     "edge before its source");
    check_throws<std::runtime_error>([] { reference_source_for(18.8e-9, 16.8e-9, 16.8e-9); }, "no delay");
    check_throws<std::runtime_error>([] { reference_source_for(18.8e-9, 16.8e-9, 17.9e-9); },
                                     "edge a period's worth late");
    check_throws<std::runtime_error>([] { reference_source_for(nan, 16.8e-9, 16.9e-9); }, "nan target");
    check_throws<std::runtime_error>([] { reference_source_for(18.8e-9, 16.8e-9, nan); }, "nan edge");
}

void rest(const std::string&) {
    RestError result = rest_error(from_rest(12.6e-12), period, 20, 20, 200e-12);
    check_close(result.mean, 12.6e-12, 1e-16, "feedback late");
    check_close(result.largest, 15.6e-12, 1e-16, "largest late");

    result = rest_error(from_rest(-4.7e-12), period, 20, 20, 200e-12);
    check_close(result.mean, -4.7e-12, 1e-16, "feedback early");
    check_close(result.largest, -7.7e-12, 1e-16, "largest early");

    // settling cycles may lie outside the window, and only the measured ones count
    auto samples = from_rest(10e-12);
    samples[19].error = 900e-12;
    check_close(rest_error(samples, period, 20, 20, 200e-12).mean, 10e-12, 1e-16, "last settling cycle left out");
    samples = from_rest(10e-12);
    samples[20].error += 100e-12;
    check_close(rest_error(samples, period, 20, 20, 200e-12).mean, 15e-12, 1e-16, "first measured cycle counted");
    check_close(rest_error(from_rest(10e-12), period, 30, 10, 200e-12).mean, 10e-12, 1e-16, "30 and 10 cycles");

    // a drift through the measured cycles shows between their halves
    samples = from_rest(0.0);
    for (int k = 20; k < 40; ++k) samples[k].error = (-50.0 + k) * 1e-12;
    result = rest_error(samples, period, 20, 20, 200e-12);
    check_close(result.mean, -20.5e-12, 1e-16, "mean of a drift");
    check_close(result.first_half, -25.5e-12, 1e-16, "earlier half of a drift");
    check_close(result.second_half, -15.5e-12, 1e-16, "later half of a drift");
    for (int k = 20; k < 40; ++k) samples[k].error = (10.0 - k) * 1e-12;
    result = rest_error(samples, period, 20, 20, 200e-12);
    check_close(result.first_half, -14.5e-12, 1e-16, "earlier half of a falling drift");
    check_close(result.second_half, -24.5e-12, 1e-16, "later half of a falling drift");
    result = rest_error(samples, period, 25, 15, 200e-12);
    check_close(result.first_half, -18.0e-12, 1e-16, "earlier seven of fifteen");
    check_close(result.second_half, -25.5e-12, 1e-16, "later eight of fifteen");

    // the largest error in both orders and signs
    samples = from_rest(0.0);
    samples[25].error = 150e-12;
    samples[32].error = -170e-12;
    check_close(rest_error(samples, period, 20, 20, 200e-12).largest, -170e-12, 1e-18, "larger one later");
    samples[25].error = -170e-12;
    samples[32].error = 150e-12;
    check_close(rest_error(samples, period, 20, 20, 200e-12).largest, -170e-12, 1e-18, "larger one earlier");
    samples[25].error = 170e-12;
    samples[32].error = -150e-12;
    check_close(rest_error(samples, period, 20, 20, 200e-12).largest, 170e-12, 1e-18, "larger one positive");
}

void rest_garbled(const std::string&) {
    auto samples = from_rest(10e-12);
    samples[20].error = 201e-12;
    check_throws<std::runtime_error>([&] { rest_error(samples, period, 20, 20, 200e-12); }, "late past the window");
    samples = from_rest(10e-12);
    samples[39].error = -201e-12;
    check_throws<std::runtime_error>([&] { rest_error(samples, period, 20, 20, 200e-12); }, "early past the window");

    samples = from_rest(10e-12);
    samples.pop_back();
    check_throws<std::runtime_error>([&] { rest_error(samples, period, 20, 20, 200e-12); }, "39 cycles");
    samples = from_rest(10e-12);
    samples.push_back({samples.back().time + period, 10e-12});
    check_throws<std::runtime_error>([&] { rest_error(samples, period, 20, 20, 200e-12); }, "41 cycles");
    samples = from_rest(10e-12);
    samples.erase(samples.begin() + 10);
    samples.push_back({samples.back().time + period, 10e-12});
    check_throws<std::runtime_error>([&] { rest_error(samples, period, 20, 20, 200e-12); }, "a lost cycle");
    check_throws<std::runtime_error>([] { rest_error({}, period, 20, 20, 200e-12); }, "no samples");

    samples = from_rest(10e-12);
    samples[30].error = nan;
    check_throws<std::runtime_error>([&] { rest_error(samples, period, 20, 20, 200e-12); }, "nan error");
    samples = from_rest(10e-12);
    samples[5].time = nan;
    check_throws<std::runtime_error>([&] { rest_error(samples, period, 20, 20, 200e-12); }, "nan time");
    samples = from_rest(10e-12);
    check_throws<std::runtime_error>([&] { rest_error(samples, 0.0, 20, 20, 200e-12); }, "zero period");
    check_throws<std::runtime_error>([&] { rest_error(samples, 2 * period, 20, 20, 200e-12); }, "wrong period");
    check_throws<std::runtime_error>([&] { rest_error(samples, period, 40, 0, 200e-12); }, "nothing measured");
    check_throws<std::runtime_error>([&] { rest_error(samples, period, 39, 1, 200e-12); }, "one cycle measured");
    check_throws<std::runtime_error>([&] { rest_error(samples, period, 20, 20, 0.0); }, "no window");
}

}  // namespace

int main(int argc, char** argv) {
    return run_case(argc, argv,
                    {{"placed", placed},
                     {"placed_garbled", placed_garbled},
                     {"rest", rest},
                     {"rest_garbled", rest_garbled}});
}
