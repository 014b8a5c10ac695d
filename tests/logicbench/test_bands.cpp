#include "bands.hpp"

#include <cmath>
#include <cstdio>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

using velring::logicbench::expected_bands;
using velring::logicbench::first_edge_from;
using velring::logicbench::OscillatorSetup;

namespace {

constexpr double kPeriod = 20e-9;

// band `band` plus `fraction` of a 17 MHz step on the target of N = 2 (n_code + 4)
OscillatorSetup table(int n_code, int band, double fraction)
{
    OscillatorSetup setup;
    setup.band0 = 2.0 * (n_code + 4) * 50e6 - setup.step * (band + fraction);
    return setup;
}

int expect_bands(const std::vector<int>& got, const std::vector<int>& want, const char* what)
{
    if (got != want) {
        std::printf("failed: %s, got", what);
        for (int band : got) {
            std::printf(" %d", band);
        }
        std::printf("\n");
        return 1;
    }
    return 0;
}

template <typename F>
int expect_throw(F f, const char* what)
{
    try {
        f();
    } catch (const std::invalid_argument&) {
        return 0;
    }
    std::printf("no error: %s\n", what);
    return 1;
}

int expect_near(double value, double expected, const char* what)
{
    if (std::fabs(value - expected) > 1e-6 * kPeriod) {
        std::printf("failed: %s, got %g\n", what, value);
        return 1;
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    const std::string name = argc > 1 ? argv[1] : "";
    int failures = 0;
    const double nan = std::numeric_limits<double>::quiet_NaN();

    if (name == "nearest_below") {
        // 0.3 step above band 29 at N = 16: 5.1 MHz against 11.9, more than two counts apart
        failures += expect_bands(expected_bands(table(4, 29, 0.3), 4), {29}, "0.3 above 29");
    } else if (name == "nearest_above") {
        failures += expect_bands(expected_bands(table(4, 29, 0.7), 4), {30}, "0.7 above 29");
    } else if (name == "both_near") {
        failures += expect_bands(expected_bands(table(4, 29, 0.5), 4), {29, 30}, "0.5 above 29");
    } else if (name == "count_scales_with_n") {
        // N = 8: a count is 1.5625 MHz, so 6.8 against 10.2 MHz is more than two counts; with the
        // count of N = 16 both bands would pass
        failures += expect_bands(expected_bands(table(0, 6, 0.4), 0), {6}, "0.4 above 6 at N = 8");
    } else if (name == "unusable_table") {
        OscillatorSetup flat;
        flat.step = 0.0;
        failures += expect_throw([&] { expected_bands(flat, 4); }, "zero step");
        OscillatorSetup broken;
        broken.band0 = nan;
        failures += expect_throw([&] { expected_bands(broken, 4); }, "band0 not a number");
        failures += expect_throw([&] { expected_bands(OscillatorSetup{}, 5); }, "n_code 101");
    } else if (name == "first_edge") {
        failures += expect_near(first_edge_from(1.5 * kPeriod, kPeriod), 2 * kPeriod, "half way");
        failures += expect_near(first_edge_from(0.0, kPeriod), kPeriod, "before the first edge");
        failures += expect_near(first_edge_from(3 * kPeriod * (1 + 1e-12), kPeriod), 3 * kPeriod,
                                "on an edge");
        failures += expect_near(first_edge_from(3.001 * kPeriod, kPeriod), 4 * kPeriod,
                                "just after an edge");
        failures += expect_throw([&] { first_edge_from(nan, kPeriod); }, "time not a number");
        failures += expect_throw([&] { first_edge_from(1e-9, 0.0); }, "zero period");
    } else {
        std::printf("unknown test '%s'\n", name.c_str());
        return 2;
    }
    return failures == 0 ? 0 : 1;
}
