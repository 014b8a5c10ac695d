#include "oscillator.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace velring::model {

namespace {

// the slowest a ring can be read as, to keep the phase moving outside its measured range
constexpr double frequency_floor = 1e6;

// longest quadrature piece; the lag and filter time constants are several times longer
constexpr double piece = 0.5e-9;

std::size_t segment(const std::vector<double>& vctrl, double value) {
    const auto upper = std::upper_bound(vctrl.begin() + 1, vctrl.end() - 1, value);
    return static_cast<std::size_t>(upper - vctrl.begin()) - 1;
}

}  // namespace

TuningCurve::TuningCurve(std::vector<double> vctrl, std::vector<double> frequency)
    : vctrl_(std::move(vctrl)), frequency_(std::move(frequency)) {
    if (vctrl_.size() < 2 || vctrl_.size() != frequency_.size()) {
        throw ParameterError("tuning curve needs two or more points in equal columns");
    }
}

double TuningCurve::frequency(double vctrl) const {
    const std::size_t k = segment(vctrl_, vctrl);
    const double slope = (frequency_[k + 1] - frequency_[k]) / (vctrl_[k + 1] - vctrl_[k]);
    return std::max(frequency_floor, frequency_[k] + slope * (vctrl - vctrl_[k]));
}

double TuningCurve::gain(double vctrl) const {
    const std::size_t k = segment(vctrl_, vctrl);
    return (frequency_[k + 1] - frequency_[k]) / (vctrl_[k + 1] - vctrl_[k]);
}

double TuningCurve::lowest_gain(double low, double high) const {
    double lowest = std::numeric_limits<double>::infinity();
    for (std::size_t k = 0; k + 1 < vctrl_.size(); ++k) {
        if (vctrl_[k + 1] > low && vctrl_[k] < high) {
            lowest = std::min(lowest, (frequency_[k + 1] - frequency_[k]) / (vctrl_[k + 1] - vctrl_[k]));
        }
    }
    return std::isinf(lowest) ? gain(0.5 * (low + high)) : lowest;
}

double TuningCurve::highest_gain(double low, double high) const {
    double highest = -std::numeric_limits<double>::infinity();
    for (std::size_t k = 0; k + 1 < vctrl_.size(); ++k) {
        if (vctrl_[k + 1] > low && vctrl_[k] < high) {
            highest = std::max(highest, (frequency_[k + 1] - frequency_[k]) / (vctrl_[k + 1] - vctrl_[k]));
        }
    }
    return std::isinf(highest) ? gain(0.5 * (low + high)) : highest;
}

double TuningCurve::vctrl_at(double frequency) const {
    for (std::size_t k = 0; k + 1 < vctrl_.size(); ++k) {
        const double f0 = frequency_[k];
        const double f1 = frequency_[k + 1];
        if ((frequency - f0) * (frequency - f1) <= 0.0 && f0 != f1) {
            return vctrl_[k] + (frequency - f0) / (f1 - f0) * (vctrl_[k + 1] - vctrl_[k]);
        }
    }
    return std::numeric_limits<double>::quiet_NaN();
}

BandTable::BandTable(const std::vector<BandCurve>& bands) {
    if (bands.empty()) {
        throw ParameterError("band table: no bands");
    }
    for (const auto& band : bands) {
        codes_.push_back(band.band);
        curves_.emplace_back(band.vctrl, band.frequency);
    }
}

TuningCurve BandTable::curve(double code) const {
    if (codes_.size() == 1) {
        return curves_.front();
    }

    // neighbours, or the two nearest at either end of the measured codes
    std::size_t upper = 1;
    while (upper + 1 < codes_.size() && codes_[upper] < code) {
        ++upper;
    }
    const std::size_t lower = upper - 1;
    if (code == codes_[lower]) {
        return curves_[lower];
    }
    if (code == codes_[upper]) {
        return curves_[upper];
    }
    const double weight = (code - codes_[lower]) / static_cast<double>(codes_[upper] - codes_[lower]);

    const auto& low = curves_[lower];
    const auto& high = curves_[upper];
    std::vector<double> grid = low.vctrl();
    grid.insert(grid.end(), high.vctrl().begin(), high.vctrl().end());
    std::sort(grid.begin(), grid.end());
    grid.erase(std::unique(grid.begin(), grid.end()), grid.end());

    std::vector<double> frequency;
    for (double vctrl : grid) {
        frequency.push_back((1.0 - weight) * low.frequency(vctrl) + weight * high.frequency(vctrl));
    }
    return TuningCurve(grid, frequency);
}

