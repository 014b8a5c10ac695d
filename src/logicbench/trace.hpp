#pragma once

#include <stdexcept>
#include <vector>

namespace velring::logicbench {

struct TraceError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// the changes of one logic output over a run
class Trace {
public:
    explicit Trace(bool initial = false) : initial_(initial) {}

    // keeps changes only; throws TraceError when time runs backwards
    void record(double time, bool value);

    bool value_at(double time) const;

    // first rising (falling) change at or after the time, negative when there is none
    double first_rise(double after) const;
    double first_fall(double after) const;

    // last falling change at or before the time, negative when there is none
    double last_fall(double before) const;

    // longest stretch spent high inside [start, end]; throws TraceError when end < start
    double longest_high(double start, double end) const;

    // time spent high inside [start, end]; throws TraceError when end < start
    double total_high(double start, double end) const;

    bool ever_high(double start, double end) const;
    int rises(double start, double end) const;

    // every pulse that rises and falls inside [start, end]
    struct Pulse {
        double rise;
        double fall;
    };
    std::vector<Pulse> pulses(double start, double end) const;

private:
    struct Change {
        double time;
        bool value;
    };

    bool initial_;
    std::vector<Change> changes_;
};

// feedback lead of each detector cycle inside [start, end], the UP rise less the DN rise of the
// two pulses that the detector's reset ends together (positive when the feedback edge comes
// first); throws TraceError when a pulse has no partner
std::vector<double> detector_leads(const Trace& up, const Trace& down, double start, double end);

}  // namespace velring::logicbench
