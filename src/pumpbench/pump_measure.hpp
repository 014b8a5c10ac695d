#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace velring::pumpbench {

struct MeasureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

enum class Edge { rising, falling };

// linear interpolation between samples; time must rise
std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Edge edge);

// first crossing at or after `after`
double first_crossing(const std::vector<double>& time, const std::vector<double>& value,
                      double level, Edge edge, double after);

double mean_frequency(const std::vector<double>& edges, double from, double to);

// amplitude of the component at `frequency` over [from, to], two or more whole periods, after a
// linear drift is taken out through the mean of each period
double tone_amplitude(const std::vector<double>& time, const std::vector<double>& value,
                      double frequency, double from, double to);

// reference spur in dBc from a control ripple of amplitude `ripple` (V) at the reference
// frequency, for an oscillator gain in Hz/V: narrowband FM, beta/2
double spur_dbc(double gain_hz_per_v, double ripple, double reference_hz);

// steepest slope between neighbouring points, the control voltages rising
double highest_local_gain(const std::vector<double>& control, const std::vector<double>& frequency);

// control voltage for `target` by linear interpolation; throws outside the points
double control_for_frequency(const std::vector<double>& control,
                             const std::vector<double>& frequency, double target);

// trapezoidal integral over [from, to], interpolating at the ends
double integral(const std::vector<double>& time, const std::vector<double>& value, double from,
                double to);
double mean_value(const std::vector<double>& time, const std::vector<double>& value, double from,
                  double to);
double minimum(const std::vector<double>& time, const std::vector<double>& value, double from,
               double to);
double value_at(const std::vector<double>& time, const std::vector<double>& value, double at);

// time both pulses are high together: the earlier fall minus the later rise, both the first
// after `after`
double overlap(const std::vector<double>& time, const std::vector<double>& first,
               const std::vector<double>& second, double level, double after);

// larger of |complement fall - true rise| and |complement rise - true fall|, the first pulse of
// each after `after`
double complement_skew(const std::vector<double>& time, const std::vector<double>& pulse,
                       const std::vector<double>& complement, double level, double after);

// largest change of the period in percent after each step, against the mean of the
// `reference_periods` periods that end before that step; each step is watched until the next,
// and an interval with no edge at its end counts as a period that long at least
double period_change_pct(const std::vector<double>& edges, const std::vector<double>& steps,
                         double end, int reference_periods);

// the sample of a dc sweep at `point`, within `tolerance`
double sweep_value(const std::vector<double>& sweep, const std::vector<double>& value,
                   double point, double tolerance);

}  // namespace velring::pumpbench
