#pragma once

#include <filesystem>
#include <string>

namespace velring::vcobench {

// band 0 at the bottom of the control window and band 63 at its top
struct BandEnds {
    double low_mhz;
    double high_mhz;
};

// one "low_mhz = X" and one "high_mhz = X" line, nothing else
void write_band_ends(const std::filesystem::path& path, const BandEnds& ends);
BandEnds read_band_ends(const std::string& path);

// extracted over schematic frequency at each band end, and the larger of the two
struct CoreRatio {
    double low;
    double high;
    double worst;
    int worst_band;
};
CoreRatio core_ratio(const BandEnds& extracted, const BandEnds& schematic);

}  // namespace velring::vcobench
