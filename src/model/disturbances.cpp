#include "disturbances.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

#include "loop.hpp"
#include "oscillator.hpp"
#include "runs.hpp"

namespace velring::model {

namespace {

constexpr double lock_limit = 400e-6;
constexpr double settled = 2e-6;
constexpr double held = 20e-6;
constexpr double kick_length = 2e-9;
constexpr std::size_t kept_leads = 12;

// locked and settled; false when lock never came
bool lock_first(Loop& loop, int ratio, Disturbance& result) {
    loop.keep_recording(false);
    start_from_reset(loop, ratio);
    if (!loop.run_until(lock_limit, [](const Loop& running) { return running.lock(); })) {
        return false;
    }
    loop.run_until(loop.time() + settled);
    result.reached = true;
    result.band_before = loop.band();
    return true;
}

// a quarter period after the next reference edge, clear of the feedback edges of a locked loop
void to_quiet_point(Loop& loop) {
    const double period = loop.reference_period();
    loop.run_until((std::floor(loop.time() / period + 1e-6) + 1.25) * period);
}

void watch_after(Loop& loop, double from, double watch, Disturbance& result) {
    double fell_at = -1.0;
    double back_at = -1.0;
    bool was_locked = true;
    loop.keep_recording(true);
    loop.run_until(from + watch, [&](const Loop& running) {
        if (!running.lock() && fell_at < 0.0) {
            fell_at = running.time();
        }
        if (running.lock() && !was_locked) {
            back_at = running.time();
        }
        if (!running.lock()) {
            back_at = -1.0;
        }
        was_locked = running.lock();
        if (running.vctrl_hold() && !result.searched) {
            result.searched = true;
            result.restart_time = running.time() - from;
        }
        result.flagged = result.flagged || running.reference_lost();
        return false;
    });

    result.fell = fell_at >= 0.0;
    result.returned = loop.lock() && (back_at < 0.0 || loop.time() - back_at >= held);
    if (result.fell) {
        result.low_time = (back_at >= 0.0 ? back_at : loop.time()) - fell_at;
    }
    result.band_after = loop.band();
    result.cal_fail = loop.cal_fail();

    // phase excursion in feedback cycles at each reference edge, up to any restart
    const auto& phase = loop.recording().phase;
    const double period = loop.reference_period();
    const double end = result.searched ? from + result.restart_time : loop.time();
    for (const auto& point : phase) {
        if (point.time > end) {
            break;
        }
        const double excursion = (point.phase - phase.front().phase) / loop.ratio() -
                                 (point.time - phase.front().time) / period;
        result.largest_slip = std::max(result.largest_slip, std::abs(excursion));
    }
    for (const auto& sample : loop.detector_errors()) {
        if (sample.time >= from && result.leads.size() < kept_leads) {
            result.leads.push_back(-sample.error);
        }
    }
}

}  // namespace

Parameters flat_beyond(const Parameters& parameters, double low, double high) {
    if (!(high > low)) {
        throw std::invalid_argument("flat tuning: the range is empty");
    }
    Parameters flat = parameters;
    for (BandCurve& curve : flat.bands) {
        const TuningCurve tuning(curve.vctrl, curve.frequency);
        BandCurve bounded;
        bounded.band = curve.band;
        bounded.vctrl = {low - 1.0, low};
        bounded.frequency = {tuning.frequency(low), tuning.frequency(low)};
        for (std::size_t k = 0; k < curve.vctrl.size(); ++k) {
            if (curve.vctrl[k] > low && curve.vctrl[k] < high) {
                bounded.vctrl.push_back(curve.vctrl[k]);
                bounded.frequency.push_back(curve.frequency[k]);
            }
        }
        bounded.vctrl.insert(bounded.vctrl.end(), {high, high + 1.0});
        bounded.frequency.insert(bounded.frequency.end(), {tuning.frequency(high), tuning.frequency(high)});
        curve = bounded;
    }
    return flat;
}

Disturbance frequency_jump(const Parameters& parameters, int ratio, double offset, double watch) {
    Disturbance result;
    Loop loop(parameters);
    if (!lock_first(loop, ratio, result)) {
        return result;
    }
    const double from = loop.time();
    loop.set_tuning(1.0 + offset, 0.0);
    watch_after(loop, from, watch, result);
    return result;
}

Disturbance phase_kick(const Parameters& parameters, int ratio, double lead, double watch) {
    Disturbance result;
    Loop loop(parameters);
    if (!lock_first(loop, ratio, result)) {
        return result;
    }
    to_quiet_point(loop);
    const double from = loop.time();
    loop.keep_recording(true);
    loop.set_tuning(1.0 + lead / kick_length, 0.0);
    loop.run_until(from + kick_length);
    loop.set_tuning(1.0, 0.0);
    watch_after(loop, from, watch, result);
    return result;
}

Disturbance beyond_reach(const Parameters& parameters, int ratio, double residual, double watch) {
    Disturbance result;
    const Parameters flat = flat_beyond(parameters, window_low, window_high);
    Loop loop(flat);
    if (!lock_first(loop, ratio, result)) {
        return result;
    }
    const auto curve = std::find_if(flat.bands.begin(), flat.bands.end(),
                                    [&](const BandCurve& band) { return band.band == result.band_before; });
    if (curve == flat.bands.end()) {
        throw std::runtime_error("beyond reach: no curve for band " + std::to_string(result.band_before));
    }
    const TuningCurve tuning(curve->vctrl, curve->frequency);
    const double target = ratio / loop.reference_period();
    const double rail = residual > 0.0 ? tuning.frequency(window_low) : tuning.frequency(window_high);
    const double from = loop.time();
    loop.set_tuning(target * (1.0 + residual) / rail, 0.0);
    watch_after(loop, from, watch, result);
    return result;
}

}  // namespace velring::model
