#include "../common/check.hpp"

#include "loop_filter.hpp"

using namespace velring::model;

namespace {

constexpr double resistance = 20.9e3;
constexpr double c1 = 20.3e-12;
constexpr double c2 = 1.36e-12;

// fourth-order runge-kutta on the two node equations
std::pair<double, double> integrate(double vctrl, double v1, double current, double duration, int steps) {
    const double h = duration / steps;
    auto derivative = [&](double v, double w) {
        const double through = (v - w) / resistance;
        return std::pair<double, double>{(current - through) / c2, through / c1};
    };
    for (int k = 0; k < steps; ++k) {
        const auto [a1, b1] = derivative(vctrl, v1);
        const auto [a2, b2] = derivative(vctrl + 0.5 * h * a1, v1 + 0.5 * h * b1);
        const auto [a3, b3] = derivative(vctrl + 0.5 * h * a2, v1 + 0.5 * h * b2);
        const auto [a4, b4] = derivative(vctrl + h * a3, v1 + h * b3);
        vctrl += h / 6.0 * (a1 + 2 * a2 + 2 * a3 + a4);
        v1 += h / 6.0 * (b1 + 2 * b2 + 2 * b3 + b4);
    }
    return {vctrl, v1};
}

void closed_form_against_integration() {
    const LoopFilter filter(resistance, c1, c2);
    for (double current : {60e-6, -60e-6, 0.0, 30e-6}) {
        for (double duration : {0.3e-9, 2e-9, 27e-9, 400e-9}) {
            const Trajectory trajectory = filter.driven(0.62, 0.60, current);
            const auto [vctrl, v1] = integrate(0.62, 0.60, current, duration, 20000);
            CHECK_NEAR(trajectory.vctrl(duration), vctrl, 1e-9);
            CHECK_NEAR(trajectory.v1(duration), v1, 1e-9);
        }
    }
}

void charge_and_time_constant() {
    const LoopFilter filter(resistance, c1, c2);

    // 60 uA for 2 ns puts 120 fC on 21.66 pF, and the series time constant is R C1 C2 / (C1 + C2)
    const Trajectory trajectory = filter.driven(0.65, 0.65, 60e-6);
    const double t = 2e-9;
    const double charge = c1 * trajectory.v1(t) + c2 * trajectory.vctrl(t) - (c1 + c2) * 0.65;
    CHECK_NEAR(charge, 120e-15, 1e-20);
    CHECK_NEAR(trajectory.tau, resistance * c1 * c2 / (c1 + c2), 1e-15);
    CHECK_NEAR(trajectory.vctrl(0.0), 0.65, 1e-15);

    // the step starts at I / C2 and ends at I / (C1 + C2)
    CHECK_NEAR(trajectory.b, 60e-6 / (c1 + c2), 1.0);
    const double slope_at_start = (trajectory.vctrl(1e-15) - trajectory.vctrl(0.0)) / 1e-15;
    CHECK_NEAR(slope_at_start, 60e-6 / c2, 0.01 * 60e-6 / c2);
}

void shifted_matches() {
    const LoopFilter filter(resistance, c1, c2);
    const Trajectory trajectory = filter.driven(0.5, 0.7, -45e-6);
    const Trajectory later = trajectory.shifted(13e-9);
    CHECK_NEAR(later.vctrl(7e-9), trajectory.vctrl(20e-9), 1e-12);
    CHECK_NEAR(later.v1(7e-9), trajectory.v1(20e-9), 1e-12);
}

void parked_and_pinned() {
    const LoopFilter filter(resistance, c1, c2);
    const Trajectory parked = filter.parked(0.2, 0.1, 0.65, 100e-9);
    CHECK_NEAR(parked.vctrl(0.0), 0.2, 1e-15);
    CHECK_NEAR(parked.vctrl(100e-9), 0.65 - 0.45 * std::exp(-1.0), 1e-12);
    CHECK_NEAR(parked.v1(100e-9), 0.65 - 0.55 * std::exp(-1.0), 1e-12);
    const Trajectory instant = filter.parked(0.2, 0.1, 0.65, 0.0);
    CHECK_NEAR(instant.vctrl(0.0), 0.65, 1e-15);
    const Trajectory pinned = filter.pinned(0.7);
    CHECK_NEAR(pinned.vctrl(1e-6), 0.7, 1e-15);
    CHECK_NEAR(pinned.v1(1e-6), 0.7, 1e-15);
}

}  // namespace

int main() {
    return check::run("model_filter", {{"closed_form_against_integration", closed_form_against_integration},
                                       {"charge_and_time_constant", charge_and_time_constant},
                                       {"shifted_matches", shifted_matches},
                                       {"parked_and_pinned", parked_and_pinned}});
}
