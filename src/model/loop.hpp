#pragma once

#include <deque>
#include <functional>
#include <limits>
#include <memory>
#include <optional>
#include <vector>

#include "charge_pump.hpp"
#include "detector.hpp"
#include "divider.hpp"
#include "logic.hpp"
#include "loop_filter.hpp"
#include "meas.hpp"
#include "oscillator.hpp"
#include "parameters.hpp"

namespace velring::model {

// codes held fixed when the loop runs without the logic
struct Controls {
    int band = 32;
    int m_code = 4;
    bool pump_enabled = true;
    bool vctrl_hold = false;
};

// extra delay from the detector and the divider to the logic's inputs
struct Delays {
    double up = 0.0;
    double down = 0.0;
    double early = 0.0;
    double strobe = 0.0;
};

struct PhasePoint {
    double time;
    double phase;     // output cycles since the start
};

struct Recording {
    std::vector<double> reference_edges;
    std::vector<double> feedback_edges;
    std::vector<PhasePoint> phase;    // at every reference edge
};

class Loop {
public:
    static constexpr double never = std::numeric_limits<double>::infinity();

    // closed around the Verilated velring_ctrl, from power-up with the filter discharged
    explicit Loop(const Parameters& parameters, double reference_frequency = 50e6);

    // without the logic, the codes fixed
    Loop(const Parameters& parameters, const Controls& controls, double reference_frequency = 50e6);

    ~Loop();
    Loop(const Loop&) = delete;
    Loop& operator=(const Loop&) = delete;

    // state before the run
    void set_filter(double vctrl, double v1);
    void set_output_phase(double cycles);
    void set_first_reference_edge(double time);

    // stimulus, applied at the present time
    void set_reset(bool asserted);
    void write_register(int address, int data);
    int read_register(int address);
    void stop_reference(double from, double until = never);
    void add_reference_edge(double time);
    void set_tuning(double scale, double shift);
    void pin_vctrl(double vctrl);
    void release_vctrl();
    void set_delays(const Delays& delays);
    void set_controls(const Controls& controls);

    // extra events every `interval` that change nothing, so that a stop predicate can watch the
    // continuous state between edges; zero turns them off
    void set_observation_interval(double interval);

    // run to a time, or until `stop` holds after an event; true when it stopped early
    void run_until(double time);
    bool run_until(double time, const std::function<bool(const Loop&)>& stop);

    // observation
    double time() const { return time_; }
    double vctrl() const { return vctrl_; }
    double v1() const { return v1_; }
    double frequency() const { return oscillator_.frequency(); }
    double output_phase() const { return oscillator_.phase(); }
    int band() const { return band_; }
    int m_code() const { return m_code_; }
    bool pump_enabled() const { return pump_enabled_; }
    bool vctrl_hold() const { return vctrl_hold_; }
    bool lock() const;
    bool reference_lost() const;
    bool up() const { return detector_.up(); }
    bool down() const { return detector_.down(); }
    bool cal_done();
    bool cal_fail();
    bool bus_busy() const { return !writes_.empty(); }
    double reference_period() const { return period_; }
    int ratio() const { return divider_.ratio(); }

    const Recording& recording() const { return recording_; }
    std::vector<meas::DetectorSample> detector_errors() const;
    void keep_recording(bool on) { recording_on_ = on; }

private:
    enum class Tap { early, strobe };
    struct Pending {
        double time;
        Tap tap;
    };
    struct Write {
        int address;
        int data;
    };

    void power_up();
    void advance(double time);
    void refresh();
    void apply_logic();
    void feed_detector_to_logic(double time);
    void clock_tap(Tap tap, double time);
    void reference_rise();
    void step_bus();
    double next_reference_rise(double after) const;
    double grid_reference_rise(double after) const;
    double upcoming_reference() const;
    bool reference_running(double time) const;

    Parameters parameters_;
    double reference_frequency_;
    double period_;
    LoopFilter filter_;
    ChargePump pump_;
    Oscillator oscillator_;
    Divider divider_;
    Detector detector_;
    std::unique_ptr<Logic> logic_;

    double time_ = 0.0;
    double vctrl_ = 0.0;
    double v1_ = 0.0;
    Trajectory trajectory_;
    std::optional<double> pinned_;

    int band_ = 32;
    int m_code_ = 4;
    bool pump_enabled_ = false;
    bool vctrl_hold_ = true;

    double reference_origin_ = 0.0;
    double last_reference_ = -never;
    double reference_rise_ = 0.0;
    double reference_fall_ = never;
    std::vector<std::pair<double, double>> gaps_;
    std::vector<double> extra_edges_;
    double observation_interval_ = 0.0;
    double next_observation_ = never;
    Delays delays_;
    std::deque<Pending> pending_;
    std::deque<Write> writes_;
    int bus_phase_ = 0;

    Recording recording_;
    bool recording_on_ = true;
};

// phase-step response without the logic: band fixed, pump on, M = 8, started from the filter
// voltages and the first detector error of a transistor run
struct StepStart {
    int band = 32;
    double vctrl = 0.65;
    double v1 = 0.65;
    double first_error = 2e-9;      // fb edge minus ref edge, positive when the reference leads
    double duration = 3e-6;

    // scale the band table so that the start runs exactly at N fref, as a transistor run
    // started at its own lock point does
    bool on_frequency = false;
};

struct StepResponse {
    std::vector<meas::DetectorSample> errors;
    std::vector<PhasePoint> phase;  // output cycles, at every reference edge
    double frequency = 0.0;         // output frequency at the start, before any scaling
    double scale = 1.0;             // applied to the band table
};

StepResponse phase_step(const Parameters& parameters, const StepStart& start,
                        double reference_frequency = 50e6);

}  // namespace velring::model
