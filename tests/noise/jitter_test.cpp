#include <cmath>
#include <filesystem>
#include <fstream>
#include <string>

#include "../common/check.hpp"
#include "jitter.hpp"
#include "oscillator.hpp"
#include "phase_noise.hpp"

using namespace velring;

namespace {

noise::JitterSource named(const std::string& name, double rms) {
    noise::JitterSource source;
    source.name = name;
    source.offset_hz = {1e4, 1e6};
    source.phase_noise_dbc_hz = {-100.0, -110.0};
    source.rms_ps = rms;
    return source;
}

}  // namespace

int main() {
    return check::run("noise_jitter", {
        {"budget lines add their sources in quadrature", [] {
            noise::JitterEstimate estimate;
            estimate.sources = {named("ring thermal", 3.0), named("ring flicker", 4.0), named("pump", 1.0),
                                named("i_ref", 2.0)};
            estimate.total_ps = 5.477;
            const std::string text = noise::report(estimate);
            CHECK(text.find("jitter budget line, oscillator: 5.000 ps rms") != std::string::npos);
            CHECK(text.find("jitter budget line, pump and filter resistor: 1.000 ps rms") != std::string::npos);
            CHECK(text.find("jitter, divider and detector: not estimated") != std::string::npos);
            CHECK(text.find("jitter_ps = 5.477\n") != std::string::npos);
        }},
        {"each source prints its figure", [] {
            noise::JitterEstimate estimate;
            estimate.sources = {named("ring thermal", 3.0), named("replica amplifier", 1.5)};
            estimate.sources[0].figure = "jitter_ring_thermal_ps";
            estimate.sources[1].figure = "jitter_replica_amplifier_ps";
            estimate.sensitivity_vbn = -7.19e9;
            estimate.sensitivity_vbp = -9.37e9;
            estimate.ring_thermal_dbc_hz = -90.17;
            estimate.total_ps = 3.354;
            const std::string text = noise::report(estimate);
            CHECK(text.find("jitter_ring_thermal_ps = 3.000\n") != std::string::npos);
            CHECK(text.find("jitter_replica_amplifier_ps = 1.500\n") != std::string::npos);
            CHECK(text.find("jitter_band_filter_ps") == std::string::npos);
            CHECK(text.find("dfdvbn_ghz_per_v = -7.1900\n") != std::string::npos);
            CHECK(text.find("dfdvbp_ghz_per_v = -9.3700\n") != std::string::npos);
            CHECK(text.find("ring_thermal_dbc_hz = -90.17\n") != std::string::npos);
            CHECK(text.find("jitter budget line, i_ref, swing reference and replica: 1.500 ps rms") != std::string::npos);
            CHECK(text.find("jitter_ps = 3.354\n") != std::string::npos);
        }},
        {"the csv holds every source and the total", [] {
            noise::JitterEstimate estimate;
            estimate.sources = {named("pump", 1.0), named("filter", 0.5)};
            estimate.total_dbc_hz = {-99.0, -109.0};
            const auto path = std::filesystem::temp_directory_path() / "noise_jitter_test.csv";
            noise::write_csv(path, estimate);
            std::ifstream in(path);
            std::string header, first;
            std::getline(in, header);
            std::getline(in, first);
            CHECK(header == "offset_hz,pump,filter,total");
            CHECK(first == "10000,-100,-100,-99");
            std::filesystem::remove(path);
            CHECK_THROWS_AS(noise::write_csv(path, noise::JitterEstimate{}), noise::NoiseError);
        }},
        {"operating point meets the target nearest mid-window", [] {
            const auto parameters = model::nominal_parameters();
            const auto point = noise::operating_point(parameters, 16, 50e6);
            const auto curve = model::BandTable(parameters.bands).curve(point.band);
            CHECK_NEAR(curve.frequency(point.vctrl), 800e6, 1e3);
            CHECK(point.vctrl >= 0.45 && point.vctrl <= 0.85);
            for (int band = 0; band < 64; ++band) {
                const auto other = model::BandTable(parameters.bands).curve(band);
                const double vctrl = other.vctrl_at(800e6);
                if (std::isnan(vctrl) || vctrl < 0.45 || vctrl > 0.85) continue;
                CHECK(std::fabs(vctrl - 0.65) >= std::fabs(point.vctrl - 0.65) - 1e-12);
            }
            CHECK_THROWS_AS(noise::operating_point(parameters, 64, 50e6), noise::NoiseError);
        }},
    });
}
