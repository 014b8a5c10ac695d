#include "loop.hpp"

#include "Vvelring_ctrl.h"
#include "Vvelring_ctrl___024root.h"
#include "verilated.h"

#include <algorithm>
#include <cmath>
#include <limits>

namespace velring::logicbench {

namespace {

constexpr double kNever = std::numeric_limits<double>::infinity();
constexpr double kResetRelease = 100e-9;

// analog steps: short while a pump switch conducts, longer otherwise
constexpr double kPumpStep = 5e-12;
constexpr double kQuietStep = 200e-12;

}  // namespace

Loop::Loop(Analog& analog, const Timing& timing)
    : analog_(analog),
      timing_(timing),
      context_(std::make_unique<VerilatedContext>()),
      top_(std::make_unique<Vvelring_ctrl>(context_.get()))
{
    top_->ref_clk_i = 0;
    top_->rst_ni = 1;
    top_->psel_i = 0;
    top_->penable_i = 0;
    top_->pwrite_i = 0;
    top_->paddr_i = 0;
    top_->pwdata_i = 0;
    top_->fb_clk_i = 0;
    top_->fb_strobe_i = 0;
    top_->fb_early_i = 0;
    top_->up_i = 0;
    top_->dn_i = 0;
    eval();
    top_->rst_ni = 0;
    eval();
    push(Kind::kReset, true, kResetRelease);

    ref_next_ = timing_.ref_period;
    ratio_ = 2 * (m_code() + 4);
    count_ = ratio_ - 1;
}

Loop::~Loop()
{
    top_->final();
}

void Loop::push(Kind kind, bool value, double time)
{
    events_.push({time, order_++, kind, value});
}

void Loop::eval()
{
    top_->eval();
    lock_trace_.record(time_, top_->lock_o);
    ref_lost_trace_.record(time_, top_->ref_lost_o);
    pump_en_trace_.record(time_, top_->pump_en_o);
}

int Loop::band() const { return top_->band_o; }
int Loop::m_code() const { return top_->m_o; }
bool Loop::pump_en() const { return top_->pump_en_o; }
bool Loop::vctrl_hold() const { return top_->vctrl_hold_o; }
bool Loop::lock() const { return top_->lock_o; }
bool Loop::ref_lost() const { return top_->ref_lost_o; }

int Loop::state() const { return top_->rootp->velring_ctrl__DOT__u_seq__DOT__state_q; }
int Loop::step() const { return top_->rootp->velring_ctrl__DOT__u_seq__DOT__step_q; }
int Loop::timer() const { return top_->rootp->velring_ctrl__DOT__u_seq__DOT__timer_q; }

void Loop::write(int address, int data)
{
    writes_.push_back({address, data});
}

int Loop::read(int address)
{
    const int saved = top_->paddr_i;
    top_->paddr_i = address;
    top_->eval();
    const int data = top_->prdata_o;
    top_->paddr_i = saved;
    top_->eval();
    return data;
}

void Loop::stop_reference(double at, double resume)
{
    stop_at_ = at;
    resume_at_ = resume;
    missing_edge_ = -1.0;
    if (!ref_level_) {
        next_reference_rise(ref_last_rise_ + timing_.ref_period);
    }
}

void Loop::reset_pulse(double at, double width)
{
    push(Kind::kReset, false, at);
    push(Kind::kReset, true, at + width);
}

void Loop::next_reference_rise(double candidate)
{
    if (stop_at_ >= 0.0 && candidate >= stop_at_) {
        if (missing_edge_ < 0.0) {
            missing_edge_ = candidate;
        }
        if (resume_at_ >= 0.0) {
            candidate = std::max(candidate, resume_at_);
            stop_at_ = -1.0;
        } else {
            candidate = kNever;
        }
    }
    ref_next_ = candidate;
}

void Loop::reference_edge()
{
    ref_level_ = !ref_level_;
    top_->ref_clk_i = ref_level_;
    eval();
    if (ref_level_) {
        ref_last_rise_ = time_;
        ref_next_ = time_ + 0.5 * timing_.ref_period;
        detector_reference();
        return;
    }

    // register port changes on the falling edge, so the rising edge sees it settled
    if (apb_active_) {
        top_->psel_i = 0;
        top_->penable_i = 0;
        top_->pwrite_i = 0;
        apb_active_ = false;
    } else if (!writes_.empty()) {
        top_->psel_i = 1;
        top_->penable_i = 1;
        top_->pwrite_i = 1;
        top_->paddr_i = writes_.front().address;
        top_->pwdata_i = writes_.front().data;
        writes_.pop_front();
        apb_active_ = true;
    }
    eval();
    next_reference_rise(ref_last_rise_ + timing_.ref_period);
}

void Loop::detector_reference()
{
    if (resetting_ || up_) {
        return;
    }
    up_ = true;
    push(Kind::kUp, true, time_ + timing_.up_delay);
    detector_check();
}

void Loop::detector_feedback()
{
    if (resetting_ || down_) {
        return;
    }
    down_ = true;
    push(Kind::kDown, true, time_ + timing_.down_delay);
    detector_check();
}

void Loop::detector_check()
{
    if (up_ && down_ && !resetting_) {
        resetting_ = true;
        push(Kind::kDetectorReset, false, time_ + timing_.reset_width);
    }
}

// clk_out edge into the /2 and /M: fb_clk on count 0, fb_strobe on the /2 falling edge after
// it, fb_early on the one before
void Loop::oscillator_edge()
{
    count_ = count_ + 1 == ratio_ ? 0 : count_ + 1;
    if (count_ == 0) {
        ratio_ = 2 * (m_code() + 4);
        detector_feedback();
        push(Kind::kFeedback, true, time_);
    }
    if (count_ == ratio_ / 2) {
        push(Kind::kFeedback, false, time_);
    }
    if (count_ == 1) {
        push(Kind::kStrobe, true, time_ + timing_.strobe_delay);
        push(Kind::kEarly, false, time_ + timing_.early_delay);
    }
    if (count_ == 3) {
        push(Kind::kStrobe, false, time_ + timing_.strobe_delay);
    }
    if (count_ == ratio_ - 1) {
        push(Kind::kEarly, true, time_ + timing_.early_delay);
    }
}

void Loop::handle(const Event& event)
{
    switch (event.kind) {
    case Kind::kUp:
        top_->up_i = event.value;
        break;
    case Kind::kDown:
        top_->dn_i = event.value;
        break;
    case Kind::kFeedback:
        top_->fb_clk_i = event.value;
        break;
    case Kind::kStrobe:
        top_->fb_strobe_i = event.value;
        break;
    case Kind::kEarly:
        top_->fb_early_i = event.value;
        break;
    case Kind::kReset:
        top_->rst_ni = event.value;
        break;
    case Kind::kDetectorReset:
        up_ = false;
        down_ = false;
        resetting_ = false;
        push(Kind::kUp, false, time_ + timing_.up_delay);
        push(Kind::kDown, false, time_ + timing_.down_delay);
        return;
    }
    eval();
}

// analog part up to `until` or the next clk_out edge, whichever comes first
void Loop::advance(double until)
{
    while (time_ < until) {
        Switches switches;
        switches.up = up_;
        switches.down = down_;
        switches.pump_en = top_->pump_en_o;
        switches.vctrl_hold = top_->vctrl_hold_o;
        switches.m_code = top_->m_o;

        const bool pumping = switches.pump_en && (up_ || down_);
        double step = std::min(until - time_, pumping ? kPumpStep : kQuietStep);
        const double frequency = analog_.frequency(top_->band_o);
        bool edge = false;
        if (frequency > 0.0) {
            const double to_edge = std::max(0.0, (1.0 - phase_) / frequency);
            if (to_edge <= step) {
                step = to_edge;
                edge = true;
            }
        }

        analog_.advance(step, switches);
        if (edge) {
            phase_ = 0.0;
            time_ += step;
            oscillator_edge();
            return;
        }
        phase_ += frequency * step;
        time_ = step == until - time_ ? until : time_ + step;
    }
}

bool Loop::run_until(const std::function<bool(const Loop&)>& condition, double limit)
{
    while (time_ < limit) {
        const double next_event = events_.empty() ? kNever : events_.top().time;
        const double next = std::min({limit, ref_next_, next_event});
        if (next > time_) {
            advance(next);
        }

        // everything due now, the queue before the reference at a tie
        while (true) {
            const bool queue_due = !events_.empty() && events_.top().time <= time_;
            if (queue_due) {
                const Event event = events_.top();
                events_.pop();
                handle(event);
            } else if (ref_next_ <= time_) {
                reference_edge();
            } else {
                break;
            }
        }

        if (condition && condition(*this)) {
            return true;
        }
    }
    return condition && condition(*this);
}

void Loop::run(double until)
{
    run_until(nullptr, until);
}

}  // namespace velring::logicbench
