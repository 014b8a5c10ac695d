#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace velring::model {

namespace {

constexpr int status_address = 2;

}  // namespace

Loop::Loop(const Parameters& parameters, double reference_frequency)
    : parameters_(parameters),
      reference_frequency_(reference_frequency),
      period_(1.0 / reference_frequency),
      filter_(parameters.resistance, parameters.c1, parameters.c2),
      pump_(parameters),
      oscillator_(parameters),
      divider_(reference_frequency, parameters.early_lead, parameters.strobe_delay),
      detector_(parameters.reset_width),
      logic_(std::make_unique<Logic>()) {
    validate(parameters);
    apply_logic();
    power_up();
}

Loop::Loop(const Parameters& parameters, const Controls& controls, double reference_frequency)
    : parameters_(parameters),
      reference_frequency_(reference_frequency),
      period_(1.0 / reference_frequency),
      filter_(parameters.resistance, parameters.c1, parameters.c2),
      pump_(parameters),
      oscillator_(parameters),
      divider_(reference_frequency, parameters.early_lead, parameters.strobe_delay),
      detector_(parameters.reset_width) {
    validate(parameters);
    set_controls(controls);
    power_up();
}

Loop::~Loop() = default;

// filter discharged, first reference edge one period in
void Loop::power_up() {
    reference_origin_ = period_;
    reference_rise_ = period_;
    oscillator_.reset(0.0, 0.0);
    divider_.start(0.0, m_code_);
    refresh();
}

void Loop::set_filter(double vctrl, double v1) {
    vctrl_ = vctrl;
    v1_ = v1;
    oscillator_.reset(oscillator_.phase(), vctrl);
    refresh();
}

void Loop::set_output_phase(double cycles) {
    oscillator_.reset(cycles, oscillator_.lagged_vctrl());
    divider_.start(0.0, m_code_);
    refresh();
}

void Loop::set_first_reference_edge(double time) {
    reference_origin_ = time;
    reference_rise_ = upcoming_reference();
}

void Loop::set_controls(const Controls& controls) {
    if (logic_) {
        throw std::logic_error("loop: the codes come from the logic");
    }
    band_ = controls.band;
    m_code_ = controls.m_code;
    pump_enabled_ = controls.pump_enabled;
    vctrl_hold_ = controls.vctrl_hold;
    oscillator_.set_band(band_);
    divider_.load(m_code_);
    refresh();
}

void Loop::set_reset(bool asserted) {
    if (logic_) {
        logic_->reset(asserted);
        apply_logic();
        refresh();
    }
}

void Loop::write_register(int address, int data) {
    if (!logic_) {
        throw std::logic_error("loop: no logic to write");
    }
    writes_.push_back({address, data});
}

int Loop::read_register(int address) {
    if (!logic_) {
        throw std::logic_error("loop: no logic to read");
    }
    if (!writes_.empty()) {
        throw std::logic_error("loop: register read while a write is on the bus");
    }
    logic_->bus(true, false, false, address, 0);
    const int data = logic_->read_data();
    logic_->bus(false, false, false, 0, 0);
    return data;
}

bool Loop::lock() const {
    return logic_ && logic_->lock();
}

bool Loop::reference_lost() const {
    return logic_ && logic_->reference_lost();
}

bool Loop::cal_done() {
    return (read_register(status_address) >> 1) & 1;
}

bool Loop::cal_fail() {
    return (read_register(status_address) >> 2) & 1;
}

void Loop::stop_reference(double from, double until) {
    gaps_.emplace_back(from, until);
    reference_rise_ = upcoming_reference();
}

void Loop::add_reference_edge(double time) {
    if (time < time_) {
        throw std::invalid_argument("loop: a reference edge cannot be added in the past");
    }
    extra_edges_.push_back(time);
    std::sort(extra_edges_.begin(), extra_edges_.end());
    reference_rise_ = upcoming_reference();
}

void Loop::set_observation_interval(double interval) {
    if (interval < 0.0) {
        throw std::invalid_argument("loop: observation interval must not be negative");
    }
    observation_interval_ = interval;
    next_observation_ = interval > 0.0 ? time_ + interval : never;
}

void Loop::set_tuning(double scale, double shift) {
    oscillator_.set_tuning(scale, shift);
    refresh();
}

void Loop::pin_vctrl(double vctrl) {
    pinned_ = vctrl;
    vctrl_ = vctrl;
    v1_ = vctrl;
    refresh();
}

void Loop::release_vctrl() {
    pinned_.reset();
    refresh();
}

void Loop::set_delays(const Delays& delays) {
    if (delays.up < 0.0 || delays.down < 0.0 || delays.early < 0.0 || delays.strobe < 0.0) {
        throw std::invalid_argument("loop: delays must not be negative");
    }
    delays_ = delays;
}

