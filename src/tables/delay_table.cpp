#include <algorithm>
#include <chrono>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <set>
#include <string>
#include <vector>

#include "meas.hpp"
#include "netlist.hpp"
#include "numerics.hpp"
#include "options.hpp"
#include "spice.hpp"
#include "spicerun.hpp"

namespace fs = std::filesystem;
namespace spicerun = velring::spicerun;
namespace meas = velring::meas;
namespace netlist = velring::netlist;
using namespace velring::tables;

namespace {

const std::vector<std::string> cell_ports = {"inp",  "inn", "auxp", "auxn", "outp", "outn",
                                             "vbn",  "vbf", "vbp",  "vdd",  "vss"};
const std::vector<std::string> fine_ports = {"vctrl", "vbf", "vdd", "vss"};
const std::set<std::string> kit_devices = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh",
                                           "rsil", "cap_cmim"};
const std::vector<std::string> buffer_ports = {"inp", "inn", "out", "vdd", "vss"};
const std::vector<std::string> dummy_ports = {"inp", "inn", "vdd", "vss"};
const std::vector<std::string> ring_outputs = {"o1p", "o1n", "o2p", "o2n", "o3p", "o3n"};
const double output_wire_ff = 5.0;
const double clock_wire_ff = 10.0;
const double low_fraction = 0.625;
// vctrl_hold parks the filter on v_mid, 13/24 of the supply from the swing reference's divider
const double mid_fraction = 13.0 / 24.0;
const double vbp_step = 0.005;
const double steps_per_period = 60.0;
const double periods_per_run = 12.5;
const int attempts = 6;

// differential hysteresis for edge detection, as a fraction of vdd; a ring that has stopped sits
// at outp = outn, where solver noise would otherwise look like a very fast oscillation
const double edge_hysteresis = 0.05;

struct Bench {
    std::string header;
    std::string cell;
    std::string buffer;
    std::string dummy;
    std::vector<std::string> diode;
    std::string fine_bias;
    double vdd;
    double vctrl;
    double current_ua;
};

struct RingPoint {
    double frequency;
    double low;
    double high;
};

struct Replica {
    double vbp;
    double band_ua;
    double fine_ua;
};

struct TailProbes {
    std::vector<std::string> band;
    std::vector<std::string> fine;
};

netlist::Subcircuit read_block(const std::string& path, const std::string& name,
                               const std::vector<std::string>& ports) {
    netlist::Subcircuit circuit = netlist::read_subcircuit(path, name);
    if (circuit.ports != ports) {
        std::string expected;
        for (const std::string& port : ports) expected += " " + port;
        throw netlist::NetlistError(path + ": " + name + " ports are not" + expected);
    }
    return circuit;
}

std::vector<std::string> diode_lines(const Options& options, const std::string& cell) {
    if (options.has("tail-w") || options.has("tail-l")) {
        if (!options.has("tail-w") || !options.has("tail-l"))
            throw std::invalid_argument("--tail-w and --tail-l go together");
        return {"xdiode vbn vbn 0 0 sg13_lv_nmos " +
                mos_parameters(options.number("tail-w", 0.0), options.number("tail-l", 0.0))};
    }

    const netlist::Subcircuit circuit = read_block(cell, "vco_cell", cell_ports);

    // copy every tail finger so the diode matches the tail however it is split
    const std::vector<netlist::Instance> tails = netlist::devices_on_gate(circuit, "sg13_lv_nmos", "vbn");
    if (tails.empty()) throw netlist::NetlistError(cell + ": no sg13_lv_nmos with its gate on vbn");

    std::vector<std::string> lines;
    for (std::size_t i = 0; i < tails.size(); ++i) {
        std::string line = "xdiode" + std::to_string(i + 1) + " vbn vbn 0 0 sg13_lv_nmos";
        for (const netlist::Parameter& parameter : tails[i].parameters)
            line += " " + parameter.name + "=" + parameter.value;
        lines.push_back(line);
    }
    return lines;
}

bool is_kit_device(const netlist::Instance& instance) { return kit_devices.count(instance.model) != 0; }

