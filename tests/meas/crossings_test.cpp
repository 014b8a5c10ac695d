#include "check.hpp"

using namespace velring::meas;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double frequency = 800e6;
constexpr double period = 1.0 / frequency;
constexpr double step = 25e-12;
constexpr double delay = 113e-12;

struct Sine {
    std::vector<double> time;
    std::vector<double> value;
};

// delay the sine so that no sample lands on a crossing
Sine sine(int samples) {
    Sine wave;
    for (int k = 0; k < samples; ++k) {
        const double t = k * step;
        wave.time.push_back(t);
        wave.value.push_back(0.6 + 0.5 * std::sin(2.0 * pi * frequency * (t - delay)));
    }
    return wave;
}

void sine_rising() {
    const Sine wave = sine(2001);
    const auto edges = crossings(wave.time, wave.value, 0.6, Edge::rising);
    CHECK(edges.size() == 40);
    for (std::size_t k = 0; k < edges.size(); ++k) {
        CHECK_NEAR(edges[k], delay + k * period, 1e-12);
    }
}

void sine_falling() {
    const Sine wave = sine(2001);
    const auto rising = crossings(wave.time, wave.value, 0.6, Edge::rising);
    const auto falling = crossings(wave.time, wave.value, 0.6, Edge::falling);
    CHECK(falling.size() == 40);
    CHECK_NEAR(falling.at(0), delay + period / 2.0, 1e-12);
    for (std::size_t k = 0; k < falling.size() && k < rising.size(); ++k) {
        CHECK_NEAR(falling[k] - rising[k], period / 2.0, 1e-12);
    }
}

void sine_frequency() {
    const Sine wave = sine(2001);
    const auto edges = crossings(wave.time, wave.value, 0.6, Edge::rising);
    CHECK_NEAR(mean_frequency(edges, 10e-9, 20e-9), frequency, frequency * 1e-3);
    CHECK_NEAR(mean_frequency(edges, 0.0, 50e-9), frequency, frequency * 1e-6);
}

void ramp_interpolation() {
    const std::vector<double> time{0.0, 1.0, 2.0, 3.0};
    const std::vector<double> value{0.0, 1.2, 1.2, 0.0};
    const auto rising = crossings(time, value, 0.3, Edge::rising);
    const auto falling = crossings(time, value, 0.3, Edge::falling);
    CHECK(rising.size() == 1);
    CHECK(falling.size() == 1);
    CHECK_NEAR(rising.at(0), 0.25, 1e-15);
    CHECK_NEAR(falling.at(0), 2.75, 1e-15);
}

void rising_line() {
    std::vector<double> time;
    std::vector<double> value;
    for (int k = 0; k <= 10; ++k) {
        time.push_back(0.1 * k);
        value.push_back(2.0 * time.back() - 0.5);
    }
    const auto on_sample = crossings(time, value, 0.3, Edge::rising);
    CHECK(on_sample.size() == 1);
    CHECK_NEAR(on_sample.at(0), 0.4, 1e-12);
    const auto between = crossings(time, value, 0.37, Edge::rising);
    CHECK(between.size() == 1);
    CHECK_NEAR(between.at(0), 0.435, 1e-12);
    CHECK(crossings(time, value, 0.37, Edge::falling).empty());
    CHECK(crossings(time, value, 2.0, Edge::rising).empty());
}

void falling_line() {
    std::vector<double> time;
    std::vector<double> value;
    for (int k = 0; k <= 240; ++k) {
        time.push_back(0.005 * k);
        value.push_back(1.2 - 1.5 * time.back());
    }
    const auto at_low = crossings(time, value, 0.75, Edge::falling);
    CHECK(at_low.size() == 1);
    CHECK_NEAR(at_low.at(0), 0.3, 1e-12);
    CHECK_NEAR(crossings(time, value, 0.7, Edge::falling).at(0), 1.0 / 3.0, 1e-12);
    CHECK(crossings(time, value, 0.75, Edge::rising).empty());
}

