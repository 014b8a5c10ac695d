#pragma once

#include <string>

namespace velring::loopbench {

// .param lines for benches/loop.sp
struct LoopRun {
    int band = 32;
    double vctrl_start = 0.65;
    double band_line_start = 0.0;      // volts on the band line (xtop.vbn) at the start, 0 for its operating point
    double reference_delay = 100e-9;   // first reference edge at the source
    double min_stop = 0.6e-6;
    double stop = 1.6e-6;
    double max_step = 25e-12;
    double supply_step = 0.0;          // volts, once lock has held
    double after_step = 0.0;           // run length after the supply step
    bool logic = false;                // control logic in Icarus in place of the tie cells
    double handover = 0.0;             // the logic leaves its pre-roll for the real signals
    int decide_edge = 0;               // reference edge of the run, from 1, on which a count is used
};
std::string loop_parameters(const LoopRun& run);

// .param lines for benches/loop_oscillator.sp
struct OscillatorRun {
    int band = 32;
    double first_vctrl = 0.65;
    double vctrl_step = 0.1;
    int points = 1;
    double stop = 30e-9;
};
std::string oscillator_parameters(const OscillatorRun& run);

}  // namespace velring::loopbench
