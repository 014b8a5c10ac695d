#include "core_ratio.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <optional>
#include <regex>

#include "oscillator.hpp"

namespace velring::vcobench {

namespace {

void check_frequency(double mhz, const std::string& what) {
    if (!std::isfinite(mhz) || mhz <= 0.0) throw MeasureError(what + " is not a frequency: " + std::to_string(mhz));
}

double read_value(const std::string& text, const std::string& where) {
    std::size_t used = 0;
    double value = 0.0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used == 0 || used != text.size()) throw MeasureError(where + ": cannot read '" + text + "'");
    return value;
}

}  // namespace

void write_band_ends(const std::filesystem::path& path, const BandEnds& ends) {
    check_frequency(ends.low_mhz, "low end");
    check_frequency(ends.high_mhz, "high end");
    std::ofstream out(path);
    char text[96];
    std::snprintf(text, sizeof text, "low_mhz = %.6g\nhigh_mhz = %.6g\n", ends.low_mhz, ends.high_mhz);
    out << text;
    if (!out) throw spicerun::RunError("cannot write " + path.string());
}

BandEnds read_band_ends(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw spicerun::RunError("no band ends " + path);
    const std::regex pattern(R"(\s*(low_mhz|high_mhz)\s*=\s*(\S+)\s*)");
    std::optional<double> low;
    std::optional<double> high;
    std::string line;
    for (int number = 1; std::getline(in, line); ++number) {
        const std::string where = path + ":" + std::to_string(number);
        std::smatch match;
        if (!std::regex_match(line, match, pattern)) throw MeasureError(where + ": unread line '" + line + "'");
        std::optional<double>& slot = match[1] == "low_mhz" ? low : high;
        if (slot) throw MeasureError(where + ": " + match[1].str() + " given twice");
        slot = read_value(match[2], where);
        check_frequency(*slot, where + ": " + match[1].str());
    }
    if (!low) throw MeasureError(path + " holds no low_mhz");
    if (!high) throw MeasureError(path + " holds no high_mhz");
    return {*low, *high};
}

CoreRatio core_ratio(const BandEnds& extracted, const BandEnds& schematic) {
    check_frequency(extracted.low_mhz, "extracted low end");
    check_frequency(extracted.high_mhz, "extracted high end");
    check_frequency(schematic.low_mhz, "schematic low end");
    check_frequency(schematic.high_mhz, "schematic high end");
    CoreRatio ratio{extracted.low_mhz / schematic.low_mhz, extracted.high_mhz / schematic.high_mhz, 0.0, 0};
    if (ratio.high > ratio.low) {
        ratio.worst = ratio.high;
        ratio.worst_band = 63;
    } else {
        ratio.worst = ratio.low;
        ratio.worst_band = 0;
    }
    return ratio;
}

}  // namespace velring::vcobench
