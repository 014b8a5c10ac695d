#include "check.hpp"

using namespace velring::meas;

namespace {

struct Waveform {
    std::vector<double> time;
    std::vector<double> value;
};

// 1.25 ns clock between 0 and 1.2 V with 50 ps edges, crossing 0.6 V upward at 0.2 ns into each
// period and downward `high` later
Waveform clock(double high, int periods, double sign = 1.0) {
    constexpr double period = 1.25e-9;
    constexpr double edge = 50e-12;
    constexpr double rise = 0.2e-9;
    Waveform wave;
    for (int k = 0; k < periods; ++k) {
        const double base = k * period;
        const double times[] = {0.0, rise - edge / 2, rise + edge / 2, rise + high - edge / 2, rise + high + edge / 2};
        const double levels[] = {0.0, 0.0, 1.2, 1.2, 0.0};
        for (int j = 0; j < 5; ++j) {
            wave.time.push_back(base + times[j]);
            wave.value.push_back(sign > 0 ? levels[j] : 1.2 - levels[j]);
        }
    }
    wave.time.push_back(periods * period);
    wave.value.push_back(sign > 0 ? 0.0 : 1.2);
    return wave;
}

void thirty_percent() {
    const Waveform wave = clock(0.375e-9, 10);
    CHECK_NEAR(duty_cycle(wave.time, wave.value, 0.6, 0.0, 12.5e-9), 0.30, 1e-9);
}

void inverted_is_seventy() {
    const Waveform wave = clock(0.375e-9, 10, -1.0);
    CHECK_NEAR(duty_cycle(wave.time, wave.value, 0.6, 0.0, 12.5e-9), 0.70, 1e-9);
}

void window_of_two_periods() {
    const Waveform wave = clock(0.6e-9, 10);
    CHECK_NEAR(duty_cycle(wave.time, wave.value, 0.6, 2.5e-9, 6.3e-9), 0.48, 1e-9);
}

void no_whole_period() {
    const Waveform wave = clock(0.6e-9, 10);
    CHECK_THROWS(duty_cycle(wave.time, wave.value, 0.6, 2.5e-9, 3.6e-9));
    CHECK_THROWS(duty_cycle(wave.time, wave.value, 0.6, 5e-9, 5e-9));
    CHECK_THROWS(duty_cycle(wave.time, wave.value, 2.0, 0.0, 12.5e-9));
}

void garbled() {
    Waveform wave = clock(0.6e-9, 10);
    wave.value[7] = std::nan("");
    CHECK_THROWS(duty_cycle(wave.time, wave.value, 0.6, 0.0, 12.5e-9));
    CHECK_THROWS(duty_cycle({}, {}, 0.6, 0.0, 1e-9));
}

}  // namespace

int main() {
    return check::run("meas_duty", {
                                       {"thirty_percent", thirty_percent},
                                       {"inverted_is_seventy", inverted_is_seventy},
                                       {"window_of_two_periods", window_of_two_periods},
                                       {"no_whole_period", no_whole_period},
                                       {"garbled", garbled},
                                   });
}