// the core's own fine path, every kit device joined to vbf through nets other than vctrl and the
// supplies, so that vbf carries in the bench what it carries in the core
std::string fine_bias_lines(const std::string& core) {
    const netlist::Subcircuit circuit = netlist::read_subcircuit(core, "vco_core");
    for (const std::string& port : fine_ports)
        if (std::find(circuit.ports.begin(), circuit.ports.end(), port) == circuit.ports.end())
            throw netlist::NetlistError(core + ": vco_core has no port " + port);

    const std::set<std::string> stops = {"vctrl", "vdd", "vss"};
    std::set<std::string> nets = {"vbf"};
    std::vector<bool> taken(circuit.instances.size(), false);
    for (bool grown = true; grown;) {
        grown = false;
        for (std::size_t i = 0; i < circuit.instances.size(); ++i) {
            const netlist::Instance& instance = circuit.instances[i];
            if (taken[i] || !is_kit_device(instance)) continue;
            const bool joined =
                std::any_of(instance.nodes.begin(), instance.nodes.end(),
                            [&](const std::string& node) { return nets.count(node) != 0; });
            if (!joined) continue;
            taken[i] = grown = true;
            for (const std::string& node : instance.nodes)
                if (!stops.count(node)) nets.insert(node);
        }
    }
    for (const std::string& net : nets)
        if (net != "vbf" && std::find(circuit.ports.begin(), circuit.ports.end(), net) !=
                                circuit.ports.end())
            throw netlist::NetlistError(core + ": the fine path from vbf reaches the port " + net);

    bool device = false;
    bool diode = false;
    std::string text = ".subckt fine_bias vctrl vbf vdd vss\n";
    for (std::size_t i = 0; i < circuit.instances.size(); ++i) {
        if (!taken[i]) continue;
        const netlist::Instance& instance = circuit.instances[i];
        const bool mos = instance.nodes.size() == 4;
        device = device || (mos && instance.nodes[1] == "vctrl");
        diode = diode || (instance.model == "sg13_lv_nmos" && mos && instance.nodes[0] == "vbf" &&
                          instance.nodes[1] == "vbf");
        text += instance.name;
        for (const std::string& node : instance.nodes) text += " " + node;
        text += " " + instance.model;
        for (const netlist::Parameter& parameter : instance.parameters)
            text += " " + parameter.name + "=" + parameter.value;
        text += "\n";
    }
    if (!diode) throw netlist::NetlistError(core + ": no sg13_lv_nmos diode on vbf in vco_core");
    if (!device) throw netlist::NetlistError(core + ": no device of the fine path has its gate on vctrl");
    return text + ".ends fine_bias\n";
}

TailProbes tail_probes(const std::string& cell) {
    const netlist::Subcircuit circuit = read_block(cell, "vco_cell", cell_ports);
    TailProbes probes;
    for (const netlist::Instance& tail : netlist::devices_on_gate(circuit, "sg13_lv_nmos", "vbn"))
        probes.band.push_back("@n.x1." + tail.name + ".nsg13_lv_nmos[ids]");
    for (const netlist::Instance& tail : netlist::devices_on_gate(circuit, "sg13_lv_nmos", "vbf"))
        probes.fine.push_back("@n.x1." + tail.name + ".nsg13_lv_nmos[ids]");
    if (probes.fine.empty()) throw netlist::NetlistError(cell + ": no sg13_lv_nmos with its gate on vbf");
    return probes;
}

std::string bench_top(const std::string& title, const Bench& bench, double vbp) {
    std::string deck = title + "\n" + bench.header;
    deck += ".include " + bench.cell + "\n";
    deck += bench.fine_bias;
    deck += "vsupply vdd 0 " + format_number(bench.vdd) + "\n";
    deck += "vvbp vbp 0 " + format_number(vbp) + "\n";
    deck += "itail vdd vbn " + format_number(bench.current_ua) + "u\n";
    for (const std::string& line : bench.diode) deck += line + "\n";
    deck += "vvctrl vctrl 0 " + format_number(bench.vctrl) + "\n";
    deck += "xfine vctrl vbf vdd 0 fine_bias\n";
    return deck;
}

double value_at(const std::vector<double>& x, const std::vector<double>& y, double at) {
    for (std::size_t k = 1; k < x.size(); ++k)
        if ((x[k - 1] <= at && at <= x[k]) || (x[k] <= at && at <= x[k - 1])) {
            if (x[k] == x[k - 1]) return y[k];
            return y[k - 1] + (y[k] - y[k - 1]) * (at - x[k - 1]) / (x[k] - x[k - 1]);
        }
    throw NumericError("no sweep point brackets " + format_number(at));
}

double summed_at(const spicerun::Table& table, const std::vector<std::string>& probes, double at) {
    double sum = 0.0;
    for (const std::string& probe : probes)
        sum += value_at(table.column("v-sweep"), table.column(probe), at);
    return sum;
}

const std::string control_start =
    ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n";

