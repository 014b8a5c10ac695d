#include <cmath>
#include <cstdint>
#include <random>
#include <string>
#include <vector>

#include "../common/check.hpp"
#include "phase_noise.hpp"
#include "ring_noise.hpp"

using namespace velring::noise;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double period = 1.25e-9;

std::string cases;

// a fixed-seed Gaussian that does not depend on the library's distributions
struct Gaussian {
    std::mt19937_64 engine{20261222};

    double uniform() { return (static_cast<double>(engine() >> 11) + 0.5) * 0x1.0p-53; }
    double operator()() { return std::sqrt(-2.0 * std::log(uniform())) * std::cos(2.0 * pi * uniform()); }
};

std::vector<double> clean_edges(int count) {
    std::vector<double> edges;
    for (int n = 0; n < count; ++n) edges.push_back(2e-9 + n * period);
    return edges;
}

// clean edges moved by a random walk of `slope` s^2 per s and white edge noise of `floor_rms`
std::vector<double> noisy_edges(const std::vector<double>& clean, double slope, double floor_rms) {
    Gaussian gaussian;
    std::vector<double> noisy;
    double walk = 0.0;
    for (double edge : clean) {
        walk += std::sqrt(slope * period) * gaussian();
        noisy.push_back(edge + walk + floor_rms * gaussian());
    }
    return noisy;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) return 2;
    cases = argv[1];
    return check::run("noise_ring_noise", {
        {"a random walk gives back its slope and floor", [] {
            const auto clean = clean_edges(6000);
            const double slope = 2e-15;
            const auto noisy = noisy_edges(clean, slope, 1e-12);
            const auto growth = variance_growth(edge_deviation(clean, noisy, 0.0), period, 10);
            CHECK(growth.delay.size() == 10);
            CHECK_NEAR(growth.delay[3], 4.0 * period, 1e-21);
            const GrowthFit fit = fit_growth(growth);
            CHECK_NEAR(fit.slope / slope, 1.0, 0.1);
            CHECK_NEAR(fit.floor / 2e-24, 1.0, 0.5);
            const auto twice = noisy_edges(clean, 2.0 * slope, 1e-12);
            const auto doubled = fit_growth(variance_growth(edge_deviation(clean, twice, 0.0), period, 10));
            CHECK_NEAR(doubled.slope / slope, 2.0, 0.2);
        }},
        {"a late noisy edge reads positive, and the start is kept", [] {
            const auto clean = clean_edges(40);
            auto noisy = clean;
            noisy[20] += 3e-12;
            const auto deviation = edge_deviation(clean, noisy, clean[10] - 1e-12);
            CHECK(deviation.size() == 30);
            CHECK_NEAR(deviation[10], 3e-12, 1e-18);
            const auto swapped = edge_deviation(noisy, clean, clean[10] - 1e-12);
            CHECK_NEAR(swapped[10], -3e-12, 1e-18);
        }},
        {"phase noise of a known growth", [] {
            // 1.5625e-15 s^2/s at 800 MHz is 1e-9, -90 dBc/Hz, at 1 MHz
            CHECK_NEAR(to_dbc(phase_noise_from_growth(1.5625e-15, 800e6, 1e6)), -90.0, 1e-9);
            CHECK_NEAR(to_dbc(phase_noise_from_growth(1.5625e-15, 800e6, 2e6)), -90.0 - 20.0 * std::log10(2.0), 1e-9);
            CHECK_THROWS_AS(phase_noise_from_growth(0.0, 800e6, 1e6), NoiseError);
        }},
        {"the growth and the impulse sensitivity agree on one node", [] {
            // a white current of one-sided density s through a constant sensitivity h moves the
            // phase by a walk of h^2 s / 2 rad^2/s
            const double h = 1.5e13, density = 6e-23, carrier = 800e6;
            const double slope = h * h * density / 2.0 / std::pow(2.0 * pi * carrier, 2);
            const RingNoise ring = ring_noise({NoiseFit{density, 0.0}}, {h}, 1);
            CHECK_NEAR(to_dbc(phase_noise_from_growth(slope, carrier, 1e6)), to_dbc(ring.thermal_dbc(1e6)), 1e-9);
        }},
        {"lost, gained or disordered edges fail", [] {
            const auto clean = clean_edges(100);
            auto lost = clean;
            lost.erase(lost.begin() + 50);
            CHECK_THROWS_AS(edge_deviation(clean, lost, 0.0), NoiseError);
            auto gained = clean;
            gained.insert(gained.begin() + 50, clean[49] + 0.5 * period);
            CHECK_THROWS_AS(edge_deviation(clean, gained, 0.0), NoiseError);
            auto slipped = clean;
            for (std::size_t n = 60; n < slipped.size(); ++n) slipped[n] += 0.3 * period;
            CHECK_THROWS_AS(edge_deviation(clean, slipped, 0.0), NoiseError);
            auto disordered = clean;
            std::swap(disordered[10], disordered[11]);
            CHECK_THROWS_AS(edge_deviation(clean, disordered, 0.0), NoiseError);
            CHECK_THROWS_AS(edge_deviation(clean, {}, 0.0), NoiseError);
            CHECK_THROWS_AS(edge_deviation(clean, clean, clean.back()), NoiseError);
        }},
        {"too few edges or a flat growth fail", [] {
            CHECK_THROWS_AS(variance_growth(std::vector<double>(50, 0.0), period, 10), NoiseError);
            CHECK_THROWS_AS(variance_growth(std::vector<double>(500, 0.0), 0.0, 10), NoiseError);
            CHECK_THROWS_AS(fit_growth(variance_growth(std::vector<double>(500, 0.0), period, 10)), NoiseError);
            CHECK_THROWS_AS(fit_growth(VarianceGrowth{{1e-9}, {1e-24}}), NoiseError);
            CHECK_THROWS_AS(fit_growth(VarianceGrowth{{1e-9, 2e-9}, {1e-24, NAN}}), NoiseError);
        }},
        {"clock edges are read from a transient, and a bad file fails", [] {
            const auto edges = clock_edges(cases + "/ring_clock.txt", 0.6);
            CHECK(edges.size() == 3);
            CHECK_NEAR(edges[0], 0.5e-9, 1e-18);
            CHECK_NEAR(edges[1], 1.75e-9, 1e-18);
            CHECK_NEAR(edges[2], 2.75e-9, 1e-18);
            CHECK_THROWS_AS(clock_edges(cases + "/ring_clock_garbled.txt", 0.6), std::runtime_error);
            CHECK_THROWS_AS(clock_edges(cases + "/ring_clock_no_clock.txt", 0.6), std::runtime_error);
            CHECK_THROWS_AS(clock_edges(cases + "/missing.txt", 0.6), std::runtime_error);
        }},
    });
}
