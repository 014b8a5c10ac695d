#pragma once

#include <array>
#include <string>
#include <vector>

namespace velring::noise {

// one-sided and central differences of a response stepped up and down about its level
struct Difference {
    double upper = 0.0;     // (f(+h) - f(0)) / h
    double lower = 0.0;     // (f(0) - f(-h)) / h
    double central = 0.0;   // (f(+h) - f(-h)) / 2h
    double tolerance = 0.0;
    bool agree = false;     // |upper - lower| within the tolerance
};

// five slots in turn: level, stepped up by h, level, stepped down by h, level. Each one-sided value
// is taken against the mean of the two levels around its own slot, which takes out a linear drift.
Difference step_difference(const std::array<double, 5>& frequency, double step, double tolerance);

struct SenseTiming {
    double slot = 0.0;        // s, each level and each step
    double settle = 0.0;      // s left out at the start of each slot
    double step = 0.0;        // V
    double tolerance = 0.0;   // Hz/V between the two one-sided values
};

struct LineSensitivity {
    std::string line;         // vbn, vbp or vbf
    Difference difference;    // Hz/V at clk_out, the other lines held
};

struct SenseReading {
    std::vector<LineSensitivity> lines;
    double frequency = 0.0;   // Hz, mean of the levels
};

const std::vector<std::string>& sense_lines();
constexpr int sense_slots = 14;

// the sensitivity run's table (time and v(clk_out)): a free-running slot, then for each line of
// sense_lines() level, up, level, down, with a last level
SenseReading read_sense_table(const std::string& path, double vdd, const SenseTiming& timing);

}  // namespace velring::noise
