#pragma once

#include <filesystem>
#include <istream>
#include <string>
#include <vector>

namespace velring::loopbench {

// one line of the loop wrapper's state log
struct LogicStatus {
    double time = 0.0;
    std::string state;
    bool lock = false;
    bool ref_lost = false;
    int band = 0;
};

struct WindowUse {
    double time = 0.0;
    int count = 0;
};

// a strobe is bad with up or dn high at it, or up high at the fb_early before it
struct StrobeSample {
    double time = 0.0;
    bool up = false;
    bool dn = false;
    bool early_up = false;
    bool bad() const { return up || dn || early_up; }
};

// the pre-roll on the wrapper's own clock, the status at the handover, and what followed on the
// real signals
struct LogicLog {
    std::vector<LogicStatus> preroll;
    LogicStatus handover;
    std::vector<LogicStatus> run;
    std::vector<WindowUse> windows;
    std::vector<StrobeSample> strobes;
};

// throws on a missing header, an unknown or malformed line, times that fall back, a fault that
// the wrapper reported, or anything but exactly one handover after the pre-roll
LogicLog parse_logic_log(std::istream& in, const std::string& source);
LogicLog read_logic_log(const std::filesystem::path& path);

struct LockLow {
    double fell = 0.0;
    double rose = 0.0;   // the end of the run if lock stayed low
    bool back = false;
};

struct LogicSummary {
    LogicStatus at_step;                  // in force when the supply stepped
    std::vector<LogicStatus> states;      // the handover's state and every change of state after it
    std::vector<LockLow> lock_low;        // from the handover to the end
    double low_time = 0.0;
    double longest_low = 0.0;
    std::vector<LogicStatus> band_changes;
    bool ref_lost_raised = false;
    int strobes = 0;
    int bad_strobes = 0;
    int longest_bad_run = 0;
    double first_bad = 0.0;               // 0 with no bad strobe
};

// the run from the handover to `end`, with the supply step at `step`
LogicSummary summarize_logic(const LogicLog& log, double step, double end);

}  // namespace velring::loopbench
