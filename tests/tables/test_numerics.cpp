#include <cmath>
#include <limits>
#include <vector>

#include "check.hpp"
#include "numerics.hpp"

using namespace velring::tables;
namespace meas = velring::meas;

namespace {

const double pi = 3.14159265358979323846;

std::vector<double> range(double first, double step, int count) {
    std::vector<double> values;
    for (int i = 0; i < count; ++i) values.push_back(first + step * i);
    return values;
}

void derivative_polynomial(const std::string&) {
    const std::vector<double> x = {-0.4, 0.0, 0.1, 0.25, 0.3, 0.5, 0.8, 1.0};
    std::vector<double> y;
    for (double v : x) y.push_back(3.0 * v * v - 2.0 * v + 1.0);
    const std::vector<double> slope = derivative(x, y);
    for (std::size_t i = 0; i < x.size(); ++i)
        check_close(slope[i], 6.0 * x[i] - 2.0, 1e-12, "quadratic on uneven grid");

    const double h = 0.01;
    const std::vector<double> u = range(-1.0, h, 201);
    std::vector<double> cube;
    for (double v : u) cube.push_back(v * v * v);
    const std::vector<double> cube_slope = derivative(u, cube);
    for (std::size_t i = 1; i + 1 < u.size(); ++i)
        check_close(cube_slope[i], 3.0 * u[i] * u[i] + h * h, 1e-10, "cubic interior");
    check_close(cube_slope.front(), 3.0, 2.0 * h * h + 1e-10, "cubic first point");
    check_close(cube_slope.back(), 3.0, 2.0 * h * h + 1e-10, "cubic last point");
}

void derivative_exponential(const std::string&) {
    const double slope_voltage = 0.035;
    const std::vector<double> x = range(0.0, 0.005, 61);
    std::vector<double> y;
    for (double v : x) y.push_back(2e-9 * std::exp(v / slope_voltage));
    const std::vector<double> slope = derivative(x, y);
    for (std::size_t i = 0; i < x.size(); ++i) {
        const double expected = y[i] / slope_voltage;
        check_close(slope[i] / expected, 1.0, 1e-2, "exponential relative");
    }
}

void derivative_sign(const std::string&) {
    const std::vector<double> rising = range(0.0, 0.1, 11);
    const std::vector<double> falling = range(1.0, -0.1, 11);
    for (const std::vector<double>* x : {&rising, &falling}) {
        std::vector<double> y;
        for (double v : *x) y.push_back(5.0 - 4.0 * v);
        for (double slope : derivative(*x, y)) check_close(slope, -4.0, 1e-12, "line slope");
    }

    std::vector<double> square;
    for (double v : falling) square.push_back(v * v);
    const std::vector<double> slope = derivative(falling, square);
    for (std::size_t i = 0; i < falling.size(); ++i)
        check_close(slope[i], 2.0 * falling[i], 1e-12, "quadratic on descending grid");
}

void derivative_rejects(const std::string&) {
    const double nan = std::numeric_limits<double>::quiet_NaN();
    check_throws<NumericError>([] { derivative({0, 1, 2}, {0, 1}); }, "size mismatch");
    check_throws<NumericError>([] { derivative({0, 1}, {0, 1}); }, "two samples");
    check_throws<NumericError>([] { derivative({}, {}); }, "empty");
    check_throws<NumericError>([&] { derivative({0, 1, 2}, {0, nan, 2}); }, "nan value");
    check_throws<NumericError>([] { derivative({0, 1, 1, 2}, {0, 1, 1, 2}); }, "repeated abscissa");
    check_throws<NumericError>([] { derivative({0, 2, 1, 3}, {0, 1, 2, 3}); }, "unsorted abscissa");
}

void hysteresis_rising_line(const std::string&) {
    const std::vector<double> x = range(0.0, 0.1, 11);
    std::vector<double> y;
    for (double v : x) y.push_back(2.0 * v - 0.5);
    const std::vector<double> on_sample = hysteresis_crossings(x, y, 0.3, Edge::rising, 0.1);
    CHECK(on_sample.size() == 1);
    check_close(on_sample[0], 0.4, 1e-12, "on a sample");
    const std::vector<double> between = hysteresis_crossings(x, y, 0.37, Edge::rising, 0.1);
    CHECK(between.size() == 1);
    check_close(between[0], 0.435, 1e-12, "between samples");
    CHECK(hysteresis_crossings(x, y, 0.37, Edge::falling, 0.1).empty());
    CHECK(hysteresis_crossings(x, y, 2.0, Edge::rising, 0.1).empty());

    // the line starts only 0.2 below this level, so it never arms
    CHECK(hysteresis_crossings(x, y, -0.3, Edge::rising, 0.25).empty());
}

void hysteresis_falling_line(const std::string&) {
    const std::vector<double> x = range(0.0, 0.005, 241);
    std::vector<double> y;
    for (double v : x) y.push_back(1.2 - 1.5 * v);
    check_close(hysteresis_crossings(x, y, 0.75, Edge::falling, 0.05).at(0), 0.3, 1e-12,
                "falling at 0.75");
    check_close(hysteresis_crossings(x, y, 0.7, Edge::falling, 0.05).at(0), 1.0 / 3.0, 1e-12,
                "falling at 0.7");
    CHECK(hysteresis_crossings(x, y, 0.75, Edge::rising, 0.05).empty());
}

void hysteresis_descending_sweep(const std::string&) {
    const std::vector<double> x = range(1.2, -0.005, 241);
    std::vector<double> y;
    for (double v : x) y.push_back(1.2 - 1.5 * v);
    const std::vector<double> found = hysteresis_crossings(x, y, 0.75, Edge::rising, 0.05);
    CHECK(found.size() == 1);
    check_close(found[0], 0.3, 1e-12, "rising on descending x");
    CHECK(hysteresis_crossings(x, y, 0.75, Edge::falling, 0.05).empty());
}

void hysteresis_rejects(const std::string&) {
    const double nan = std::numeric_limits<double>::quiet_NaN();
    const double inf = std::numeric_limits<double>::infinity();
    const auto crossings = [](const std::vector<double>& x, const std::vector<double>& y,
                              double level, double hysteresis) {
        return hysteresis_crossings(x, y, level, Edge::rising, hysteresis);
    };
    check_throws<NumericError>([&] { crossings({0, 1, 2}, {0, 1}, 0.5, 0.1); }, "mismatch");
    check_throws<NumericError>([&] { crossings({0}, {0}, 0.5, 0.1); }, "one sample");
    check_throws<NumericError>([&] { crossings({0, 1, 2}, {0, nan, 2}, 0.5, 0.1); }, "nan");
    check_throws<NumericError>([&] { crossings({0, 2, 1}, {0, 1, 2}, 0.5, 0.1); }, "unsorted");
    check_throws<NumericError>([&] { crossings({0, 1, 1}, {0, 1, 2}, 0.5, 0.1); }, "repeated");
    check_throws<NumericError>([&] { crossings({0, 1, 2}, {0, 1, 2}, inf, 0.1); }, "inf level");
    check_throws<NumericError>([&] { crossings({0, 1, 2}, {0, 1, 2}, 0.5, 0.0); }, "no hysteresis");
    check_throws<NumericError>([&] { crossings({0, 1, 2}, {0, 1, 2}, 0.5, -0.1); }, "negative");
    check_throws<NumericError>([&] { crossings({0, 1, 2}, {0, 1, 2}, 0.5, nan); }, "nan band");
    CHECK(crossings({0, 1, 2}, {1, 1, 1}, 0.5, 0.1).empty());
}

struct Sine {
    std::vector<double> time;
    std::vector<double> value;
};

Sine sampled_sine(double frequency, double offset, double amplitude, double periods,
                  int per_period) {
    Sine sine;
    const double step = 1.0 / (frequency * per_period);
    const int count = static_cast<int>(periods * per_period);
    for (int k = 0; k <= count; ++k) {
        const double t = step * (k + 0.3 * std::sin(1.7 * k));
        sine.time.push_back(t);
        sine.value.push_back(offset + amplitude * std::sin(2.0 * pi * frequency * t + 0.4));
    }
    return sine;
}

void frequency_sine(const std::string&) {
    const double expected = 713e6;
    const Sine sine = sampled_sine(expected, 0.1, 0.45, 12.0, 37);
    for (int cycles : {1, 6, 10})
        check_close(frequency(sine.time, sine.value, 0.1, cycles, 0.05) / expected, 1.0, 2e-4,
                    "sine frequency");

    const Sine slow = sampled_sine(expected / 2.0, 0.1, 0.45, 12.0, 37);
    check_close(frequency(slow.time, slow.value, 0.1, 6, 0.05) / expected, 0.5, 1e-4,
                "half frequency");
}

void frequency_hysteresis(const std::string&) {
    const double expected = 400e6;
    Sine sine = sampled_sine(expected, 0.0, 0.4, 12.0, 400);
    for (std::size_t k = 0; k < sine.time.size(); ++k)
        sine.value[k] += 0.03 * std::sin(2.0 * pi * 23.0 * expected * sine.time[k]);
    CHECK(meas::crossings(sine.time, sine.value, 0.0, Edge::rising).size() > 14);
    CHECK(hysteresis_crossings(sine.time, sine.value, 0.0, Edge::rising, 0.1).size() == 12);
    CHECK(hysteresis_crossings(sine.time, sine.value, 0.0, Edge::falling, 0.1).size() == 12);
    check_close(frequency(sine.time, sine.value, 0.0, 8, 0.1) / expected, 1.0, 1e-3,
                "frequency through ripple");

    std::vector<double> settled(sine.time.size());
    for (std::size_t k = 0; k < settled.size(); ++k) settled[k] = 1e-6 * std::sin(1.3 * k);
    CHECK(meas::crossings(sine.time, settled, 0.0, Edge::rising).size() > 100);
    check_throws<NumericError>([&] { frequency(sine.time, settled, 0.0, 6, 0.06); },
                               "solver noise on a stopped ring");
}

void frequency_rejects(const std::string&) {
    const Sine sine = sampled_sine(1e9, 0.0, 1.0, 3.0, 40);
    const auto measure = [](const std::vector<double>& time, const std::vector<double>& value,
                            double level, int cycles) {
        return frequency(time, value, level, cycles, 0.1);
    };
    check_throws<NumericError>([&] { measure(sine.time, sine.value, 0.0, 6); }, "too few cycles");
    check_throws<NumericError>([&] { measure(sine.time, sine.value, 2.0, 1); }, "level outside");
    check_throws<NumericError>([&] { measure(sine.time, sine.value, 0.0, 0); }, "zero cycles");

    std::vector<double> backwards(sine.time.rbegin(), sine.time.rend());
    check_throws<NumericError>([&] { measure(backwards, sine.value, 0.0, 1); }, "time backwards");

    std::vector<double> garbled = sine.value;
    garbled[20] = std::numeric_limits<double>::quiet_NaN();
    check_throws<NumericError>([&] { measure(sine.time, garbled, 0.0, 1); }, "nan sample");

    std::vector<double> shorter = sine.value;
    shorter.pop_back();
    check_throws<NumericError>([&] { measure(sine.time, shorter, 0.0, 1); }, "mismatch");
    check_throws<NumericError>([&] { measure({}, {}, 0.0, 1); }, "empty");
}

void extremes_sine(const std::string&) {
    const Sine sine = sampled_sine(500e6, 0.9, 0.2, 10.0, 200);
    const Range swing = extremes(sine.time, sine.value, 4e-9);
    check_close(swing.low, 0.7, 1e-3, "low level");
    check_close(swing.high, 1.1, 1e-3, "high level");

    std::vector<double> ramp = sine.time;
    for (double& v : ramp) v = -v * 1e9;
    const Range tail = extremes(sine.time, ramp, 15e-9);
    CHECK(tail.low < tail.high);
    check_close(tail.high, -15.0, 0.05, "ramp starts at the window");
    check_close(tail.low, -sine.time.back() * 1e9, 1e-9, "ramp ends at the last sample");
}

void extremes_rejects(const std::string&) {
    const Sine sine = sampled_sine(500e6, 0.9, 0.2, 2.0, 20);
    check_throws<NumericError>([&] { extremes(sine.time, sine.value, 1.0); }, "window past end");
    std::vector<double> shorter = sine.value;
    shorter.pop_back();
    check_throws<NumericError>([&] { extremes(sine.time, shorter, 0.0); }, "mismatch");
    std::vector<double> backwards(sine.time.rbegin(), sine.time.rend());
    check_throws<NumericError>([&] { extremes(backwards, sine.value, 0.0); }, "time backwards");
}

}  // namespace

int main(int argc, char** argv) {
    return run_case(argc, argv,
                    {
                        {"derivative_polynomial", derivative_polynomial},
                        {"derivative_exponential", derivative_exponential},
                        {"derivative_sign", derivative_sign},
                        {"derivative_rejects", derivative_rejects},
                        {"hysteresis_rising_line", hysteresis_rising_line},
                        {"hysteresis_falling_line", hysteresis_falling_line},
                        {"hysteresis_descending_sweep", hysteresis_descending_sweep},
                        {"hysteresis_rejects", hysteresis_rejects},
                        {"frequency_sine", frequency_sine},
                        {"frequency_hysteresis", frequency_hysteresis},
                        {"frequency_rejects", frequency_rejects},
                        {"extremes_sine", extremes_sine},
                        {"extremes_rejects", extremes_rejects},
                    });
}
