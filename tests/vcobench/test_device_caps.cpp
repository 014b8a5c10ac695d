#include "check.hpp"
#include "device_caps.hpp"

using namespace velring::devicecaps;
namespace netlist = velring::netlist;

namespace {

const netlist::Instance& only_device(const std::string& cases, const std::string& cell) {
    static std::map<std::string, netlist::Netlist> read;
    const std::string path = cases + "/merged.spice";
    if (!read.count(path)) read.emplace(path, netlist::read_netlist(path));
    const netlist::Subcircuit& circuit = read.at(path).subcircuit(cell);
    CHECK(circuit.instances.size() == 1);
    return circuit.instances.front();
}

Netlists pair_and_load(const std::string& cases, const std::vector<std::string>& names) {
    return build_netlists(names, netlist::read_netlist(cases + "/extracted.spice"),
                          netlist::read_netlist(cases + "/merged.spice"),
                          netlist::read_netlist(cases + "/schematic.spice"));
}

const std::vector<Cell> two_cells = {{"pair", false}, {"load", true}};

bool holds(const std::string& text, const std::string& line) {
    return text.find(line + "\n") != std::string::npos;
}

// four copies of 2.5u become one device of four fingers, ad and as kept apart, as pd and ps
void fingers_known(const std::string& cases) {
    CHECK(as_fingers(only_device(cases, "pair"), "1") ==
          "xm0 d g s b sg13_lv_nmos w=10u l=0.13u pre_layout=1 ad=5p as=2p pd=14u ps=6u ng=4");
    CHECK(as_fingers(only_device(cases, "load"), "0") ==
          "xm0 d g s b sg13_lv_pmos w=4u l=0.13u pre_layout=0 ad=1p as=1p pd=3u ps=3u ng=1");

    // pre_layout is added where the device has none
    CHECK(as_fingers(only_device(cases, "bare"), "0") ==
          "xm0 d g s b sg13_lv_nmos w=2u l=0.13u ad=2p as=4p pd=6u ps=8u ng=2 pre_layout=0");
}

void fingers_refused(const std::string& cases) {
    check_throws<CapsError>([&] { as_fingers(only_device(cases, "unmerged"), "1"); }, "no m");
    check_throws<CapsError>([&] { as_fingers(only_device(cases, "no_ad"), "1"); }, "no ad");
    check_throws<CapsError>([&] { as_fingers(only_device(cases, "half"), "1"); }, "m of 2.5");
    check_throws<netlist::NetlistError>([&] { as_fingers(only_device(cases, "garbled"), "1"); }, "ad of 1.2x");
}

void netlists_known(const std::string& cases) {
    const Netlists netlists = pair_and_load(cases, {"pair", "load"});
    const std::map<std::string, std::string>& texts = netlists.texts;
    CHECK(texts.size() == variants.size());

    // every line of the extraction but its devices, the continued one joined
    CHECK(texts.at("wiring") ==
          ".subckt pair d g s b\nc0 d g 1.5f\nc1 d b 2f\n.ends\n.subckt load d g s b\nc0 d g 0.5f\n.ends\n");

    CHECK(texts.at("ng_pre0") ==
          ".subckt pair d g s b\nc0 d g 1.5f\nc1 d b 2f\n"
          "xm0 d g s b sg13_lv_nmos w=10u l=0.13u pre_layout=0 ad=5p as=2p pd=14u ps=6u ng=4\n.ends\n"
          ".subckt load d g s b\nc0 d g 0.5f\n"
          "xm0 d g s b sg13_lv_pmos w=4u l=0.13u pre_layout=0 ad=1p as=1p pd=3u ps=3u ng=1\n.ends\n");
    CHECK(holds(texts.at("ng_pre1"), "xm0 d g s b sg13_lv_nmos w=10u l=0.13u pre_layout=1 ad=5p as=2p pd=14u ps=6u ng=4"));

    // the other netlists as read, without their comments
    CHECK(texts.at("schematic") ==
          ".subckt pair d g s b\nxm1 d g s b sg13_lv_nmos w=10u l=0.13u ng=4 as=4p ad=4p ps=14u pd=14u\n.ends\n"
          ".subckt load d g s b\nxm1 d g s b sg13_lv_pmos w=4u l=0.13u\n.ends\n");
    CHECK(texts.at("merged").find("m=4 ad=1.25p as=0.5p pd=3.5u ps=1.5u\n.ends\n") != std::string::npos);
    CHECK(holds(texts.at("fingers"), "x3 s g d b sg13_lv_nmos ad=2p pd=4u as=1p ps=3u w=2.5u l=0.13u pre_layout=0"));
    CHECK(holds(texts.at("fingers"), "c1 d b 2f"));
    CHECK(texts.at("fingers").rfind(".subckt pair d g s b\n", 0) == 0);

    // each cell's kind from the schematic, in the order asked
    CHECK(netlists.cells.size() == 2);
    CHECK(netlists.cells[0].name == "pair" && !netlists.cells[0].pmos);
    CHECK(netlists.cells[1].name == "load" && netlists.cells[1].pmos);
    const Netlists reversed = pair_and_load(cases, {"load", "pair"});
    CHECK(reversed.cells[0].name == "load" && reversed.cells[0].pmos);
    CHECK(reversed.texts.at("wiring").rfind(".subckt load d g s b\n", 0) == 0);
}

void netlists_refused(const std::string& cases) {
    check_throws<CapsError>([&] { pair_and_load(cases, {"pair", "absent"}); }, "no such cell");
    check_throws<CapsError>([&] { pair_and_load(cases, {"wiring_only"}); }, "a block without a device");
    check_throws<CapsError>([&] { pair_and_load(cases, {"mixed"}); }, "two kinds of device");
    check_throws<netlist::NetlistError>(
        [&] {
            build_netlists({"pair"}, netlist::read_netlist(cases + "/absent.spice"),
                           netlist::read_netlist(cases + "/merged.spice"),
                           netlist::read_netlist(cases + "/schematic.spice"));
        },
        "no extracted netlist");
}

void deck_known(const std::string&) {
    const std::string text = deck("corner.spice", "/runs/fingers.spice", two_cells, 1.2);
    CHECK(text.rfind("gate and drain capacitance at 0.60 V\n.include corner.spice\n.include /runs/fingers.spice\n", 0) == 0);

    // nmos source and bulk at ground, pmos at the supply
    CHECK(holds(text, "vg_pair g_pair 0 dc 0.6 ac 1"));
    CHECK(holds(text, "vd_pair d_pair 0 dc 0.6 ac 0"));
    CHECK(holds(text, "vs_pair s_pair 0 dc 0"));
    CHECK(holds(text, "vb_pair b_pair 0 dc 0"));
    CHECK(holds(text, "vs_load s_load 0 dc 1.2"));
    CHECK(holds(text, "vb_load b_load 0 dc 1.2"));
    CHECK(holds(text, "xpair d_pair g_pair s_pair b_pair pair"));
    CHECK(holds(text, "creference r 0 100f"));

    // 2 pi 1 MHz, and the gate read in the first sweep, the drain in the second
    const std::size_t first = text.find("ac lin 1 1e+06 1e+06\n");
    const std::size_t gate = text.find("let cgg_pair = 1e15*imag(-i(vg_pair))/6283185.30718\n");
    const std::size_t drive = text.find("alter @vd_pair[acmag] = 1\n");
    const std::size_t second = text.find("ac lin 1 1e+06 1e+06\n", first + 1);
    const std::size_t drain = text.find("let cdd_pair = 1e15*imag(-i(vd_pair))/6283185.30718\n");
    CHECK(first < gate && gate < drive && drive < second && second < drain && drain != std::string::npos);
    CHECK(holds(text, "echo cdd_load = $&cdd_load"));
    CHECK(text.compare(text.size() - 11, 11, ".endc\n.end\n") == 0);

    // a long cell name is written whole
    const std::string name(200, 'c');
    const std::string long_deck = deck("corner.spice", "n.spice", {{name, false}}, 1.2);
    CHECK(holds(long_deck, "let cgg_" + name + " = 1e15*imag(-i(vg_" + name + "))/6283185.30718"));
}

void log_known(const std::string& cases) {
    const Figures figures = read_log(cases + "/log.txt", two_cells);
    check_close(figures.at("cgg_pair"), 203.854, 1e-12, "pair gate");
    check_close(figures.at("cdd_pair"), 134.5, 1e-12, "pair drain");
    check_close(figures.at("cgg_load"), 12.5, 1e-12, "load gate");
    check_close(figures.at("cdd_load"), 7.25, 1e-12, "load drain");
    check_close(figures.at("reference_drain"), 100.09, 1e-12, "reference within 0.1%");
}

void log_refused(const std::string& cases) {
    const auto refused = [&](const std::string& name, const std::string& what) {
        check_throws<CapsError>([&] { read_log(cases + "/" + name, two_cells); }, what);
    };
    refused("log_missing.txt", "no load drain");
    refused("log_garbled.txt", "garbled pair drain");
    refused("log_nan.txt", "nan load gate");
    refused("log_negative.txt", "negative pair gate");
    refused("log_reference.txt", "drain reference 0.11% high");
    refused("log_reference_low.txt", "gate reference 0.15% low");
    refused("log_error.txt", "an ngspice error");
    refused("log_cant_find.txt", "a model not found");
    refused("absent.txt", "no log");

    // a cell that the run did not echo
    check_throws<CapsError>([&] { read_log(cases + "/log.txt", {{"other", false}}); }, "no such cell");
}

std::map<std::string, Figures> results() {
    const std::map<std::string, std::pair<double, double>> totals = {
        {"fingers", {200, 100}}, {"merged", {200, 100}}, {"schematic", {190, 80}},
        {"ng_pre1", {205, 90}},  {"ng_pre0", {140, 60}}, {"wiring", {10, 20}},
    };
    std::map<std::string, Figures> figures;
    for (const auto& [variant, total] : totals)
        figures[variant] = {{"cgg_device_pair", total.first}, {"cdd_device_pair", total.second}};
    return figures;
}

// the wiring is taken out of every row but the schematic's
void report_known(const std::string&) {
    const std::string text = report("tt", {{"device_pair", false}}, results());
    CHECK(text ==
          "corner tt, gate and drain at 0.60 V, 1 MHz\n"
          "ratios against (a); the device columns take Magic's wiring out of the extracted rows\n"
          "cell         netlist                       Cgg fF    Cdd fF   Cgg/a   Cdd/a  device Cgg  device Cdd   Cgg/a   Cdd/a\n"
          "device_pair  (a) Magic's fingers           200.00    100.00   1.000   1.000      190.00       80.00   1.000   1.000\n"
          "device_pair  (b) merged                    200.00    100.00   1.000   1.000      190.00       80.00   1.000   1.000\n"
          "device_pair  (c) schematic device          190.00     80.00   0.950   0.800      190.00       80.00   1.000   1.000\n"
          "device_pair  ng fingers, pre_layout=1      205.00     90.00   1.025   0.900      195.00       70.00   1.026   0.875\n"
          "device_pair  ng fingers, pre_layout=0      140.00     60.00   0.700   0.600      130.00       40.00   0.684   0.500\n"
          "device_pair  Magic's wiring alone           10.00     20.00\n"
          "pair_cgg_fingers_ff = 200.000\npair_cdd_fingers_ff = 100.000\n"
          "pair_cgg_merged_ff = 200.000\npair_cdd_merged_ff = 100.000\n"
          "pair_cgg_schematic_ff = 190.000\npair_cdd_schematic_ff = 80.000\n"
          "pair_cgg_ng_pre1_ff = 205.000\npair_cdd_ng_pre1_ff = 90.000\n"
          "pair_cgg_ng_pre0_ff = 140.000\npair_cdd_ng_pre0_ff = 60.000\n"
          "pair_cgg_wiring_ff = 10.000\npair_cdd_wiring_ff = 20.000\n"
          "pair_cgg_merged_ratio = 1.0000\npair_cdd_merged_ratio = 1.0000\n"
          "pair_cgg_schematic_ratio = 0.9500\npair_cdd_schematic_ratio = 0.8000\n");
}

void report_missing(const std::string&) {
    std::map<std::string, Figures> figures = results();
    figures.erase("wiring");
    check_throws<CapsError>([&] { report("tt", {{"device_pair", false}}, figures); }, "no wiring run");
    figures = results();
    figures["schematic"].erase("cdd_device_pair");
    check_throws<CapsError>([&] { report("tt", {{"device_pair", false}}, figures); }, "no schematic drain");
}

}  // namespace

int main(int argc, char** argv) {
    return run_case(argc, argv,
                    {{"fingers_known", fingers_known},
                     {"fingers_refused", fingers_refused},
                     {"netlists_known", netlists_known},
                     {"netlists_refused", netlists_refused},
                     {"deck_known", deck_known},
                     {"log_known", log_known},
                     {"log_refused", log_refused},
                     {"report_known", report_known},
                     {"report_missing", report_missing}});
}
