#pragma once

#include <vector>

#include "loop.hpp"
#include "parameters.hpp"

namespace velring::model {

constexpr double window_low = 0.45;
constexpr double window_high = 0.85;

// SETTLE of the sequencer, and the wait before the first count of a search, in reference cycles
constexpr int settle_cycles = 384;
constexpr int first_count_wait = 12;

// cold start through the band search: reset, CTRL written with enable and n_code, run until lock
struct ColdStart {
    int ratio = 16;
    bool locked = false;          // lock rose and held for the hold time with vctrl in the window
    double lock_time = 0.0;       // s, first rise of lock
    int band = 0;
    double vctrl = 0.0;           // at the end of the hold
    double frequency = 0.0;       // output, at the end of the hold
    bool cal_fail = false;
    double park_error = 0.0;      // V, vctrl less v_mid as the first count begins
};

// starts the loop of `loop` from reset; returns once lock rose or at `limit`
void start_from_reset(Loop& loop, int ratio);

// the band table may be scaled or shifted by part of a band step before the start
struct ColdStartOptions {
    double scale = 1.0;
    double shift = 0.0;
    double limit = 400e-6;
    double hold = 20e-6;
};

ColdStart cold_start(const Parameters& parameters, int ratio, const ColdStartOptions& options = {});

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

// n_code written while locked: relocks at the new N with ref_lost low throughout
struct RatioChange {
    int from = 16;
    int to = 12;
    bool relocked = false;
    double relock_time = 0.0;     // s from the write
    bool reference_lost = false;  // ref_lost seen high at any event after the write
    double frequency = 0.0;
};

RatioChange ratio_change(const Parameters& parameters, int from, int to, double limit = 400e-6);

// the reference stopped for `gap` in the middle of one counting window of the band search
// (window 0 to 5 the search steps, 6 and 7 the counts of B and B+1)
struct SearchGap {
    int ratio = 16;
    int window = 0;
    bool flagged = false;
    bool locked = false;
    int band = 0;
    double frequency = 0.0;
};

SearchGap search_gap(const Parameters& parameters, int ratio, int window, double gap = 2e-6,
                     double limit = 400e-6);

// locked, then vctrl pinned and the oscillator moved off target: lock must fall
struct OffTarget {
    double offset = 0.0;          // fraction, 0.001 is 0.1%
    bool was_locked = false;
    bool fell = false;
    double fall_time = 0.0;       // s after the offset
};

OffTarget off_target(const Parameters& parameters, int ratio, double offset, double watch = 20e-6);

}  // namespace velring::model
