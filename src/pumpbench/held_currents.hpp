#pragma once

#include <vector>

#include "spicerun.hpp"

namespace velring::pumpbench {

// pump_dc.sp at each control voltage: currents in uA, positive as the pump delivers them, and
// leakage into vctrl in nA, positive when it raises vctrl
struct HeldCurrents {
    std::vector<double> vctrl;
    std::vector<double> up8, dn8, up4, dn4;
    std::vector<double> enabled, idle, held;
};

HeldCurrents read_held_currents(const spicerun::Table& table, const std::vector<double>& vctrl);

// worst |up - dn| over their mean in percent, at either code
double mismatch_pct(const HeldCurrents& currents);

// largest magnitude of the leakage with pump_en low (idle and dn held), and with the pump on and
// both switches off, sign dropped
double leak_off_na(const HeldCurrents& currents);
double leak_enabled_na(const HeldCurrents& currents);

// linear interpolation of one current over the control voltages
double current_at(const std::vector<double>& vctrl, const std::vector<double>& current, double at);

// feedback delay after the reference that nulls `charge` (C) a cycle for a mean pump current
// `current` (A): a later feedback edge lengthens up
double zero_charge_offset(double charge, double current);

}  // namespace velring::pumpbench
