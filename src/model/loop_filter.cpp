#include "loop_filter.hpp"

#include <cmath>

namespace velring::model {

double Trajectory::vctrl(double t) const {
    return a + b * t + c * std::exp(-t / tau);
}

double Trajectory::v1(double t) const {
    return a1 + b * t + c1 * std::exp(-t / tau);
}

Trajectory Trajectory::shifted(double t) const {
    Trajectory later = *this;
    const double decay = std::exp(-t / tau);
    later.a = a + b * t;
    later.a1 = a1 + b * t;
    later.c = c * decay;
    later.c1 = c1 * decay;
    return later;
}

LoopFilter::LoopFilter(double resistance, double c1, double c2)
    : resistance_(resistance), c1_(c1), c2_(c2) {}

Trajectory LoopFilter::driven(double vctrl, double v1, double current) const {
    const double total = c1_ + c2_;
    const double series = c1_ * c2_ / total;

    // the charge grows linearly and the voltage across R relaxes with R times the series C
    const double charge = c1_ * v1 + c2_ * vctrl;
    const double across = vctrl - v1;
    const double across_final = current * resistance_ * c1_ / total;

    Trajectory trajectory;
    trajectory.tau = resistance_ * series;
    trajectory.a = (charge + c1_ * across_final) / total;
    trajectory.b = current / total;
    trajectory.c = c1_ * (across - across_final) / total;
    trajectory.a1 = trajectory.a - across_final;
    trajectory.c1 = -c2_ * (across - across_final) / total;
    return trajectory;
}

Trajectory LoopFilter::parked(double vctrl, double v1, double target, double time_constant) const {
    Trajectory trajectory;
    trajectory.a = target;
    trajectory.a1 = target;
    if (time_constant > 0.0) {
        trajectory.tau = time_constant;
        trajectory.c = vctrl - target;
        trajectory.c1 = v1 - target;
    }
    return trajectory;
}

Trajectory LoopFilter::pinned(double target) const {
    Trajectory trajectory;
    trajectory.a = target;
    trajectory.a1 = target;
    return trajectory;
}

}  // namespace velring::model
