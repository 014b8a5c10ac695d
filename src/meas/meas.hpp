#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace velring::meas {

struct MeasureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

enum class Edge { rising, falling };

// linear interpolation between samples; times strictly increasing
std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Edge edge);

// mean frequency from the edges inside [from, to]; needs at least two edges
double mean_frequency(const std::vector<double>& edges, double from, double to);

// share of each whole period inside [from, to] that the signal spends above the level, from its
// rising and falling crossings, averaged over the periods; needs one whole period
double duty_cycle(const std::vector<double>& time, const std::vector<double>& value, double level,
                  double from, double to);

// one entry for each reference edge that has a feedback edge within half a reference period:
// the feedback edge time minus the reference edge time, so positive when the reference leads
struct DetectorSample {
    double time;
    double error;
};
std::vector<DetectorSample> detector_errors(const std::vector<double>& reference_edges,
                                            const std::vector<double>& feedback_edges,
                                            double reference_period);

struct LockResult {
    bool locked = false;
    double settle_time = 0.0;     // first sample of the final run inside the window
    double static_error = 0.0;    // mean error over the last hold_cycles samples
    int held_cycles = 0;          // length of the final run inside the window
};

// locked when the last samples stay inside +-window for at least hold_cycles in a row
LockResult lock_check(const std::vector<DetectorSample>& samples, double window, int hold_cycles);

// time after which the error stays within tolerance * |step| of its final value,
// the final value being the mean of the last final_samples samples
double settling_time(const std::vector<DetectorSample>& samples, double step, double tolerance,
                     int final_samples);

// largest |error - final value| over the samples, with its sign kept
double peak_excursion(const std::vector<DetectorSample>& samples, int final_samples);

// trapezoidal mean and integral over [from, to], interpolating at the ends
double mean_value(const std::vector<double>& time, const std::vector<double>& value, double from,
                  double to);
double integral(const std::vector<double>& time, const std::vector<double>& value, double from,
                double to);

}  // namespace velring::meas
