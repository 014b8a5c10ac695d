#pragma once

#include <vector>

#include "meas.hpp"

namespace velring::loopbench {

// source time that puts the buffered reference edge on `target`, from an earlier run whose
// source at `source` gave its first buffered edge at `edge`
double reference_source_for(double target, double source, double edge);

struct RestError {
    double mean = 0.0;          // feedback minus reference over the measured cycles
    double largest = 0.0;       // largest |error| of the measured cycles, sign kept
    double first_half = 0.0;    // mean over the earlier half of the measured cycles
    double second_half = 0.0;   // and over the later half, the middle cycle of an odd count in it
};

// one detector sample a reference cycle from a run that starts at rest: the first `settling`
// are left out, and each of the `measured` after them must lie within +-window
RestError rest_error(const std::vector<meas::DetectorSample>& samples, double reference_period,
                     int settling, int measured, double window);

}  // namespace velring::loopbench
