#include <cmath>
#include <vector>

#include "../common/check.hpp"
#include "open_loop.hpp"
#include "phase_noise.hpp"

using namespace velring::noise;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double period = 1.25e-9;

// clean edges with a shift after each kick; a negative shift is an advance
std::vector<double> shifted_edges(const std::vector<double>& kicks, const std::vector<double>& shifts, int cycles) {
    std::vector<double> edges;
    for (int n = 0; n < cycles; ++n) {
        double time = 1e-9 + n * period;
        for (std::size_t k = 0; k < kicks.size(); ++k)
            if (time > kicks[k]) time += shifts[k];
        edges.push_back(time);
    }
    return edges;
}

velring::model::LoopGain plan_gain() {
    velring::model::LoopGain gain;
    gain.pump_current = 60e-6;
    gain.resistance = 20.9e3;
    gain.c1 = 20.3e-12;
    gain.c2 = 1.36e-12;
    gain.oscillator_gain = 100e6;
    gain.ratio = 16;
    gain.sampling_delay = 10e-9;
    return gain;
}

}  // namespace

int main() {
    return check::run("noise_phase_noise", {
        {"flat phase noise integrates to its closed form", [] {
            const auto grid = offsets(1e4, 25e6, 20);
            const std::vector<double> flat(grid.size(), 1e-10);
            // sqrt(2 1e-10 (25e6 - 1e4)) / (2 pi 800e6) = 14.066 ps
            CHECK_NEAR(1e12 * rms_jitter(grid, flat, 800e6), 14.066, 0.02);
        }},
        {"1/f^2 phase noise integrates to its closed form", [] {
            const auto grid = offsets(1e4, 25e6, 20);
            std::vector<double> falling;
            for (double f : grid) falling.push_back(100.0 / (f * f));
            // sqrt(2 100 (1/1e4 - 1/25e6)) / (2 pi 800e6) = 28.130 ps
            CHECK_NEAR(1e12 * rms_jitter(grid, falling, 800e6), 28.130, 0.1);
        }},
        {"jitter rejects a garbled spectrum", [] {
            CHECK_THROWS_AS(rms_jitter({1e4}, {1e-10}, 800e6), NoiseError);
            CHECK_THROWS_AS(rms_jitter({1e5, 1e4}, {1e-10, 1e-10}, 800e6), NoiseError);
            CHECK_THROWS_AS(rms_jitter({1e4, 1e5}, {1e-10, -1e-10}, 800e6), NoiseError);
            CHECK_THROWS_AS(rms_jitter({1e4, 1e5}, {1e-10}, 800e6), NoiseError);
            CHECK_THROWS_AS(rms_jitter({1e4, 1e5}, {1e-10, 1e-10}, 0.0), NoiseError);
        }},
        {"offset grid holds both ends", [] {
            const auto grid = offsets(1e4, 25e6, 20);
            CHECK_NEAR(grid.front(), 1e4, 1e-6);
            CHECK_NEAR(grid.back(), 25e6, 1e-3);
            CHECK(grid.size() == 69);
        }},
        {"kicks of known shift give their sensitivity and sign", [] {
            const std::vector<double> kicks = {1e-9 + 7.1 * period, 1e-9 + 11.44 * period, 1e-9 + 16.7 * period};
            // 2 ps advance, 1 ps delay, 3 ps advance
            const std::vector<double> shifts = {-2e-12, 1e-12, -3e-12};
            const auto samples = impulse_sensitivity(shifted_edges(kicks, shifts, 30), kicks, 1e-15, 1.5, 0.5);
            CHECK(samples.size() == 3);
            // phases 0.1, 0.44 and 0.7 of a cycle, moved by the shifts before them
            CHECK_NEAR(samples[0].phase, 0.1, 1e-6);
            CHECK_NEAR(samples[0].sensitivity, 2.0 * pi * 2e-12 / period / 1e-15, 1e9);
            CHECK_NEAR(samples[1].phase, 0.44 + 2e-12 / period, 1e-6);
            CHECK_NEAR(samples[2].phase, 0.7 + 1e-12 / period, 1e-6);
            CHECK_NEAR(samples[1].sensitivity, -2.0 * pi * 1e-12 / period / 1e-15, 1e9);
            CHECK_NEAR(samples[2].sensitivity, 2.0 * pi * 3e-12 / period / 1e-15, 1e9);
        }},
        {"kicks bunched on one part of the cycle fail", [] {
            const std::vector<double> kicks = {1e-9 + 7.1 * period, 1e-9 + 11.12 * period, 1e-9 + 16.14 * period};
            CHECK_THROWS_AS(impulse_sensitivity(shifted_edges(kicks, {0.0, 0.0, 0.0}, 30), kicks, 1e-15), NoiseError);
            CHECK(impulse_sensitivity(shifted_edges(kicks, {0.0, 0.0, 0.0}, 30), kicks, 1e-15, 1.5, 0.99).size() == 3);
        }},
        {"a negative kick flips the sensitivity", [] {
            const std::vector<double> kicks = {10.2e-9};
            const auto samples = impulse_sensitivity(shifted_edges(kicks, {-2e-12}, 20), kicks, -1e-15);
            CHECK(samples.front().sensitivity < 0.0);
        }},
        {"kicks without edges around them fail", [] {
            const std::vector<double> kicks = {10.2e-9, 10.9e-9};
            CHECK_THROWS_AS(impulse_sensitivity(shifted_edges(kicks, {0.0, 0.0}, 20), kicks, 1e-15), NoiseError);
            CHECK_THROWS_AS(impulse_sensitivity(shifted_edges({10.2e-9}, {0.0}, 9), {10.2e-9}, 1e-15), NoiseError);
            CHECK_THROWS_AS(impulse_sensitivity(shifted_edges({10.2e-9}, {0.0}, 20), {10.2e-9}, 0.0), NoiseError);
            CHECK_THROWS_AS(impulse_sensitivity(shifted_edges({10.2e-9}, {0.0}, 20), {}, 1e-15), NoiseError);
        }},
        {"sensitivity interpolates across the cycle boundary", [] {
            const std::vector<IsfSample> samples = {{0.25, 1.0}, {0.75, 3.0}};
            CHECK_NEAR(sensitivity_at(samples, 0.5), 2.0, 1e-12);
            CHECK_NEAR(sensitivity_at(samples, 0.0), 2.0, 1e-12);
            CHECK_NEAR(sensitivity_at(samples, 0.9), 2.4, 1e-12);
            CHECK_NEAR(sensitivity_at(samples, 1.1), 1.6, 1e-12);
            CHECK_THROWS_AS(sensitivity_at({}, 0.5), NoiseError);
        }},
        {"white and flicker parts are recovered", [] {
            std::vector<double> f, s;
            for (double x = 1e4; x < 2e8; x *= 1.778) {
                f.push_back(x);
                s.push_back(1e-22 + 1e-18 / x);
            }
            const NoiseFit fit = fit_white_flicker(f, s, 1e4, 1e8);
            CHECK_NEAR(fit.white / 1e-22, 1.0, 1e-6);
            CHECK_NEAR(fit.flicker / 1e-18, 1.0, 1e-6);
            std::vector<double> white(f.size(), 4e-24);
            const NoiseFit flat = fit_white_flicker(f, white, 1e4, 1e8);
            CHECK_NEAR(flat.white / 4e-24, 1.0, 1e-9);
            CHECK_NEAR(flat.flicker, 0.0, 1e-30);
        }},
        {"noise fit rejects a garbled spectrum", [] {
            CHECK_THROWS_AS(fit_white_flicker({1e4, 1e5, 1e6}, {1e-22, 0.0, 1e-22}, 1e4, 1e8), NoiseError);
            CHECK_THROWS_AS(fit_white_flicker({1e4, 1e5}, {1e-22, 1e-22}, 1e4, 1e8), NoiseError);
            CHECK_THROWS_AS(fit_white_flicker({1e4, 1e5, 1e6}, {1e-22, 1e-22}, 1e4, 1e8), NoiseError);
        }},
        {"ring phase noise follows the impulse sensitivity", [] {
            // 6 nodes, h = 2 rad/fC, 1e-23 A^2/Hz: 6 (2e15)^2 1e-23 / (8 pi^2 1e12) = 3.0396e-6
            const RingNoise one = ring_noise({{1e-23, 0.0}}, {2e15}, 6);
            CHECK_NEAR(one.thermal_dbc(1e6) / 3.0396e-6, 1.0, 1e-4);
            CHECK_NEAR(one.flicker_dbc(1e6), 0.0, 1e-30);
            // opposite halves cancel for flicker, not for white noise
            const RingNoise halves = ring_noise({{1e-23, 1e-18}, {1e-23, 1e-18}}, {1e15, -1e15}, 6);
            CHECK_NEAR(halves.flicker_dbc(1e5), 0.0, 1e-30);
            CHECK_NEAR(halves.thermal_dbc(1e6) / (3.0396e-6 / 4.0), 1.0, 1e-4);
            // flicker upconverts through the mean: 6 (1e15)^2 1e-18 / (8 pi^2 (1e5)^3) = 7.599e-5
            const RingNoise even = ring_noise({{0.0, 1e-18}, {0.0, 1e-18}}, {1e15, 1e15}, 6);
            CHECK_NEAR(even.flicker_dbc(1e5) / 7.599e-5, 1.0, 1e-3);
            CHECK_THROWS_AS(ring_noise({{1e-23, 0.0}}, {1.0, 2.0}, 6), NoiseError);
            CHECK_THROWS_AS(ring_noise({}, {}, 6), NoiseError);
        }},
        {"frequency noise to phase noise", [] {
            CHECK_NEAR(phase_noise_from_frequency(2e4, 1e3), 1e-2, 1e-12);
        }},
        {"oscillator noise is high-passed by the loop", [] {
            const auto gain = plan_gain();
            CHECK(oscillator_shaping(gain, 1e4) < 1e-3);
            CHECK_NEAR(oscillator_shaping(gain, 200e6), 1.0, 0.02);
        }},
        {"current into vctrl reaches the output through N 2 pi / Icp in band", [] {
            const auto gain = plan_gain();
            // (2 pi 16 / 60 uA)^2 = 2.807e12 rad^2/A^2
            CHECK_NEAR(vctrl_current_shaping(gain, 1e3) / 2.807e12, 1.0, 0.01);
            // far out: Kvco / (2 pi f^2 C2), 1170 rad/A at 100 MHz
            CHECK_NEAR(std::sqrt(vctrl_current_shaping(gain, 1e8)) / 1170.3, 1.0, 0.03);
            auto none = gain;
            none.pump_current = 0.0;
            CHECK_THROWS_AS(vctrl_current_shaping(none, 1e6), NoiseError);
        }},
        {"spectrum interpolates in log-log and holds its ends", [] {
            const std::vector<double> f = {1e4, 1e6};
            const std::vector<double> s = {1e-20, 1e-24};
            CHECK_NEAR(spectrum_at(f, s, 1e5) / 1e-22, 1.0, 1e-9);
            CHECK_NEAR(spectrum_at(f, s, 1e3), 1e-20, 1e-30);
            CHECK_NEAR(spectrum_at(f, s, 1e7), 1e-24, 1e-34);
            CHECK_THROWS_AS(spectrum_at({}, {}, 1e5), NoiseError);
        }},
    });
}
