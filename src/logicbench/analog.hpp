#pragma once

#include <functional>
#include <memory>

namespace velring::logicbench {

// a band table that is linear in the code, as each case asks for it
struct OscillatorSetup {
    double band0 = 300e6;    // Hz at clk_out, band 0 with vctrl at v_mid
    double step = 17e6;      // Hz a band
    double gain = 100e6;     // Hz/V
    double factor = 1.0;     // multiplies every frequency
    double pinned = -1.0;    // V, vctrl held there whatever the pump does; negative when free
};

// pump switches and logic codes during one step of the analog part
struct Switches {
    bool up = false;
    bool down = false;
    bool pump_en = false;
    bool vctrl_hold = true;
    int m_code = 4;
};

// oscillator, pump and filter between the logic's edges
class Analog {
public:
    virtual ~Analog() = default;

    // clk_out frequency in Hz at the present control voltage
    virtual double frequency(int band) const = 0;

    virtual double vctrl() const = 0;

    virtual void advance(double dt, const Switches& switches) = 0;
};

using AnalogFactory = std::function<std::unique_ptr<Analog>(const OscillatorSetup&)>;

}  // namespace velring::logicbench
