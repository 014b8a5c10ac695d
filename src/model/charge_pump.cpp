#include "charge_pump.hpp"

#include <algorithm>
#include <cstdlib>

namespace velring::model {

namespace {

double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at) {
    if (at <= x.front()) {
        return y.front();
    }
    if (at >= x.back()) {
        return y.back();
    }
    const auto upper = std::upper_bound(x.begin(), x.end(), at);
    const std::size_t k = static_cast<std::size_t>(upper - x.begin()) - 1;
    return y[k] + (y[k + 1] - y[k]) * (at - x[k]) / (x[k + 1] - x[k]);
}

}  // namespace

ChargePump::ChargePump(const Parameters& parameters)
    : curves_(parameters.pump), leakage_(parameters.leakage), supply_(parameters.vdd) {
    if (curves_.empty()) {
        throw ParameterError("charge pump: no curves");
    }
}

const PumpCurve& ChargePump::nearest(int m_code) const {
    const PumpCurve* best = &curves_.front();
    for (const auto& curve : curves_) {
        if (std::abs(curve.m_code - m_code) < std::abs(best->m_code - m_code)) {
            best = &curve;
        }
    }
    return *best;
}

// beyond the measured points each side fades linearly to zero at its own rail, so that a held
// DN or UP cannot drive vctrl past the supply
double ChargePump::up_current(int m_code, double vctrl) const {
    const PumpCurve& curve = nearest(m_code);
    double current = interpolate(curve.vctrl, curve.up, vctrl) * (m_code + 4) / (curve.m_code + 4);
    if (vctrl > curve.vctrl.back()) {
        current *= std::clamp((supply_ - vctrl) / (supply_ - curve.vctrl.back()), 0.0, 1.0);
    }
    return current;
}

double ChargePump::down_current(int m_code, double vctrl) const {
    const PumpCurve& curve = nearest(m_code);
    double current = interpolate(curve.vctrl, curve.down, vctrl) * (m_code + 4) / (curve.m_code + 4);
    if (vctrl < curve.vctrl.front()) {
        current *= std::clamp(vctrl / curve.vctrl.front(), 0.0, 1.0);
    }
    return current;
}

double ChargePump::current(bool up, bool down, bool enabled, int m_code, double vctrl) const {
    // the leakage fades to zero at its own rail beyond the measured points, like the pump currents
    if (!enabled) {
        const PumpCurve& curve = nearest(m_code);
        if (leakage_ > 0.0 && vctrl > curve.vctrl.back()) {
            return leakage_ * std::clamp((supply_ - vctrl) / (supply_ - curve.vctrl.back()), 0.0, 1.0);
        }
        if (leakage_ < 0.0 && vctrl < curve.vctrl.front()) {
            return leakage_ * std::clamp(vctrl / curve.vctrl.front(), 0.0, 1.0);
        }
        return leakage_;
    }
    double current = 0.0;
    if (up) {
        current += up_current(m_code, vctrl);
    }
    if (down) {
        current -= down_current(m_code, vctrl);
    }
    return current;
}

}  // namespace velring::model
