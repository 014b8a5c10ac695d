#include "supply_step.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace velring::loopbench {

namespace {

void check_trace(const std::vector<double>& time, const std::vector<double>& value, const std::string& what) {
    if (time.size() != value.size()) throw std::runtime_error(what + ": time and value differ in length");
    if (time.size() < 2) throw std::runtime_error(what + ": fewer than two samples");
    for (std::size_t k = 0; k < time.size(); ++k) {
        if (!std::isfinite(time[k]) || !std::isfinite(value[k]))
            throw std::runtime_error(what + ": sample is not finite");
        if (k > 0 && !(time[k] > time[k - 1])) throw std::runtime_error(what + ": time does not rise");
    }
}

void check_edges(const std::vector<double>& edges, const std::string& what) {
    if (edges.empty()) throw std::runtime_error("unwrapped_errors: no " + what + " edges");
    for (std::size_t k = 0; k < edges.size(); ++k) {
        if (!std::isfinite(edges[k])) throw std::runtime_error("unwrapped_errors: " + what + " edge is not finite");
        if (k > 0 && !(edges[k] > edges[k - 1]))
            throw std::runtime_error("unwrapped_errors: " + what + " edges do not rise");
    }
}

}  // namespace

double value_at(const std::vector<double>& time, const std::vector<double>& value, double at) {
    check_trace(time, value, "value_at");
    if (!(at >= time.front() && at <= time.back()))
        throw std::runtime_error("value_at: no sample around " + std::to_string(at));
    const auto upper = std::lower_bound(time.begin(), time.end(), at);
    const std::size_t k = std::max<std::size_t>(1, upper - time.begin());
    return value[k - 1] + (value[k] - value[k - 1]) * (at - time[k - 1]) / (time[k] - time[k - 1]);
}

SupplyStep find_supply_step(const std::vector<double>& time, const std::vector<double>& supply) {
    check_trace(time, supply, "find_supply_step");
    SupplyStep step;
    step.size = supply.back() - supply.front();
    if (std::fabs(step.size) < 1e-3) throw std::runtime_error("find_supply_step: the supply does not step");

    const double level = supply.front() + 0.01 * step.size;
    for (std::size_t k = 1; k < supply.size(); ++k) {
        if ((supply[k] - level) * step.size <= 0.0) continue;
        step.start = time[k - 1] + (time[k] - time[k - 1]) * (level - supply[k - 1]) / (supply[k] - supply[k - 1]);
        return step;
    }
    throw std::runtime_error("find_supply_step: no crossing");
}

std::vector<meas::DetectorSample> unwrapped_errors(const std::vector<double>& reference_edges,
                                                   const std::vector<double>& feedback_edges,
                                                   double from, double reference_period) {
    check_edges(reference_edges, "reference");
    check_edges(feedback_edges, "feedback");
    if (!(reference_period > 0.0) || !std::isfinite(from))
        throw std::runtime_error("unwrapped_errors: bad period or start");

    const auto after = std::upper_bound(reference_edges.begin(), reference_edges.end(), from);
    if (after == reference_edges.begin())
        throw std::runtime_error("unwrapped_errors: no reference edge before the start");
    const std::size_t first = after - reference_edges.begin() - 1;

    const double edge = reference_edges[first];
    std::size_t paired = 0;
    for (std::size_t j = 1; j < feedback_edges.size(); ++j)
        if (std::fabs(feedback_edges[j] - edge) < std::fabs(feedback_edges[paired] - edge)) paired = j;
    if (std::fabs(feedback_edges[paired] - edge) > 0.5 * reference_period)
        throw std::runtime_error("unwrapped_errors: no feedback edge within half a period at the start");

    std::vector<meas::DetectorSample> samples;
    for (std::size_t k = first; k < reference_edges.size() && paired + (k - first) < feedback_edges.size(); ++k)
        samples.push_back({reference_edges[k], feedback_edges[paired + (k - first)] - reference_edges[k]});
    if (samples.size() < 2) throw std::runtime_error("unwrapped_errors: fewer than two pairs after the start");
    return samples;
}

double largest_error(const std::vector<meas::DetectorSample>& samples) {
    if (samples.empty()) throw std::runtime_error("largest_error: no samples");
    double largest = 0.0;
    for (const meas::DetectorSample& sample : samples) {
        if (!std::isfinite(sample.error)) throw std::runtime_error("largest_error: error is not finite");
        if (std::fabs(sample.error) > std::fabs(largest)) largest = sample.error;
    }
    return largest;
}

int slipped_cycles(const std::vector<meas::DetectorSample>& samples, double reference_period) {
    if (!(reference_period > 0.0)) throw std::runtime_error("slipped_cycles: bad period");
    return static_cast<int>(std::floor(std::fabs(largest_error(samples)) / reference_period));
}

double largest_departure(const std::vector<double>& time, const std::vector<double>& value, double from) {
    const double level = value_at(time, value, from);
    double largest = 0.0;
    bool any = false;
    for (std::size_t k = 0; k < time.size(); ++k) {
        if (time[k] <= from) continue;
        any = true;
        if (std::fabs(value[k] - level) > std::fabs(largest)) largest = value[k] - level;
    }
    if (!any) throw std::runtime_error("largest_departure: no sample after the start");
    return largest;
}

}  // namespace velring::loopbench
