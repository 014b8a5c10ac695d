#include "../common/check.hpp"

#include "disturbances.hpp"

using namespace velring::model;

namespace {

constexpr double period = 20e-9;

// 16 output cycles a period, with one point off by the given feedback cycles
std::vector<PhasePoint> phase_with(double first, double second) {
    std::vector<PhasePoint> phase;
    for (int k = 0; k < 6; ++k) {
        double cycles = 100.0 + 16.0 * k;
        if (k == 2) cycles += 16.0 * first;
        if (k == 4) cycles += 16.0 * second;
        phase.push_back({1e-6 + k * period, cycles});
    }
    return phase;
}

void excursion_both_orders() {
    // a ratio of 8 in place of 16 would read 1.0 and 2.6; a swapped sign still reads 0.8
    CHECK_NEAR(largest_excursion(phase_with(0.5, -0.8), 16, period, 1.0), 0.8, 1e-9);
    CHECK_NEAR(largest_excursion(phase_with(-0.8, 0.5), 16, period, 1.0), 0.8, 1e-9);
    CHECK_NEAR(largest_excursion(phase_with(0.0, 0.0), 16, period, 1.0), 0.0, 1e-9);
}

void excursion_stops_at_end() {
    // the second departure comes after the end
    CHECK_NEAR(largest_excursion(phase_with(0.3, -0.9), 16, period, 1e-6 + 3 * period), 0.3, 1e-9);
}

void excursion_garbled() {
    CHECK_THROWS_AS(largest_excursion({{0.0, 1.0}}, 16, period, 1.0), std::invalid_argument);
    std::vector<PhasePoint> backwards = phase_with(0.0, 0.0);
    backwards[3].time = backwards[1].time;
    CHECK_THROWS_AS(largest_excursion(backwards, 16, period, 1.0), std::invalid_argument);
    CHECK_THROWS_AS(largest_excursion(phase_with(0.0, 0.0), 0, period, 1.0), std::invalid_argument);
}

void span_fell_and_returned() {
    // low from 2 to 5 us, then twice briefly high and low again, back at 7 us for good
    const std::vector<std::pair<double, bool>> changes = {
        {2e-6, false}, {5e-6, true}, {5.5e-6, false}, {7e-6, true}};
    const LockSpan span = lock_span(changes, 40e-6, 20e-6);
    CHECK(span.fell);
    CHECK_NEAR(span.low_time, 5e-6, 1e-15);
    CHECK(span.returned);
    CHECK(!lock_span(changes, 20e-6, 20e-6).returned);
}

void span_held_or_still_low() {
    const LockSpan held = lock_span({}, 40e-6, 20e-6);
    CHECK(!held.fell && held.returned && held.low_time == 0.0);
    const LockSpan low = lock_span({{3e-6, false}}, 40e-6, 20e-6);
    CHECK(low.fell && !low.returned);
    CHECK_NEAR(low.low_time, 37e-6, 1e-15);
}

void span_garbled() {
    CHECK_THROWS_AS(lock_span({{5e-6, false}, {4e-6, true}}, 40e-6, 20e-6), std::invalid_argument);
    CHECK_THROWS_AS(lock_span({{5e-6, true}}, 40e-6, 20e-6), std::invalid_argument);
    CHECK_THROWS_AS(lock_span({{50e-6, false}}, 40e-6, 20e-6), std::invalid_argument);
}

void flat_outside_the_window() {
    Parameters parameters = nominal_parameters();
    parameters.bands = {{7, {0.45, 0.65, 0.85}, {780e6, 800e6, 830e6}}};
    const Parameters flat = flat_beyond(parameters, 0.45, 0.85);
    const BandCurve& curve = flat.bands.at(0);
    CHECK(curve.band == 7);
    const TuningCurve tuning(curve.vctrl, curve.frequency);
    CHECK_NEAR(tuning.frequency(0.2), 780e6, 1.0);
    CHECK_NEAR(tuning.frequency(1.1), 830e6, 1.0);
    CHECK_NEAR(tuning.frequency(0.75), 815e6, 1.0);
    CHECK_THROWS_AS(flat_beyond(parameters, 0.85, 0.45), std::invalid_argument);
}

}  // namespace

int main() {
    return check::run("model_disturbances", {{"excursion_both_orders", excursion_both_orders},
                                             {"excursion_stops_at_end", excursion_stops_at_end},
                                             {"excursion_garbled", excursion_garbled},
                                             {"span_fell_and_returned", span_fell_and_returned},
                                             {"span_held_or_still_low", span_held_or_still_low},
                                             {"span_garbled", span_garbled},
                                             {"flat_outside_the_window", flat_outside_the_window}});
}
