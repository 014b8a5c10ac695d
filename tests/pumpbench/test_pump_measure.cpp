#include <cmath>
#include <cstdio>
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "held_currents.hpp"
#include "pump_measure.hpp"
#include "spicerun.hpp"

using namespace velring::pumpbench;
namespace run = velring::spicerun;

namespace {

constexpr double pi = 3.14159265358979323846;
int failures = 0;
std::string cases;

void expect_near(double actual, double expected, double tolerance, const char* what) {
    if (!(std::fabs(actual - expected) <= tolerance)) {
        std::printf("%s: %.12g, expected %.12g within %.3g\n", what, actual, expected, tolerance);
        ++failures;
    }
}

void expect_throws(const std::function<void()>& body, const char* what) {
    try {
        body();
    } catch (const std::exception&) {
        return;
    }
    std::printf("%s: did not throw\n", what);
    ++failures;
}

// unevenly spaced samples, finer around every 20 ns edge as ngspice's steps are
std::vector<double> uneven_time(double stop) {
    std::vector<double> time;
    double at = 0.0;
    while (at < stop) {
        time.push_back(at);
        const double phase = std::fmod(at, 20e-9);
        at += phase < 1e-9 ? 7e-12 : 53e-12;
    }
    time.push_back(stop);
    return time;
}

void test_crossings() {
    const std::vector<double> time = {0, 1, 2, 3, 4};
    const std::vector<double> value = {0, 1, 0, 1, 0};
    const auto rising = crossings(time, value, 0.25, Edge::rising);
    const auto falling = crossings(time, value, 0.25, Edge::falling);
    if (rising.size() != 2 || falling.size() != 2) {
        std::printf("crossings: wrong count\n");
        ++failures;
        return;
    }
    expect_near(rising[0], 0.25, 1e-12, "first rise");
    expect_near(rising[1], 2.25, 1e-12, "second rise");
    expect_near(falling[0], 1.75, 1e-12, "first fall");
    expect_near(first_crossing(time, value, 0.25, Edge::falling, 2.0), 3.75, 1e-12, "fall after 2");
    expect_throws([&] { first_crossing(time, value, 0.25, Edge::rising, 3.0); }, "no rise after 3");
    expect_near(mean_frequency({1.0, 2.0, 3.0, 4.0}, 0.0, 5.0), 1.0, 1e-12, "frequency");
    expect_near(mean_frequency({1.0, 1.5, 2.0, 9.0}, 0.0, 5.0), 2.0, 1e-12, "frequency in window");
    expect_throws([&] { mean_frequency({1.0}, 0.0, 5.0); }, "one edge");
}

void test_tone() {
    const auto time = uneven_time(160e-9);
    auto trace = [&](double amplitude, double phase) {
        std::vector<double> value;
        for (double at : time)
            value.push_back(0.6 + 4e3 * at + amplitude * std::cos(2 * pi * 50e6 * at + phase) +
                            3e-3 * std::sin(2 * pi * 100e6 * at) +
                            1e-3 * std::exp(-std::fmod(at, 20e-9) / 5e-9));
        return value;
    };
    // an exponential pulse train of 1 mV with 5 ns decay has a 50 mhz line of
    // 2 * 1e-3 * (tau / T) * (1 - exp(-T/tau)) / |1 + j w tau|
    const double tau = 5e-9;
    const double line = 2e-3 * (tau / 20e-9) * (1 - std::exp(-4.0)) /
                        std::hypot(1.0, 2 * pi * 50e6 * tau);
    // the line and the cosine add as phasors; with phase 0 the exponential's line lags by atan(w tau)
    const double lag = std::atan(2 * pi * 50e6 * tau);
    const double expected = std::hypot(1e-3 + line * std::cos(lag), line * std::sin(lag));
    expect_near(tone_amplitude(time, trace(1e-3, 0.0), 50e6, 40e-9, 140e-9), expected, 5e-6,
                "tone with ramp, harmonic and pulses");
    const double expected_double = std::hypot(2e-3 + line * std::cos(lag), line * std::sin(lag));
    expect_near(tone_amplitude(time, trace(2e-3, 0.0), 50e6, 40e-9, 140e-9), expected_double, 5e-6,
                "twice the tone");

    std::vector<double> plain;
    for (double at : time) plain.push_back(0.6 - 2e4 * at + 0.5e-3 * std::sin(2 * pi * 50e6 * at + 1.0));
    expect_near(tone_amplitude(time, plain, 50e6, 20e-9, 80e-9), 0.5e-3, 2e-7, "sine on a falling ramp");
    expect_throws([&] { tone_amplitude(time, plain, 50e6, 20e-9, 75e-9); }, "partial period");
    expect_throws([&] { tone_amplitude(time, plain, 50e6, 100e-9, 200e-9); }, "window past the end");
    auto broken = plain;
    broken[100] = NAN;
    expect_throws([&] { tone_amplitude(time, broken, 50e6, 20e-9, 80e-9); }, "nan sample");
    auto backwards = time;
    std::swap(backwards[10], backwards[11]);
    expect_throws([&] { tone_amplitude(backwards, plain, 50e6, 20e-9, 80e-9); }, "time backwards");
}

void test_spur() {
    expect_near(spur_dbc(100e6, 1e-3, 50e6), -60.0, 1e-9, "spur of 1 mV at 100 MHz/V");
    expect_near(spur_dbc(100e6, 2e-3, 50e6), -60.0 + 20 * std::log10(2.0), 1e-9, "spur of 2 mV");
    expect_near(spur_dbc(50e6, 1e-3, 25e6), -60.0, 1e-9, "gain and reference halved");
    expect_throws([] { spur_dbc(-100e6, 1e-3, 50e6); }, "negative gain");
    expect_throws([] { spur_dbc(100e6, 0.0, 50e6); }, "no ripple");
}

void test_gain() {
    expect_near(highest_local_gain({0.55, 0.65, 0.75}, {790e0, 800e0, 812e0}), 120.0, 1e-9, "steeper last");
    expect_near(highest_local_gain({0.55, 0.65, 0.75}, {788e0, 800e0, 810e0}), 120.0, 1e-9, "steeper first");
    expect_near(highest_local_gain({0.5, 0.7}, {780e0, 800e0}), 100.0, 1e-9, "two points");
    expect_throws([] { highest_local_gain({0.65, 0.55}, {800e0, 790e0}); }, "control falling");
    expect_throws([] { highest_local_gain({0.65}, {800e0}); }, "one point");
    expect_throws([] { highest_local_gain({0.55, 0.65}, {800e0}); }, "lengths differ");
}

void test_control() {
    expect_near(control_for_frequency({0.55, 0.65, 0.75}, {790, 798, 810}, 800.0),
                0.65 + 0.1 * 2.0 / 12.0, 1e-12, "upper segment");
    expect_near(control_for_frequency({0.55, 0.65, 0.75}, {790, 802, 810}, 800.0),
                0.55 + 0.1 * 10.0 / 12.0, 1e-12, "lower segment");
    expect_throws([] { control_for_frequency({0.55, 0.65, 0.75}, {801, 805, 810}, 800.0); }, "below");
    expect_throws([] { control_for_frequency({0.55, 0.65, 0.75}, {780, 790, 799}, 800.0); }, "above");
}

void test_charge() {
    // 60 ua for 370 ps every 20 ns, with 6 ps edges
    std::vector<double> time, current;
    for (int cycle = 0; cycle < 3; ++cycle) {
        const double edge = 5e-9 + 20e-9 * cycle;
        for (double at : {edge - 1e-9, edge, edge + 6e-12, edge + 364e-12, edge + 370e-12, edge + 2e-9}) {
            time.push_back(at);
            current.push_back(at > edge + 1e-13 && at < edge + 369e-12 ? 60e-6 : 0.0);
        }
    }
    time.insert(time.begin(), 0.0);
    current.insert(current.begin(), 0.0);
    time.push_back(70e-9);
    current.push_back(0.0);
    const double expected = 60e-6 * (370e-12 - 6e-12);
    expect_near(integral(time, current, 24e-9, 44e-9), expected, 1e-19, "one cycle's charge");
    expect_near(integral(time, current, 0.0, 70e-9), 3 * expected, 1e-19, "three cycles");
    std::vector<double> negative;
    for (double value : current) negative.push_back(-value);
    expect_near(integral(time, negative, 24e-9, 44e-9), -expected, 1e-19, "sign kept");
    expect_near(integral({0, 1, 2}, {0, 2, 2}, 0.5, 1.5), 1.75, 1e-12, "interpolated ends");
    expect_near(mean_value({0, 1, 2}, {1, 3, 5}, 0.0, 2.0), 3.0, 1e-12, "mean");
    expect_near(minimum({0, 1, 2, 3}, {5, 2, 4, 1}, 0.5, 2.5), 2.0, 1e-12, "minimum inside");
    expect_near(value_at({0, 1, 2}, {1, 3, 5}, 1.5), 4.0, 1e-12, "value at");
    expect_throws([] { value_at({0, 1, 2}, {1, 3, 5}, 3.0); }, "value past the end");
    expect_throws([&] { integral(time, current, 44e-9, 24e-9); }, "window reversed");
}

void test_overlap() {
    const std::vector<double> time = {0, 1.0, 1.01, 1.1, 1.11, 1.4, 1.41, 1.45, 1.46, 3};
    const std::vector<double> up = {0, 0, 1, 1, 1, 1, 0, 0, 0, 0};
    const std::vector<double> dn = {0, 0, 0, 0, 1, 1, 1, 1, 0, 0};
    // up rises at 1.005, falls at 1.405; dn rises at 1.105, falls at 1.455
    expect_near(overlap(time, up, dn, 0.5, 0.5), 0.3, 1e-12, "up first");
    expect_near(overlap(time, dn, up, 0.5, 0.5), 0.3, 1e-12, "dn first");
    const std::vector<double> fine_time = {0, 1.0, 1.01, 1.02, 1.03, 1.4, 1.42, 1.43, 1.45, 3};
    const std::vector<double> fine_pulse = {0, 0, 0.5, 1, 1, 1, 0, 0, 0, 0};
    const std::vector<double> fine_complement = {1, 1, 1, 0.5, 0, 0, 0, 0.5, 1, 1};
    // true rises at 1.01, falls at 1.41; complement falls at 1.02, rises at 1.43
    expect_near(complement_skew(fine_time, fine_pulse, fine_complement, 0.5, 0.5), 0.02, 1e-12,
                "complement late on the fall");
    const std::vector<double> early_complement = {1, 1, 0.5, 0, 0, 0.5, 1, 1, 1, 1};
    // complement falls at 1.01 with the rise, rises at 1.4 before the fall at 1.41
    expect_near(complement_skew(fine_time, fine_pulse, early_complement, 0.5, 0.5), 0.01, 1e-12,
                "complement early on the rise");
    const std::vector<double> slow_complement = {1, 1, 1, 1, 0.5, 0, 0.5, 1, 1, 1};
    // complement falls at 1.03, 0.02 after the rise, and rises at 1.42, 0.01 after the fall
    expect_near(complement_skew(fine_time, fine_pulse, slow_complement, 0.5, 0.5), 0.02, 1e-12,
                "complement late on the rise");
    expect_throws([&] { complement_skew(fine_time, fine_pulse, fine_time, 0.5, 0.5); }, "no complement fall");
    const std::vector<double> apart = {0, 0, 0, 0, 0, 0, 0, 1, 0, 0};
    expect_throws([&] { overlap(time, up, apart, 0.5, 0.5); }, "no overlap");
}

void test_period() {
    std::vector<double> edges;
    for (int k = 0; k <= 20; ++k) edges.push_back(1.25 * k);
    auto disturbed = [&](int index, double change) {
        auto result = edges;
        for (std::size_t k = index; k < result.size(); ++k) result[k] += change;
        return result;
    };
    // a period 0.05 long after the first step, 4%
    expect_near(period_change_pct(disturbed(10, 0.05), {11.0, 18.0}, 25.0, 4), 4.0, 1e-9, "slow period");
    // a short period by 0.0625 after the second step, 5%, against 2% after the first
    auto both = disturbed(10, 0.025);
    for (std::size_t k = 16; k < both.size(); ++k) both[k] -= 0.0625;
    expect_near(period_change_pct(both, {11.0, 18.0}, 25.0, 4), 5.0, 1e-9, "larger second");
    auto swapped = disturbed(10, -0.0625);
    for (std::size_t k = 16; k < swapped.size(); ++k) swapped[k] += 0.025;
    expect_near(period_change_pct(swapped, {11.0, 18.0}, 25.0, 4), 5.0, 1e-9, "larger first");
    // the last edge at 11.25, so the open interval to 30 is 15 periods
    std::vector<double> stopped(edges.begin(), edges.begin() + 10);
    expect_near(period_change_pct(stopped, {11.0}, 30.0, 4), 1400.0, 1e-9, "oscillator stopped");
    expect_throws([&] { period_change_pct(edges, {2.0}, 30.0, 4); }, "too few edges before");
}

void test_sweep() {
    const std::vector<double> sweep = {0.45, 0.55, 0.65000001, 0.75};
    const std::vector<double> value = {1, 2, 3, 4};
    expect_near(sweep_value(sweep, value, 0.65, 1e-3), 3.0, 0.0, "point found");
    expect_throws([&] { sweep_value(sweep, value, 0.85, 1e-3); }, "point missing");
}

void test_dc_case() {
    const std::vector<double> window = {0.45, 0.55, 0.65, 0.75, 0.85};
    const auto table = run::read_wrdata(cases + "/dc_good.txt", "v-sweep");
    const HeldCurrents currents = read_held_currents(table, window);
    expect_near(currents.up8[2], 60.0, 1e-9, "up at m = 100");
    expect_near(currents.dn8[2], 59.9, 1e-9, "dn at m = 100");
    expect_near(currents.up4[0], 31.5, 1e-9, "up at m = 000");
    expect_near(currents.dn4[4], 31.5, 1e-9, "dn at m = 000");
    // 138 na flowing back into the ammeter leaves vctrl, so it reads negative
    expect_near(currents.enabled[4], -138.0, 1e-9, "leakage between pulses");
    expect_near(currents.idle[0], 0.01, 1e-12, "leakage with pump_en low");
    expect_near(currents.held[4], -0.06, 1e-12, "leakage with dn held");

    // the worst pair is at m = 000 and 0.85 v: 1.5 over 30.75
    expect_near(mismatch_pct(currents), 200.0 * 1.5 / 61.5, 1e-9, "worst at m = 000");
    HeldCurrents swapped = currents;
    std::swap(swapped.up4, swapped.dn4);
    std::swap(swapped.up8, swapped.dn8);
    expect_near(mismatch_pct(swapped), 200.0 * 1.5 / 61.5, 1e-9, "sides swapped");
    HeldCurrents eight = currents;
    eight.up8[1] = 66.0;
    eight.dn8[1] = 60.0;
    expect_near(mismatch_pct(eight), 200.0 * 6.0 / 126.0, 1e-9, "worst at m = 100");

    expect_near(leak_off_na(currents), 0.06, 1e-12, "worst leakage with pump_en low");
    expect_near(leak_enabled_na(currents), 138.0, 1e-9, "worst leakage between pulses");
    HeldCurrents leaks = currents;
    leaks.enabled = {-5.0, 4.0};
    expect_near(leak_enabled_na(leaks), 5.0, 1e-12, "negative leakage larger");
    leaks.enabled = {5.0, -4.0};
    expect_near(leak_enabled_na(leaks), 5.0, 1e-12, "positive leakage larger");
    leaks.idle = {0.5};
    leaks.held = {-0.7};
    expect_near(leak_off_na(leaks), 0.7, 1e-12, "held side larger");
    leaks.idle = {-0.9};
    expect_near(leak_off_na(leaks), 0.9, 1e-12, "idle side larger");

    expect_near(current_at(currents.vctrl, currents.up8, 0.70), 59.995, 1e-9, "current between points");
    expect_throws([&] { current_at(currents.vctrl, currents.up8, 0.9); }, "current above the window");

    // -2 fc a cycle with 60 ua wants the feedback 33.3 ps later
    expect_near(zero_charge_offset(-2e-15, 60e-6), 2e-15 / 60e-6, 1e-18, "dn heavy");
    expect_near(zero_charge_offset(1e-15, 50e-6), -20e-12, 1e-18, "up heavy");
    expect_throws([] { zero_charge_offset(1e-15, 0.0); }, "no current");

    expect_throws([&] { table.column("i(vm_up2)"); }, "column missing");
    const auto negative = run::read_wrdata(cases + "/dc_up_negative.txt", "v-sweep");
    expect_throws([&] { read_held_currents(negative, {0.45}); }, "up current of the wrong sign");
    const auto gap = run::read_wrdata(cases + "/dc_no_point.txt", "v-sweep");
    expect_throws([&] { read_held_currents(gap, {0.45, 0.55}); }, "point missing from the sweep");
}

void test_garbled() {
    expect_throws([] { run::read_wrdata(cases + "/dc_garbled.txt", "v-sweep"); }, "garbled number");
    expect_throws([] { run::read_wrdata(cases + "/dc_short.txt", "v-sweep"); }, "short row");
}

void test_missing() {
    expect_throws([] { run::read_wrdata(cases + "/no_such_file.txt", "v-sweep"); }, "missing file");
    expect_throws([] { crossings({}, {}, 0.5, Edge::rising); }, "empty trace");
}

}  // namespace

int main(int argc, char** argv) {
    const std::map<std::string, std::function<void()>> tests = {
        {"crossings", test_crossings}, {"tone", test_tone},       {"spur", test_spur},
        {"gain", test_gain},           {"control", test_control}, {"charge", test_charge},
        {"overlap", test_overlap},     {"period", test_period},   {"sweep", test_sweep},
        {"dc_case", test_dc_case},     {"garbled", test_garbled}, {"missing", test_missing}};
    if (argc < 3 || tests.count(argv[1]) == 0) {
        std::printf("usage: test_pump_measure TEST CASES\n");
        return 2;
    }
    cases = argv[2];
    try {
        tests.at(argv[1])();
    } catch (const std::exception& error) {
        std::printf("unexpected exception: %s\n", error.what());
        return 1;
    }
    return failures == 0 ? 0 : 1;
}
