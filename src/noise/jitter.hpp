#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "parameters.hpp"
#include "phase_noise.hpp"
#include "sense.hpp"
#include "spicerun.hpp"

namespace velring::noise {

// one contribution at the locked output, after the loop's shaping
struct JitterSource {
    std::string name;
    std::string figure;   // the bench's figure of rms_ps
    bool through_lines = false;   // reaches the frequency through the bias line sensitivities
    std::vector<double> offset_hz;
    std::vector<double> phase_noise_dbc_hz;
    double rms_ps = 0.0;
};

struct JitterEstimate {
    std::vector<JitterSource> sources;
    std::vector<double> total_dbc_hz;
    double total_ps = 0.0;
    double ring_thermal_dbc_hz = 0.0;   // free-running, 1 MHz from the ring's frequency

    // what the figure rests on, for the bench's log
    bool extracted = false;             // the core of the netlist is the extracted one
    int band = 0;
    double vctrl = 0.0;
    double ring_frequency = 0.0;        // Hz, measured in the kick run
    double kick_charge = 0.0;           // C
    double swing_charge = 0.0;          // C, node capacitance times the o1p swing
    double gamma_rms = 0.0;             // ISF normalised to the swing charge
    double gamma_dc = 0.0;
    std::vector<LineSensitivity> sensitivities;   // Hz/V at clk_out, each with the other lines held
    double sensitivity_step = 0.0;      // V, up and down about the held level
    double pump_duty = 0.0;
};

constexpr double jitter_from = 10e3;
constexpr double jitter_to = 25e6;

// the band and control voltage at which N fref is reached nearest mid-window
struct OperatingPoint {
    int band = 0;
    double vctrl = 0.0;
};
OperatingPoint operating_point(const model::Parameters& parameters, int ratio, double reference_frequency);

// random jitter of the locked loop at N = 16 from the kick, sensitivity and noise benches of the
// core and the pump at the environment's corner
JitterEstimate estimate_jitter(const spicerun::Environment& environment, const model::Parameters& parameters,
                               int band, double vctrl);

// the ring's own noise, free-running, from the sensitivity, kick and .noise runs of the estimate
struct RingLine {
    double frequency = 0.0;               // Hz, from the kick run
    double swing_charge = 0.0;            // C
    std::vector<NoiseFit> currents;       // into o1p from the ring cells at each point of the cycle
    std::vector<double> sensitivities;    // rad/C at the same points
    RingNoise noise;
};
RingLine ring_line(const spicerun::Environment& environment, const model::Parameters& parameters, int band,
                   double vctrl);

// the bench's lines, each source and the total as jitter_ps
std::string report(const JitterEstimate& estimate);

// offset, one column of dBc/Hz per source and the total
void write_csv(const std::filesystem::path& path, const JitterEstimate& estimate);

}  // namespace velring::noise
