#include <cmath>
#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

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

noise::LineSensitivity sensitivity(const std::string& line, double upper, double lower, bool agree) {
    noise::Difference difference;
    difference.upper = upper;
    difference.lower = lower;
    difference.central = 0.5 * (upper + lower);
    difference.tolerance = 0.1e9;
    difference.agree = agree;
    return {line, difference};
}

std::vector<noise::LineSensitivity> agreeing() {
    return {sensitivity("vbn", -0.02e9, -0.06e9, true), sensitivity("vbp", -6.30e9, -6.36e9, true),
            sensitivity("vbf", -0.55e9, -0.57e9, true)};
}

}  // namespace

int main() {
    return check::run("noise_jitter", {
        {"budget lines add their sources in quadrature", [] {
            noise::JitterEstimate estimate;
            estimate.sources = {named("ring thermal", 3.0), named("ring flicker", 4.0), named("pump", 1.0),
                                named("i_ref", 2.0)};
            estimate.sensitivities = agreeing();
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
            estimate.sensitivities = {sensitivity("vbn", -7.14e9, -7.24e9, true), sensitivity("vbp", -9.33e9, -9.41e9, true),
                                      sensitivity("vbf", -0.5e9, -0.5e9, true)};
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
        {"each line prints both one-sided values and the central one", [] {
            noise::JitterEstimate estimate;
            estimate.sources = {named("ring thermal", 3.0)};
            estimate.sensitivities = agreeing();
            estimate.sensitivity_step = 0.5e-3;
            const std::string text = noise::report(estimate);
            CHECK(text.find("jitter: df/dvbn -40 MHz/V central, -20 MHz/V up and -60 MHz/V down, steps of 0.50 mV "
                            "with the other lines held, within the 100 MHz/V tolerance\n") != std::string::npos);
            CHECK(text.find("jitter: df/dvbp -6330 MHz/V central, -6300 MHz/V up and -6360 MHz/V down") !=
                  std::string::npos);
            CHECK(text.find("dfdvbn_ghz_per_v = -0.0400\n") != std::string::npos);
            CHECK(text.find("dfdvbf_ghz_per_v = -0.5600\n") != std::string::npos);
            CHECK(text.find("unreliable") == std::string::npos);
        }},
        {"one-sided values apart beyond the tolerance withhold the figures that rest on them", [] {
            noise::JitterEstimate estimate;
            estimate.sources = {named("ring thermal", 3.0), named("replica cells", 2.0), named("pump", 1.0)};
            estimate.sources[0].figure = "jitter_ring_thermal_ps";
            estimate.sources[1].figure = "jitter_replica_cells_ps";
            estimate.sources[1].through_lines = true;
            estimate.sources[2].figure = "jitter_pump_ps";
            estimate.sensitivities = agreeing();
            estimate.sensitivities[0] = sensitivity("vbn", 0.33e9, -0.45e9, false);
            estimate.total_ps = 3.742;
            const std::string text = noise::report(estimate);
            CHECK(text.find("jitter: df/dvbn -60 MHz/V central, +330 MHz/V up and -450 MHz/V down") != std::string::npos);
            CHECK(text.find("beyond the 100 MHz/V tolerance") != std::string::npos);
            CHECK(text.find("dfdvbn_ghz_per_v =") == std::string::npos);
            CHECK(text.find("dfdvbn_ghz_per_v not printed: central -0.0600 GHz/V is unreliable") != std::string::npos);
            CHECK(text.find("dfdvbp_ghz_per_v = -6.3300\n") != std::string::npos);
            CHECK(text.find("jitter_replica_cells_ps =") == std::string::npos);
            CHECK(text.find("jitter_ring_thermal_ps = 3.000\n") != std::string::npos);
            CHECK(text.find("jitter_pump_ps = 1.000\n") != std::string::npos);
            CHECK(text.find("jitter_ps =") == std::string::npos);
            CHECK(text.find("jitter_ps not printed: 3.742 ps rms is unreliable, as the sensitivities to vbn are") !=
                  std::string::npos);

            // the other order, the disagreeing line last
            estimate.sensitivities = agreeing();
            estimate.sensitivities[2] = sensitivity("vbf", -0.45e9, 0.33e9, false);
            const std::string other = noise::report(estimate);
            CHECK(other.find("dfdvbf_ghz_per_v not printed") != std::string::npos);
            CHECK(other.find("dfdvbn_ghz_per_v = -0.0400\n") != std::string::npos);
            CHECK(other.find("jitter_ps =") == std::string::npos);
        }},
        {"an estimate without a line's sensitivity fails", [] {
            noise::JitterEstimate estimate;
            estimate.sources = {named("ring thermal", 3.0)};
            estimate.sensitivities = agreeing();
            estimate.sensitivities.pop_back();
            CHECK_THROWS_AS(noise::report(estimate), noise::NoiseError);
            estimate.sensitivities.clear();
            CHECK_THROWS_AS(noise::report(estimate), noise::NoiseError);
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
