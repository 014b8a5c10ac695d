#include "../common/check.hpp"

#include "oscillator.hpp"

using namespace velring::model;

namespace {

constexpr double f0 = 800e6;
constexpr double gain = 100e6;

BandCurve line(int band, double at_065) {
    BandCurve curve;
    curve.band = band;
    for (double vctrl : {0.45, 0.55, 0.65, 0.75, 0.85}) {
        curve.vctrl.push_back(vctrl);
        curve.frequency.push_back(at_065 + gain * (vctrl - 0.65));
    }
    return curve;
}

Parameters one_band(double lag) {
    Parameters parameters;
    parameters.bands = {line(32, f0)};
    parameters.replica_lag = lag;
    return parameters;
}

Trajectory ramp(double slope) {
    Trajectory trajectory;
    trajectory.a = 0.65;
    trajectory.b = slope;
    trajectory.a1 = 0.65;
    return trajectory;
}

void constant_frequency() {
    Oscillator oscillator(one_band(0.0));
    oscillator.set_band(32);
    oscillator.reset(0.0, 0.65);
    oscillator.follow(ramp(0.0));
    CHECK_NEAR(oscillator.frequency(), f0, 1e-3);
    CHECK_NEAR(oscillator.time_to_gain(16.0, 1e-6), 20e-9, 1e-16);
    CHECK_NEAR(oscillator.phase_gain(20e-9), 16.0, 1e-9);
    CHECK(std::isinf(oscillator.time_to_gain(16.0, 19e-9)));
}

void crossing_on_a_ramp() {
    // vctrl rising 1 mV/ns: phase f0 t + K b t^2 / 2
    const double slope = 1e6;
    Oscillator oscillator(one_band(0.0));
    oscillator.reset(0.0, 0.65);
    oscillator.follow(ramp(slope));
    const double kb = gain * slope;
    for (double cycles : {1.0, 16.0, 400.0}) {
        const double expected = (-f0 + std::sqrt(f0 * f0 + 2.0 * kb * cycles)) / kb;
        CHECK_NEAR(oscillator.time_to_gain(cycles, 1e-6), expected, 1e-15);
    }

    // and falling, which takes longer
    oscillator.follow(ramp(-slope));
    const double expected = (f0 - std::sqrt(f0 * f0 - 2.0 * kb * 16.0)) / kb;
    CHECK_NEAR(oscillator.time_to_gain(16.0, 1e-6), expected, 1e-15);
    CHECK(expected > 20e-9);
}

void lag_on_a_ramp() {
    const double slope = 1e6;
    const double lag = 3.5e-9;
    Oscillator oscillator(one_band(lag));
    oscillator.reset(0.0, 0.65);
    oscillator.follow(ramp(slope));
    const double kb = gain * slope;
    for (double t : {1e-9, 20e-9, 300e-9}) {
        const double expected =
            f0 * t + kb * (t * t / 2.0 - lag * t + lag * lag * (1.0 - std::exp(-t / lag)));
        CHECK_NEAR(oscillator.phase_gain(t), expected, 1e-9);
    }

    // the lagged voltage after advancing, and the phase carried on
    oscillator.advance(20e-9);
    CHECK_NEAR(oscillator.lagged_vctrl(), 0.65 + slope * (20e-9 - lag + lag * std::exp(-20e-9 / lag)), 1e-12);
    CHECK_NEAR(oscillator.phase(),
               f0 * 20e-9 + kb * (200e-18 - lag * 20e-9 + lag * lag * (1.0 - std::exp(-20e-9 / lag))), 1e-9);
}

// euler on tau u' = v - u with a fine step
double lag_numeric(const Trajectory& trajectory, double lag, double start, double t) {
    const int steps = 200000;
    const double h = t / steps;
    double u = start;
    for (int k = 0; k < steps; ++k) {
        const double mid = (k + 0.5) * h;
        const double du = (trajectory.vctrl(mid) - u) / lag;
        u += h * du;
    }
    return u;
}

void lag_closed_form() {
    Trajectory trajectory;
    trajectory.a = 0.7;
    trajectory.b = 2e5;
    trajectory.c = -0.05;
    trajectory.tau = 26.6e-9;
    for (double lag : {3.5e-9, 26.6e-9, 40e-9}) {
        const LaggedControl control(trajectory, lag, 0.6);
        CHECK_NEAR(control.at(0.0), 0.6, 1e-12);
        CHECK_NEAR(control.at(30e-9), lag_numeric(trajectory, lag, 0.6, 30e-9), 2e-7);
    }
    const LaggedControl none(trajectory, 0.0, 0.6);
    CHECK_NEAR(none.at(10e-9), trajectory.vctrl(10e-9), 1e-15);
}

void unmeasured_bands() {
    Parameters parameters;
    parameters.bands = {line(10, 500e6), line(20, 600e6), line(40, 700e6)};
    const BandTable table(parameters.bands);
    CHECK_NEAR(table.curve(15).frequency(0.65), 550e6, 1e-3);
    CHECK_NEAR(table.curve(30).frequency(0.65), 650e6, 1e-3);
    CHECK_NEAR(table.curve(5).frequency(0.65), 450e6, 1e-3);
    CHECK_NEAR(table.curve(45).frequency(0.65), 725e6, 1e-3);
    CHECK_NEAR(table.curve(20).frequency(0.75), 610e6, 1e-3);

    // a table shifted by half a band step, and one scaled down by 0.1%
    Oscillator oscillator(parameters);
    oscillator.reset(0.0, 0.65);
    oscillator.set_band(10);
    CHECK_NEAR(oscillator.frequency(), 500e6, 1e-3);
    oscillator.set_tuning(1.0, 0.5);
    CHECK_NEAR(oscillator.frequency(), 505e6, 1e-3);
    oscillator.set_tuning(0.999, 0.0);
    CHECK_NEAR(oscillator.frequency(), 499.5e6, 1e-3);
    CHECK_THROWS_AS(oscillator.set_tuning(0.0, 0.0), std::invalid_argument);
}

void gain_extremes() {
    const TuningCurve curve({0.45, 0.55, 0.65, 0.75, 0.85, 0.95}, {700e6, 705.6e6, 710e6, 713e6, 715.8e6, 730e6});
    CHECK_NEAR(curve.lowest_gain(0.45, 0.85), 28e6, 1.0);
    CHECK_NEAR(curve.highest_gain(0.45, 0.85), 56e6, 1.0);
    const TuningCurve reversed({0.45, 0.55, 0.65, 0.75, 0.85}, {700e6, 702.8e6, 707e6, 712.6e6, 716e6});
    CHECK_NEAR(reversed.lowest_gain(0.45, 0.85), 28e6, 1.0);
    CHECK_NEAR(reversed.highest_gain(0.45, 0.85), 56e6, 1.0);
    CHECK_NEAR(curve.vctrl_at(710e6), 0.65, 1e-12);
    CHECK(std::isnan(curve.vctrl_at(800e6)));
    CHECK_THROWS_AS(TuningCurve({0.5}, {1e9}), ParameterError);
}

}  // namespace

int main() {
    return check::run("model_oscillator", {{"constant_frequency", constant_frequency},
                                           {"crossing_on_a_ramp", crossing_on_a_ramp},
                                           {"lag_on_a_ramp", lag_on_a_ramp},
                                           {"lag_closed_form", lag_closed_form},
                                           {"unmeasured_bands", unmeasured_bands},
                                           {"gain_extremes", gain_extremes}});
}
