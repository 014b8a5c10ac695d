#pragma once

#include <stdexcept>
#include <string>
#include <vector>

#include "parameters.hpp"
#include "spicerun.hpp"

namespace velring::model {

struct CharacteriseError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// runs the block benches at the corner of the environment and fills every parameter
Parameters characterise(const spicerun::Environment& environment);

// admittance of vctrl to ground, Y = G + jwC2 + jwC1 / (1 + jwRC1)
struct FilterFit {
    double resistance = 0.0;
    double c1 = 0.0;
    double c2 = 0.0;
    double conductance = 0.0;
    double residual = 0.0;       // largest |Y - Yfit| / |Y| over the samples
};
FilterFit fit_filter(const std::vector<double>& frequency, const std::vector<double>& conductance,
                     const std::vector<double>& susceptance);

// capacitance that the loads of the top add to the filter alone at `at`, from the difference
// of the susceptances, interpolated between the neighbouring samples
double load_capacitance(const std::vector<double>& frequency, const std::vector<double>& top,
                        const std::vector<double>& alone, double at);

// time that a and b are both above level, for the first pulse of each that rises after `from`
double overlap_width(const std::vector<double>& time, const std::vector<double>& a,
                     const std::vector<double>& b, double level, double from);

// first-order time constant, (t90 - t10) / ln 9, of the step that starts at `from`, the final
// value being the last sample
double settling_time_constant(const std::vector<double>& time, const std::vector<double>& value,
                              double from);

// rising edges around the last feedback edge that has a strobe edge after it
struct DividerEdges {
    double strobe_delay = 0.0;   // strobe edge after the feedback edge
    double early_lead = 0.0;     // early edge before the feedback edge
};
DividerEdges divider_edges(const std::vector<double>& feedback, const std::vector<double>& strobe,
                           const std::vector<double>& early, double feedback_period);

// pump current columns of the model_pump sweep, ammeters from the forced vctrl into the pin;
// both currents must flow the right way inside the control window
PumpCurve pump_curve(const spicerun::Table& sweep, int m_code, const std::string& up_column,
                     const std::string& down_column);

// the entry of largest magnitude, sign kept
double largest_magnitude(const std::vector<double>& values);

}  // namespace velring::model
