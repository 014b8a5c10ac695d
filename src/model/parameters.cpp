#include "parameters.hpp"

#include <cmath>

namespace velring::model {

namespace {

void require(bool condition, const std::string& message) {
    if (!condition) {
        throw ParameterError("parameters: " + message);
    }
}

bool finite(double value) {
    return std::isfinite(value);
}

void check_rising(const std::vector<double>& vctrl, const std::string& what) {
    require(vctrl.size() >= 2, what + " needs at least two control points");
    for (std::size_t i = 0; i < vctrl.size(); ++i) {
        require(finite(vctrl[i]), what + " has a control voltage that is not a number");
        if (i > 0) {
            require(vctrl[i] > vctrl[i - 1], what + " control voltage does not rise");
        }
    }
}

}  // namespace

void validate(const Parameters& parameters) {
    require(!parameters.bands.empty(), "no oscillator bands");
    int previous_band = -1;
    for (const auto& curve : parameters.bands) {
        const std::string what = "band " + std::to_string(curve.band);
        require(curve.band >= 0 && curve.band <= 63, what + " is outside 0 to 63");
        require(curve.band > previous_band, "bands are not in rising code order");
        previous_band = curve.band;
        check_rising(curve.vctrl, what);
        require(curve.frequency.size() == curve.vctrl.size(), what + " has unequal columns");
        for (double frequency : curve.frequency) {
            require(finite(frequency) && frequency > 0.0, what + " has a frequency that is not positive");
        }
    }

    require(!parameters.pump.empty(), "no pump curves");
    for (const auto& curve : parameters.pump) {
        const std::string what = "pump curve m = " + std::to_string(curve.m_code);
        require(curve.m_code >= 0 && curve.m_code <= 4, what + " is outside 0 to 4");
        check_rising(curve.vctrl, what);
        require(curve.up.size() == curve.vctrl.size() && curve.down.size() == curve.vctrl.size(),
                what + " has unequal columns");
        for (std::size_t i = 0; i < curve.vctrl.size(); ++i) {
            require(finite(curve.up[i]) && curve.up[i] >= 0.0 && finite(curve.down[i]) &&
                        curve.down[i] >= 0.0,
                    what + " has a current that is negative or not a number");
        }
    }

    require(finite(parameters.resistance) && parameters.resistance > 0.0, "filter resistance must be positive");
    require(finite(parameters.c1) && parameters.c1 > 0.0, "c1 must be positive");
    require(finite(parameters.c2) && parameters.c2 > 0.0, "c2 must be positive");
    require(finite(parameters.vdd) && parameters.vdd > 0.0, "supply must be positive");
    require(finite(parameters.v_mid) && parameters.v_mid > 0.0, "v_mid must be positive");
    require(finite(parameters.park_time_constant) && parameters.park_time_constant >= 0.0,
            "park time constant must not be negative");
    require(finite(parameters.replica_lag) && parameters.replica_lag >= 0.0, "replica lag must not be negative");
    require(finite(parameters.reset_width) && parameters.reset_width >= 0.0, "reset width must not be negative");
    require(finite(parameters.leakage), "leakage is not a number");
    require(finite(parameters.strobe_delay) && finite(parameters.early_lead), "divider offsets are not numbers");
}

Parameters nominal_parameters() {
    Parameters parameters;
    parameters.corner = "nominal";

    // 64 bands from 330 MHz (band 0, 0.45 V) to 1000 MHz (band 63, 0.85 V), 100 MHz/V
    const double lowest = 330e6;
    const double gain = 100e6;
    const double step = (1000e6 - lowest - gain * 0.4) / 63.0;
    for (int band = 0; band < 64; ++band) {
        BandCurve curve;
        curve.band = band;
        for (int k = 0; k <= 4; ++k) {
            const double vctrl = 0.45 + 0.1 * k;
            curve.vctrl.push_back(vctrl);
            curve.frequency.push_back(lowest + band * step + gain * (vctrl - 0.45));
        }
        parameters.bands.push_back(curve);
    }
    parameters.replica_lag = 3.5e-9;

    for (int m = 0; m <= 4; ++m) {
        PumpCurve curve;
        curve.m_code = m;
        for (int k = 0; k <= 4; ++k) {
            curve.vctrl.push_back(0.45 + 0.1 * k);
            curve.up.push_back((m + 4) * 7.5e-6);
            curve.down.push_back((m + 4) * 7.5e-6);
        }
        parameters.pump.push_back(curve);
    }
    parameters.leakage = 17e-12;
    parameters.reset_width = 370e-12;

    parameters.resistance = 20.9e3;
    parameters.c1 = 20.3e-12;
    parameters.c2 = 1.36e-12;
    parameters.v_mid = 0.65;
    parameters.park_time_constant = 100e-9;

    // 1.138 ns from fb_clk to fb_strobe at 800 MHz in the divider bench
    parameters.strobe_delay = 1.138e-9 - 1.25e-9;
    parameters.early_lead = 0.0;
    return parameters;
}

}  // namespace velring::model
