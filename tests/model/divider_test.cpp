#include "../common/check.hpp"

#include "divider.hpp"

using namespace velring::model;

namespace {

void sequence_at_n16() {
    // 0.125 ns late strobe and 0.25 ns early lead at 800 MHz are 0.1 and 0.2 cycles
    Divider divider(50e6, 0.25e-9, 0.125e-9);
    divider.start(0.0, 4);
    CHECK(divider.ratio() == 16);

    auto next = divider.next();
    CHECK(next.output == Divider::Output::early);
    CHECK_NEAR(next.phase, 14.8, 1e-12);
    divider.cross(next.output);

    next = divider.next();
    CHECK(next.output == Divider::Output::feedback);
    CHECK_NEAR(next.phase, 16.0, 1e-12);
    divider.cross(next.output);

    next = divider.next();
    CHECK(next.output == Divider::Output::strobe);
    CHECK_NEAR(next.phase, 17.1, 1e-12);
    divider.cross(next.output);

    next = divider.next();
    CHECK(next.output == Divider::Output::early);
    CHECK_NEAR(next.phase, 30.8, 1e-12);
}

void ratio_loaded_at_the_feedback_edge() {
    Divider divider(50e6, 0.0, 0.0);
    divider.start(0.0, 4);
    divider.load(0);
    auto next = divider.next();
    CHECK(next.output == Divider::Output::early);
    CHECK_NEAR(next.phase, 15.0, 1e-12);
    divider.cross(next.output);
    next = divider.next();
    CHECK_NEAR(next.phase, 16.0, 1e-12);
    divider.cross(next.output);
    CHECK(divider.ratio() == 8);
    divider.cross(divider.next().output);
    next = divider.next();
    CHECK(next.output == Divider::Output::early);
    CHECK_NEAR(next.phase, 23.0, 1e-12);
}

}  // namespace

int main() {
    return check::run("model_divider", {{"sequence_at_n16", sequence_at_n16},
                                        {"ratio_loaded_at_the_feedback_edge", ratio_loaded_at_the_feedback_edge}});
}