// one stage biased as in the core's replica, with all four inputs at v_low and both outputs on
// one node; vbp is where that node comes down to v_low, and the tail currents are taken there
Replica find_vbp(const spicerun::Simulator& simulator, const fs::path& folder, const Bench& bench,
                 const TailProbes& probes, double v_low) {
    const std::string stem = "vbp_i" + format_number(bench.current_ua) + "u";
    std::string vectors = "v(replica)";
    for (const std::string& probe : probes.band) vectors += " " + probe;
    for (const std::string& probe : probes.fine) vectors += " " + probe;

    std::string deck = bench_top("vbp sweep " + stem, bench, 0.0);
    deck += "vv_low v_low 0 " + format_number(v_low) + "\n";
    deck += "x1 v_low v_low v_low v_low replica replica vbn vbf vbp vdd 0 vco_cell\n";
    deck += control_start;
    deck += "save " + vectors + "\n";
    deck += "dc vvbp 0 " + format_number(bench.vdd) + " " + format_number(vbp_step) + "\n";
    deck += "wrdata " + stem + ".data " + vectors + "\n";
    deck += ".endc\n.end\n";

    spicerun::run_ngspice(simulator, folder, stem, deck, {stem + ".data"});
    const spicerun::Table table = spicerun::read_wrdata((folder / (stem + ".data")).string(), "v-sweep");

    const std::size_t expected = static_cast<std::size_t>(std::lround(bench.vdd / vbp_step)) + 1;
    if (table.rows() != expected)
        throw RunError(stem + ": dc sweep has " + std::to_string(table.rows()) +
                       " points, expected " + std::to_string(expected));
    const std::vector<double>& replica = table.column("v(replica)");
    const std::vector<double> found =
        meas::crossings(table.column("v-sweep"), replica, v_low, Edge::falling);
    if (found.empty()) {
        const auto [low, high] = std::minmax_element(replica.begin(), replica.end());
        throw NumericError(stem + ": no vbp up to vdd brings the replica down to " +
                           format_number(v_low) + " V (it spans " + format_number(*low) + " to " +
                           format_number(*high) + " V)");
    }
    const double vbp = found.front();
    const Replica point = {vbp, 1e6 * summed_at(table, probes.band, vbp),
                           1e6 * summed_at(table, probes.fine, vbp)};
    if (!(point.band_ua > 0.0) || !(point.fine_ua > 0.0))
        throw RunError(stem + ": a tail current is not positive at vbp = " + format_number(vbp));
    return point;
}

std::string ring_deck(const std::string& title, const Bench& bench, double vbp, double load_ff,
                      double v_low, double max_step, double stop, const std::string& data) {
    std::string deck = bench_top(title, bench, vbp);
    deck += "x1 o3p o3n o2n o2p o1p o1n vbn vbf vbp vdd 0 vco_cell\n";
    deck += "x2 o1p o1n o3n o3p o2p o2n vbn vbf vbp vdd 0 vco_cell\n";
    deck += "x3 o2p o2n o1n o1p o3p o3n vbn vbf vbp vdd 0 vco_cell\n";

    // output loads as in clockgen_analog
    deck += ".include " + bench.buffer + "\n.include " + bench.dummy + "\n";
    deck += "xbuffer o1p o1n clk_out vdd 0 out_buffer\n";
    deck += "xdummy2 o2p o2n vdd 0 out_buffer_dummy\n";
    deck += "xdummy3 o3p o3n vdd 0 out_buffer_dummy\n";
    deck += "cw_clk_out clk_out 0 " + format_number(clock_wire_ff) + "f\n";
    for (const std::string& net : ring_outputs) {
        deck += "cw_" + net + " " + net + " 0 " + format_number(output_wire_ff) + "f\n";
        if (load_ff > 0.0)
            deck += "cload_" + net + " " + net + " 0 " + format_number(load_ff) + "f\n";
    }
    deck += ".ic v(o1p)=" + format_number(bench.vdd) + " v(o1n)=" + format_number(v_low) + "\n";
    deck += ".options method=trap\n";
    deck += control_start;
    deck += "tran " + format_number(max_step) + " " + format_number(stop) + " 0 " +
            format_number(max_step) + "\n";
    deck += "wrdata " + data + " v(o1p) v(o1n)\n";
    deck += ".endc\n.end\n";
    return deck;
}

