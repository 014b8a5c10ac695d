#include "../common/check.hpp"

#include <cmath>

#include "runs.hpp"

using namespace velring::model;

namespace {

void cold_start_at_n16() {
    const ColdStart start = cold_start(nominal_parameters(), 16);
    CHECK(start.locked);
    CHECK(start.band >= 44 && start.band <= 46);
    CHECK(start.vctrl > window_low && start.vctrl < window_high);
    CHECK_NEAR(start.frequency, 800e6, 10e3);
    CHECK(!start.cal_fail);
}

void cold_start_at_n8() {
    const ColdStart start = cold_start(nominal_parameters(), 8);
    CHECK(start.locked);
    CHECK(start.band >= 4 && start.band <= 6);
    CHECK_NEAR(start.frequency, 400e6, 10e3);
}

// a park a quarter slower than at ss_hot, from a discharged filter, has left less than a tenth of
// a 13.9 MHz band step at 161 MHz/V (8.6 mV) when the first count begins
void cold_start_waits_for_the_park() {
    Parameters parameters = nominal_parameters();
    parameters.park_time_constant = 1.6e-6;
    const ColdStart start = cold_start(parameters, 16);
    const double wait = (settle_cycles + first_count_wait) / 50e6;
    CHECK(start.park_error < 0.0);
    CHECK_NEAR(start.park_error, -parameters.v_mid * std::exp(-wait / parameters.park_time_constant), 1.5e-3);
    CHECK(std::abs(start.park_error) < 8.6e-3);
    CHECK(start.locked);
    CHECK(start.band >= 44 && start.band <= 46);
}

void registers_through_the_bus() {
    Loop loop(nominal_parameters());
    start_from_reset(loop, 12);
    CHECK(loop.bus_busy());
    CHECK_THROWS_AS(loop.read_register(0), std::logic_error);
    loop.run_until(loop.time() + 100e-9);
    CHECK(!loop.bus_busy());
    CHECK((loop.read_register(0) & 0xf) == (1 | (2 << 1)));
    loop.run_until(loop.time() + 5e-6);
    CHECK(loop.m_code() == 2);
    CHECK(loop.ratio() == 12);
}

void range_that_cannot_reach() {
    Loop loop(nominal_parameters());
    loop.set_tuning(0.4, 0.0);
    start_from_reset(loop, 16);
    const bool locked = loop.run_until(300e-6, [](const Loop& running) { return running.lock(); });
    CHECK(!locked);
    CHECK(loop.cal_fail());
    CHECK(!loop.pump_enabled());
}

void reference_loss_in_lock() {
    for (double drift : {1.01, 0.99}) {
        const LossResult result = reference_loss(nominal_parameters(), {16, true, drift, 0});
        CHECK(result.reached);
        CHECK(result.flagged);
        CHECK(result.flag_periods > 0.0 && result.flag_periods <= 2.0);
        CHECK(result.drift_pct > 0.05 && result.drift_pct < 5.0);
    }
}

// the feedback leading the first missing edge by a few ns is where a held DN does most harm
void reference_loss_in_acquire() {
    for (int slip : {16, 76}) {
        for (double drift : {1.01, 0.99}) {
            const LossResult result = reference_loss(nominal_parameters(), {8, false, drift, slip});
            CHECK(result.reached);
            CHECK(result.flagged);
            CHECK(result.flag_periods > 0.0 && result.flag_periods <= 2.0);
            CHECK(result.drift_pct >= 0.0 && result.drift_pct < 5.0);
        }
    }
}

}  // namespace

int main() {
    return check::run("model_closed_loop", {{"cold_start_at_n16", cold_start_at_n16},
                                            {"cold_start_at_n8", cold_start_at_n8},
                                            {"cold_start_waits_for_the_park", cold_start_waits_for_the_park},
                                            {"registers_through_the_bus", registers_through_the_bus},
                                            {"range_that_cannot_reach", range_that_cannot_reach},
                                            {"reference_loss_in_lock", reference_loss_in_lock},
                                            {"reference_loss_in_acquire", reference_loss_in_acquire}});
}
