#pragma once

namespace velring::model {

// control voltage over one interval, t from the interval's start:
// vctrl(t) = a + b t + c exp(-t / tau), and the C1 node v1(t) = a1 + b t + c1 exp(-t / tau)
struct Trajectory {
    double a = 0.0;
    double b = 0.0;
    double c = 0.0;
    double tau = 1.0;
    double a1 = 0.0;
    double c1 = 0.0;

    double vctrl(double t) const;
    double v1(double t) const;

    // the same trajectory seen from t onwards
    Trajectory shifted(double t) const;
};

// R in series with C1 from vctrl to ground, C2 across
class LoopFilter {
public:
    LoopFilter(double resistance, double c1, double c2);

    // constant current into vctrl
    Trajectory driven(double vctrl, double v1, double current) const;

    // both capacitors settling onto a fixed voltage, or held exactly there
    Trajectory parked(double vctrl, double v1, double target, double time_constant) const;
    Trajectory pinned(double target) const;

    double resistance() const { return resistance_; }
    double c1() const { return c1_; }
    double c2() const { return c2_; }

private:
    double resistance_;
    double c1_;
    double c2_;
};

}  // namespace velring::model
