#pragma once

#include <vector>

#include "loop.hpp"
#include "parameters.hpp"

namespace velring::model {

constexpr double window_low = 0.45;
constexpr double window_high = 0.85;

// cold start through the band search: reset, CTRL written with enable and n_code, run until lock
struct ColdStart {
    int ratio = 16;
    bool locked = false;          // lock rose and held for the hold time with vctrl in the window
    double lock_time = 0.0;       // s, first rise of lock
    int band = 0;
    double vctrl = 0.0;           // at the end of the hold
    double frequency = 0.0;       // output, at the end of the hold
    bool cal_fail = false;
};

// starts the loop of `loop` from reset; returns once lock rose or at `limit`
void start_from_reset(Loop& loop, int ratio);

ColdStart cold_start(const Parameters& parameters, int ratio, double limit = 400e-6, double hold = 20e-6);

// the reference stops at the first edge after a base point and `slip` periods, and the oscillator
// is scaled by `drift` from the base point (in lock) or from the base point with vctrl pinned
// until the stop (in ACQUIRE, so that the feedback slips 1% of a period each period and the
// last reference edge meets the strobe at every alignment)
struct LossCase {
    int ratio = 16;
    bool in_lock = true;          // base point 2 us after lock, else 1 us into ACQUIRE
    double drift = 1.0;
    int slip = 0;                 // reference periods from the base point to the stop
};

struct LossResult {
    LossCase setting;
    bool reached = false;         // the base point came before the bound
    bool flagged = false;
    double flag_periods = 0.0;    // from the first missing edge to ref_lost
    double drift_pct = 0.0;       // largest output deviation from its value at the stop, from the
                                  // first missing edge to 10 us after the flag
};

LossResult reference_loss(const Parameters& parameters, const LossCase& setting, double limit = 400e-6);

}  // namespace velring::model