RingPoint run_ring(const spicerun::Simulator& simulator, const fs::path& folder, const Bench& bench,
                   double vbp, double load_ff, double v_low, int cycles, double& period_guess) {
    const std::string stem =
        "ring_i" + format_number(bench.current_ua) + "u_c" + format_number(load_ff) + "f";

    for (int attempt = 0; attempt < attempts; ++attempt) {
        const double max_step = period_guess / steps_per_period;
        const double stop = periods_per_run * period_guess;
        spicerun::run_ngspice(simulator, folder, stem,
                    ring_deck("ring " + stem, bench, vbp, load_ff, v_low, max_step, stop,
                              stem + ".data"),
                    {stem + ".data"});

        const spicerun::Table table = spicerun::read_wrdata((folder / (stem + ".data")).string());
        const std::vector<double>& time = table.column("time");
        const std::vector<double>& positive = table.column("v(o1p)");
        const std::vector<double>& negative = table.column("v(o1n)");
        if (time.back() < 0.999 * stop)
            throw RunError(stem + ": transient stopped at " + format_number(time.back()) + " s");

        std::vector<double> difference(time.size());
        for (std::size_t k = 0; k < time.size(); ++k) difference[k] = positive[k] - negative[k];
        const double hysteresis = edge_hysteresis * bench.vdd;
        const std::vector<double> edges =
            hysteresis_crossings(time, difference, 0.0, Edge::rising, hysteresis);

        const std::size_t half = time.size() / 2;
        const auto [low, high] = std::minmax_element(difference.begin() + half, difference.end());
        if (std::max(std::fabs(*low), std::fabs(*high)) < hysteresis)
            throw NumericError(stem + ": ring settles at outp = outn and does not oscillate");

        // too few edges means the guess was far too short, so widen it and simulate again
        if (edges.size() < static_cast<std::size_t>(cycles) + 1) {
            period_guess = edges.size() >= 2
                               ? (edges.back() - edges.front()) / (edges.size() - 1)
                               : 3.0 * period_guess;
            continue;
        }

        const double frequency =
            velring::tables::frequency(time, difference, 0.0, cycles, hysteresis);
        const double period = 1.0 / frequency;
        if (stop - edges.back() > 2.0 * period)
            throw NumericError(stem + ": oscillation dies out after " +
                               format_number(edges.back()) + " s");
        const double simulated = stop / period;
        period_guess = period;
        if (max_step > period / 50.0 || simulated < 10.0 || simulated > 15.0) continue;

        const Range swing = extremes(time, positive, edges[edges.size() - 1 - cycles]);
        return {frequency, swing.low, swing.high};
    }
    throw NumericError(stem + ": no steady oscillation after " + std::to_string(attempts) +
                       " transient runs");
}

void usage() {
    std::cout << "usage: delay_table [--out DIR] [--work DIR] [--ngspice PROGRAM]\n"
                 "                   [--cell spice/vco_cell.sp] [--core spice/vco_core.sp]\n"
                 "                   [--tail-w UM --tail-l UM]\n"
                 "                   [--buffer spice/out_buffer.sp]\n"
                 "                   [--buffer-dummy spice/out_buffer_dummy.sp]\n"
                 "                   [--currents 100,250,500,750,1000,1250,1500,1750]\n"
                 "                   [--loads 0,40,85]\n"
                 "                   [--corners tt,ss_hot,ff_cold] [--cycles 6]\n";
}

}  // namespace

