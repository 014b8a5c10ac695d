#include <cstdio>
#include <exception>
#include <fstream>
#include <iterator>

#include "core_ratio.hpp"
#include "oscillator.hpp"
#include "spicerun.hpp"

namespace fs = std::filesystem;
namespace spicerun = velring::spicerun;
using namespace velring::vcobench;

namespace {

// step for a ring up to 1.5 GHz, above the fastest corner of the schematic
constexpr double fastest_mhz = 1500.0;

// the extracted band 0 runs near 190 MHz at ss_hot, where the default 14 ns count window holds only
// two rising edges, so the low end is counted over 40 ns
constexpr double low_count = 40e-9;

// the core's own schematic, leaves first
const char* const schematic_cells[] = {"band_dac", "vco_cell", "opamp", "vco_core"};

SlotResult high_end(const spicerun::Environment& environment, const Condition& corner) {
    return run_slots(environment, {Slot{63, window_high}}, corner, step_for(fastest_mhz), "high").front();
}

SlotResult low_end(const spicerun::Environment& environment, const Condition& corner) {
    SlotTiming timing;
    timing.count = low_count;
    return run_slots(environment, {Slot{0, window_low}}, corner, 20e-12, "low", timing).front();
}

BandEnds band_ends(const char* netlist, const SlotResult& low, const SlotResult& high) {
    std::printf("%s, band 63 at %.2f V: %.2f MHz, trend %.3f%%\n", netlist, window_high, high.mhz,
                high.trend_pct);
    std::printf("%s, band 0 at %.2f V: %.2f MHz, trend %.3f%%\n", netlist, window_low, low.mhz, low.trend_pct);
    return {low.mhz, high.mhz};
}

// the schematic is copied into its run folder at the start, as the parents are
std::string copy_schematic(const spicerun::Environment& environment, const fs::path& folder) {
    std::string text = "* vco_core schematic for the core bench\n";
    for (const char* cell : schematic_cells) {
        const fs::path path = fs::path(environment.root) / "spice" / (std::string(cell) + ".sp");
        std::ifstream in(path);
        if (!in) throw spicerun::RunError("no " + path.string());
        text += std::string(std::istreambuf_iterator<char>(in), {}) + "\n";
    }
    fs::create_directories(folder);
    const fs::path copy = folder / "cells.spice";
    std::ofstream out(copy);
    out << text;
    if (!out) throw spicerun::RunError("cannot write " + copy.string());
    return copy.string();
}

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

        // the netlist handed over, extracted unless signoff runs the schematic, and the schematic,
        // the highest and the lowest band each in a transient of its own, all four side by side
        spicerun::Environment schematic = environment;
        schematic.folder = environment.folder / "schematic";
        schematic.netlist = copy_schematic(environment, schematic.folder);
        SlotResult ends[4];
        spicerun::run_parallel({[&] { ends[0] = low_end(environment, corner); },
                                [&] { ends[1] = high_end(environment, corner); },
                                [&] { ends[2] = low_end(schematic, corner); },
                                [&] { ends[3] = high_end(schematic, corner); }},
                               4);
        const BandEnds handed = band_ends("extracted", ends[0], ends[1]);
        write_band_ends(environment.folder / "band_ends.txt", handed);
        const BandEnds drawn = band_ends("schematic", ends[2], ends[3]);
        write_band_ends(schematic.folder / "band_ends.txt", drawn);

        const CoreRatio ratio = core_ratio(read_band_ends((environment.folder / "band_ends.txt").string()),
                                           read_band_ends((schematic.folder / "band_ends.txt").string()));
        std::printf("extracted over schematic: band 0 %.4f, band 63 %.4f, larger at band %d\n", ratio.low,
                    ratio.high, ratio.worst_band);

        std::printf("low_mhz = %.2f\n", handed.low_mhz);
        std::printf("high_mhz = %.2f\n", handed.high_mhz);
        std::printf("schematic_low_mhz = %.2f\n", drawn.low_mhz);
        std::printf("schematic_high_mhz = %.2f\n", drawn.high_mhz);
        std::printf("low_ratio = %.4f\n", ratio.low);
        std::printf("high_ratio = %.4f\n", ratio.high);
        std::printf("extracted_ratio = %.4f\n", ratio.worst);
        std::printf("cpu_seconds = %.1f\n", spicerun::child_cpu_seconds());
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "core_bench: %s\n", error.what());
        return 1;
    }
}
