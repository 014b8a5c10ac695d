#include "check.hpp"

using namespace velring::meas;

namespace {

constexpr double step = 25e-12;
constexpr double period = 1.25e-9;
constexpr double peak_current = 2e-3;
constexpr double supply = 1.2;

struct Waveform {
    std::vector<double> time;
    std::vector<double> value;
};

// supply current pulse once a period: 100 ps delay, 50 ps rise, 200 ps top, 50 ps fall
Waveform pulse_current(int periods) {
    Waveform wave;
    const int per_period = 50;
    for (int k = 0; k <= periods * per_period; ++k) {
        const int phase = k % per_period;
        double current = 0.0;
        if (phase >= 4 && phase <= 6) {
            current = peak_current * (phase - 4) / 2.0;
        } else if (phase > 6 && phase < 14) {
            current = peak_current;
        } else if (phase >= 14 && phase <= 16) {
            current = peak_current * (16 - phase) / 2.0;
        }
        wave.time.push_back(k * step);
        wave.value.push_back(current);
    }
    return wave;
}

// 100 uA peak at 5 ns on a 10 ns base, then zero to 20 ns
Waveform triangle(double sign) {
    Waveform wave;
    for (int k = 0; k <= 20; ++k) {
        const double t = k * 1e-9;
        const double current = k <= 10 ? 100e-6 * (1.0 - std::abs(k - 5) / 5.0) : 0.0;
        wave.time.push_back(t);
        wave.value.push_back(sign * current);
    }
    return wave;
}

void pulse_power() {
    const Waveform wave = pulse_current(10);
    const double mean = mean_value(wave.time, wave.value, 0.0, 10 * period);
    CHECK_NEAR(mean, 0.4e-3, 1e-12);
    CHECK_NEAR(supply * mean, 0.48e-3, 1e-12);
    CHECK_NEAR(integral(wave.time, wave.value, 0.0, 10 * period), 10 * 500e-15, 1e-21);
}

void pulse_period_off_grid() {
    const Waveform wave = pulse_current(10);
    const double from = 0.2e-9 + 3 * period;
    CHECK_NEAR(mean_value(wave.time, wave.value, from, from + period), 0.4e-3, 1e-12);
    CHECK_NEAR(mean_value(wave.time, wave.value, 0.3e-9, 0.3e-9 + 4 * period), 0.4e-3, 1e-12);
}

void pulse_edges_interpolated() {
    // both ends sit halfway down a 25 ps segment of an edge, at 0.5 mA
    const Waveform wave = pulse_current(1);
    const double charge = integral(wave.time, wave.value, 112.5e-12, 387.5e-12);
    CHECK_NEAR(charge, 493.75e-15, 1e-20);
    CHECK_NEAR(mean_value(wave.time, wave.value, 112.5e-12, 387.5e-12), 493.75e-15 / 275e-12,
               1e-10);
}

void triangle_charge() {
    const Waveform wave = triangle(1.0);
    CHECK_NEAR(integral(wave.time, wave.value, 0.0, 20e-9), 500e-15, 1e-21);
    CHECK_NEAR(integral(wave.time, wave.value, 0.0, 5e-9), 250e-15, 1e-21);
    CHECK_NEAR(integral(wave.time, wave.value, 2.5e-9, 7.5e-9), 375e-15, 1e-21);
    CHECK_NEAR(mean_value(wave.time, wave.value, 0.0, 10e-9), 50e-6, 1e-15);
    CHECK_NEAR(mean_value(wave.time, wave.value, 12e-9, 18.5e-9), 0.0, 1e-18);
}

void negative_charge() {
    const Waveform wave = triangle(-1.0);
    CHECK_NEAR(integral(wave.time, wave.value, 0.0, 20e-9), -500e-15, 1e-21);
    CHECK_NEAR(mean_value(wave.time, wave.value, 0.0, 10e-9), -50e-6, 1e-15);
}

void single_segment() {
    const std::vector<double> time{0.0, 2.0};
    const std::vector<double> value{1.0, 3.0};
    CHECK_NEAR(integral(time, value, 0.5, 1.5), 2.0, 1e-15);
    CHECK_NEAR(mean_value(time, value, 0.0, 2.0), 2.0, 1e-15);
    CHECK_NEAR(mean_value(time, value, 1.0, 2.0), 2.5, 1e-15);
}

void bad_ranges() {
    const Waveform wave = triangle(1.0);
    CHECK_THROWS(integral(wave.time, wave.value, 5e-9, 5e-9));
    CHECK_THROWS(integral(wave.time, wave.value, 7.5e-9, 2.5e-9));
    CHECK_THROWS(mean_value(wave.time, wave.value, 7.5e-9, 2.5e-9));
    CHECK_THROWS(integral(wave.time, wave.value, -1e-9, 5e-9));
    CHECK_THROWS(mean_value(wave.time, wave.value, 5e-9, 21e-9));
    CHECK_THROWS(integral(wave.time, wave.value, 0.0, std::nan("")));
}

void bad_waveforms() {
    CHECK_THROWS(integral({0.0, 1.0, 2.0}, {0.0, 1.0}, 0.0, 1.0));
    CHECK_THROWS(mean_value({0.0}, {1.0}, 0.0, 0.0));
    CHECK_THROWS(integral({}, {}, 0.0, 1.0));
    CHECK_THROWS(integral({0.0, 2.0, 1.0}, {0.0, 1.0, 2.0}, 0.0, 1.0));
    CHECK_THROWS(mean_value({0.0, 1.0, 2.0}, {0.0, std::nan(""), 2.0}, 0.0, 2.0));
}

}  // namespace

int main() {
    return check::run("meas_average", {
                                          {"pulse_power", pulse_power},
                                          {"pulse_period_off_grid", pulse_period_off_grid},
                                          {"pulse_edges_interpolated", pulse_edges_interpolated},
                                          {"triangle_charge", triangle_charge},
                                          {"negative_charge", negative_charge},
                                          {"single_segment", single_segment},
                                          {"bad_ranges", bad_ranges},
                                          {"bad_waveforms", bad_waveforms},
                                      });
}
