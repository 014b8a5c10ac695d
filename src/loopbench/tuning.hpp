#pragma once

#include <vector>

namespace velring::loopbench {

// points (vctrl[k], mhz[k]) with vctrl rising; the first segment that holds the target wins
double control_for_frequency(const std::vector<double>& vctrl, const std::vector<double>& mhz,
                             double target);

// slopes between neighbouring points in MHz/V
struct GainRange {
    double lowest;
    double highest;
};
GainRange local_gain(const std::vector<double>& vctrl, const std::vector<double>& mhz);

}  // namespace velring::loopbench
