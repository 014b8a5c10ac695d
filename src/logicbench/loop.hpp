#pragma once

#include "analog.hpp"
#include "trace.hpp"

#include <cstdint>
#include <deque>
#include <functional>
#include <memory>
#include <queue>
#include <vector>

class Vvelring_ctrl;
class VerilatedContext;

namespace velring::logicbench {

// edge timing of the blocks between the oscillator and the logic
struct Timing {
    double ref_period = 20e-9;
    double reset_width = 350e-12;   // detector, up and dn both high
    double up_delay = 0.0;          // buffers from the detector and divider into the logic
    double down_delay = 0.0;
    double early_delay = 0.0;
    double strobe_delay = 0.0;
};

// register addresses and fields
enum Register : int { kCtrl = 0, kBand = 1, kStatus = 2 };

// sequencer states, as encoded in velring_seq
enum State : int {
    kStReset = 0, kStSettle, kStSearch, kStCheck, kStAcquire, kStLocked, kStHold, kStFail
};

// the verilated logic closed around the detector, divider and an analog part
class Loop {
public:
    Loop(Analog& analog, const Timing& timing);
    ~Loop();
    Loop(const Loop&) = delete;
    Loop& operator=(const Loop&) = delete;

    void run(double until);

    // stops once the condition holds after an event, or at the limit; returns whether it held
    bool run_until(const std::function<bool(const Loop&)>& condition, double limit);

    // a write goes out on the next reference cycle, one at a time
    void write(int address, int data);
    int read(int address);

    // no reference rising edge from `at` until `resume` (never when negative)
    void stop_reference(double at, double resume);
    double missing_edge() const { return missing_edge_; }

    void reset_pulse(double at, double width);

    double time() const { return time_; }
    int band() const;
    int m_code() const;
    bool pump_en() const;
    bool vctrl_hold() const;
    bool lock() const;
    bool ref_lost() const;
    double vctrl() const { return analog_.vctrl(); }
    bool writes_pending() const { return !writes_.empty() || apb_active_; }

    int state() const;
    int step() const;
    int timer() const;

    const Trace& lock_trace() const { return lock_trace_; }
    const Trace& ref_lost_trace() const { return ref_lost_trace_; }
    const Trace& pump_en_trace() const { return pump_en_trace_; }

private:
    enum class Kind { kUp, kDown, kFeedback, kStrobe, kEarly, kDetectorReset, kReset };

    struct Event {
        double time;
        std::uint64_t order;
        Kind kind;
        bool value;
        bool operator>(const Event& other) const
        {
            return time != other.time ? time > other.time : order > other.order;
        }
    };

    struct Write {
        int address;
        int data;
    };

    void push(Kind kind, bool value, double time);
    void handle(const Event& event);
    void reference_edge();
    void next_reference_rise(double candidate);
    void advance(double until);
    void oscillator_edge();
    void detector_reference();
    void detector_feedback();
    void detector_check();
    void eval();

    Analog& analog_;
    Timing timing_;
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vvelring_ctrl> top_;

    double time_ = 0.0;
    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> events_;
    std::uint64_t order_ = 0;

    // reference
    bool ref_level_ = false;
    double ref_next_ = 0.0;
    double ref_last_rise_ = 0.0;
    double stop_at_ = -1.0;
    double resume_at_ = -1.0;
    double missing_edge_ = -1.0;

    // register port
    std::deque<Write> writes_;
    bool apb_active_ = false;

    // oscillator and divider
    double phase_ = 0.0;
    int count_ = 0;
    int ratio_ = 16;

    // detector
    bool up_ = false;
    bool down_ = false;
    bool resetting_ = false;

    Trace lock_trace_;
    Trace ref_lost_trace_;
    Trace pump_en_trace_;
};

}  // namespace velring::logicbench