LaggedControl::LaggedControl(const Trajectory& trajectory, double lag_time, double start)
    : drive(trajectory), lag(lag_time) {
    if (lag <= 0.0) {
        return;
    }
    const double tau = drive.tau;
    equal_time_constants = std::abs(tau - lag) < 1e-9 * tau;
    exponential_term = equal_time_constants || drive.c == 0.0 ? 0.0 : drive.c * tau / (tau - lag);
    start_term = start - (drive.a - drive.b * lag + exponential_term);
}

double LaggedControl::at(double t) const {
    if (lag <= 0.0) {
        return drive.vctrl(t);
    }
    const double decay = std::exp(-t / drive.tau);
    const double forced = equal_time_constants ? drive.c * (t / drive.tau) * decay : exponential_term * decay;
    return drive.a + drive.b * (t - lag) + forced + start_term * std::exp(-t / lag);
}

Oscillator::Oscillator(const Parameters& parameters)
    : table_(parameters.bands), lag_(parameters.replica_lag) {
    select_curve();
    control_ = LaggedControl(Trajectory{}, lag_, 0.0);
}

void Oscillator::set_band(int band) {
    if (band != band_) {
        band_ = band;
        select_curve();
    }
}

void Oscillator::set_tuning(double scale, double shift) {
    if (!(scale > 0.0) || !std::isfinite(shift)) {
        throw std::invalid_argument("oscillator tuning: scale must be positive and shift finite");
    }
    scale_ = scale;
    shift_ = shift;
    select_curve();
}

void Oscillator::select_curve() {
    const TuningCurve base = table_.curve(band_ + shift_);
    std::vector<double> frequency = base.frequencies();
    for (double& value : frequency) {
        value *= scale_;
    }
    curve_ = TuningCurve(base.vctrl(), frequency);
}

void Oscillator::reset(double phase, double vctrl) {
    phase_ = phase;
    lagged_ = vctrl;
    Trajectory held;
    held.a = vctrl;
    held.a1 = vctrl;
    control_ = LaggedControl(held, lag_, vctrl);
}

void Oscillator::follow(const Trajectory& trajectory) {
    control_ = LaggedControl(trajectory, lag_, lagged_);
}

double Oscillator::frequency_at(double t) const {
    return curve_.frequency(control_.at(t));
}

double Oscillator::frequency() const {
    return curve_.frequency(lagged_);
}

double Oscillator::integral(double from, double to) const {
    // three-point Gauss-Legendre on each piece
    static const double node = std::sqrt(0.6);
    double sum = 0.0;
    double start = from;
    while (start < to) {
        const double end = std::min(to, start + piece);
        const double half = 0.5 * (end - start);
        const double middle = start + half;
        sum += half * (5.0 / 9.0 * frequency_at(middle - node * half) + 8.0 / 9.0 * frequency_at(middle) +
                       5.0 / 9.0 * frequency_at(middle + node * half));
        start = end;
    }
    return sum;
}

double Oscillator::phase_gain(double t) const {
    return integral(0.0, t);
}

double Oscillator::time_to_gain(double cycles, double limit) const {
    if (cycles <= 0.0) {
        return 0.0;
    }
    double start = 0.0;
    double gained = 0.0;
    while (start < limit) {
        const double end = std::min(limit, start + piece);
        const double step = integral(start, end);
        if (gained + step >= cycles) {
            // newton on the monotonic phase, kept inside the bracket
            double low = start;
            double high = end;
            double t = start + (end - start) * (cycles - gained) / step;
            for (int iteration = 0; iteration < 60; ++iteration) {
                const double error = gained + integral(start, t) - cycles;
                if (error > 0.0) {
                    high = t;
                } else {
                    low = t;
                }
                double next = t - error / frequency_at(t);
                if (!(next > low && next < high)) {
                    next = 0.5 * (low + high);
                }
                if (std::abs(next - t) < 1e-17 || high - low < 1e-17) {
                    return next;
                }
                t = next;
            }
            return t;
        }
        gained += step;
        start = end;
    }
    return std::numeric_limits<double>::infinity();
}

void Oscillator::advance(double t) {
    if (t <= 0.0) {
        return;
    }
    phase_ += integral(0.0, t);
    lagged_ = control_.at(t);
    control_ = LaggedControl(control_.drive.shifted(t), lag_, lagged_);
}

}  // namespace velring::model
