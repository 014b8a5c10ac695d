#pragma once

#include <deque>
#include <limits>

namespace velring::model {

// tri-state detector: the reference edge sets up, the feedback edge sets dn, and both clear
// reset_width after the second of them
class Detector {
public:
    explicit Detector(double reset_width);

    void reference_edge(double time);
    void feedback_edge(double time);

    // time of the pending reset, infinity when none
    double reset_time() const { return reset_at_; }
    void reset(double time);

    bool up() const { return up_; }
    bool down() const { return down_; }

    // levels as they were at an earlier time, for delayed taps
    bool up_at(double time) const;
    bool down_at(double time) const;

    void clear();

private:
    struct Change {
        double time;
        bool up;
        bool down;
    };
    void record(double time);

    double reset_width_;
    bool up_ = false;
    bool down_ = false;
    double reset_at_ = std::numeric_limits<double>::infinity();
    std::deque<Change> history_;
};

}  // namespace velring::model
