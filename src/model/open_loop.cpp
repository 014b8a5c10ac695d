#include "open_loop.hpp"

#include <cmath>
#include <stdexcept>

#include "charge_pump.hpp"
#include "oscillator.hpp"

namespace velring::model {

namespace {

constexpr double pi = 3.14159265358979323846;

}  // namespace

std::complex<double> open_loop(const LoopGain& gain, double frequency) {
    const std::complex<double> s(0.0, 2.0 * pi * frequency);
    const double total = gain.c1 + gain.c2;
    const double series = gain.c1 * gain.c2 / total;
    const std::complex<double> impedance =
        (1.0 + s * gain.resistance * gain.c1) / (s * total * (1.0 + s * gain.resistance * series));
    return gain.pump_current / (2.0 * pi) * impedance * (2.0 * pi * gain.oscillator_gain / s) /
           static_cast<double>(gain.ratio) * std::exp(-s * gain.sampling_delay) /
           (1.0 + s * gain.replica_lag);
}

Margin phase_margin(const LoopGain& gain) {
    if (!(gain.pump_current > 0.0 && gain.oscillator_gain > 0.0 && gain.resistance > 0.0 && gain.c1 > 0.0 &&
          gain.c2 > 0.0 && gain.ratio > 0)) {
        throw std::invalid_argument("phase margin: pump current, gain, filter and ratio must be positive");
    }

    // the magnitude falls monotonically, so bisect on log frequency
    double low = 1.0;
    double high = 1e11;
    if (std::abs(open_loop(gain, low)) < 1.0 || std::abs(open_loop(gain, high)) > 1.0) {
        throw std::runtime_error("phase margin: no unity-gain crossing between 1 Hz and 100 GHz");
    }
    for (int iteration = 0; iteration < 200; ++iteration) {
        const double middle = std::sqrt(low * high);
        if (std::abs(open_loop(gain, middle)) > 1.0) {
            low = middle;
        } else {
            high = middle;
        }
    }
    const double crossover = std::sqrt(low * high);

    // phase summed term by term so that it never wraps
    const double omega = 2.0 * pi * crossover;
    const double series = gain.c1 * gain.c2 / (gain.c1 + gain.c2);
    const double phase = -pi + std::atan(omega * gain.resistance * gain.c1) -
                         std::atan(omega * gain.resistance * series) - omega * gain.sampling_delay -
                         std::atan(omega * gain.replica_lag);
    return {crossover, 180.0 + phase * 180.0 / pi};
}

LoopGain gain_at(const Parameters& parameters, int ratio, int band, double vctrl, double reference_frequency) {
    const BandTable table(parameters.bands);
    const ChargePump pump(parameters);
    const int m_code = ratio / 2 - 4;
    LoopGain gain;
    gain.pump_current = 0.5 * (pump.up_current(m_code, vctrl) + pump.down_current(m_code, vctrl));
    gain.resistance = parameters.resistance;
    gain.c1 = parameters.c1;
    gain.c2 = parameters.c2;
    gain.oscillator_gain = table.curve(band).gain(vctrl);
    gain.ratio = ratio;
    gain.sampling_delay = 0.5 / reference_frequency;
    gain.replica_lag = parameters.replica_lag;
    return gain;
}

std::vector<BandMargin> band_margins(const Parameters& parameters, int ratio, double reference_frequency,
                                     const Window& window) {
    const BandTable table(parameters.bands);
    const ChargePump pump(parameters);
    const double target = ratio * reference_frequency;
    const int m_code = ratio / 2 - 4;

    std::vector<BandMargin> margins;
    for (int band = 0; band < 64; ++band) {
        const TuningCurve curve = table.curve(band);
        if (!(curve.frequency(window.low) <= target && curve.frequency(window.high) >= target)) {
            continue;
        }
        const double vctrl = curve.vctrl_at(target);
        const double current = 0.5 * (pump.up_current(m_code, vctrl) + pump.down_current(m_code, vctrl));
        for (double oscillator_gain :
             {curve.lowest_gain(window.low, window.high), curve.highest_gain(window.low, window.high)}) {
            BandMargin entry;
            entry.ratio = ratio;
            entry.band = band;
            entry.vctrl = vctrl;
            entry.gain = {current,
                          parameters.resistance,
                          parameters.c1,
                          parameters.c2,
                          oscillator_gain,
                          ratio,
                          0.5 / reference_frequency,
                          parameters.replica_lag};
            entry.margin = phase_margin(entry.gain);
            margins.push_back(entry);
        }
    }
    return margins;
}

}  // namespace velring::model
