#include "plant.hpp"

#include "bands.hpp"

namespace velring::logicbench {

bool Plant::run_until(const std::function<bool(const Plant&)>& condition, double limit)
{
    const auto after_event = [&]() {
        lock_trace_.record(time(), lock());
        ref_lost_trace_.record(time(), ref_lost());
        pump_en_trace_.record(time(), pump_en());
        pull_down_trace_.record(time(), pump_en() && down());
        up_trace_.record(time(), up());
        down_trace_.record(time(), down());
        vctrl_hold_trace_.record(time(), vctrl_hold());
        return condition && condition(*this);
    };
    if (after_event()) {
        return true;
    }
    return advance(after_event, limit);
}

void Plant::set_scale(double scale)
{
    scale_ = scale;
    apply_scale(scale);
}

void Plant::kick(double lead)
{
    const double scale = scale_;
    apply_scale(scale * (1.0 + lead / kKickLength));
    run(time() + kKickLength);
    apply_scale(scale);
}

void Plant::stop_reference(double from, double until)
{
    missing_edge_ = first_edge_from(from, kRefPeriod);
    gap(from, until);
}

}  // namespace velring::logicbench
