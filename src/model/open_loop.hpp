#pragma once

#include <complex>
#include <vector>

#include "parameters.hpp"

namespace velring::model {

struct LoopGain {
    double pump_current = 0.0;      // A
    double resistance = 0.0;        // ohm
    double c1 = 0.0;                // F
    double c2 = 0.0;                // F
    double oscillator_gain = 0.0;   // Hz/V at clk_out
    int ratio = 16;                 // N
    double sampling_delay = 0.0;    // s, half a reference period
    double replica_lag = 0.0;       // s
};

// G(s) = (Icp / 2 pi) Z(s) (2 pi Kvco / s) / N exp(-s T/2) / (1 + s tau)
std::complex<double> open_loop(const LoopGain& gain, double frequency);

struct Margin {
    double crossover = 0.0;   // Hz
    double degrees = 0.0;
};

// unity-gain crossing and the phase margin there; throws when there is no crossing
Margin phase_margin(const LoopGain& gain);

// one band that can hold the target inside the window, at one of its gain extremes
struct BandMargin {
    int ratio = 0;
    int band = 0;
    double vctrl = 0.0;       // where the band meets the target
    LoopGain gain;
    Margin margin;
};

struct Window {
    double low = 0.45;
    double high = 0.85;
};

// the loop gain of one band at one control voltage, its local oscillator gain there and the
// mean of the up and down currents, for the noise transfer functions
LoopGain gain_at(const Parameters& parameters, int ratio, int band, double vctrl, double reference_frequency);

// every band whose window range covers N fref, at its lowest and highest local gain
std::vector<BandMargin> band_margins(const Parameters& parameters, int ratio, double reference_frequency,
                                     const Window& window);

}  // namespace velring::model
