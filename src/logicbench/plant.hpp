#pragma once

#include "trace.hpp"

#include <functional>
#include <memory>

namespace velring::logicbench {

// a band table linear in the code, as each case asks for it
struct OscillatorSetup {
    double band0 = 300e6;    // Hz at clk_out, band 0 with vctrl at v_mid
    double step = 17e6;      // Hz a band
    double gain = 100e6;     // Hz/V
    double factor = 1.0;     // multiplies every frequency
    double pinned = -1.0;    // V, vctrl held there whatever the pump does; negative when free
    double reach = -1.0;     // V, fine tuning flat beyond v_mid plus or minus this; negative when linear
    double park = 100e-9;    // s, time constant of vctrl onto v_mid while vctrl_hold is on
    double start = 0.0;      // V, vctrl and the filter at power-up
};

// detector reset and the buffers from the detector and divider into the logic
struct Timing {
    double reset_width = 370e-12;
    double up_delay = 0.0;
    double down_delay = 0.0;
    double early_delay = 0.0;
    double strobe_delay = 0.0;
    double divider_strobe = 0.0;    // fb_strobe one clk_out period after fb_clk, plus this
};

enum Register : int { kCtrl = 0, kBand = 1, kStatus = 2 };

// the logic closed around a loop, seen only at its ports
class Plant {
public:
    static constexpr double kRefPeriod = 20e-9;

    virtual ~Plant() = default;

    virtual double time() const = 0;
    virtual void write(int address, int data) = 0;
    virtual int read(int address) = 0;
    virtual void set_reset(bool asserted) = 0;

    // multiplies every band's frequency from now on, as a drift after calibration
    void set_scale(double scale);
    double scale() const { return scale_; }

    // a frequency pulse of kKickLength that brings every later feedback edge `lead` earlier
    static constexpr double kKickLength = 2e-9;
    void kick(double lead);

    virtual int band() const = 0;
    virtual int m_code() const = 0;
    virtual bool pump_en() const = 0;
    virtual bool vctrl_hold() const = 0;
    virtual bool lock() const = 0;
    virtual bool ref_lost() const = 0;
    virtual double vctrl() const = 0;

    // the detector's UP and DN as the pump sees them
    virtual bool up() const = 0;
    virtual bool down() const = 0;

    // stops once the condition holds after an event, or at the limit; returns whether it held
    bool run_until(const std::function<bool(const Plant&)>& condition, double limit);
    void run(double until) { run_until(nullptr, until); }

    // no reference rising edge from `from` until `until` (never when negative); the edges lie
    // on a grid of one period from the first at one period, so `from` is best kept off it
    void stop_reference(double from, double until);
    double missing_edge() const { return missing_edge_; }

    const Trace& lock_trace() const { return lock_trace_; }
    const Trace& ref_lost_trace() const { return ref_lost_trace_; }
    const Trace& pump_en_trace() const { return pump_en_trace_; }

    // pump_en and DN both high, so the pump pulls vctrl down
    const Trace& pull_down_trace() const { return pull_down_trace_; }

    const Trace& up_trace() const { return up_trace_; }
    const Trace& down_trace() const { return down_trace_; }
    const Trace& vctrl_hold_trace() const { return vctrl_hold_trace_; }

protected:
    virtual void apply_scale(double scale) = 0;
    // runs to the limit, calling after_event after each event and stopping once it returns true
    virtual bool advance(const std::function<bool()>& after_event, double limit) = 0;
    virtual void gap(double from, double until) = 0;

private:
    Trace lock_trace_;
    Trace ref_lost_trace_;
    Trace pump_en_trace_;
    Trace pull_down_trace_;
    Trace up_trace_;
    Trace down_trace_;
    Trace vctrl_hold_trace_{true};
    double missing_edge_ = -1.0;
    double scale_ = 1.0;
};

using PlantFactory = std::function<std::unique_ptr<Plant>(const OscillatorSetup&, const Timing&)>;

}  // namespace velring::logicbench
