#include "check.hpp"

#include "loop.hpp"

using namespace velring::model;

namespace {

// nominal table: band 45 runs at 800 MHz at 0.65 V
StepStart step(double error) {
    StepStart start;
    start.band = 45;
    start.vctrl = 0.65;
    start.v1 = 0.65;
    start.first_error = error;
    start.duration = 3e-6;
    return start;
}

void first_error_is_the_step() {
    for (double error : {2e-9, -2e-9, 1e-9}) {
        const StepResponse response = phase_step(nominal_parameters(), step(error));
        CHECK(response.errors.size() > 100);
        CHECK_NEAR(response.errors.front().error, error, 1e-12);
        CHECK_NEAR(response.errors.front().time, 20e-9, 1e-15);
        CHECK_NEAR(response.frequency, 800e6, 1.0);
    }
}

void step_settles() {
    const StepResponse response = phase_step(nominal_parameters(), step(2e-9));
    const double settle = velring::meas::settling_time(response.errors, 2e-9, 0.05, 20);
    CHECK(settle > 0.2e-6 && settle < 1.5e-6);

    // balanced pump and no leakage leave no static error
    CHECK_NEAR(response.errors.back().error, 0.0, 2e-12);
    CHECK_NEAR(velring::meas::peak_excursion(response.errors, 20), 2e-9, 1e-12);

    // the output has to advance 2 ns of 800 MHz, 1.6 cycles, over the ideal
    const auto& last = response.phase.back();
    const double ideal = 800e6 * (last.time - response.phase.front().time);
    CHECK_NEAR(last.phase - response.phase.front().phase - ideal, 1.6, 0.01);
}

void step_is_antisymmetric() {
    const StepResponse up = phase_step(nominal_parameters(), step(1e-9));
    const StepResponse down = phase_step(nominal_parameters(), step(-1e-9));
    CHECK(up.errors.size() > 140 && down.errors.size() > 140);
    for (std::size_t k = 0; k < up.errors.size() && k < down.errors.size(); k += 10) {
        CHECK_NEAR(up.errors[k].time, down.errors[k].time, 1e-15);
        CHECK_NEAR(up.errors[k].error, -down.errors[k].error, 20e-12);
    }
}

void pinned_and_tuned() {
    Controls controls;
    controls.band = 45;
    Loop loop(nominal_parameters(), controls);
    loop.pin_vctrl(0.75);
    loop.run_until(100e-9);
    CHECK_NEAR(loop.vctrl(), 0.75, 1e-15);
    CHECK_NEAR(loop.frequency(), 810e6, 1e3);
    loop.set_tuning(0.999, 0.0);
    CHECK_NEAR(loop.frequency(), 810e6 * 0.999, 1e3);
    loop.set_tuning(1.0, 0.5);
    CHECK_NEAR(loop.frequency(), 815e6, 1e3);
    CHECK_THROWS_AS(loop.set_delays({-1e-9, 0.0, 0.0, 0.0}), std::invalid_argument);
    CHECK_THROWS_AS(loop.write_register(0, 1), std::logic_error);
}

void reference_gap() {
    Controls controls;
    controls.band = 45;
    Loop loop(nominal_parameters(), controls);
    loop.set_filter(0.65, 0.65);
    loop.stop_reference(105e-9, 205e-9);
    loop.run_until(401e-9);
    const auto& edges = loop.recording().reference_edges;
    CHECK(edges.size() == 15);
    CHECK_NEAR(edges[4], 100e-9, 1e-15);
    CHECK_NEAR(edges[5], 220e-9, 1e-15);
}

}  // namespace

int main() {
    return check::run("model_loop", {{"first_error_is_the_step", first_error_is_the_step},
                                     {"step_settles", step_settles},
                                     {"step_is_antisymmetric", step_is_antisymmetric},
                                     {"pinned_and_tuned", pinned_and_tuned},
                                     {"reference_gap", reference_gap}});
}
