#include "../common/check.hpp"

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
        CHECK_NEAR(response.errors.front().error, error, 1e-15);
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

// continuous-time loop with the pump current averaged over the reference period, integrated
// with runge-kutta; the sampled loop at fc / fref = 1 / 42 must follow it closely
std::vector<velring::meas::DetectorSample> averaged_loop(double first_error, double duration) {
    const double current = 60e-6;
    const double resistance = 20.9e3;
    const double c1 = 20.3e-12;
    const double c2 = 1.36e-12;
    const double gain = 100e6;
    const double period = 20e-9;
    const double frequency = 800e6;
    const double lag = 3.5e-9;

    // state: vctrl and v1 relative to the start, lagged vctrl, excess output phase in cycles
    std::vector<double> state = {0.0, 0.0, 0.0, 0.0};
    auto derivative = [&](const std::vector<double>& x) {
        const double error = first_error - x[3] / frequency;
        const double pump = current * error / period;
        const double through = (x[0] - x[1]) / resistance;
        return std::vector<double>{(pump - through) / c2, through / c1, (x[0] - x[2]) / lag, gain * x[2]};
    };

    // half a period of sampling delay: the first correction acts from the first reference edge
    std::vector<velring::meas::DetectorSample> samples;
    const double h = 0.05e-9;
    double t = 0.0;
    double next_sample = 0.0;
    while (t < duration) {
        if (t >= next_sample - 1e-15) {
            samples.push_back({t + period, first_error - state[3] / frequency});
            next_sample += period;
        }
        const auto k1 = derivative(state);
        std::vector<double> x(4);
        for (int i = 0; i < 4; ++i) x[i] = state[i] + 0.5 * h * k1[i];
        const auto k2 = derivative(x);
        for (int i = 0; i < 4; ++i) x[i] = state[i] + 0.5 * h * k2[i];
        const auto k3 = derivative(x);
        for (int i = 0; i < 4; ++i) x[i] = state[i] + h * k3[i];
        const auto k4 = derivative(x);
        for (int i = 0; i < 4; ++i) state[i] += h / 6.0 * (k1[i] + 2 * k2[i] + 2 * k3[i] + k4[i]);
        t += h;
    }
    return samples;
}

void step_follows_the_averaged_loop() {
    const StepResponse response = phase_step(nominal_parameters(), step(2e-9));
    const auto reference = averaged_loop(2e-9, 3e-6);
    const double model_settle = velring::meas::settling_time(response.errors, 2e-9, 0.05, 20);
    const double linear_settle = velring::meas::settling_time(reference, 2e-9, 0.05, 20);
    CHECK_NEAR(model_settle, linear_settle, 0.05 * linear_settle);

    // undershoot of the error below zero, the overshoot of the output phase
    double model_under = 0.0;
    double linear_under = 0.0;
    for (const auto& sample : response.errors) model_under = std::min(model_under, sample.error);
    for (const auto& sample : reference) linear_under = std::min(linear_under, sample.error);
    CHECK(linear_under < -0.05e-9);
    CHECK_NEAR(model_under, linear_under, 0.03 * std::abs(linear_under));
}

void step_on_frequency() {
    // band 45 at 0.66 V runs 1 MHz fast; scaled, the static error vanishes as at 0.65 V
    StepStart start = step(2e-9);
    start.vctrl = 0.66;
    start.v1 = 0.66;
    const StepResponse plain = phase_step(nominal_parameters(), start);
    CHECK_NEAR(plain.frequency, 801e6, 1.0);
    CHECK_NEAR(plain.scale, 1.0, 1e-15);
    CHECK_NEAR(plain.errors.front().error, 2e-9, 1e-12);

    start.on_frequency = true;
    const StepResponse scaled = phase_step(nominal_parameters(), start);
    CHECK_NEAR(scaled.scale, 800.0 / 801.0, 1e-12);
    CHECK_NEAR(scaled.errors.front().error, 2e-9, 1e-12);
    const auto& last = scaled.phase.back();
    const double ideal = 800e6 * (last.time - scaled.phase.front().time);
    CHECK_NEAR(last.phase - scaled.phase.front().phase - ideal, 1.6, 0.01);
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

void added_edge_and_observations() {
    Controls controls;
    controls.band = 45;
    Loop loop(nominal_parameters(), controls);
    loop.set_filter(0.65, 0.65);
    loop.stop_reference(90e-9);
    loop.add_reference_edge(130e-9);
    int observations = 0;
    loop.set_observation_interval(1e-9);
    loop.run_until(200e-9, [&](const Loop& running) {
        if (std::abs(running.time() - std::round(running.time() * 1e9) * 1e-9) < 1e-15) {
            ++observations;
        }
        return false;
    });
    const auto& edges = loop.recording().reference_edges;
    CHECK(edges.size() == 5);
    CHECK_NEAR(edges.back(), 130e-9, 1e-15);
    CHECK(observations >= 199);
    CHECK_THROWS_AS(loop.add_reference_edge(100e-9), std::invalid_argument);
}

}  // namespace

int main() {
    return check::run("model_loop", {{"first_error_is_the_step", first_error_is_the_step},
                                     {"step_settles", step_settles},
                                     {"step_follows_the_averaged_loop", step_follows_the_averaged_loop},
                                     {"step_on_frequency", step_on_frequency},
                                     {"step_is_antisymmetric", step_is_antisymmetric},
                                     {"pinned_and_tuned", pinned_and_tuned},
                                     {"reference_gap", reference_gap},
                                     {"added_edge_and_observations", added_edge_and_observations}});
}
