#include "decks.hpp"

#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace velring::loopbench {

namespace {

std::string number(double value) {
    if (!std::isfinite(value)) throw std::runtime_error("deck parameter is not finite");
    char text[40];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

void check_band(int band) {
    if (band < 0 || band > 63) throw std::runtime_error("band " + std::to_string(band) + " is not 0 to 63");
}

// the deck hands these to iverilog through its control section, which prints numbers of more
// than six digits with an exponent
std::string logic_parameters(const LoopRun& run) {
    // the deck's .csparam lines are read whatever its .if says, so a run without the logic names
    // them too
    if (!run.logic) return ".param logic=0 handover_ps=0 decide_edge=0\n";
    const long long handover_ps = std::llround(1e12 * run.handover);
    if (!(run.handover > 0.0) || handover_ps > 999999 || run.handover >= run.reference_delay)
        throw std::runtime_error("logic handover must lie between 0 and 1 us, before the first reference edge");
    if (run.decide_edge < 4 || run.decide_edge > 256)
        throw std::runtime_error("logic window decision must fall on reference edge 4 to 256");
    return ".param logic=1 handover_ps=" + std::to_string(handover_ps) +
           " decide_edge=" + std::to_string(run.decide_edge) + "\n";
}

}  // namespace

std::string loop_parameters(const LoopRun& run) {
    check_band(run.band);
    if (!(run.max_step > 0.0) || !(run.min_stop > 0.0) || run.stop < run.min_stop)
        throw std::runtime_error("loop run times out of order");
    if (run.after_step < 0.0 || (run.supply_step != 0.0 && !(run.after_step > 0.0)))
        throw std::runtime_error("supply step needs a positive run after it");
    if (run.band_line_start < 0.0 || run.band_line_start >= 2.0)
        throw std::runtime_error("band line start of " + number(run.band_line_start) + " V");
    const std::string band_line =
        run.band_line_start > 0.0 ? " band_line=1 vbn0=" + number(run.band_line_start) : " band_line=0 vbn0=0";
    return ".param band=" + std::to_string(run.band) + " vctrl0=" + number(run.vctrl_start) + band_line +
           "\n.param t_ref=" + number(run.reference_delay) + " t_min=" + number(run.min_stop) +
           " t_stop=" + number(run.stop) + " t_step=" + number(run.max_step) +
           "\n.param dvdd=" + number(run.supply_step) + " t_after=" + number(run.after_step) + "\n" +
           logic_parameters(run);
}

std::string oscillator_parameters(const OscillatorRun& run) {
    check_band(run.band);
    if (run.points < 1 || !(run.stop > 0.0)) throw std::runtime_error("oscillator run has no points");
    return ".param band=" + std::to_string(run.band) + " v_first=" + number(run.first_vctrl) +
           " v_step=" + number(run.vctrl_step) + " points=" + std::to_string(run.points) +
           " t_stop=" + number(run.stop) + "\n";
}

}  // namespace velring::loopbench
