#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <exception>
#include <iostream>
#include <string>
#include <thread>
#include <vector>

#include "jitter.hpp"
#include "parameter_file.hpp"
#include "parameters.hpp"
#include "phase_noise.hpp"
#include "ring_noise.hpp"
#include "spicerun.hpp"

using namespace velring;

namespace {

namespace fs = std::filesystem;

constexpr double offset = 1e6;
constexpr int seed = 1;

// 20 ps is about a fifteenth of the ring's 20 to 80 % transition at tt, and the held draws are
// 3 % low at 5 GHz. Every draw is a breakpoint, and at 5 ps the run took three times the cpu time.
constexpr double hold = 20e-12;
constexpr double settle = 30e-9;
constexpr double span = 600e-9;
constexpr int lags = 10;

// scale 1 is the fitted density itself, and scale 4 doubles the current to test linearity
const std::vector<double> scales = {1.0, 4.0};
constexpr double linearity_limit_db = 0.5;
constexpr double agreement_limit_db = 3.0;

const std::vector<std::string> core_parents = {"swing_ref"};

std::string number(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.12g", value);
    return text;
}

// the first .option seed of a deck wins, so the seed goes ahead of the corner header's own
std::vector<double> transient(const spicerun::Environment& environment, int band, double vctrl, double sigma,
                              double step, const std::string& name) {
    const fs::path folder = environment.folder / "ring_noise" / name;
    const double stop = settle + span;
    const std::string lines = ".option seed=" + std::to_string(seed) + "\n" +
                              spicerun::includes(environment, core_parents) + ".param band=" + std::to_string(band) +
                              " control=" + number(vctrl) + " sigma=" + number(sigma) + " hold=" + number(step) +
                              " max_step=" + number(hold) + " stop=" + number(stop) + "\n";
    spicerun::Simulator simulator;
    simulator.pdk_root = environment.pdk_root;
    spicerun::run_ngspice(simulator, folder, "noise_ring",
                          spicerun::fill_bench(fs::path(environment.root) / "benches" / "noise_ring.sp", lines),
                          {"ring.txt"});
    const auto edges = noise::clock_edges((folder / "ring.txt").string(), 0.5 * environment.vdd);
    if (edges.empty() || edges.back() < stop - 5e-9) throw noise::NoiseError(name + ": the clock stopped before the end");
    return edges;
}

struct Result {
    noise::GrowthFit fit;
    double dbc = 0.0;
};

Result measure(const std::vector<double>& clean, const std::vector<double>& noisy, double scale, double carrier) {
    const auto deviation = noise::edge_deviation(clean, noisy, settle);
    double period = 0.0;
    int count = 0;
    for (std::size_t k = 1; k < clean.size(); ++k) {
        if (clean[k - 1] < settle) continue;
        period += clean[k] - clean[k - 1];
        ++count;
    }
    if (count == 0) throw noise::NoiseError("no clean period after the settling time");
    period /= count;
    Result result;
    result.fit = noise::fit_growth(noise::variance_growth(deviation, period, lags));
    result.dbc = noise::to_dbc(noise::phase_noise_from_growth(result.fit.slope / scale, carrier, offset));
    return result;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 3 || std::string(argv[1]) != "--parameters") {
        std::cerr << "usage: ring_noise_bench --parameters FILE\n";
        return 2;
    }
    std::setvbuf(stdout, nullptr, _IOLBF, 0);
    try {
        const auto environment = spicerun::from_environment();
        const model::Parameters parameters = model::read_parameters(argv[2]);
        model::validate(parameters);
        const auto point = noise::operating_point(parameters, 16, 50e6);
        const noise::RingLine line = noise::ring_line(environment, parameters, point.band, point.vctrl);

        // the same white density goes into every node at every point of the cycle
        double white = 0.0, lowest = 1e300, highest = 0.0;
        for (const auto& current : line.currents) {
            white += current.white / line.currents.size();
            lowest = std::min(lowest, current.white);
            highest = std::max(highest, current.white);
        }
        if (!(white > 0.0)) throw noise::NoiseError("the ring's node current has no white part");
        double square = 0.0;
        for (double sensitivity : line.sensitivities) square += sensitivity * sensitivity / line.sensitivities.size();
        noise::RingNoise averaged = line.noise;
        averaged.white_term = square * white;
        const double estimate = noise::to_dbc(line.noise.thermal_dbc(offset));
        const double estimate_averaged = noise::to_dbc(averaged.thermal_dbc(offset));

        std::printf("ring noise: band %d, vctrl %.3f V, ring %.1f MHz, corner %s, schematic\n", point.band, point.vctrl,
                    line.frequency / 1e6, environment.corner.c_str());
        std::printf("ring noise: white current into o1p %.3g A^2/Hz averaged over %zu points of the cycle "
                    "(%.3g to %.3g)\n",
                    white, line.currents.size(), lowest, highest);
        std::printf("ring noise: estimate, free-running ring thermal line %.2f dBc/Hz at 1 MHz, %.2f dBc/Hz with the "
                    "cycle-average current\n",
                    estimate, estimate_averaged);

        // the clean run keeps the draws' breakpoints at zero current, because with its own time
        // steps the ring ran 0.07 % slower and slipped a quarter period from the noisy runs within
        // 400 ns. Both scales draw the same seeded sequence, so any difference between them is
        // nonlinearity
        std::vector<double> clean;
        std::vector<std::vector<double>> noisy(scales.size());
        std::vector<std::exception_ptr> errors(scales.size());
        std::vector<std::thread> threads;
        for (std::size_t k = 0; k < scales.size(); ++k) {
            threads.emplace_back([&, k] {
                try {
                    const double sigma = std::sqrt(scales[k] * white / (2.0 * hold));
                    noisy[k] = transient(environment, point.band, point.vctrl, sigma, hold,
                                         "scale_" + std::to_string(static_cast<int>(scales[k])));
                    if (k == 0) clean = transient(environment, point.band, point.vctrl, 0.0, hold, "clean");
                } catch (...) {
                    errors[k] = std::current_exception();
                }
            });
        }
        for (auto& thread : threads) thread.join();
        for (const auto& error : errors)
            if (error) std::rethrow_exception(error);

        const double carrier = line.frequency;
        std::vector<Result> results;
        for (std::size_t k = 0; k < scales.size(); ++k) {
            results.push_back(measure(clean, noisy[k], scales[k], carrier));
            std::printf("ring noise, power scale %g: slope %.4g s^2/s, floor %.3g s^2, %.2f dBc/Hz at 1 MHz scaled "
                        "back\n",
                        scales[k], results.back().fit.slope, results.back().fit.floor, results.back().dbc);
        }
        const double linearity = results.back().dbc - results.front().dbc;
        std::printf("ring noise: linearity, scale %g against scale %g after scaling back, %+.2f dB\n", scales.back(),
                    scales.front(), linearity);

        const double transient_dbc = results.front().dbc;
        const double difference = transient_dbc - estimate;
        std::printf("ring noise: transient %.2f dBc/Hz, estimate %.2f dBc/Hz, difference %+.2f dB at 1 MHz "
                    "from %.1f MHz, free-running\n",
                    transient_dbc, estimate, difference, carrier / 1e6);
        std::printf("ring_noise_transient_dbc_hz = %.2f\n", transient_dbc);
        std::printf("ring_noise_estimate_dbc_hz = %.2f\n", estimate);
        std::printf("ring_noise_difference_db = %.2f\n", difference);
        std::printf("cpu_seconds = %.1f\n",
                    static_cast<double>(std::clock()) / CLOCKS_PER_SEC + spicerun::child_cpu_seconds());

        if (std::fabs(linearity) > linearity_limit_db) {
            std::printf("ring noise: the two power scales differ by more than %.1f dB, so the result does not stand\n",
                        linearity_limit_db);
            return 1;
        }
        if (std::fabs(difference) > agreement_limit_db) {
            std::printf("ring noise: transient and estimate differ by more than %.0f dB\n", agreement_limit_db);
            return 1;
        }
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "ring_noise_bench: " << error.what() << "\n";
        return 1;
    }
}
