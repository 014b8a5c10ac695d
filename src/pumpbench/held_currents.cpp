#include "held_currents.hpp"

#include <algorithm>
#include <cmath>

#include "pump_measure.hpp"

namespace velring::pumpbench {

HeldCurrents read_held_currents(const spicerun::Table& table, const std::vector<double>& vctrl) {
    const auto& sweep = table.column("v-sweep");
    HeldCurrents currents;
    for (double point : vctrl) {
        auto at = [&](const char* name) { return sweep_value(sweep, table.column(name), point, 1e-3); };

        // the ammeters run from the forcing source into the pump, so up flows back through them
        currents.vctrl.push_back(point);
        currents.up8.push_back(-1e6 * at("i(vm_up8)"));
        currents.dn8.push_back(1e6 * at("i(vm_dn8)"));
        currents.up4.push_back(-1e6 * at("i(vm_up4)"));
        currents.dn4.push_back(1e6 * at("i(vm_dn4)"));
        currents.enabled.push_back(-1e9 * at("i(vm_off)"));
        currents.idle.push_back(-1e9 * at("i(vm_idle)"));
        currents.held.push_back(-1e9 * at("i(vm_held)"));
        for (const auto* side : {&currents.up8, &currents.dn8, &currents.up4, &currents.dn4})
            if (!(side->back() > 0.0))
                throw MeasureError("a held pump current is not positive at " + std::to_string(point) + " V");
    }
    return currents;
}

double mismatch_pct(const HeldCurrents& currents) {
    if (currents.up8.empty()) throw MeasureError("no held currents");
    double worst = 0.0;
    for (std::size_t k = 0; k < currents.up8.size(); ++k) {
        const double up8 = currents.up8[k], dn8 = currents.dn8[k];
        const double up4 = currents.up4[k], dn4 = currents.dn4[k];
        worst = std::max({worst, 200.0 * std::fabs(up8 - dn8) / (up8 + dn8),
                          200.0 * std::fabs(up4 - dn4) / (up4 + dn4)});
    }
    return worst;
}

namespace {

double largest_magnitude(const std::vector<const std::vector<double>*>& lists) {
    double largest = -1.0;
    for (const auto* list : lists)
        for (double value : *list) largest = std::max(largest, std::fabs(value));
    if (largest < 0.0) throw MeasureError("no leakage values");
    return largest;
}

}  // namespace

double leak_off_na(const HeldCurrents& currents) {
    return largest_magnitude({&currents.idle, &currents.held});
}

double leak_enabled_na(const HeldCurrents& currents) {
    return largest_magnitude({&currents.enabled});
}

double current_at(const std::vector<double>& vctrl, const std::vector<double>& current, double at) {
    if (vctrl.size() != current.size() || vctrl.size() < 2) throw MeasureError("too few currents");
    for (std::size_t k = 1; k < vctrl.size(); ++k) {
        if (!(vctrl[k] > vctrl[k - 1])) throw MeasureError("control voltages do not rise");
        if (at >= vctrl[k - 1] - 1e-12 && at <= vctrl[k] + 1e-12)
            return current[k - 1] + (at - vctrl[k - 1]) * (current[k] - current[k - 1]) /
                                        (vctrl[k] - vctrl[k - 1]);
    }
    throw MeasureError("control voltage outside the currents");
}

double zero_charge_offset(double charge, double current) {
    if (!(current > 0.0) || !std::isfinite(charge)) throw MeasureError("offset needs a positive current");
    return -charge / current;
}

}  // namespace velring::pumpbench
