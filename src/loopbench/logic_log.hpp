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

// a change of up or dn as the logic saw it
struct PulseEdge {
    double time = 0.0;
    bool high = false;
};

// the pre-roll on the wrapper's own clock, the status at the handover, and what followed on the
// real signals
struct LogicLog {
    std::vector<LogicStatus> preroll;
    LogicStatus handover;
    std::vector<LogicStatus> run;
    std::vector<WindowUse> windows;
    std::vector<StrobeSample> strobes;
    std::vector<double> earlies;          // rising fb_early
    std::vector<PulseEdge> up_edges;      // up and dn are low at the handover
    std::vector<PulseEdge> dn_edges;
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

// Time from a sample to the nearest edge of the sampled pulse, negative when the sample is bad.
// An edge that moved by more than the margin would turn the sample over.
struct Margin {
    double value = 0.0;
    double strobe = 0.0;   // the strobe that the sample judged
};

// smallest margin of each sample of the lock detector over every strobe of the log
struct StrobeMargins {
    Margin early_up;    // up at the fb_early before the strobe
    Margin strobe_up;   // up at fb_strobe
    Margin strobe_dn;   // dn at fb_strobe
};

// throws when a sample has no pulse edge on either side, when a strobe's logged sample disagrees
// with the edges around it, or without a strobe, an fb_early, an up or a dn edge
StrobeMargins strobe_margins(const LogicLog& log);

}  // namespace velring::loopbench
