#include "disturbances.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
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
    std::vector<std::pair<double, bool>> changes;
    bool level = true;
    loop.keep_recording(true);
    loop.run_until(from + watch, [&](const Loop& running) {
        if (running.lock() != level) {
            level = running.lock();
            changes.emplace_back(running.time(), level);
        }
        if (running.vctrl_hold() && !result.searched) {
            result.searched = true;
            result.restart_time = running.time() - from;
        }
        result.flagged = result.flagged || running.reference_lost();
        return false;
    });

    const LockSpan span = lock_span(changes, loop.time(), held);
    result.fell = span.fell;
    result.low_time = span.low_time;
    result.returned = span.returned;
    result.band_after = loop.band();
    result.cal_fail = loop.cal_fail();

    const double end = result.searched ? from + result.restart_time : loop.time();
    result.largest_slip = largest_excursion(loop.recording().phase, loop.ratio(), loop.reference_period(), end);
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

double largest_excursion(const std::vector<PhasePoint>& phase, int ratio, double period, double end) {
    if (phase.size() < 2 || ratio < 1 || !(period > 0.0)) {
        throw std::invalid_argument("phase excursion: needs two points, a ratio and a period");
    }
    double largest = 0.0;
    for (std::size_t k = 1; k < phase.size() && phase[k].time <= end; ++k) {
        if (!(phase[k].time > phase[k - 1].time)) {
            throw std::invalid_argument("phase excursion: time does not advance");
        }
        const double excursion = (phase[k].phase - phase.front().phase) / ratio -
                                 (phase[k].time - phase.front().time) / period;
        largest = std::max(largest, std::abs(excursion));
    }
    return largest;
}

LockSpan lock_span(const std::vector<std::pair<double, bool>>& changes, double end, double hold) {
    LockSpan span;
    bool level = true;
    double fell_at = 0.0;
    double back_at = 0.0;
    double last = -std::numeric_limits<double>::infinity();
    for (const auto& [time, high] : changes) {
        if (!(time >= last) || time > end || high == level) {
            throw std::invalid_argument("lock span: changes out of order or not changes");
        }
        last = time;
        level = high;
        if (!high && !span.fell) {
            span.fell = true;
            fell_at = time;
        }
        if (high) {
            back_at = time;
        }
    }
    if (span.fell) {
        span.low_time = (level ? back_at : end) - fell_at;
    }
    span.returned = level && (!span.fell || end - back_at >= hold);
    return span;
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
