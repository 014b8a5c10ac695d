#include "detector.hpp"

namespace velring::model {

namespace {

constexpr std::size_t history_length = 64;
constexpr double never = std::numeric_limits<double>::infinity();

}  // namespace

Detector::Detector(double reset_width) : reset_width_(reset_width) {}

void Detector::reference_edge(double time) {
    if (!up_) {
        up_ = true;
        record(time);
    }
    if (up_ && down_ && reset_at_ == never) {
        reset_at_ = time + reset_width_;
    }
}

void Detector::feedback_edge(double time) {
    if (!down_) {
        down_ = true;
        record(time);
    }
    if (up_ && down_ && reset_at_ == never) {
        reset_at_ = time + reset_width_;
    }
}

void Detector::reset(double time) {
    up_ = false;
    down_ = false;
    reset_at_ = never;
    record(time);
}

void Detector::clear() {
    up_ = false;
    down_ = false;
    reset_at_ = never;
    history_.clear();
}

void Detector::record(double time) {
    history_.push_back({time, up_, down_});
    if (history_.size() > history_length) {
        history_.pop_front();
    }
}

bool Detector::up_at(double time) const {
    for (auto change = history_.rbegin(); change != history_.rend(); ++change) {
        if (change->time <= time) {
            return change->up;
        }
    }
    return false;
}

bool Detector::down_at(double time) const {
    for (auto change = history_.rbegin(); change != history_.rend(); ++change) {
        if (change->time <= time) {
            return change->down;
        }
    }
    return false;
}

}  // namespace velring::model
