#include "divider.hpp"

namespace velring::model {

Divider::Divider(double reference_frequency, double early_lead, double strobe_delay)
    : reference_frequency_(reference_frequency), early_lead_(early_lead), strobe_delay_(strobe_delay) {}

void Divider::start(double phase, int m_code) {
    m_code_ = m_code;
    count_code_ = m_code;
    feedback_phase_ = phase;
    early_pending_ = true;
    strobe_pending_ = false;
}

// the offsets are short against a cycle, so they turn into phase at the target frequency
double Divider::offset_cycles(double seconds) const {
    return seconds * ratio() * reference_frequency_;
}

Divider::Crossing Divider::next() const {
    Crossing next{feedback_phase_ + ratio(), Output::feedback};
    if (early_pending_) {
        const double early = feedback_phase_ + ratio() - 1.0 - offset_cycles(early_lead_);
        if (early < next.phase) {
            next = {early, Output::early};
        }
    }
    if (strobe_pending_) {
        const double strobe = feedback_phase_ + 1.0 + offset_cycles(strobe_delay_);
        if (strobe < next.phase) {
            next = {strobe, Output::strobe};
        }
    }
    return next;
}

void Divider::cross(Output output) {
    switch (output) {
    case Output::early:
        early_pending_ = false;
        break;
    case Output::strobe:
        strobe_pending_ = false;
        break;
    case Output::feedback:
        feedback_phase_ += ratio();
        count_code_ = m_code_;
        early_pending_ = true;
        strobe_pending_ = true;
        break;
    }
}

}  // namespace velring::model
