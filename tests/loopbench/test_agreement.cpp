#include <cmath>
#include <limits>
#include <stdexcept>
#include <vector>

#include "agreement.hpp"
#include "check.hpp"
#include "decks.hpp"

using namespace velring::loopbench;
using velring::meas::DetectorSample;

namespace {

// 2 ns step ringing down with a 0.4 ns undershoot and a 30 ps offset
std::vector<DetectorSample> ringing(double sign) {
    std::vector<DetectorSample> samples;
    for (int k = 0; k < 60; ++k) {
        const double t = 20e-9 * k;
        const double error = 30e-12 + (2e-9 - 30e-12) * std::exp(-t / 150e-9) * std::cos(t / 100e-9);
        samples.push_back({t, sign * error});
    }
    return samples;
}

void peak(const std::string&) {
    for (double sign : {1.0, -1.0}) {
        const auto samples = ringing(sign);
        double lowest = 1.0;
        for (const auto& sample : samples) lowest = std::min(lowest, sign * sample.error);
        check_close(output_peak(samples), 2e-9 - lowest, 1e-15, "peak with undershoot");
        CHECK(output_peak(samples) > 2.2e-9);
    }

    check_close(output_peak({{0.0, 1e-9}, {20e-9, 0.2e-9}, {40e-9, 0.5e-9}}), 0.8e-9, 1e-18,
                "largest in the middle");
    check_close(output_peak({{0.0, 1e-9}, {20e-9, 0.5e-9}, {40e-9, 0.2e-9}}), 0.8e-9, 1e-18,
                "largest at the end");
}

void percent(const std::string&) {
    check_close(percent_error(120.0, 100.0), 20.0, 1e-12, "model high");
    check_close(percent_error(80.0, 100.0), 20.0, 1e-12, "model low");
    check_close(percent_error(100.0, 80.0), 25.0, 1e-12, "share of the transistor figure");
    check_close(percent_error(-1.5e-9, -1e-9), 50.0, 1e-9, "negative figures");
}

void garbled(const std::string&) {
    const double nan = std::numeric_limits<double>::quiet_NaN();
    check_throws<std::runtime_error>([] { output_peak({}); }, "no samples");
    check_throws<std::runtime_error>([] { output_peak({{0.0, 1e-9}}); }, "one sample");
    check_throws<std::runtime_error>([&] { output_peak({{0.0, 1e-9}, {20e-9, nan}}); }, "nan error");
    check_throws<std::runtime_error>([] { percent_error(1.0, 0.0); }, "zero transistor figure");
    check_throws<std::runtime_error>([&] { percent_error(nan, 1.0); }, "nan model figure");
    check_throws<std::runtime_error>([&] { percent_error(1.0, nan); }, "nan transistor figure");
}

void parameters(const std::string&) {
    LoopRun run;
    run.band = 34;
    run.vctrl_start = 0.608;
    run.reference_delay = 16.8246e-9;
    run.min_stop = 0.6e-6;
    run.stop = 1.6e-6;
    run.max_step = 25e-12;
    CHECK(loop_parameters(run) ==
          ".param band=34 vctrl0=0.608 band_line=0 vbn0=0\n.param t_ref=1.68246e-08 t_min=6e-07 t_stop=1.6e-06 t_step=2.5e-11\n"
          ".param dvdd=0 t_after=0\n.param logic=0 handover_ps=0 decide_edge=0\n");
    run.supply_step = -0.06;
    run.after_step = 0.8e-6;
    CHECK(loop_parameters(run) ==
          ".param band=34 vctrl0=0.608 band_line=0 vbn0=0\n.param t_ref=1.68246e-08 t_min=6e-07 t_stop=1.6e-06 t_step=2.5e-11\n"
          ".param dvdd=-0.06 t_after=8e-07\n.param logic=0 handover_ps=0 decide_edge=0\n");

    // handover and decision edge as whole numbers for the control section
    run.logic = true;
    run.handover = 13.8246e-9;
    run.decide_edge = 47;
    CHECK(loop_parameters(run) ==
          ".param band=34 vctrl0=0.608 band_line=0 vbn0=0\n.param t_ref=1.68246e-08 t_min=6e-07 t_stop=1.6e-06 t_step=2.5e-11\n"
          ".param dvdd=-0.06 t_after=8e-07\n.param logic=1 handover_ps=13825 decide_edge=47\n");
    run.decide_edge = 3;
    check_throws<std::runtime_error>([&] { loop_parameters(run); }, "decision before edge 4");
    run.decide_edge = 257;
    check_throws<std::runtime_error>([&] { loop_parameters(run); }, "decision after edge 256");
    run.decide_edge = 256;
    loop_parameters(run);
    run.handover = 17e-9;
    check_throws<std::runtime_error>([&] { loop_parameters(run); }, "handover after the reference");
    run.reference_delay = 2e-6;
    run.handover = 1.2e-6;
    check_throws<std::runtime_error>([&] { loop_parameters(run); }, "handover of seven digits in ps");
    run.reference_delay = 16.8246e-9;
    run.handover = 0.0;
    check_throws<std::runtime_error>([&] { loop_parameters(run); }, "no handover");

    // the band line where an earlier run left it
    run.logic = false;
    run.band_line_start = 0.41837;
    CHECK(loop_parameters(run) ==
          ".param band=34 vctrl0=0.608 band_line=1 vbn0=0.41837\n.param t_ref=1.68246e-08 t_min=6e-07 t_stop=1.6e-06 "
          "t_step=2.5e-11\n.param dvdd=-0.06 t_after=8e-07\n.param logic=0 handover_ps=0 decide_edge=0\n");
    run.band_line_start = -0.1;
    check_throws<std::runtime_error>([&] { loop_parameters(run); }, "negative band line");
    run.band_line_start = 2.5;
    check_throws<std::runtime_error>([&] { loop_parameters(run); }, "band line above any supply");
    run.logic = false;
    run.after_step = 0.0;
    check_throws<std::runtime_error>([&] { loop_parameters(run); }, "supply step with no run after it");
    run.supply_step = 0.0;
    run.band = 64;
    check_throws<std::runtime_error>([&] { loop_parameters(run); }, "band out of range");
    run.band = 34;
    run.stop = 0.5e-6;
    check_throws<std::runtime_error>([&] { loop_parameters(run); }, "stop before the earliest end");

    OscillatorRun oscillator;
    oscillator.band = 0;
    oscillator.first_vctrl = 0.45;
    oscillator.vctrl_step = 0.1;
    oscillator.points = 5;
    oscillator.stop = 30e-9;
    CHECK(oscillator_parameters(oscillator) == ".param band=0 v_first=0.45 v_step=0.1 points=5 t_stop=3e-08\n");
    oscillator.points = 0;
    check_throws<std::runtime_error>([&] { oscillator_parameters(oscillator); }, "no points");
}

}  // namespace

int main(int argc, char** argv) {
    return run_case(argc, argv,
                    {{"peak", peak}, {"percent", percent}, {"garbled", garbled}, {"parameters", parameters}});
}
