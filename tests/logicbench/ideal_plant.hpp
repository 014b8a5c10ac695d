#pragma once

#include "plant.hpp"

#include <cstdint>
#include <deque>
#include <memory>
#include <queue>
#include <vector>

class Vvelring_ctrl;
class VerilatedContext;

namespace velring::logicbench {

// a stand-in for the loop model: bands linear in the code, a constant fine gain, an ideal pump
// of m + 4 units of 7.5 uA, the plan's filter, and ideal /2, /M and detector
class IdealPlant : public Plant {
public:
    IdealPlant(const OscillatorSetup& setup, const Timing& timing);
    ~IdealPlant() override;
    IdealPlant(const IdealPlant&) = delete;
    IdealPlant& operator=(const IdealPlant&) = delete;

    double time() const override { return time_; }
    void write(int address, int data) override;
    int read(int address) override;
    void set_reset(bool asserted) override;

    int band() const override;
    int m_code() const override;
    bool pump_en() const override;
    bool vctrl_hold() const override;
    bool lock() const override;
    bool ref_lost() const override;
    double vctrl() const override { return vctrl_; }
    bool up() const override { return up_; }
    bool down() const override { return down_; }

    double frequency() const;

protected:
    void apply_scale(double scale) override { scale_ = scale; }
    bool advance(const std::function<bool()>& after_event, double limit) override;
    void gap(double from, double until) override;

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
    void step_analog(double until);
    void filter(double dt);
    void oscillator_edge();
    void detector_reference();
    void detector_feedback();
    void detector_check();

    OscillatorSetup setup_;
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

    // register port
    std::deque<Write> writes_;
    bool apb_active_ = false;

    // oscillator, divider, filter
    double phase_ = 0.0;
    int count_ = 0;
    int ratio_ = 16;
    double vctrl_ = 0.65;
    double v1_ = 0.65;
    double scale_ = 1.0;

    // detector
    bool up_ = false;
    bool down_ = false;
    bool resetting_ = false;
};

std::unique_ptr<Plant> make_ideal_plant(const OscillatorSetup& setup, const Timing& timing);

}  // namespace velring::logicbench
