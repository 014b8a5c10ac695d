#pragma once

#include <vector>

#include "loop_filter.hpp"
#include "parameters.hpp"

namespace velring::model {

// piecewise-linear frequency against control voltage, the end segments extended
class TuningCurve {
public:
    TuningCurve() = default;
    TuningCurve(std::vector<double> vctrl, std::vector<double> frequency);

    double frequency(double vctrl) const;
    double gain(double vctrl) const;

    // smallest and largest segment slope that overlaps [low, high]
    double lowest_gain(double low, double high) const;
    double highest_gain(double low, double high) const;

    // control voltage where the curve reaches a frequency, NaN when it never does
    double vctrl_at(double frequency) const;

    const std::vector<double>& vctrl() const { return vctrl_; }
    const std::vector<double>& frequencies() const { return frequency_; }

private:
    std::vector<double> vctrl_;
    std::vector<double> frequency_;
};

// every code from 0 to 63, unmeasured codes interpolated between their measured neighbours
class BandTable {
public:
    explicit BandTable(const std::vector<BandCurve>& bands);

    // code may be fractional, as for a table shifted by part of a band step
    TuningCurve curve(double code) const;

private:
    std::vector<int> codes_;
    std::vector<TuningCurve> curves_;
};

// the replica loop's first-order lag applied to a filter trajectory
struct LaggedControl {
    Trajectory drive;
    double lag = 0.0;
    double start_term = 0.0;
    double exponential_term = 0.0;
    bool equal_time_constants = false;

    LaggedControl() = default;
    LaggedControl(const Trajectory& trajectory, double lag, double start);
    double at(double t) const;
};

// output phase in cycles as the integral of f(band, lagged vctrl)
class Oscillator {
public:
    Oscillator(const Parameters& parameters);

    void set_band(int band);
    void set_tuning(double scale, double shift);

    // a new interval from the present state along this trajectory
    void follow(const Trajectory& trajectory);

    // phase gained from the interval's start to t
    double phase_gain(double t) const;

    // time from the interval's start at which the phase has gained `cycles`, infinity when that
    // does not happen before limit
    double time_to_gain(double cycles, double limit) const;

    // move the interval's start to t
    void advance(double t);

    double phase() const { return phase_; }
    double lagged_vctrl() const { return lagged_; }
    double frequency() const;
    int band() const { return band_; }

    // set the phase and let the lag start in equilibrium with vctrl
    void reset(double phase, double vctrl);

private:
    double frequency_at(double t) const;
    double integral(double from, double to) const;
    void select_curve();

    BandTable table_;
    double lag_;
    int band_ = 32;
    double scale_ = 1.0;
    double shift_ = 0.0;
    TuningCurve curve_;
    LaggedControl control_;
    double phase_ = 0.0;
    double lagged_ = 0.0;
};

}  // namespace velring::model
