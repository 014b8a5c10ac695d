#pragma once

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

    // divider edges relative to the feedback edge, in output cycles and seconds
    double strobe_delay = 0.0;       // s after fb_clk, fb_strobe
    double early_lead = 0.0;         // s before fb_clk, fb_early
};

}  // namespace velring::model
