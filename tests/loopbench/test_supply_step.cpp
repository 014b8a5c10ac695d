#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>
#include <vector>

#include "check.hpp"
#include "supply_step.hpp"

using namespace velring::loopbench;
using velring::meas::DetectorSample;

namespace {

constexpr double period = 20e-9;
const double nan = std::numeric_limits<double>::quiet_NaN();

// supply from 1.2 V by `size` over 500 to 510 ns, sampled every 0.25 ns to 1 us
void ramp(double size, std::vector<double>& time, std::vector<double>& supply) {
    time.clear();
    supply.clear();
    for (int k = 0; k <= 4000; ++k) {
        const double t = 0.25e-9 * k;
        const double share = std::clamp((t - 500e-9) / 10e-9, 0.0, 1.0);
        time.push_back(t);
        supply.push_back(1.2 + size * share);
    }
}

// reference edges every 20 ns, feedback edges `error(k)` later
std::vector<double> references() {
    std::vector<double> edges;
    for (int k = 1; k <= 100; ++k) edges.push_back(period * k);
    return edges;
}

template <class Error>
std::vector<double> feedback(const std::vector<double>& reference, Error error) {
    std::vector<double> edges;
    for (std::size_t k = 0; k < reference.size(); ++k) edges.push_back(reference[k] + error(reference[k]));
    return edges;
}

// 100 ps static error, then a bump to 700 ps that peaks 100 ns after a step at 1 us
double bump(double t) {
    const double after = std::max(0.0, t - 1e-6) / 100e-9;
    return 100e-12 + 600e-12 * after * std::exp(1.0 - after);
}

void step(const std::string&) {
    std::vector<double> time, supply;
    ramp(-0.06, time, supply);
    SupplyStep found = find_supply_step(time, supply);
    check_close(found.size, -0.06, 1e-12, "falling step size");
    check_close(found.start, 500.1e-9, 1e-15, "falling step start");

    ramp(0.06, time, supply);
    found = find_supply_step(time, supply);
    check_close(found.size, 0.06, 1e-12, "rising step size");
    check_close(found.start, 500.1e-9, 1e-15, "rising step start");

    ramp(-0.12, time, supply);
    check_close(find_supply_step(time, supply).size, -0.12, 1e-12, "twice the step");
}

void step_garbled(const std::string&) {
    std::vector<double> time, supply;
    ramp(0.0, time, supply);
    check_throws<std::runtime_error>([&] { find_supply_step(time, supply); }, "flat supply");
    ramp(-0.06, time, supply);
    supply.back() = 1.2;
    check_throws<std::runtime_error>([&] { find_supply_step(time, supply); }, "supply back at its start");

    ramp(-0.06, time, supply);
    supply[2000] = nan;
    check_throws<std::runtime_error>([&] { find_supply_step(time, supply); }, "nan supply");
    ramp(-0.06, time, supply);
    supply.pop_back();
    check_throws<std::runtime_error>([&] { find_supply_step(time, supply); }, "lengths differ");
    ramp(-0.06, time, supply);
    time[10] = time[9];
    check_throws<std::runtime_error>([&] { find_supply_step(time, supply); }, "time does not rise");
    check_throws<std::runtime_error>([] { find_supply_step({0.0}, {1.2}); }, "one sample");
    check_throws<std::runtime_error>([] { find_supply_step({}, {}); }, "no samples");
}

void unwrapped(const std::string&) {
    const auto reference = references();
    const auto late = feedback(reference, bump);
    const auto samples = unwrapped_errors(reference, late, 1e-6, period);
    check_close(samples.front().time, 1e-6, 1e-18, "first pair at the last edge before the step");
    check_close(samples.front().error, 100e-12, 1e-18, "error at the step");
    CHECK(samples.size() == 51);
    check_close(largest_error(samples), 700e-12, 1e-18, "peak of the bump");
    CHECK(slipped_cycles(samples, period) == 0);

    const auto early = feedback(reference, [](double t) { return -bump(t); });
    check_close(largest_error(unwrapped_errors(reference, early, 1e-6, period)), -700e-12, 1e-18,
                "feedback leading");
    check_close(largest_error(unwrapped_errors(late, reference, 1e-6, period)), -700e-12, 1e-18,
                "edges swapped");
    check_close(largest_error(unwrapped_errors(reference, late, 1.09e-6, period)), 700e-12, 1e-18,
                "start between edges");
}

void slipped(const std::string&) {
    const auto reference = references();

    // the feedback falls 0.5 ns a cycle behind for 60 cycles after 1 us, then holds
    const auto slow = [](double t) { return 100e-12 + 0.5e-9 * std::clamp(std::round((t - 1e-6) / period), 0.0, 60.0); };
    auto samples = unwrapped_errors(reference, feedback(reference, slow), 1e-6, period);
    check_close(largest_error(samples), 25.1e-9, 1e-15, "error through one cycle");
    CHECK(slipped_cycles(samples, period) == 1);

    // twice as fast a drift, the feedback ahead
    const auto fast = [](double t) { return -100e-12 - 1e-9 * std::clamp(std::round((t - 0.5e-6) / period), 0.0, 50.0); };
    samples = unwrapped_errors(reference, feedback(reference, fast), 0.5e-6, period);
    check_close(largest_error(samples), -50.1e-9, 1e-15, "error through two cycles");
    CHECK(slipped_cycles(samples, period) == 2);

    // one lost feedback edge in the middle reads as a whole period
    auto missing = feedback(reference, bump);
    missing.erase(missing.begin() + 60);
    samples = unwrapped_errors(reference, missing, 1e-6, period);
    CHECK(slipped_cycles(samples, period) == 1);
    check_close(samples.back().error, period + bump(reference.back()), 1e-18, "error after the lost edge");
}

void unwrapped_garbled(const std::string&) {
    const auto reference = references();
    const auto late = feedback(reference, bump);
    check_throws<std::runtime_error>([&] { unwrapped_errors(reference, late, 10e-9, period); },
                                     "start before the first reference edge");
    std::vector<double> gap;
    for (double edge : late)
        if (edge < 0.5e-6 || edge > 1.5e-6) gap.push_back(edge);
    check_throws<std::runtime_error>([&] { unwrapped_errors(reference, gap, 1e-6, period); },
                                     "no feedback edge near the step");
    check_throws<std::runtime_error>([&] { unwrapped_errors({}, late, 1e-6, period); }, "no reference edges");
    check_throws<std::runtime_error>([&] { unwrapped_errors(reference, {}, 1e-6, period); }, "no feedback edges");
    check_throws<std::runtime_error>([&] { unwrapped_errors(reference, late, 2.001e-6, period); },
                                     "one pair after the step");
    auto broken = late;
    broken[70] = nan;
    check_throws<std::runtime_error>([&] { unwrapped_errors(reference, broken, 1e-6, period); }, "nan edge");
    broken = late;
    std::swap(broken[70], broken[71]);
    check_throws<std::runtime_error>([&] { unwrapped_errors(reference, broken, 1e-6, period); }, "edges out of order");
    check_throws<std::runtime_error>([&] { unwrapped_errors(reference, late, 1e-6, 0.0); }, "zero period");
    check_throws<std::runtime_error>([] { largest_error({}); }, "no samples");
    check_throws<std::runtime_error>([] { largest_error({{0.0, 1e-12}, {20e-9, nan}}); }, "nan error");
}

// vctrl at 0.61 V, then a half sine of `height` over 400 ns from 1 us
void bump_trace(double height, std::vector<double>& time, std::vector<double>& vctrl) {
    time.clear();
    vctrl.clear();
    for (int k = 0; k <= 2000; ++k) {
        const double t = 1e-9 * k;
        const double phase = std::clamp((t - 1e-6) / 400e-9, 0.0, 1.0);
        time.push_back(t);
        vctrl.push_back(0.61 + height * std::sin(M_PI * phase));
    }
}

void departure(const std::string&) {
    std::vector<double> time, vctrl;
    bump_trace(0.03, time, vctrl);
    check_close(largest_departure(time, vctrl, 1e-6), 0.03, 1e-12, "rise of vctrl");
    bump_trace(-0.04, time, vctrl);
    check_close(largest_departure(time, vctrl, 1e-6), -0.04, 1e-12, "fall of vctrl");
    check_close(largest_departure(time, vctrl, 1.2e-6), 0.04, 1e-12, "from the bottom of the fall");

    check_close(value_at({0.0, 1e-9, 2e-9}, {0.0, 1.0, 3.0}, 1.5e-9), 2.0, 1e-12, "interpolation");
    check_close(value_at({0.0, 1e-9, 2e-9}, {0.0, 1.0, 3.0}, 0.0), 0.0, 1e-12, "first sample");
    check_close(value_at({0.0, 1e-9, 2e-9}, {0.0, 1.0, 3.0}, 2e-9), 3.0, 1e-12, "last sample");
}

void departure_garbled(const std::string&) {
    std::vector<double> time, vctrl;
    bump_trace(0.03, time, vctrl);
    check_throws<std::runtime_error>([&] { largest_departure(time, vctrl, 3e-6); }, "start after the trace");
    check_throws<std::runtime_error>([&] { largest_departure(time, vctrl, time.back()); }, "nothing after the start");
    vctrl[1500] = nan;
    check_throws<std::runtime_error>([&] { largest_departure(time, vctrl, 1e-6); }, "nan vctrl");
    bump_trace(0.03, time, vctrl);
    vctrl.pop_back();
    check_throws<std::runtime_error>([&] { largest_departure(time, vctrl, 1e-6); }, "lengths differ");
    check_throws<std::runtime_error>([] { value_at({0.0, 1e-9}, {0.0, 1.0}, -1e-12); }, "before the trace");
}

}  // namespace

int main(int argc, char** argv) {
    return run_case(argc, argv,
                    {{"step", step},
                     {"step_garbled", step_garbled},
                     {"unwrapped", unwrapped},
                     {"slipped", slipped},
                     {"unwrapped_garbled", unwrapped_garbled},
                     {"departure", departure},
                     {"departure_garbled", departure_garbled}});
}
