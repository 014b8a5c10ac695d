#include "../common/check.hpp"

#include "open_loop.hpp"
#include "worst.hpp"

using namespace velring::model;

namespace {

LoopGain plan() {
    LoopGain gain;
    gain.pump_current = 60e-6;
    gain.resistance = 20.9e3;
    gain.c1 = 20.3e-12;
    gain.c2 = 1.36e-12;
    gain.oscillator_gain = 100e6;
    gain.ratio = 16;
    gain.sampling_delay = 10e-9;
    return gain;
}

void plan_loop() {
    const Margin margin = phase_margin(plan());
    CHECK_NEAR(margin.crossover, 1.20e6, 0.02 * 1.20e6);
    CHECK_NEAR(margin.degrees, 57.0, 0.02 * 57.0);
    CHECK_NEAR(std::abs(open_loop(plan(), margin.crossover)), 1.0, 1e-9);
}

void plan_loop_with_replica_lag() {
    LoopGain gain = plan();
    gain.replica_lag = 3.54e-9;
    const Margin margin = phase_margin(gain);
    CHECK_NEAR(margin.degrees, 55.5, 0.02 * 55.5);
    CHECK_NEAR(margin.crossover, 1.20e6, 0.02 * 1.20e6);
}

void gain_moves_crossover() {
    // twice the pump current nearly doubles the crossover between zero and pole
    LoopGain gain = plan();
    gain.pump_current = 120e-6;
    const Margin doubled = phase_margin(gain);
    CHECK(doubled.crossover > 1.8 * 1.20e6 && doubled.crossover < 2.2 * 1.20e6);
    gain = plan();
    gain.ratio = 8;
    CHECK_NEAR(phase_margin(gain).crossover, doubled.crossover, 1.0);

    // the sampling delay costs its own phase, omega T/2
    gain = plan();
    gain.sampling_delay = 0.0;
    const Margin undelayed = phase_margin(gain);
    CHECK_NEAR(undelayed.degrees - phase_margin(plan()).degrees,
               360.0 * undelayed.crossover * 10e-9, 1e-6);
}

void bad_gains() {
    LoopGain gain = plan();
    gain.c2 = -1e-12;
    CHECK_THROWS_AS(phase_margin(gain), std::invalid_argument);
    gain = plan();
    gain.oscillator_gain = 0.0;
    CHECK_THROWS_AS(phase_margin(gain), std::invalid_argument);
}

void band_sweep() {
    // nominal table: 40 MHz of fine range a band, so each N has four bands around its target
    const Parameters parameters = nominal_parameters();
    const auto margins = band_margins(parameters, 16, 50e6, {0.45, 0.85});
    CHECK(margins.size() >= 6);
    for (const auto& entry : margins) {
        CHECK_NEAR(entry.gain.pump_current, 60e-6, 1e-12);
        CHECK_NEAR(entry.gain.oscillator_gain, 100e6, 1.0);
        CHECK_NEAR(entry.margin.degrees, 55.45, 0.1);
    }
    const LoopGain at_lock = gain_at(parameters, 16, 45, 0.65, 50e6);
    CHECK_NEAR(at_lock.oscillator_gain, 100e6, 1.0);
    CHECK_NEAR(at_lock.pump_current, 60e-6, 1e-12);
    CHECK_NEAR(at_lock.sampling_delay, 10e-9, 1e-18);
    CHECK_NEAR(phase_margin(at_lock).degrees, 55.45, 0.1);

    const auto low = band_margins(parameters, 8, 50e6, {0.45, 0.85});
    CHECK(!low.empty());
    CHECK_NEAR(low.front().gain.pump_current, 30e-6, 1e-12);
}

// one band with twice the gain around 800 MHz must hold the smallest margin wherever it sits
Parameters steep(int band) {
    Parameters parameters = nominal_parameters();
    for (auto& curve : parameters.bands) {
        if (curve.band == band) {
            for (std::size_t k = 0; k < curve.vctrl.size(); ++k) {
                curve.frequency[k] = 800e6 + 200e6 * (curve.vctrl[k] - 0.65);
            }
        }
    }
    return parameters;
}

void worst_band_either_side() {
    const auto margin = [](const BandMargin& entry) { return entry.margin.degrees; };
    for (int band : {44, 46}) {
        const auto margins = band_margins(steep(band), 16, 50e6, {0.45, 0.85});
        const BandMargin& worst = smallest(margins, margin, "margin");
        CHECK(worst.band == band);
        CHECK_NEAR(worst.gain.oscillator_gain, 200e6, 1.0);
        CHECK(worst.margin.degrees < 54.0);
    }
}

}  // namespace

int main() {
    return check::run("model_open_loop", {{"plan_loop", plan_loop},
                                          {"plan_loop_with_replica_lag", plan_loop_with_replica_lag},
                                          {"gain_moves_crossover", gain_moves_crossover},
                                          {"bad_gains", bad_gains},
                                          {"band_sweep", band_sweep},
                                          {"worst_band_either_side", worst_band_either_side}});
}