void sample_on_level() {
    const std::vector<double> time{0.0, 1.0, 2.0, 3.0, 4.0};
    const std::vector<double> value{0.0, 0.5, 1.0, 0.5, 0.0};
    const auto rising = crossings(time, value, 0.5, Edge::rising);
    const auto falling = crossings(time, value, 0.5, Edge::falling);
    CHECK(rising.size() == 1);
    CHECK(falling.size() == 1);
    CHECK(rising.at(0) == 1.0);
    CHECK(falling.at(0) == 3.0);
}

void resting_on_level() {
    const std::vector<double> time{0.0, 1.0, 2.0, 3.0, 4.0};
    const std::vector<double> value{0.0, 0.5, 0.5, 0.5, 1.0};
    const auto rising = crossings(time, value, 0.5, Edge::rising);
    CHECK(rising.size() == 1);
    CHECK(rising.at(0) == 1.0);
    CHECK(crossings(time, value, 0.5, Edge::falling).empty());
}

void touching_level() {
    const std::vector<double> time{0.0, 1.0, 2.0, 3.0, 4.0};
    const std::vector<double> below{0.0, 0.5, 0.0, 0.5, 0.0};
    const std::vector<double> above{1.0, 0.5, 1.0, 0.5, 1.0};
    CHECK(crossings(time, below, 0.5, Edge::rising).empty());
    CHECK(crossings(time, below, 0.5, Edge::falling).empty());
    CHECK(crossings(time, above, 0.5, Edge::rising).empty());
    CHECK(crossings(time, above, 0.5, Edge::falling).empty());
    CHECK(crossings(time, above, 0.2, Edge::falling).empty());
}

void bad_waveforms() {
    const std::vector<double> time{0.0, 1.0, 2.0};
    CHECK_THROWS(crossings(time, {0.0, 1.0}, 0.5, Edge::rising));
    CHECK_THROWS(crossings({0.0}, {0.0}, 0.5, Edge::rising));
    CHECK_THROWS(crossings({}, {}, 0.5, Edge::falling));
    CHECK_THROWS(crossings({0.0, 1.0, 1.0}, {0.0, 1.0, 0.0}, 0.5, Edge::rising));
    CHECK_THROWS(crossings({0.0, 2.0, 1.0}, {0.0, 1.0, 0.0}, 0.5, Edge::rising));
    CHECK_THROWS(crossings(time, {0.0, std::nan(""), 1.0}, 0.5, Edge::rising));
    CHECK_THROWS(crossings(time, {0.0, 1.0, 2.0}, HUGE_VAL, Edge::rising));
    CHECK_THROWS(crossings(time, {0.0, 1.0, 2.0}, std::nan(""), Edge::falling));
}

void frequency_window() {
    const std::vector<double> edges{0.0, 1.0, 3.0, 7.0};
    CHECK_NEAR(mean_frequency(edges, 0.0, 3.0), 2.0 / 3.0, 1e-15);
    CHECK_NEAR(mean_frequency(edges, 1.0, 7.0), 2.0 / 6.0, 1e-15);
    CHECK_NEAR(mean_frequency(edges, 0.5, 6.9), 1.0 / 2.0, 1e-15);
    CHECK_NEAR(mean_frequency(edges, -1.0, 8.0), 3.0 / 7.0, 1e-15);
}

void frequency_too_few_edges() {
    const std::vector<double> edges{0.0, 1.0, 3.0, 7.0};
    CHECK_THROWS(mean_frequency(edges, 1.5, 6.5));
    CHECK_THROWS(mean_frequency(edges, 8.0, 9.0));
    CHECK_THROWS(mean_frequency({}, 0.0, 1.0));
    CHECK_THROWS(mean_frequency({2.0, 2.0}, 0.0, 3.0));
}

}  // namespace

int main() {
    return check::run("meas_crossings", {
                                            {"sine_rising", sine_rising},
                                            {"sine_falling", sine_falling},
                                            {"sine_frequency", sine_frequency},
                                            {"ramp_interpolation", ramp_interpolation},
                                            {"rising_line", rising_line},
                                            {"falling_line", falling_line},
                                            {"sample_on_level", sample_on_level},
                                            {"resting_on_level", resting_on_level},
                                            {"touching_level", touching_level},
                                            {"bad_waveforms", bad_waveforms},
                                            {"frequency_window", frequency_window},
                                            {"frequency_too_few_edges", frequency_too_few_edges},
                                        });
}
