#include <cstdio>
#include <exception>

#include "oscillator.hpp"
#include "spicerun.hpp"

namespace spicerun = velring::spicerun;
using namespace velring::vcobench;

namespace {

// step for a ring up to 1.5 GHz, above the fastest corner of the schematic
constexpr double fastest_mhz = 1500.0;

}  // namespace

int main() {
    std::setvbuf(stdout, nullptr, _IOLBF, 0);
    try {
        spicerun::Environment environment = spicerun::from_environment();

        // the loads and the bias are the bench's own, from their schematics
        environment.fixtures = {"bias", "out_buffer", "out_buffer_dummy"};
        const Condition corner{environment.vdd, environment.temp};
        std::printf("corner %s, %.3f V, %.1f C\n", environment.corner.c_str(), environment.vdd,
                    environment.temp);

        // highest band at the top of the window, lowest at the bottom, each in its own transient
        const SlotResult high =
            run_slots(environment, {Slot{63, window_high}}, corner, step_for(fastest_mhz), "high").front();
        const SlotResult low = run_slots(environment, {Slot{0, window_low}}, corner, 20e-12, "low").front();
        std::printf("band 63 at %.2f V: %.2f MHz, trend %.3f%%\n", window_high, high.mhz, high.trend_pct);
        std::printf("band 0 at %.2f V: %.2f MHz, trend %.3f%%\n", window_low, low.mhz, low.trend_pct);

        std::printf("low_mhz = %.2f\n", low.mhz);
        std::printf("high_mhz = %.2f\n", high.mhz);
        std::printf("cpu_seconds = %.1f\n", spicerun::child_cpu_seconds());
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "core_bench: %s\n", error.what());
        return 1;
    }
}