int main(int argc, char** argv) {
    try {
        const Options options(argc, argv,
                              {"out", "work", "ngspice", "cell", "core", "buffer", "buffer-dummy",
                               "tail-w", "tail-l", "currents", "loads", "corners", "cycles"});
        if (options.help()) {
            usage();
            return 0;
        }

        const fs::path out = options.text("out", "build/tables");
        const fs::path work = options.text("work", (out / "run").string());
        const std::vector<double> currents =
            options.numbers("currents", "100,250,500,750,1000,1250,1500,1750");
        const std::vector<double> loads = options.numbers("loads", "0,40,85");
        const std::vector<std::string> corner_names = options.words("corners", "tt,ss_hot,ff_cold");
        const int cycles = static_cast<int>(options.number("cycles", 6));
        for (const std::string& name : corner_names) find_corner(name);
        for (double current : currents)
            if (!(current > 0.0)) throw std::invalid_argument("tail currents must be positive");
        for (double load : loads)
            if (load < 0.0) throw std::invalid_argument("loads must not be negative");
        if (cycles < 2 || cycles > 8) throw std::invalid_argument("--cycles must be 2 to 8");

        const fs::path cell = fs::absolute(options.text("cell", "spice/vco_cell.sp"));
        if (!fs::exists(cell)) throw netlist::NetlistError(cell.string() + " does not exist");
        const std::vector<std::string> diode = diode_lines(options, cell.string());
        const TailProbes probes = tail_probes(cell.string());
        const fs::path core = fs::absolute(options.text("core", "spice/vco_core.sp"));
        if (!fs::exists(core)) throw netlist::NetlistError(core.string() + " does not exist");
        const std::string fine_bias = fine_bias_lines(core.string());
        const fs::path buffer = fs::absolute(options.text("buffer", "spice/out_buffer.sp"));
        const fs::path dummy =
            fs::absolute(options.text("buffer-dummy", "spice/out_buffer_dummy.sp"));
        read_block(buffer.string(), "out_buffer", buffer_ports);
        read_block(dummy.string(), "out_buffer_dummy", dummy_ports);

        spicerun::Simulator simulator;
        simulator.program = options.text("ngspice", "ngspice");
        simulator.pdk_root = pdk_root_from_environment();
        fs::create_directories(out);
        int stopped = 0;

        for (const std::string& name : corner_names) {
            const Corner& corner = find_corner(name);
            const fs::path folder = work / ("delay_" + corner.name);
            const fs::path csv = out / ("delay_" + corner.name + ".csv");
            const double v_low = low_fraction * corner.vdd;
            const double vctrl = mid_fraction * corner.vdd;
            double period_guess = 1e-9;

            // rows go to a partial file that replaces the table only once the corner is done
            fs::remove(csv);
            const fs::path partial = csv.string() + ".part";
            std::ofstream table(partial);
            table << "i_band_ua,i_fine_ua,i_tail_ua,vctrl_v,extra_load_ff_per_output,vbp_v,"
                     "freq_mhz,stage_delay_ps,v_low_v,v_high_v,swing_v\n";

            for (double current : currents) {
                const Bench bench = {model_header(corner, simulator.pdk_root),
                                     cell.string(),
                                     buffer.string(),
                                     dummy.string(),
                                     diode,
                                     fine_bias,
                                     corner.vdd,
                                     vctrl,
                                     current};
                // a point where no vbp reaches v_low or the ring stops is a result, so it is
                // recorded as nan and the sweep carries on
                Replica replica = {std::nan(""), std::nan(""), std::nan("")};
                std::string problem;
                try {
                    replica = find_vbp(simulator, folder, bench, probes, v_low);
                } catch (const NumericError& error) {
                    problem = error.what();
                }

                for (double load : loads) {
                    const auto start = std::chrono::steady_clock::now();
                    table << format_number(current) << ',' << format_number(replica.fine_ua) << ','
                          << format_number(replica.band_ua + replica.fine_ua) << ','
                          << format_number(vctrl) << ',' << format_number(load) << ','
                          << format_number(replica.vbp) << ',';
                    const double last_period = period_guess;

                    try {
                        if (!problem.empty()) throw NumericError(problem);
                        const RingPoint point = run_ring(simulator, folder, bench, replica.vbp,
                                                         load, v_low, cycles, period_guess);
                        const double delay = 1.0 / (6.0 * point.frequency);
                        table << format_number(point.frequency * 1e-6) << ','
                              << format_number(delay * 1e12) << ',' << format_number(point.low)
                              << ',' << format_number(point.high) << ','
                              << format_number(point.high - point.low) << std::endl;
                        std::cout << corner.name << " band " << format_number(current)
                                  << "u fine " << format_number(replica.fine_ua) << "u load "
                                  << format_number(load) << "f: vbp " << format_number(replica.vbp)
                                  << " V, " << format_number(point.frequency * 1e-6) << " MHz";
                    } catch (const NumericError& error) {
                        table << "nan,nan,nan,nan,nan" << std::endl;
                        std::cout << corner.name << " band " << format_number(current)
                                  << "u load " << format_number(load) << "f: " << error.what();
                        period_guess = last_period;
                        ++stopped;
                    }
                    if (!table) throw RunError("cannot write " + partial.string());

                    const std::chrono::duration<double> elapsed =
                        std::chrono::steady_clock::now() - start;
                    std::cout << ", " << format_number(elapsed.count()) << " s" << std::endl;
                }
            }
            table.close();
            if (!table) throw RunError("cannot write " + partial.string());
            fs::rename(partial, csv);
            std::cout << csv.string() << std::endl;
        }

        if (stopped > 0) {
            std::cerr << "delay_table: " << stopped << " points without a steady oscillation, "
                      << "written as nan" << std::endl;
            return 2;
        }
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "delay_table: " << error.what() << std::endl;
        return 1;
    }
}
