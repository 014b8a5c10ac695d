#include "trace.hpp"

#include <cmath>
#include <cstdio>
#include <limits>
#include <string>

using velring::logicbench::Trace;
using velring::logicbench::TraceError;

namespace {

bool near(double value, double expected)
{
    return std::fabs(value - expected) <= 1e-15 + 1e-9 * std::fabs(expected);
}

int expect(bool condition, const char* what)
{
    if (!condition) {
        std::printf("failed: %s\n", what);
        return 1;
    }
    return 0;
}

template <typename F>
int expect_throw(F f, const char* what)
{
    try {
        f();
    } catch (const TraceError&) {
        return 0;
    }
    std::printf("no error: %s\n", what);
    return 1;
}

}  // namespace

int main(int argc, char** argv)
{
    const std::string name = argc > 1 ? argv[1] : "";
    int failures = 0;

    if (name == "pulse") {
        // one pulse from 3 to 5 ns; a swapped edge would read 2 ns low instead
        Trace trace;
        trace.record(1e-9, false);
        trace.record(3e-9, true);
        trace.record(5e-9, false);
        failures += expect(near(trace.longest_high(0.0, 10e-9), 2e-9), "pulse width 2 ns");
        failures += expect(near(trace.first_rise(0.0), 3e-9), "rise at 3 ns");
        failures += expect(near(trace.first_fall(0.0), 5e-9), "fall at 5 ns");
        failures += expect(trace.first_rise(4e-9) < 0.0, "no rise after 4 ns");
        failures += expect(near(trace.last_fall(10e-9), 5e-9), "last fall at 5 ns");
        failures += expect(trace.last_fall(4e-9) < 0.0, "no fall before 4 ns");
        failures += expect(trace.value_at(4e-9) && !trace.value_at(6e-9), "levels");
        failures += expect(trace.rises(0.0, 10e-9) == 1, "one rise");
        failures += expect(!trace.ever_high(6e-9, 10e-9), "low after the pulse");
    } else if (name == "two_pulses_longer_first" || name == "two_pulses_longer_last") {
        const bool first = name == "two_pulses_longer_first";
        Trace trace;
        trace.record(1e-9, true);
        trace.record(first ? 5e-9 : 2e-9, false);
        trace.record(6e-9, true);
        trace.record(first ? 7e-9 : 10e-9, false);
        failures += expect(near(trace.longest_high(0.0, 20e-9), 4e-9), "longest pulse 4 ns");
        failures += expect(near(trace.total_high(0.0, 20e-9), 5e-9), "both pulses 5 ns");
        failures += expect(near(trace.total_high(1.5e-9, 6.5e-9), (first ? 4e-9 : 1e-9)),
                           "clipped at both ends");
        failures += expect(trace.rises(0.0, 20e-9) == 2, "two rises");
    } else if (name == "high_at_end") {
        // a pulse still high at the end of the interval counts up to the end
        Trace trace;
        trace.record(2e-9, true);
        failures += expect(near(trace.longest_high(0.0, 7e-9), 5e-9), "open pulse 5 ns");
        failures += expect(near(trace.longest_high(3e-9, 7e-9), 4e-9), "clipped at the start");
    } else if (name == "backwards") {
        Trace trace;
        trace.record(5e-9, true);
        failures += expect_throw([&] { trace.record(4e-9, false); }, "time backwards");
    } else if (name == "not_a_number") {
        Trace trace;
        failures += expect_throw(
            [&] { trace.record(std::numeric_limits<double>::quiet_NaN(), true); }, "nan time");
    } else if (name == "reversed_interval") {
        Trace trace;
        trace.record(1e-9, true);
        failures += expect_throw([&] { trace.longest_high(5e-9, 1e-9); }, "end before start");
        failures += expect_throw([&] { trace.total_high(5e-9, 1e-9); }, "total, end before start");
    } else if (name == "leads_feedback_first" || name == "leads_reference_first") {
        // two cycles of unequal phase, 1.2 and 0.3 ns, in either order, reset 0.36 ns after the
        // later edge; a swapped edge or sign would read the other way round
        const bool feedback = name == "leads_feedback_first";
        const double sign = feedback ? 1.0 : -1.0;
        const double first[] = {1.2e-9, 0.3e-9};
        Trace up;
        Trace down;
        for (int k = 0; k < 2; ++k) {
            const double lead = first[feedback ? k : 1 - k];
            const double edge = 20e-9 * (k + 1);
            const double up_rise = feedback ? edge + lead : edge;
            const double down_rise = feedback ? edge : edge + lead;
            const double reset = edge + lead + 0.36e-9;
            up.record(up_rise, true);
            down.record(down_rise, true);
            up.record(reset, false);
            down.record(reset, false);
        }
        const std::vector<double> leads = velring::logicbench::detector_leads(up, down, 0.0, 100e-9);
        failures += expect(leads.size() == 2, "two cycles");
        if (leads.size() == 2) {
            failures += expect(near(leads[0], sign * first[feedback ? 0 : 1]), "first cycle");
            failures += expect(near(leads[1], sign * first[feedback ? 1 : 0]), "second cycle");
        }
    } else if (name == "leads_missing_up") {
        // a DN pulse with no UP pulse beside it is not a detector cycle
        Trace up;
        Trace down;
        down.record(20e-9, true);
        down.record(21.5e-9, false);
        failures += expect_throw([&] { velring::logicbench::detector_leads(up, down, 0.0, 100e-9); },
                                 "DN alone");
        up.record(21e-9, true);
        up.record(22.5e-9, false);
        failures += expect_throw([&] { velring::logicbench::detector_leads(up, down, 0.0, 100e-9); },
                                 "resets 1 ns apart");
    } else {
        std::printf("unknown test '%s'\n", name.c_str());
        return 2;
    }
    return failures == 0 ? 0 : 1;
}
