#pragma once

#include <vector>

#include "meas.hpp"

namespace velring::loopbench {

// largest distance of the detector error from its first sample, which is the output phase's
// largest excursion after the step, overshoot included
double output_peak(const std::vector<meas::DetectorSample>& samples);

// |model - transistor| / |transistor| x 100
double percent_error(double model, double transistor);

}  // namespace velring::loopbench