bool Loop::reference_running(double time) const {
    for (const auto& [from, until] : gaps_) {
        if (time >= from && time < until) {
            return false;
        }
    }
    return true;
}

// reference edges sit on the grid of the first one; a gap removes the edges inside it, and an
// added edge comes whatever the gaps say
double Loop::next_reference_rise(double after) const {
    double next = grid_reference_rise(after);
    for (double edge : extra_edges_) {
        if (edge >= after && edge < next) {
            next = edge;
        }
    }
    return next;
}

double Loop::upcoming_reference() const {
    return next_reference_rise(std::max(time_, last_reference_ + 1e-3 * period_));
}

double Loop::grid_reference_rise(double after) const {
    double index = std::max(0.0, std::ceil((after - reference_origin_) / period_ - 1e-6));
    for (int guard = 0; guard < 1000000; ++guard) {
        const double time = reference_origin_ + index * period_;
        if (reference_running(time)) {
            return time;
        }
        double resume = never;
        for (const auto& [from, until] : gaps_) {
            if (time >= from && time < until) {
                resume = until;
            }
        }
        if (std::isinf(resume)) {
            return never;
        }
        index = std::max(index + 1.0, std::ceil((resume - reference_origin_) / period_ - 1e-6));
    }
    return never;
}

void Loop::refresh() {
    if (pinned_) {
        trajectory_ = filter_.pinned(*pinned_);
    } else if (vctrl_hold_) {
        trajectory_ = filter_.parked(vctrl_, v1_, parameters_.v_mid, parameters_.park_time_constant);
    } else {
        const double current = pump_.current(detector_.up(), detector_.down(), pump_enabled_, m_code_, vctrl_);
        trajectory_ = filter_.driven(vctrl_, v1_, current);
    }
    oscillator_.follow(trajectory_);
}

void Loop::advance(double time) {
    const double step = time - time_;
    if (step > 0.0) {
        oscillator_.advance(step);
        vctrl_ = trajectory_.vctrl(step);
        v1_ = trajectory_.v1(step);
        trajectory_ = trajectory_.shifted(step);
    }
    time_ = std::max(time_, time);
}

void Loop::apply_logic() {
    if (!logic_) {
        return;
    }
    band_ = logic_->band();
    m_code_ = logic_->m_code();
    pump_enabled_ = logic_->pump_enabled();
    vctrl_hold_ = logic_->vctrl_hold();
    oscillator_.set_band(band_);
    divider_.load(m_code_);
}

// a flop samples the level just before its clock edge
void Loop::feed_detector_to_logic(double time) {
    const double before = std::nextafter(time, 0.0);
    logic_->detector(detector_.up_at(before - delays_.up), detector_.down_at(before - delays_.down));
}

void Loop::clock_tap(Tap tap, double time) {
    if (!logic_) {
        return;
    }
    feed_detector_to_logic(time);
    if (tap == Tap::early) {
        logic_->early(false);
        logic_->early(true);
    } else {
        logic_->strobe(false);
        logic_->strobe(true);
    }
    apply_logic();
}

void Loop::step_bus() {
    if (writes_.empty()) {
        return;
    }
    const Write& write = writes_.front();
    if (bus_phase_ == 2) {
        logic_->bus(false, false, false, 0, 0);
        writes_.pop_front();
        bus_phase_ = 0;
        step_bus();
        return;
    }
    if (bus_phase_ == 0) {
        logic_->bus(true, false, true, write.address, write.data);
        bus_phase_ = 1;
    } else {
        logic_->bus(true, true, true, write.address, write.data);
        bus_phase_ = 2;
    }
}

void Loop::reference_rise() {
    detector_.reference_edge(time_);
    if (recording_on_) {
        recording_.reference_edges.push_back(time_);
        recording_.phase.push_back({time_, oscillator_.phase()});
    }
    if (logic_) {
        feed_detector_to_logic(time_);
        logic_->reference(true);
        step_bus();
        apply_logic();
    }
    reference_fall_ = time_ + 0.5 * period_;
    extra_edges_.erase(std::remove_if(extra_edges_.begin(), extra_edges_.end(),
                                      [&](double edge) { return edge <= time_; }),
                       extra_edges_.end());
    last_reference_ = time_;
    reference_rise_ = upcoming_reference();
}

void Loop::run_until(double time) {
    run_until(time, nullptr);
}

