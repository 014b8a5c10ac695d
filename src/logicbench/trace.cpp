#include "trace.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace velring::logicbench {

void Trace::record(double time, bool value)
{
    if (!std::isfinite(time)) {
        throw TraceError("trace: time is not a number");
    }
    if (!changes_.empty() && time < changes_.back().time) {
        throw TraceError("trace: time runs backwards");
    }
    if (value_at(time) == value) {
        return;
    }
    changes_.push_back({time, value});
}

bool Trace::value_at(double time) const
{
    bool value = initial_;
    for (const auto& change : changes_) {
        if (change.time > time) {
            break;
        }
        value = change.value;
    }
    return value;
}

double Trace::first_rise(double after) const
{
    for (const auto& change : changes_) {
        if (change.time >= after && change.value) {
            return change.time;
        }
    }
    return -1.0;
}

double Trace::first_fall(double after) const
{
    for (const auto& change : changes_) {
        if (change.time >= after && !change.value) {
            return change.time;
        }
    }
    return -1.0;
}

double Trace::last_fall(double before) const
{
    double found = -1.0;
    for (const auto& change : changes_) {
        if (change.time > before) {
            break;
        }
        if (!change.value) {
            found = change.time;
        }
    }
    return found;
}

double Trace::longest_high(double start, double end) const
{
    if (!(end >= start)) {
        throw TraceError("trace: interval ends before it starts");
    }
    double longest = 0.0;
    bool high = value_at(start);
    double since = start;
    for (const auto& change : changes_) {
        if (change.time <= start) {
            continue;
        }
        if (change.time >= end) {
            break;
        }
        if (high && !change.value) {
            longest = std::max(longest, change.time - since);
        }
        if (!high && change.value) {
            since = change.time;
        }
        high = change.value;
    }
    if (high) {
        longest = std::max(longest, end - since);
    }
    return longest;
}

double Trace::total_high(double start, double end) const
{
    if (!(end >= start)) {
        throw TraceError("trace: interval ends before it starts");
    }
    double total = 0.0;
    bool high = value_at(start);
    double since = start;
    for (const auto& change : changes_) {
        if (change.time <= start) {
            continue;
        }
        if (change.time >= end) {
            break;
        }
        if (high && !change.value) {
            total += change.time - since;
        }
        if (!high && change.value) {
            since = change.time;
        }
        high = change.value;
    }
    if (high) {
        total += end - since;
    }
    return total;
}

bool Trace::ever_high(double start, double end) const
{
    return longest_high(start, end) > 0.0 || value_at(start);
}

std::vector<Trace::Pulse> Trace::pulses(double start, double end) const
{
    if (!(end >= start)) {
        throw TraceError("trace: interval ends before it starts");
    }
    std::vector<Pulse> found;
    double rise = -1.0;
    for (const auto& change : changes_) {
        if (change.time < start) {
            continue;
        }
        if (change.time > end) {
            break;
        }
        if (change.value) {
            rise = change.time;
        } else if (rise >= 0.0) {
            found.push_back({rise, change.time});
            rise = -1.0;
        }
    }
    return found;
}

int Trace::rises(double start, double end) const
{
    int count = 0;
    for (const auto& change : changes_) {
        if (change.time >= start && change.time <= end && change.value) {
            ++count;
        }
    }
    return count;
}

std::vector<double> detector_leads(const Trace& up, const Trace& down, double start, double end)
{
    // the two resets differ by no more than a gate delay
    constexpr double together = 50e-12;

    const std::vector<Trace::Pulse> ups = up.pulses(start, end);
    const std::vector<Trace::Pulse> downs = down.pulses(start, end);
    if (ups.size() != downs.size()) {
        throw TraceError("detector: " + std::to_string(ups.size()) + " UP pulses against " +
                         std::to_string(downs.size()) + " DN pulses");
    }
    std::vector<double> leads;
    for (std::size_t k = 0; k < ups.size(); ++k) {
        if (std::fabs(ups[k].fall - downs[k].fall) > together) {
            throw TraceError("detector: UP and DN pulses do not end together");
        }
        leads.push_back(ups[k].rise - downs[k].rise);
    }
    return leads;
}

}  // namespace velring::logicbench
