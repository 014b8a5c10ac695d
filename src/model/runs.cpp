#include "runs.hpp"

#include <algorithm>
#include <cmath>

namespace velring::model {

namespace {

constexpr int ctrl_address = 0;
constexpr double reset_time = 100e-9;
constexpr double drift_time = 10e-6;

}  // namespace

void start_from_reset(Loop& loop, int ratio) {
    loop.set_reset(true);
    loop.run_until(loop.time() + reset_time);
    loop.set_reset(false);
    const int n_code = ratio / 2 - 4;
    loop.write_register(ctrl_address, 1 | (n_code << 1));
}

ColdStart cold_start(const Parameters& parameters, int ratio, double limit, double hold) {
    ColdStart result;
    result.ratio = ratio;
    Loop loop(parameters);
    loop.keep_recording(false);
    start_from_reset(loop, ratio);

    if (!loop.run_until(limit, [](const Loop& running) { return running.lock(); })) {
        result.band = loop.band();
        result.vctrl = loop.vctrl();
        result.frequency = loop.frequency();
        result.cal_fail = loop.cal_fail();
        return result;
    }
    result.lock_time = loop.time();

    // lock must hold, with vctrl inside the window, for the hold time
    bool held = true;
    loop.run_until(loop.time() + hold, [&](const Loop& running) {
        if (!running.lock() || running.vctrl() < window_low || running.vctrl() > window_high) {
            held = false;
            return true;
        }
        return false;
    });
    result.locked = held;
    result.band = loop.band();
    result.vctrl = loop.vctrl();
    result.frequency = loop.frequency();
    result.cal_fail = loop.cal_fail();
    return result;
}

LossResult reference_loss(const Parameters& parameters, const LossCase& setting, double limit) {
    LossResult result;
    result.setting = setting;
    Loop loop(parameters);
    loop.keep_recording(false);
    start_from_reset(loop, setting.ratio);

    // base point
    double base = 0.0;
    if (setting.in_lock) {
        if (!loop.run_until(limit, [](const Loop& running) { return running.lock(); })) {
            return result;
        }
        base = loop.time() + 2e-6;
    } else {
        const bool acquiring = loop.run_until(limit, [](const Loop& running) {
            return !running.vctrl_hold() && running.pump_enabled();
        });
        if (!acquiring) {
            return result;
        }
        base = loop.time() + 1e-6;
    }
    result.reached = true;

    // stop the reference; the last edge is the one before the stop
    const double period = loop.reference_period();
    const double stop = base + setting.offset * period;
    loop.run_until(stop);
    loop.stop_reference(stop);
    loop.set_tuning(setting.drift, 0.0);
    const double start_frequency = loop.frequency();
    const double first_missing = std::ceil(stop / period - 1e-9) * period;

    double flag_time = 0.0;
    double worst = 0.0;
    auto watch = [&](const Loop& running) {
        if (running.time() >= first_missing) {
            worst = std::max(worst, std::abs(running.frequency() / start_frequency - 1.0));
        }
        if (flag_time == 0.0 && running.reference_lost()) {
            flag_time = running.time();
        }
        return flag_time > 0.0 && running.time() >= flag_time + drift_time;
    };
    loop.run_until(first_missing + 20 * period + drift_time, watch);

    result.flagged = flag_time > 0.0;
    result.flag_periods = result.flagged ? (flag_time - first_missing) / period : (loop.time() - first_missing) / period;
    result.drift_pct = 100.0 * worst;
    return result;
}

}  // namespace velring::model
