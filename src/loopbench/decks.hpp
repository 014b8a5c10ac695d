#pragma once

#include <string>
#include <vector>

namespace velring::loopbench {

struct Setup {
    std::string header;     // corner models, .temp and .param vdd
    std::string netlist;    // leaf cells
    std::string root;       // project root, for the blocks above the leaves
    std::string pdk_root;
    double vdd = 1.2;
};

struct Codes {
    int band = 32;
    int m_code = 4;         // M - 4
    bool pump_en = true;
    bool vctrl_hold = false;
};

// analog top with pump off and vctrl forced, one transient for each control voltage
std::string oscillator_deck(const Setup& setup, int band, const std::vector<double>& vctrl,
                            double stop, const std::string& output_stem);

struct LoopRun {
    Codes codes;
    double vctrl_start = 0.65;
    double reference_delay = 100e-9;   // first reference edge at the source
    double stop = 2e-6;
    double max_step = 20e-12;
    std::string start_ic;              // .ic lines that set the divider and detector state
    std::string output = "loop.txt";
};

std::string loop_deck(const Setup& setup, const LoopRun& run);

}  // namespace velring::loopbench
