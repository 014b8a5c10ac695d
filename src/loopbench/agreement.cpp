#include "agreement.hpp"

#include <cmath>
#include <stdexcept>

namespace velring::loopbench {

double output_peak(const std::vector<meas::DetectorSample>& samples) {
    if (samples.size() < 2) throw std::runtime_error("output_peak: fewer than two samples");
    double peak = 0.0;
    for (const meas::DetectorSample& sample : samples) {
        if (!std::isfinite(sample.error) || !std::isfinite(sample.time))
            throw std::runtime_error("output_peak: sample is not finite");
        peak = std::max(peak, std::fabs(sample.error - samples.front().error));
    }
    return peak;
}

double percent_error(double model, double transistor) {
    if (!std::isfinite(model) || !std::isfinite(transistor))
        throw std::runtime_error("percent_error: figure is not finite");
    if (transistor == 0.0) throw std::runtime_error("percent_error: transistor figure is zero");
    return 100.0 * std::fabs(model - transistor) / std::fabs(transistor);
}

}  // namespace velring::loopbench
