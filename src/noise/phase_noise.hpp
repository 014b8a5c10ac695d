#pragma once

#include <complex>
#include <stdexcept>
#include <string>
#include <vector>

#include "open_loop.hpp"

namespace velring::noise {

struct NoiseError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// one kick's phase shift, phase in cycles after the clock's rising edge and sensitivity in rad
// of output phase per coulomb, positive when the kick advances the clock
struct IsfSample {
    double phase = 0.0;
    double sensitivity = 0.0;
};

// the edge times are fitted with a common period on either side of each kick and a step at the
// kick; edges within `settle` periods after a kick are left out while the ring's amplitude
// recovers. Two or more kicks that leave a gap wider than `largest_gap` of the cycle fail.
std::vector<IsfSample> impulse_sensitivity(const std::vector<double>& edges, const std::vector<double>& kicks,
                                           double charge, double settle = 1.5, double largest_gap = 0.25);

// periodic linear interpolation of the samples, at phase in cycles
double sensitivity_at(const std::vector<IsfSample>& samples, double phase);

// current noise of one node, A^2/Hz, as white + flicker / f
struct NoiseFit {
    double white = 0.0;
    double flicker = 0.0;   // A^2 at 1 Hz
};

// least squares on the relative error over the points within [from, to]; a negative term is
// dropped and the other refitted
NoiseFit fit_white_flicker(const std::vector<double>& frequency, const std::vector<double>& density,
                           double from, double to);

// the ring's free-running phase noise from its node currents at points spread evenly over one
// cycle and the sensitivity at the same points; `nodes` equal nodes share the same statistics
struct RingNoise {
    double white_term = 0.0;     // mean of h^2 S_white over the cycle
    double flicker_term = 0.0;   // square of the mean of h sqrt(flicker) over the cycle
    int nodes = 6;

    double thermal_dbc(double offset) const;
    double flicker_dbc(double offset) const;
};
RingNoise ring_noise(const std::vector<NoiseFit>& currents, const std::vector<double>& sensitivity, int nodes);

// single-sideband phase noise, linear, from a one-sided frequency noise density in Hz^2/Hz
double phase_noise_from_frequency(double frequency_density, double offset);

// transfer of the oscillator's own phase noise to the locked output, |1 / (1 + G)|^2
double oscillator_shaping(const model::LoopGain& gain, double offset);

// output phase per ampere into vctrl, squared, |Z 2 pi Kvco / s / (1 + s tau) / (1 + G)|^2
double vctrl_current_shaping(const model::LoopGain& gain, double offset);

// offsets spaced logarithmically, `per_decade` a decade, both ends included
std::vector<double> offsets(double from, double to, int per_decade);

// log-log interpolation of a spectrum, held flat beyond its ends
double spectrum_at(const std::vector<double>& frequency, const std::vector<double>& density, double at);

// rms jitter in seconds, sqrt(2 integral L df) / (2 pi f0), L linear; trapezoids on L f over ln f
double rms_jitter(const std::vector<double>& offset, const std::vector<double>& phase_noise, double carrier);

double to_dbc(double linear);

}  // namespace velring::noise
