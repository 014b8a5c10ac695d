#include "sense.hpp"

#include <cmath>

#include "meas.hpp"
#include "phase_noise.hpp"
#include "spicerun.hpp"

namespace velring::noise {

Difference step_difference(const std::array<double, 5>& frequency, double step, double tolerance) {
    if (!(step > 0.0) || !std::isfinite(step)) throw NoiseError("sensitivity step must be positive");
    if (!(tolerance > 0.0) || !std::isfinite(tolerance)) throw NoiseError("sensitivity tolerance must be positive");
    for (double value : frequency)
        if (!(value > 0.0) || !std::isfinite(value)) throw NoiseError("sensitivity slot has no frequency");

    Difference result;
    result.upper = (frequency[1] - 0.5 * (frequency[0] + frequency[2])) / step;
    result.lower = (0.5 * (frequency[2] + frequency[4]) - frequency[3]) / step;
    result.central = 0.5 * (result.upper + result.lower);
    result.tolerance = tolerance;
    result.agree = std::fabs(result.upper - result.lower) <= tolerance;
    return result;
}

const std::vector<std::string>& sense_lines() {
    static const std::vector<std::string> lines = {"vbn", "vbp", "vbf"};
    return lines;
}

SenseReading read_sense_table(const std::string& path, double vdd, const SenseTiming& timing) {
    if (!(timing.slot > 0.0) || !(timing.settle >= 0.0) || !(timing.settle < timing.slot))
        throw NoiseError("sensitivity slots out of order");
    const spicerun::Table table = spicerun::read_wrdata(path);
    const auto& time = table.column("time");
    const double stop = sense_slots * timing.slot;
    if (time.back() < stop - 1e-12) throw NoiseError("sensitivity run stopped early: " + path);

    const auto edges = meas::crossings(time, table.column("v(clk_out)"), 0.5 * vdd, meas::Edge::rising);
    std::vector<double> frequency;
    for (int slot = 0; slot < sense_slots; ++slot)
        frequency.push_back(
            meas::mean_frequency(edges, slot * timing.slot + timing.settle, (slot + 1) * timing.slot));

    SenseReading reading;
    const auto& lines = sense_lines();
    int levels = 0;
    for (std::size_t k = 0; k < lines.size(); ++k) {
        const std::size_t first = 1 + 4 * k;
        const std::array<double, 5> slots = {frequency[first], frequency[first + 1], frequency[first + 2],
                                             frequency[first + 3], frequency[first + 4]};
        reading.lines.push_back({lines[k], step_difference(slots, timing.step, timing.tolerance)});
    }
    for (int slot = 1; slot < sense_slots; slot += 2) {
        reading.frequency += frequency[slot];
        ++levels;
    }
    reading.frequency /= levels;
    return reading;
}

}  // namespace velring::noise
