#include "decks.hpp"

#include <cstdio>

namespace velring::loopbench {

namespace {

std::string number(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::string includes(const Setup& setup) {
    std::string text;
    text += ".include " + setup.header + "\n";
    text += ".include " + setup.netlist + "\n";
    for (const char* block : {"vco_ring", "replica_bias", "swing_ref", "prog_div", "clockgen_analog"})
        text += ".include " + setup.root + "/spice/" + block + ".sp\n";
    text += ".include " + setup.pdk_root +
            "/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\n";
    return text;
}

// static codes from kit tie cells on the bench supply
std::string tie(const std::string& net, bool high) {
    const std::string cell = high ? "sg13g2_tiehi" : "sg13g2_tielo";
    return "xtie_" + net + " " + net + " vdd_bench 0 " + cell + "\n";
}

std::string codes(const Codes& codes) {
    std::string text = "* static codes\n";
    for (int bit = 5; bit >= 0; --bit)
        text += tie("band" + std::to_string(bit), (codes.band >> bit) & 1);
    for (int bit = 2; bit >= 0; --bit)
        text += tie("m" + std::to_string(bit), (codes.m_code >> bit) & 1);
    text += tie("pump_en", codes.pump_en);
    text += tie("vctrl_hold", codes.vctrl_hold);
    return text;
}

std::string top_instance() {
    return "xtop ref_clk band5 band4 band3 band2 band1 band0 m2 m1 m0 pump_en vctrl_hold\n"
           "+ clk_out fb_clk fb_strobe up dn vctrl vdd 0 clockgen_analog\n";
}

// clk_out drives one buf_8 and 100 ff; up, dn and fb_strobe go to the logic through kit buffers
std::string loads() {
    return "* loads\n"
           "xload_clk clk_load clk_out vdd_bench 0 sg13g2_buf_8\n"
           "cload_clk clk_out 0 100f\n"
           "xload_up up_load up vdd_bench 0 sg13g2_buf_1\n"
           "xload_dn dn_load dn vdd_bench 0 sg13g2_buf_1\n"
           "xload_strobe strobe_load fb_strobe vdd_bench 0 sg13g2_buf_1\n";
}

std::string supplies(const Setup& setup) {
    return "vdd vdd 0 " + number(setup.vdd) + "\n" + "vbench vdd_bench_source 0 " +
           number(setup.vdd) + "\nrbench vdd_bench_source vdd_bench 1\ncbench vdd_bench 0 10p\n";
}

// wrdata at full precision, because after a hard edge the steps can be shorter than its default
// eight digits resolve, and the reader rejects a time that does not increase
std::string control_start() {
    return ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nset numdgt=15\n";
}

std::string ring_kick(const Setup& setup) {
    return ".ic v(xtop.o1p)=" + number(setup.vdd) + " v(xtop.o1n)=" + number(0.5 * setup.vdd) +
           "\n";
}

}  // namespace

std::string oscillator_deck(const Setup& setup, int band, const std::vector<double>& vctrl,
                            double stop, const std::string& output_stem) {
    Codes fixed;
    fixed.band = band;
    fixed.pump_en = false;

    std::string deck = "oscillator, band " + std::to_string(band) + "\n";
    deck += includes(setup);
    deck += supplies(setup);
    deck += codes(fixed);
    deck += "vref ref_clk 0 0\n";
    deck += "vcontrol vctrl 0 " + number(vctrl.front()) + "\n";
    deck += top_instance();
    deck += loads();
    deck += ring_kick(setup);
    deck += control_start();
    for (std::size_t k = 0; k < vctrl.size(); ++k) {
        deck += "alter vcontrol dc = " + number(vctrl[k]) + "\n";
        deck += "tran 15p " + number(stop) + " 0 15p\n";
        deck += "wrdata " + output_stem + std::to_string(k) + ".txt v(clk_out)\n";
        deck += "destroy all\n";
    }
    deck += ".endc\n.end\n";
    return deck;
}

std::string loop_deck(const Setup& setup, const LoopRun& run) {
    std::string deck = "closed loop, band " + std::to_string(run.codes.band) + "\n";
    deck += includes(setup);
    deck += supplies(setup);
    deck += codes(run.codes);

    // reference through a kit buffer, so its edge has a real slope and source impedance
    deck += "vrefsrc ref_src 0 pulse(0 " + number(setup.vdd) + " " +
            number(run.reference_delay) + " 50p 50p 9.95n 20n)\n";
    deck += "xrefbuf ref_clk ref_src vdd_bench 0 sg13g2_buf_2\n";

    deck += top_instance();
    deck += loads();
    deck += ring_kick(setup);
    deck += ".ic v(vctrl)=" + number(run.vctrl_start) + " v(xtop.xfilter.zero)=" +
            number(run.vctrl_start) + "\n";
    deck += run.start_ic;
    deck += control_start();
    deck += "tran " + number(run.max_step) + " " + number(run.stop) + " 0 " +
            number(run.max_step) + "\n";
    deck += "wrdata " + run.output + " v(ref_clk) v(fb_clk) v(vctrl) i(vdd)\n";
    deck += ".endc\n.end\n";
    return deck;
}

}  // namespace velring::loopbench
