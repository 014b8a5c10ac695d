#include "plant.hpp"

#include <cmath>

namespace velring::logicbench {

bool Plant::run_until(const std::function<bool(const Plant&)>& condition, double limit)
{
    const auto after_event = [&]() {
        lock_trace_.record(time(), lock());
        ref_lost_trace_.record(time(), ref_lost());
        pump_en_trace_.record(time(), pump_en());
        return condition && condition(*this);
    };
    if (after_event()) {
        return true;
    }
    return advance(after_event, limit);
}

void Plant::stop_reference(double from, double until)
{
    missing_edge_ = std::max(1.0, std::ceil(from / kRefPeriod - 1e-9)) * kRefPeriod;
    gap(from, until);
}

}  // namespace velring::logicbench
