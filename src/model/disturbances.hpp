#pragma once

#include <utility>
#include <vector>

#include "loop.hpp"
#include "parameters.hpp"

namespace velring::model {

// what the loop did after a disturbance in lock, from a cold start at the ratio
struct Disturbance {
    bool reached = false;          // the loop locked before the disturbance
    int band_before = 0;
    int band_after = 0;
    bool fell = false;             // lock fell
    double low_time = 0.0;         // s from the fall of lock to its return, or to the end
    bool returned = false;         // lock high again and held for the last 20 us
    bool searched = false;         // vctrl_hold raised, so calibration started over
    double restart_time = 0.0;     // s from the disturbance to vctrl_hold
    bool flagged = false;          // ref_lost raised
    bool cal_fail = false;
    double largest_slip = 0.0;     // feedback cycles, the phase's largest excursion before any restart
    std::vector<double> leads;     // s, feedback lead at each detector cycle after the disturbance
};

// the oscillator multiplied by 1 + offset in lock, vctrl free
Disturbance frequency_jump(const Parameters& parameters, int ratio, double offset, double watch = 100e-6);

// every later feedback edge brought `lead` earlier by a 2 ns frequency pulse, a quarter period
// after a reference edge
Disturbance phase_kick(const Parameters& parameters, int ratio, double lead, double watch = 100e-6);

// every band's tuning held flat outside the control window, so that vctrl's travel to its rail adds
// nothing, and the oscillator moved in lock so that the window's end leaves `residual` of error
// (positive when the oscillator runs fast)
Disturbance beyond_reach(const Parameters& parameters, int ratio, double residual, double watch = 400e-6);

// the same tuning table with every band flat below `low` and above `high`
Parameters flat_beyond(const Parameters& parameters, double low, double high);

// largest departure of the output phase from `ratio` cycles a reference period, in feedback cycles,
// over the points up to `end`; throws on fewer than two points or time running backwards
double largest_excursion(const std::vector<PhasePoint>& phase, int ratio, double period, double end);

// lock's changes after a disturbance, as (time, level), lock high before the first
struct LockSpan {
    bool fell = false;
    double low_time = 0.0;     // from the first fall to the last rise, or to `end` when low there
    bool returned = false;     // high at `end` and for `hold` before it
};
LockSpan lock_span(const std::vector<std::pair<double, bool>>& changes, double end, double hold);

}  // namespace velring::model
