#include "../common/check.hpp"

#include "charge_pump.hpp"
#include "detector.hpp"
#include "parameters.hpp"

using namespace velring::model;

namespace {

constexpr double width = 370e-12;

struct Pulses {
    double up = 0.0;
    double down = 0.0;
};

// widths of up and dn for one reference and one feedback edge
Pulses widths(double reference, double feedback) {
    Detector detector(width);
    const double first = std::min(reference, feedback);
    const double second = std::max(reference, feedback);
    auto edge = [&](double time) {
        if (time == reference) {
            detector.reference_edge(time);
        }
        if (time == feedback) {
            detector.feedback_edge(time);
        }
    };
    edge(first);
    if (second != first) {
        edge(second);
    }
    const double end = detector.reset_time();
    detector.reset(end);
    return {end - reference, end - feedback};
}

void reference_leading() {
    const Pulses pulses = widths(10e-9, 12e-9);
    CHECK_NEAR(pulses.up, 2e-9 + width, 1e-18);
    CHECK_NEAR(pulses.down, width, 1e-18);
}

void reference_lagging() {
    const Pulses pulses = widths(12e-9, 10e-9);
    CHECK_NEAR(pulses.up, width, 1e-18);
    CHECK_NEAR(pulses.down, 2e-9 + width, 1e-18);
}

void aligned() {
    const Pulses pulses = widths(10e-9, 10e-9);
    CHECK_NEAR(pulses.up, width, 1e-18);
    CHECK_NEAR(pulses.down, width, 1e-18);
}

void missing_feedback_holds_up() {
    Detector detector(width);
    detector.reference_edge(0.0);
    detector.reference_edge(20e-9);
    CHECK(detector.up());
    CHECK(!detector.down());
    CHECK(std::isinf(detector.reset_time()));
}

void delayed_taps() {
    Detector detector(width);
    detector.reference_edge(10e-9);
    detector.feedback_edge(11e-9);
    detector.reset(11e-9 + width);
    CHECK(!detector.up_at(9.9e-9));
    CHECK(detector.up_at(10.5e-9));
    CHECK(!detector.down_at(10.5e-9));
    CHECK(detector.down_at(11.2e-9));
    CHECK(!detector.up_at(11.5e-9));
}

void pump_currents() {
    Parameters parameters = nominal_parameters();

    // only the m = 4 curve, with up and dn unequal, so that a swap shows
    PumpCurve curve;
    curve.m_code = 4;
    curve.vctrl = {0.45, 0.85};
    curve.up = {60e-6, 62e-6};
    curve.down = {58e-6, 58e-6};
    parameters.pump = {curve};
    parameters.leakage = -2e-9;
    const ChargePump pump(parameters);
    CHECK_NEAR(pump.current(true, false, true, 4, 0.65), 61e-6, 1e-12);
    CHECK_NEAR(pump.current(false, true, true, 4, 0.65), -58e-6, 1e-12);
    CHECK_NEAR(pump.current(true, true, true, 4, 0.65), 3e-6, 1e-12);
    CHECK_NEAR(pump.current(true, false, true, 0, 0.65), 30.5e-6, 1e-12);
    CHECK_NEAR(pump.current(true, true, false, 4, 0.65), -2e-9, 1e-15);
    CHECK_NEAR(pump.current(false, false, true, 4, 0.65), 0.0, 1e-15);
    CHECK_NEAR(pump.current(true, false, true, 4, 0.85), 62e-6, 1e-12);

    // towards the rails the currents fade to zero
    CHECK_NEAR(pump.current(true, false, true, 4, 1.025), 31e-6, 1e-12);
    CHECK_NEAR(pump.current(true, false, true, 4, 1.2), 0.0, 1e-15);
    CHECK_NEAR(pump.current(false, true, true, 4, 0.225), -29e-6, 1e-12);
    CHECK_NEAR(pump.current(false, true, true, 4, 0.0), 0.0, 1e-15);
    CHECK_NEAR(pump.current(false, true, true, 4, -0.1), 0.0, 1e-15);

    // so does the leakage, each sign at its own rail
    CHECK_NEAR(pump.current(false, false, false, 4, 0.225), -1e-9, 1e-15);
    CHECK_NEAR(pump.current(false, false, false, 4, 1.1), -2e-9, 1e-15);
    parameters.leakage = 4e-9;
    const ChargePump raising(parameters);
    CHECK_NEAR(raising.current(false, false, false, 4, 1.025), 2e-9, 1e-15);
    CHECK_NEAR(raising.current(false, false, false, 4, 1.3), 0.0, 1e-15);
    CHECK_NEAR(raising.current(false, false, false, 4, 0.1), 4e-9, 1e-15);
}

}  // namespace

int main() {
    return check::run("model_detector", {{"reference_leading", reference_leading},
                                         {"reference_lagging", reference_lagging},
                                         {"aligned", aligned},
                                         {"missing_feedback_holds_up", missing_feedback_holds_up},
                                         {"delayed_taps", delayed_taps},
                                         {"pump_currents", pump_currents}});
}
