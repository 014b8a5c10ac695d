#include "ideal_analog.hpp"

#include <algorithm>
#include <cmath>

namespace velring::logicbench {

IdealAnalog::IdealAnalog(const OscillatorSetup& setup) : setup_(setup)
{
    if (setup_.pinned >= 0.0) {
        vctrl_ = setup_.pinned;
        v1_ = setup_.pinned;
    }
}

double IdealAnalog::frequency(int band) const
{
    const double f = setup_.band0 + setup_.step * band + setup_.gain * (vctrl_ - kMid);
    return std::max(0.0, setup_.factor * f);
}

void IdealAnalog::advance(double dt, const Switches& switches)
{
    if (setup_.pinned >= 0.0) {
        return;
    }
    if (switches.vctrl_hold) {
        const double pull = 1.0 - std::exp(-dt / kParkTime);
        vctrl_ += (kMid - vctrl_) * pull;
        v1_ += (kMid - v1_) * pull;
        return;
    }

    double current = 0.0;
    if (switches.pump_en) {
        const double unit = kUnitCurrent * (switches.m_code + 4);
        current = (switches.up ? unit : 0.0) - (switches.down ? unit : 0.0);
    }
    const double resistor = (vctrl_ - v1_) / kResistance;
    vctrl_ += dt * (current - resistor) / kC2;
    v1_ += dt * resistor / kC1;
    vctrl_ = std::clamp(vctrl_, kLow, kHigh);
}

std::unique_ptr<Analog> make_ideal_analog(const OscillatorSetup& setup)
{
    return std::make_unique<IdealAnalog>(setup);
}

}  // namespace velring::logicbench
