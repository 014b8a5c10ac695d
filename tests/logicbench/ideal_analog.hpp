#pragma once

#include "analog.hpp"

namespace velring::logicbench {

// a stand-in for the loop model: bands linear in the code, a constant fine gain, an ideal
// pump of m + 4 units and the loop filter of the plan
class IdealAnalog : public Analog {
public:
    explicit IdealAnalog(const OscillatorSetup& setup);

    double frequency(int band) const override;
    double vctrl() const override { return vctrl_; }
    void advance(double dt, const Switches& switches) override;

    static constexpr double kUnitCurrent = 7.5e-6;
    static constexpr double kResistance = 20.9e3;
    static constexpr double kC1 = 20.3e-12;
    static constexpr double kC2 = 1.36e-12;
    static constexpr double kMid = 0.65;
    static constexpr double kParkTime = 100e-9;
    static constexpr double kLow = 0.0;
    static constexpr double kHigh = 1.2;

private:
    OscillatorSetup setup_;
    double vctrl_ = kMid;
    double v1_ = kMid;
};

std::unique_ptr<Analog> make_ideal_analog(const OscillatorSetup& setup);

}  // namespace velring::logicbench
