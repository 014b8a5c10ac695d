#include <filesystem>
#include <limits>

#include "check.hpp"
#include "core_ratio.hpp"
#include "oscillator.hpp"

using namespace velring::vcobench;
namespace spicerun = velring::spicerun;

namespace {

const double nan = std::numeric_limits<double>::quiet_NaN();

void read_ends(const std::string& cases) {
    const BandEnds fast = read_band_ends(cases + "/band_ends_fast.txt");
    check_close(fast.low_mhz, 280.0, 1e-12, "low end");
    check_close(fast.high_mhz, 1400.0, 1e-12, "high end");

    // either order of the lines
    const BandEnds slow = read_band_ends(cases + "/band_ends_slow.txt");
    check_close(slow.low_mhz, 320.0, 1e-12, "low end, given second");
    check_close(slow.high_mhz, 1000.0, 1e-12, "high end, given first");
}

void read_garbled(const std::string& cases) {
    check_throws<MeasureError>([&] { read_band_ends(cases + "/band_ends_garbled.txt"); }, "unreadable number");
    check_throws<MeasureError>([&] { read_band_ends(cases + "/band_ends_nan.txt"); }, "nan frequency");
    check_throws<MeasureError>([&] { read_band_ends(cases + "/band_ends_negative.txt"); }, "negative frequency");
    check_throws<MeasureError>([&] { read_band_ends(cases + "/band_ends_no_high.txt"); }, "high end missing");
    check_throws<MeasureError>([&] { read_band_ends(cases + "/band_ends_twice.txt"); }, "low end twice");
    check_throws<MeasureError>([&] { read_band_ends(cases + "/band_ends_other.txt"); }, "unknown line");
    check_throws<MeasureError>([&] { read_band_ends(cases + "/two_rates.txt"); }, "a transient table");
    check_throws<spicerun::RunError>([&] { read_band_ends(cases + "/missing.txt"); }, "missing file");
}

void ratio_known(const std::string& cases) {
    const BandEnds fast = read_band_ends(cases + "/band_ends_fast.txt");

    // equal netlists, and one twice as fast at both ends
    CoreRatio ratio = core_ratio(fast, fast);
    check_close(ratio.low, 1.0, 1e-12, "equal low ends");
    check_close(ratio.high, 1.0, 1e-12, "equal high ends");
    ratio = core_ratio({560.0, 2800.0}, fast);
    check_close(ratio.low, 2.0, 1e-12, "low end twice as fast");
    check_close(ratio.high, 2.0, 1e-12, "high end twice as fast");
    check_close(core_ratio(fast, {560.0, 2800.0}).worst, 0.5, 1e-12, "half as fast");
}

void ratio_worst(const std::string& cases) {
    const BandEnds fast = read_band_ends(cases + "/band_ends_fast.txt");
    const BandEnds slow = read_band_ends(cases + "/band_ends_slow.txt");

    // 280 / 320 at band 0, 1400 / 1000 at band 63
    CoreRatio ratio = core_ratio(fast, slow);
    check_close(ratio.low, 0.875, 1e-12, "band 0, extracted slower");
    check_close(ratio.high, 1.4, 1e-12, "band 63, extracted faster");
    check_close(ratio.worst, 1.4, 1e-12, "larger at band 63");
    CHECK(ratio.worst_band == 63);

    // the other way round the larger ratio is at band 0
    ratio = core_ratio(slow, fast);
    check_close(ratio.low, 320.0 / 280.0, 1e-12, "band 0, extracted faster");
    check_close(ratio.high, 1000.0 / 1400.0, 1e-12, "band 63, extracted slower");
    check_close(ratio.worst, 320.0 / 280.0, 1e-12, "larger at band 0");
    CHECK(ratio.worst_band == 0);
}

void ratio_missing(const std::string& cases) {
    const BandEnds fast = read_band_ends(cases + "/band_ends_fast.txt");
    check_throws<MeasureError>([&] { core_ratio({nan, 1400.0}, fast); }, "no extracted low end");
    check_throws<MeasureError>([&] { core_ratio(fast, {280.0, nan}); }, "no schematic high end");
    check_throws<MeasureError>([&] { core_ratio(fast, {0.0, 1400.0}); }, "schematic low end at zero");
    check_throws<MeasureError>([&] { core_ratio({280.0, -1400.0}, fast); }, "negative extracted high end");
}

void ends_round_trip(const std::string&) {
    const std::filesystem::path folder = std::filesystem::temp_directory_path() / "vcobench_band_ends";
    std::filesystem::create_directories(folder);
    const std::filesystem::path path = folder / "band_ends.txt";
    write_band_ends(path, {266.78, 1378.26});
    const BandEnds back = read_band_ends(path.string());
    check_close(back.low_mhz, 266.78, 1e-9, "low end written and read");
    check_close(back.high_mhz, 1378.26, 1e-9, "high end written and read");
    check_throws<MeasureError>([&] { write_band_ends(path, {nan, 1378.26}); }, "nan not written");
    std::filesystem::remove_all(folder);
}

}  // namespace

int main(int argc, char** argv) {
    return run_case(argc, argv,
                    {{"read_ends", read_ends},
                     {"read_garbled", read_garbled},
                     {"ratio_known", ratio_known},
                     {"ratio_worst", ratio_worst},
                     {"ratio_missing", ratio_missing},
                     {"ends_round_trip", ends_round_trip}});
}
