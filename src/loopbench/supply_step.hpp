#pragma once

#include <vector>

#include "meas.hpp"

namespace velring::loopbench {

// linear interpolation at `at`, which must lie inside the samples
double value_at(const std::vector<double>& time, const std::vector<double>& value, double at);

struct SupplyStep {
    double start = 0.0;   // supply 1% of the way to its final value
    double size = 0.0;    // last sample minus the first, in volts
};

// the one step of a supply trace that starts and ends level
SupplyStep find_supply_step(const std::vector<double>& time, const std::vector<double>& supply);

// feedback minus reference edge time from the last reference edge at or before `from` on. Each
// reference edge is paired by count with the feedback edge nearest to it at `from`, so a slipped
// cycle reads as a whole reference period instead of wrapping round.
std::vector<meas::DetectorSample> unwrapped_errors(const std::vector<double>& reference_edges,
                                                   const std::vector<double>& feedback_edges,
                                                   double from, double reference_period);

// largest |error|, sign kept
double largest_error(const std::vector<meas::DetectorSample>& samples);

// whole reference periods that the largest error reached
int slipped_cycles(const std::vector<meas::DetectorSample>& samples, double reference_period);

// largest distance of value from its level at `from` over the later samples, sign kept
double largest_departure(const std::vector<double>& time, const std::vector<double>& value, double from);

}  // namespace velring::loopbench
