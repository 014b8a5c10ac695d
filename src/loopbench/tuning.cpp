#include "tuning.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>
#include <string>

namespace velring::loopbench {

namespace {

void check_curve(const std::vector<double>& vctrl, const std::vector<double>& mhz,
                 const std::string& what) {
    if (vctrl.size() != mhz.size())
        throw std::runtime_error(what + ": " + std::to_string(vctrl.size()) +
                                 " control voltages but " + std::to_string(mhz.size()) +
                                 " frequencies");
    if (vctrl.size() < 2) throw std::runtime_error(what + ": fewer than two points");
    for (std::size_t k = 0; k < vctrl.size(); ++k) {
        if (!std::isfinite(vctrl[k]) || !std::isfinite(mhz[k]))
            throw std::runtime_error(what + ": point " + std::to_string(k) + " is not finite");
        if (k > 0 && !(vctrl[k] > vctrl[k - 1]))
            throw std::runtime_error(what + ": control voltage does not rise at point " +
                                     std::to_string(k));
    }
}

}  // namespace

double control_for_frequency(const std::vector<double>& vctrl, const std::vector<double>& mhz,
                             double target) {
    check_curve(vctrl, mhz, "control_for_frequency");
    if (!std::isfinite(target))
        throw std::runtime_error("control_for_frequency: target is not finite");

    for (std::size_t k = 1; k < vctrl.size(); ++k) {
        const double low = std::min(mhz[k - 1], mhz[k]);
        const double high = std::max(mhz[k - 1], mhz[k]);
        if (target >= low && target <= high && high > low)
            return vctrl[k - 1] +
                   (target - mhz[k - 1]) * (vctrl[k] - vctrl[k - 1]) / (mhz[k] - mhz[k - 1]);
    }
    std::ostringstream message;
    message << "control_for_frequency: " << target << " MHz is outside the curve";
    throw std::runtime_error(message.str());
}

GainRange local_gain(const std::vector<double>& vctrl, const std::vector<double>& mhz) {
    check_curve(vctrl, mhz, "local_gain");

    GainRange gain{};
    for (std::size_t k = 1; k < vctrl.size(); ++k) {
        const double slope = (mhz[k] - mhz[k - 1]) / (vctrl[k] - vctrl[k - 1]);
        if (k == 1 || slope < gain.lowest) gain.lowest = slope;
        if (k == 1 || slope > gain.highest) gain.highest = slope;
    }
    return gain;
}

}  // namespace velring::loopbench
