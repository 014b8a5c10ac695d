#pragma once

#include <vector>

#include "parameters.hpp"

namespace velring::model {

// M = m + 4 units; with pump_en low only the leakage remains
class ChargePump {
public:
    explicit ChargePump(const Parameters& parameters);

    double current(bool up, bool down, bool enabled, int m_code, double vctrl) const;
    double up_current(int m_code, double vctrl) const;
    double down_current(int m_code, double vctrl) const;

private:
    const PumpCurve& nearest(int m_code) const;

    std::vector<PumpCurve> curves_;
    double leakage_;
    double supply_;
};

}  // namespace velring::model