bool Loop::run_until(double end, const std::function<bool(const Loop&)>& stop) {
    enum class Event { end, rise, fall, reset, pending, crossing, observation };
    while (true) {
        double next = end;
        Event event = Event::end;
        if (reference_rise_ < next) {
            next = reference_rise_;
            event = Event::rise;
        }
        if (reference_fall_ < next) {
            next = reference_fall_;
            event = Event::fall;
        }
        if (detector_.reset_time() < next) {
            next = detector_.reset_time();
            event = Event::reset;
        }
        if (!pending_.empty() && pending_.front().time < next) {
            next = pending_.front().time;
            event = Event::pending;
        }
        if (next_observation_ < next) {
            next = next_observation_;
            event = Event::observation;
        }

        const Divider::Crossing crossing = divider_.next();
        const double gain = crossing.phase - oscillator_.phase();
        const double wait = oscillator_.time_to_gain(gain, std::max(0.0, next - time_));
        if (time_ + wait <= next) {
            next = time_ + wait;
            event = Event::crossing;
        }

        if (next < time_) {
            next = time_;
        }
        advance(next);

        switch (event) {
        case Event::end:
            return false;
        case Event::rise:
            reference_rise();
            break;
        case Event::fall:
            reference_fall_ = never;
            if (logic_) {
                logic_->reference(false);
                apply_logic();
            }
            break;
        case Event::reset:
            detector_.reset(time_);
            break;
        case Event::observation:
            next_observation_ += observation_interval_;
            break;
        case Event::pending: {
            const Tap tap = pending_.front().tap;
            pending_.pop_front();
            clock_tap(tap, time_);
            break;
        }
        case Event::crossing:
            divider_.cross(crossing.output);
            if (crossing.output == Divider::Output::feedback) {
                detector_.feedback_edge(time_);
                if (recording_on_) {
                    recording_.feedback_edges.push_back(time_);
                }
                if (logic_) {
                    feed_detector_to_logic(time_);
                    logic_->feedback(false);
                    logic_->feedback(true);
                    apply_logic();
                }
            } else {
                const Tap tap = crossing.output == Divider::Output::early ? Tap::early : Tap::strobe;
                const double delay = tap == Tap::early ? delays_.early : delays_.strobe;
                if (delay > 0.0) {
                    pending_.push_back({time_ + delay, tap});
                    std::stable_sort(pending_.begin(), pending_.end(),
                                     [](const Pending& a, const Pending& b) { return a.time < b.time; });
                } else {
                    clock_tap(tap, time_);
                }
            }
            break;
        }
        refresh();

        if (stop && stop(*this)) {
            return true;
        }
    }
}

std::vector<meas::DetectorSample> Loop::detector_errors() const {
    return meas::detector_errors(recording_.reference_edges, recording_.feedback_edges, period_);
}

StepResponse phase_step(const Parameters& parameters, const StepStart& start, double reference_frequency) {
    Controls controls;
    controls.band = start.band;
    controls.m_code = 4;
    controls.pump_enabled = true;
    controls.vctrl_hold = false;
    const double period = 1.0 / reference_frequency;
    const double first_reference = period;
    const double first_feedback = first_reference + start.first_error;
    if (!(first_feedback > 0.0) || std::abs(start.first_error) >= 0.5 * period) {
        throw std::invalid_argument("phase step: the first error must lie within half a reference period");
    }

    double scale = 1.0;
    auto prepare = [&](Loop& loop, double phase) {
        loop.set_tuning(scale, 0.0);
        loop.set_filter(start.vctrl, start.v1);
        loop.set_output_phase(phase);
        loop.set_first_reference_edge(first_reference);
    };

    // the pump starts at the first reference edge and moves the first feedback edge a little, so
    // the starting phase is corrected until that edge lands where the transistor run had it
    double phase = 0.0;
    double frequency = 0.0;
    {
        Loop probe(parameters, controls, reference_frequency);
        probe.set_filter(start.vctrl, start.v1);
        frequency = probe.frequency();
        if (start.on_frequency) {
            scale = probe.ratio() * reference_frequency / frequency;
        }
        phase = probe.ratio() - scale * frequency * first_feedback;
    }
    for (int iteration = 0; iteration < 4; ++iteration) {
        Loop probe(parameters, controls, reference_frequency);
        prepare(probe, phase);
        probe.run_until(first_feedback + period,
                        [](const Loop& running) { return !running.recording().feedback_edges.empty(); });
        if (probe.recording().feedback_edges.empty()) {
            throw std::runtime_error("phase step: no feedback edge in the first period");
        }
        phase += scale * frequency * (probe.recording().feedback_edges.front() - first_feedback);
    }

    Loop loop(parameters, controls, reference_frequency);
    prepare(loop, phase);
    loop.run_until(start.duration);

    StepResponse response;
    response.errors = loop.detector_errors();
    response.phase = loop.recording().phase;
    for (auto& point : response.phase) {
        point.phase -= phase;
    }
    response.frequency = frequency;
    response.scale = scale;
    return response;
}

}  // namespace velring::model
