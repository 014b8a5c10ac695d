#include "rest.hpp"

#include <cmath>
#include <stdexcept>
#include <string>

namespace velring::loopbench {

double reference_source_for(double target, double source, double edge) {
    if (!std::isfinite(target) || !std::isfinite(source) || !std::isfinite(edge))
        throw std::runtime_error("reference_source_for: time is not finite");
    const double delay = edge - source;
    if (!(delay > 0.0 && delay < 1e-9))
        throw std::runtime_error("reference_source_for: buffered edge " + std::to_string(1e12 * delay) +
                                 " ps after its source");
    return target - delay;
}

RestError rest_error(const std::vector<meas::DetectorSample>& samples, double reference_period,
                     int settling, int measured, double window) {
    if (settling < 0 || measured < 2 || !(reference_period > 0.0) || !(window > 0.0))
        throw std::runtime_error("rest_error: bad cycle counts, period or window");
    const std::size_t expected = static_cast<std::size_t>(settling + measured);
    if (samples.size() != expected)
        throw std::runtime_error("rest_error: " + std::to_string(samples.size()) + " detector samples, not " +
                                 std::to_string(expected));

    // a missing reference cycle would shift the measured ones
    for (std::size_t k = 0; k < samples.size(); ++k) {
        if (!std::isfinite(samples[k].time) || !std::isfinite(samples[k].error))
            throw std::runtime_error("rest_error: sample is not finite");
        if (k > 0 && std::fabs(samples[k].time - samples[k - 1].time - reference_period) > 0.01 * reference_period)
            throw std::runtime_error("rest_error: sample " + std::to_string(k) + " is not one period after the last");
    }

    RestError result;
    const int early = measured / 2;
    for (int k = 0; k < measured; ++k) {
        const double error = samples[settling + k].error;
        if (std::fabs(error) > window)
            throw std::runtime_error("rest_error: cycle " + std::to_string(settling + k) + " off by " +
                                     std::to_string(1e12 * error) + " ps");
        result.mean += error / measured;
        if (std::fabs(error) > std::fabs(result.largest)) result.largest = error;
        if (k < early)
            result.first_half += error / early;
        else
            result.second_half += error / (measured - early);
    }
    return result;
}

}  // namespace velring::loopbench
