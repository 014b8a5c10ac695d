#include <string>

#include "../common/check.hpp"
#include "noise_table.hpp"
#include "phase_noise.hpp"

using namespace velring::noise;

namespace {

std::string cases;

std::string path(const std::string& name) {
    return cases + "/" + name;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) return 2;
    cases = argv[1];
    return check::run("noise_table", {
        {"names with spaces and repeats are read", [] {
            const NoiseTable table = read_noise_table(path("two_devices.txt"));
            CHECK(table.names.size() == 10);
            CHECK(table.names.back() == "onoise_n.xb.xr1.nr1_body thermal noise");
            CHECK(table.frequency().size() == 3);
            CHECK_NEAR(table.column("onoise_spectrum")[2], 2.5, 1e-12);
        }},
        {"device totals are squared and components left out", [] {
            const auto devices = device_densities(read_noise_table(path("two_devices.txt")));
            CHECK(devices.size() == 2);
            CHECK_NEAR(devices.at("xa.xm1.nsg13_lv_nmos")[0], 9.0, 1e-12);
            CHECK_NEAR(devices.at("xb.xr1.nr1")[2], 4.0, 1e-12);
        }},
        {"groups sum by prefix and keep the rest apart", [] {
            const auto devices = device_densities(read_noise_table(path("two_devices.txt")));
            const auto groups = group_densities(devices, {{"a", "xa."}, {"c", "xc."}}, "rest");
            CHECK_NEAR(groups.at("a")[1], 9.0, 1e-12);
            CHECK_NEAR(groups.at("c")[1], 0.0, 1e-12);
            CHECK_NEAR(groups.at("rest")[1], 16.0, 1e-12);
            const auto swapped = group_densities(devices, {{"b", "xb."}, {"a", "xa."}}, "rest");
            CHECK_NEAR(swapped.at("b")[2], 4.0, 1e-12);
            CHECK_NEAR(swapped.at("rest")[2], 0.0, 1e-12);
        }},
        {"counts show a group that takes no device", [] {
            const auto devices = device_densities(read_noise_table(path("two_devices.txt")));
            const auto counts = group_counts(devices, {{"a", "xa."}, {"c", "xc."}, {"late", "xa.xm1"}}, "rest");
            CHECK(counts.at("a") == 1);
            CHECK(counts.at("c") == 0);
            CHECK(counts.at("late") == 0);
            CHECK(counts.at("rest") == 1);
            const auto ahead = group_counts(devices, {{"early", "xa.xm1"}, {"a", "xa."}}, "rest");
            CHECK(ahead.at("early") == 1);
            CHECK(ahead.at("a") == 0);
        }},
        {"an empty group fails", [] {
            require_devices({{"a", 2}, {"filter", 1}});
            CHECK_THROWS_AS(require_devices({{"a", 2}, {"filter", 0}}), NoiseError);
            CHECK_THROWS_AS(require_devices({{"a", 0}, {"filter", 3}}), NoiseError);
        }},
        {"an extracted core's devices group by their schematic blocks", [] {
            const auto core = velring::spicerun::read_core_devices(cases + "/../spicerun/core_flat.spice");
            const NoiseTable table = read_noise_table(path("flat_core.txt"));
            const std::vector<std::pair<std::string, std::string>> groups = {
                {"ring cells", "xcore.x1."},    {"ring cells", "xcore.x2."},       {"ring cells", "xcore.x3."},
                {"filter", "xcore.xrf"},        {"amplifier", "xcore.xamp."},      {"replica", "xcore.xcell1."},
                {"replica", "xcore.xcell2."},   {"replica", "xcore.xrz"},          {"replica", "xcore.xcc"},
                {"paths", "xcore."}};
            const auto sums = group_densities(device_densities(table, core), groups, "buffers");
            CHECK_NEAR(sums.at("ring cells")[0], 1.0 + 9.0, 1e-12);
            CHECK_NEAR(sums.at("filter")[0], 16.0, 1e-12);
            CHECK_NEAR(sums.at("amplifier")[0], 25.0, 1e-12);
            CHECK_NEAR(sums.at("replica")[0], 36.0 + 49.0, 1e-12);
            CHECK_NEAR(sums.at("paths")[1], 16.0 + 1.0, 1e-12);
            CHECK_NEAR(sums.at("buffers")[1], 256.0, 1e-12);

            // by their flat names the band path device x2 would read as the second ring stage
            const auto flat = group_densities(device_densities(table), groups, "buffers");
            CHECK_NEAR(flat.at("ring cells")[0], 1.0 + 4.0, 1e-12);

            const auto hierarchy = velring::spicerun::read_core_devices(cases + "/../spicerun/core_hierarchy.spice");
            CHECK(device_densities(table, hierarchy) == device_densities(table));
            CHECK_THROWS_AS(device_densities(read_noise_table(path("flat_core_unknown.txt")), core),
                            velring::spicerun::NetlistError);
        }},
        {"garbled or missing tables fail", [] {
            CHECK_THROWS_AS(read_noise_table(path("short_row.txt")), NoiseError);
            CHECK_THROWS_AS(read_noise_table(path("not_a_number.txt")), NoiseError);
            CHECK_THROWS_AS(read_noise_table(path("falling_frequency.txt")), NoiseError);
            CHECK_THROWS_AS(read_noise_table(path("no_header.txt")), NoiseError);
            CHECK_THROWS_AS(read_noise_table(path("missing.txt")), NoiseError);
            CHECK_THROWS_AS(read_noise_table(path("two_devices.txt")).column("onoise_x"), NoiseError);
        }},
    });
}
