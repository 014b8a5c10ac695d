#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace velring::model {

// one band's tuning curve, control voltage rising
struct BandCurve {
    int band = 0;
    std::vector<double> vctrl;       // V
    std::vector<double> frequency;   // Hz at clk_out
};

// pump current at the divider code m = M - 4, over the control window
struct PumpCurve {
    int m_code = 4;
    std::vector<double> vctrl;       // V
    std::vector<double> up;          // A into vctrl, positive
    std::vector<double> down;        // A out of vctrl, positive
};

// everything the loop model takes from the block simulations of one corner
struct Parameters {
    std::string corner;
    double vdd = 1.2;
    double temp = 27.0;

    // oscillator
    std::vector<BandCurve> bands;    // every measured band, code rising
    double replica_lag = 0.0;        // s, first-order lag from vctrl to frequency

    // pump and detector
    std::vector<PumpCurve> pump;     // at least m = 0 and m = 4
    double leakage = 0.0;            // A into vctrl with pump_en low, positive raises vctrl
    double reset_width = 0.0;        // s, up and dn both high at each comparison

    // filter, c2 with the vctrl wiring and gates counted in it
    double resistance = 0.0;         // ohm
    double c1 = 0.0;                 // F
    double c2 = 0.0;                 // F
    double v_mid = 0.65;             // V, vctrl while parked
    double park_time_constant = 0.0; // s, filter settling onto v_mid while vctrl_hold is on

    // divider edges relative to the feedback edge: fb_strobe one output cycle after fb_clk and
    // strobe_delay later still, fb_early one output cycle before fb_clk and early_lead earlier
    // still; both signed
    double strobe_delay = 0.0;       // s
    double early_lead = 0.0;         // s
};

struct ParameterError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// throws ParameterError on a set the model cannot use
void validate(const Parameters& parameters);

// the plan's typical figures, for development and tests
Parameters nominal_parameters();

}  // namespace velring::model
