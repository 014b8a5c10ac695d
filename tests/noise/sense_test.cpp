#include <array>
#include <stdexcept>
#include <string>

#include "../common/check.hpp"
#include "phase_noise.hpp"
#include "sense.hpp"

using namespace velring;

namespace {

std::string cases;

// slots of f = a + b x + c x^2 stepped to +h and -h, with a drift added to every slot in turn
std::array<double, 5> quadratic(double a, double b, double c, double h, double drift = 0.0) {
    const double up = a + b * h + c * h * h;
    const double down = a - b * h + c * h * h;
    return {a, up + drift, a + 2.0 * drift, down + 3.0 * drift, a + 4.0 * drift};
}

const noise::LineSensitivity& line(const noise::SenseReading& reading, const std::string& name) {
    for (const auto& entry : reading.lines)
        if (entry.line == name) return entry;
    throw std::runtime_error("no line " + name);
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) return 2;
    cases = argv[1];
    return check::run("noise_sense", {
        {"central difference reads the linear term under either curvature", [] {
            // a maximum against the line: the one-sided values straddle b
            const auto falling = noise::step_difference(quadratic(800e6, 0.3e9, -40e9, 5e-3), 5e-3, 0.1e9);
            CHECK_NEAR(falling.central, 0.3e9, 1.0);
            CHECK_NEAR(falling.upper, 0.1e9, 1.0);
            CHECK_NEAR(falling.lower, 0.5e9, 1.0);
            CHECK(!falling.agree);

            const auto rising = noise::step_difference(quadratic(800e6, -6e9, 40e9, 5e-3), 5e-3, 0.1e9);
            CHECK_NEAR(rising.central, -6e9, 1.0);
            CHECK_NEAR(rising.upper, -6e9 + 0.2e9, 1.0);
            CHECK_NEAR(rising.lower, -6e9 - 0.2e9, 1.0);
            CHECK(!rising.agree);
        }},
        {"a step small against the curvature agrees within the tolerance", [] {
            const auto small = noise::step_difference(quadratic(800e6, -2e9, 40e9, 0.5e-3), 0.5e-3, 0.05e9);
            CHECK_NEAR(small.central, -2e9, 1.0);
            CHECK(small.agree);
            CHECK_NEAR(small.tolerance, 0.05e9, 1e-3);
            const auto edge = noise::step_difference(quadratic(800e6, -2e9, 40e9, 0.5e-3), 0.5e-3, 0.039e9);
            CHECK(!edge.agree);
        }},
        {"a linear drift leaves the differences", [] {
            const auto drifting = noise::step_difference(quadratic(800e6, 1.5e9, -20e9, 1e-3, 20e3), 1e-3, 0.1e9);
            CHECK_NEAR(drifting.central, 1.5e9, 1.0);
            CHECK_NEAR(drifting.upper, 1.5e9 - 20e6, 1.0);
            CHECK_NEAR(drifting.lower, 1.5e9 + 20e6, 1.0);
        }},
        {"bad steps, tolerances and slots fail", [] {
            const auto slots = quadratic(800e6, 1e9, 0.0, 1e-3);
            CHECK_THROWS_AS(noise::step_difference(slots, 0.0, 0.1e9), noise::NoiseError);
            CHECK_THROWS_AS(noise::step_difference(slots, -1e-3, 0.1e9), noise::NoiseError);
            CHECK_THROWS_AS(noise::step_difference(slots, 1e-3, 0.0), noise::NoiseError);
            auto empty = slots;
            empty[3] = 0.0;
            CHECK_THROWS_AS(noise::step_difference(empty, 1e-3, 0.1e9), noise::NoiseError);
        }},
        {"the sense table gives each line's differences", [] {
            const noise::SenseTiming timing{10e-9, 3e-9, 2e-3, 0.1e9};
            const auto reading = noise::read_sense_table(cases + "/sense_quadratic.txt", 1.2, timing);
            CHECK(reading.lines.size() == 3);
            CHECK(reading.lines[0].line == "vbn" && reading.lines[1].line == "vbp" && reading.lines[2].line == "vbf");
            CHECK_NEAR(reading.frequency, 800e6, 10.0);

            const auto& vbn = line(reading, "vbn").difference;
            CHECK_NEAR(vbn.central, 0.5e9, 1e5);
            CHECK_NEAR(vbn.upper, -0.5e9, 1e5);
            CHECK_NEAR(vbn.lower, 1.5e9, 1e5);
            CHECK(!vbn.agree);
            const auto& vbp = line(reading, "vbp").difference;
            CHECK_NEAR(vbp.central, -6e9, 1e5);
            CHECK_NEAR(vbp.upper, -5e9, 1e5);
            CHECK_NEAR(vbp.lower, -7e9, 1e5);
            CHECK(!vbp.agree);
            const auto& vbf = line(reading, "vbf").difference;
            CHECK_NEAR(vbf.central, -0.6e9, 1e5);
            CHECK_NEAR(vbf.upper, -0.6e9, 1e5);
            CHECK_NEAR(vbf.lower, -0.6e9, 1e5);
            CHECK(vbf.agree);
        }},
        {"a missing, garbled, short or clockless sense table fails", [] {
            const noise::SenseTiming timing{10e-9, 3e-9, 2e-3, 0.1e9};
            CHECK_THROWS_AS(noise::read_sense_table(cases + "/missing.txt", 1.2, timing), std::runtime_error);
            CHECK_THROWS_AS(noise::read_sense_table(cases + "/sense_garbled.txt", 1.2, timing), std::runtime_error);
            CHECK_THROWS_AS(noise::read_sense_table(cases + "/sense_short.txt", 1.2, timing), std::runtime_error);
            CHECK_THROWS_AS(noise::read_sense_table(cases + "/sense_no_clock.txt", 1.2, timing), std::runtime_error);
            CHECK_THROWS_AS(noise::read_sense_table(cases + "/sense_quadratic.txt", 1.2, {10e-9, 12e-9, 2e-3, 0.1e9}),
                            noise::NoiseError);
        }},
    });
}
