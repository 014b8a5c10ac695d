#pragma once

namespace velring::model {

// /2 then /M as a count of output phase crossings: fb_clk every 2M cycles, fb_strobe one cycle
// after it and fb_early one cycle before it, each with its own offset in seconds
class Divider {
public:
    enum class Output { early, feedback, strobe };
    struct Crossing {
        double phase;
        Output output;
    };

    Divider(double reference_frequency, double early_lead, double strobe_delay);

    // the last feedback edge at this output phase
    void start(double phase, int m_code);

    // m = M - 4 is loaded at each feedback edge for the count that follows
    void load(int m_code) { m_code_ = m_code; }

    Crossing next() const;
    void cross(Output output);

    int ratio() const { return 2 * (count_code_ + 4); }

private:
    double offset_cycles(double seconds) const;

    double reference_frequency_;
    double early_lead_;
    double strobe_delay_;
    int m_code_ = 4;
    int count_code_ = 4;
    double feedback_phase_ = 0.0;
    bool early_pending_ = true;
    bool strobe_pending_ = false;
};

}  // namespace velring::model
