#include "runs.hpp"

#include <algorithm>
#include <cmath>

namespace velring::model {

namespace {

constexpr int ctrl_address = 0;
constexpr double reset_time = 100e-9;
constexpr double drift_time = 10e-6;

// the output is watched finely while the filter and the replica lag move fastest
constexpr double fine_step = 0.2e-9;
constexpr double fine_time = 1e-6;
constexpr double coarse_step = 2e-9;
constexpr double flag_bound = 50.0;

}  // namespace

void start_from_reset(Loop& loop, int ratio) {
    loop.set_reset(true);
    loop.run_until(loop.time() + reset_time);
    loop.set_reset(false);
    const int n_code = ratio / 2 - 4;
    loop.write_register(ctrl_address, 1 | (n_code << 1));
}

ColdStart cold_start(const Parameters& parameters, int ratio, const ColdStartOptions& options) {
    ColdStart result;
    result.ratio = ratio;
    Loop loop(parameters);
    loop.keep_recording(false);
    loop.set_tuning(options.scale, options.shift);
    start_from_reset(loop, ratio);

    // the park still running as the first count begins
    loop.run_until(options.limit, [](const Loop& running) { return !running.bus_busy(); });
    loop.run_until(loop.time() + (settle_cycles + first_count_wait) * loop.reference_period());
    result.park_error = loop.vctrl() - parameters.v_mid;

    if (!loop.run_until(options.limit, [](const Loop& running) { return running.lock(); })) {
        result.band = loop.band();
        result.vctrl = loop.vctrl();
        result.frequency = loop.frequency();
        result.cal_fail = loop.cal_fail();
        return result;
    }
    result.lock_time = loop.time();

    // lock must hold, with vctrl inside the window, for the hold time
    bool held = true;
    loop.run_until(loop.time() + options.hold, [&](const Loop& running) {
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
    if (setting.in_lock) {
        if (!loop.run_until(limit, [](const Loop& running) { return running.lock(); })) {
            return result;
        }
        loop.run_until(loop.time() + 2e-6);
    } else {
        const bool acquiring = loop.run_until(limit, [](const Loop& running) {
            return !running.vctrl_hold() && running.pump_enabled();
        });
        if (!acquiring) {
            return result;
        }
        loop.run_until(loop.time() + 1e-6);
        loop.pin_vctrl(loop.vctrl());
    }
    result.reached = true;
    loop.set_tuning(setting.drift, 0.0);

    // stop at a reference edge, which is then the first missing one
    const double period = loop.reference_period();
    const double first_missing = (std::floor(loop.time() / period + 1e-6) + 1.0 + setting.slip) * period;
    loop.run_until(first_missing - 0.25 * period);
    loop.stop_reference(first_missing);
    loop.release_vctrl();
    const double start_frequency = loop.frequency();

    double flag_time = 0.0;
    double worst = 0.0;
    loop.set_observation_interval(fine_step);
    auto watch = [&](const Loop& running) {
        if (running.time() >= first_missing) {
            worst = std::max(worst, std::abs(running.frequency() / start_frequency - 1.0));
        }
        if (flag_time == 0.0 && running.reference_lost()) {
            flag_time = running.time();
        }
        return flag_time > 0.0 && running.time() >= flag_time + fine_time;
    };
    loop.run_until(first_missing + flag_bound * period, watch);
    if (flag_time > 0.0) {
        loop.set_observation_interval(coarse_step);
        loop.run_until(flag_time + drift_time, watch);
    }

    result.flagged = flag_time > 0.0;
    result.flag_periods = (result.flagged ? flag_time - first_missing : loop.time() - first_missing) / period;
    result.drift_pct = 100.0 * worst;
    return result;
}

RatioChange ratio_change(const Parameters& parameters, int from, int to, double limit) {
    RatioChange result;
    result.from = from;
    result.to = to;
    Loop loop(parameters);
    loop.keep_recording(false);
    start_from_reset(loop, from);
    if (!loop.run_until(limit, [](const Loop& running) { return running.lock(); })) {
        return result;
    }
    loop.run_until(loop.time() + 2e-6);

    const double written = loop.time();
    loop.write_register(ctrl_address, 1 | ((to / 2 - 4) << 1));
    loop.run_until(written + 200e-9);
    result.relocked = loop.run_until(written + limit, [&](const Loop& running) {
        result.reference_lost = result.reference_lost || running.reference_lost();
        return running.lock() && running.ratio() == to;
    });
    result.relock_time = loop.time() - written;
    result.frequency = loop.frequency();
    return result;
}

SearchGap search_gap(const Parameters& parameters, int ratio, int window, double gap, double limit) {
    SearchGap result;
    result.ratio = ratio;
    result.window = window;
    Loop loop(parameters);
    loop.keep_recording(false);
    start_from_reset(loop, ratio);
    loop.run_until(limit, [](const Loop& running) { return !running.bus_busy(); });

    // settle, then windows of 8 + 256 + 4 cycles; the gap starts in the middle of the count
    const double period = loop.reference_period();
    const double start = loop.time() + (settle_cycles + 268 * window + 8 + 128) * period;
    loop.stop_reference(start, start + gap);
    loop.run_until(start + gap, [&](const Loop& running) {
        result.flagged = result.flagged || running.reference_lost();
        return false;
    });
    result.locked = loop.run_until(limit, [](const Loop& running) { return running.lock(); });
    if (result.locked) {
        loop.run_until(loop.time() + 2e-6);
        result.locked = loop.lock();
    }
    result.band = loop.band();
    result.frequency = loop.frequency();
    return result;
}

OffTarget off_target(const Parameters& parameters, int ratio, double offset, double watch) {
    OffTarget result;
    result.offset = offset;
    Loop loop(parameters);
    loop.keep_recording(false);
    start_from_reset(loop, ratio);
    result.was_locked = loop.run_until(400e-6, [](const Loop& running) { return running.lock(); });
    if (!result.was_locked) {
        return result;
    }
    loop.run_until(loop.time() + 2e-6);
    const double moved = loop.time();
    loop.pin_vctrl(loop.vctrl());
    loop.set_tuning(1.0 + offset, 0.0);
    loop.run_until(moved + watch, [&](const Loop& running) {
        if (!result.fell && !running.lock()) {
            result.fell = true;
            result.fall_time = running.time() - moved;
        }
        return false;
    });

    // once fallen, lock must not come back on the moved oscillator
    result.fell = result.fell && !loop.lock();
    return result;
}

}  // namespace velring::model
