#include "ideal_plant.hpp"

#include "Vvelring_ctrl.h"
#include "verilated.h"

#include <algorithm>
#include <cmath>
#include <limits>

namespace velring::logicbench {

namespace {

constexpr double kNever = std::numeric_limits<double>::infinity();
constexpr double kResetRelease = 100e-9;

constexpr double kUnitCurrent = 7.5e-6;
constexpr double kResistance = 20.9e3;
constexpr double kC1 = 20.3e-12;
constexpr double kC2 = 1.36e-12;
constexpr double kMid = 0.65;
constexpr double kRail = 1.2;

// analog steps: short while a pump switch conducts, longer otherwise
constexpr double kPumpStep = 5e-12;
constexpr double kQuietStep = 200e-12;

}  // namespace

IdealPlant::IdealPlant(const OscillatorSetup& setup, const Timing& timing)
    : setup_(setup),
      timing_(timing),
      context_(std::make_unique<VerilatedContext>()),
      top_(std::make_unique<Vvelring_ctrl>(context_.get()))
{
    vctrl_ = setup_.pinned >= 0.0 ? setup_.pinned : setup_.start;
    v1_ = vctrl_;
    top_->ref_clk_i = 0;
    top_->rst_ni = 0;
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
    top_->eval();
    push(Kind::kReset, true, kResetRelease);

    ref_next_ = kRefPeriod;
    ratio_ = 2 * (m_code() + 4);
    count_ = ratio_ - 1;
}

IdealPlant::~IdealPlant()
{
    top_->final();
}

void IdealPlant::push(Kind kind, bool value, double time)
{
    events_.push({time, order_++, kind, value});
}

int IdealPlant::band() const { return top_->band_o; }
int IdealPlant::m_code() const { return top_->m_o; }
bool IdealPlant::pump_en() const { return top_->pump_en_o; }
bool IdealPlant::vctrl_hold() const { return top_->vctrl_hold_o; }
bool IdealPlant::lock() const { return top_->lock_o; }
bool IdealPlant::ref_lost() const { return top_->ref_lost_o; }

double IdealPlant::frequency() const
{
    double fine = vctrl_ - kMid;
    if (setup_.reach >= 0.0) {
        fine = std::clamp(fine, -setup_.reach, setup_.reach);
    }
    const double f = setup_.band0 + setup_.step * band() + setup_.gain * fine;
    return std::max(0.0, scale_ * setup_.factor * f);
}

void IdealPlant::write(int address, int data)
{
    writes_.push_back({address, data});
}

int IdealPlant::read(int address)
{
    const int saved = top_->paddr_i;
    top_->paddr_i = address;
    top_->eval();
    const int data = top_->prdata_o;
    top_->paddr_i = saved;
    top_->eval();
    return data;
}

void IdealPlant::set_reset(bool asserted)
{
    top_->rst_ni = !asserted;
    top_->eval();
}

void IdealPlant::gap(double from, double until)
{
    stop_at_ = from;
    resume_at_ = until;
    if (!ref_level_) {
        next_reference_rise(ref_last_rise_ + kRefPeriod);
    }
}

void IdealPlant::next_reference_rise(double candidate)
{
    if (stop_at_ >= 0.0 && candidate >= stop_at_) {
        if (resume_at_ >= 0.0) {
            candidate = std::max(candidate, std::ceil(resume_at_ / kRefPeriod - 1e-9) * kRefPeriod);
            stop_at_ = -1.0;
        } else {
            candidate = kNever;
        }
    }
    ref_next_ = candidate;
}

void IdealPlant::reference_edge()
{
    ref_level_ = !ref_level_;
    top_->ref_clk_i = ref_level_;
    top_->eval();
    if (ref_level_) {
        ref_last_rise_ = time_;
        ref_next_ = time_ + 0.5 * kRefPeriod;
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
    top_->eval();
    next_reference_rise(ref_last_rise_ + kRefPeriod);
}

void IdealPlant::detector_reference()
{
    if (resetting_ || up_) {
        return;
    }
    up_ = true;
    push(Kind::kUp, true, time_ + timing_.up_delay);
    detector_check();
}

void IdealPlant::detector_feedback()
{
    if (resetting_ || down_) {
        return;
    }
    down_ = true;
    push(Kind::kDown, true, time_ + timing_.down_delay);
    detector_check();
}

void IdealPlant::detector_check()
{
    if (up_ && down_ && !resetting_) {
        resetting_ = true;
        push(Kind::kDetectorReset, false, time_ + timing_.reset_width);
    }
}

// clk_out edge into the /2 and /M: fb_clk on count 0, fb_strobe on the /2 falling edge after
// it, fb_early on the one before
void IdealPlant::oscillator_edge()
{
    count_ = count_ + 1 == ratio_ ? 0 : count_ + 1;
    if (count_ == 0) {
        // the divider's offset may be negative, so the strobe is placed from the feedback edge
        const double period = 1.0 / frequency();
        const double strobe = time_ + period + timing_.divider_strobe + timing_.strobe_delay;
        ratio_ = 2 * (m_code() + 4);
        detector_feedback();
        push(Kind::kFeedback, true, time_);
        push(Kind::kStrobe, true, strobe);
        push(Kind::kStrobe, false, strobe + 2.0 * period);
    }
    if (count_ == ratio_ / 2) {
        push(Kind::kFeedback, false, time_);
    }
    if (count_ == 1) {
        push(Kind::kEarly, false, time_ + timing_.early_delay);
    }
    if (count_ == ratio_ - 1) {
        push(Kind::kEarly, true, time_ + timing_.early_delay);
    }
}

void IdealPlant::handle(const Event& event)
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
    top_->eval();
}

void IdealPlant::filter(double dt)
{
    if (setup_.pinned >= 0.0) {
        return;
    }
    if (top_->vctrl_hold_o) {
        const double pull = 1.0 - std::exp(-dt / setup_.park);
        vctrl_ += (kMid - vctrl_) * pull;
        v1_ += (kMid - v1_) * pull;
        return;
    }
    double current = 0.0;
    if (top_->pump_en_o) {
        const double unit = kUnitCurrent * (top_->m_o + 4);
        current = (up_ ? unit : 0.0) - (down_ ? unit : 0.0);
    }
    const double resistor = (vctrl_ - v1_) / kResistance;
    vctrl_ = std::clamp(vctrl_ + dt * (current - resistor) / kC2, 0.0, kRail);
    v1_ += dt * resistor / kC1;
}

// the analog part up to `until` or the next clk_out edge, whichever comes first
void IdealPlant::step_analog(double until)
{
    while (time_ < until) {
        const bool pumping = top_->pump_en_o && (up_ || down_);
        double step = std::min(until - time_, pumping ? kPumpStep : kQuietStep);
        const double f = frequency();
        bool edge = false;
        if (f > 0.0) {
            const double to_edge = std::max(0.0, (1.0 - phase_) / f);
            if (to_edge <= step) {
                step = to_edge;
                edge = true;
            }
        }

        filter(step);
        if (edge) {
            phase_ = 0.0;
            time_ += step;
            oscillator_edge();
            return;
        }
        phase_ += f * step;
        time_ = step == until - time_ ? until : time_ + step;
    }
}

bool IdealPlant::advance(const std::function<bool()>& after_event, double limit)
{
    while (time_ < limit) {
        const double next_event = events_.empty() ? kNever : events_.top().time;
        const double next = std::min({limit, ref_next_, next_event});
        if (next > time_) {
            step_analog(next);
        }

        // everything due now, the queue before the reference at a tie
        while (true) {
            if (!events_.empty() && events_.top().time <= time_) {
                const Event event = events_.top();
                events_.pop();
                handle(event);
            } else if (ref_next_ <= time_) {
                reference_edge();
            } else {
                break;
            }
        }

        if (after_event()) {
            return true;
        }
    }
    return false;
}

std::unique_ptr<Plant> make_ideal_plant(const OscillatorSetup& setup, const Timing& timing)
{
    return std::make_unique<IdealPlant>(setup, timing);
}

}  // namespace velring::logicbench
