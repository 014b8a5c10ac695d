#include <chrono>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "meas.hpp"
#include "numerics.hpp"
#include "options.hpp"
#include "spice.hpp"
#include "spicerun.hpp"

namespace fs = std::filesystem;
namespace spicerun = velring::spicerun;
namespace meas = velring::meas;
using namespace velring::tables;

namespace {

const double pi = 3.14159265358979323846;
const double width_um = 1.0;

struct Sweep {
    double vdd;
    double step;
    double delta;
};

// the psp osdi model reports the overlap capacitances apart from its intrinsic cgg; the sum
// matches the gate admittance of an ac analysis
std::vector<std::string> gate_capacitance_names(const std::string& model) {
    std::vector<std::string> names;
    for (const char* part : {"cgg", "cgsol", "cgdol"})
        names.push_back("@n.xm1.n" + model + "[" + part + "]");
    return names;
}

std::string gate_capacitances(const std::string& model) {
    std::string text;
    for (const std::string& name : gate_capacitance_names(model)) text += " " + name;
    return text.substr(1);
}

int polarity_of(const std::string& model) {
    if (model.size() >= 4 && model.compare(model.size() - 4, 4, "nmos") == 0) return 1;
    if (model.size() >= 4 && model.compare(model.size() - 4, 4, "pmos") == 0) return -1;
    throw std::invalid_argument("device '" + model + "' is neither nmos nor pmos");
}

std::string deck_text(const std::string& title, const std::string& header, const std::string& model,
                      double length_um, const Sweep& sweep, const std::string& data) {
    const double sign = polarity_of(model);
    const double vds = sweep.vdd / 2.0;
    const std::string device = " " + model + " " + mos_parameters(width_um, length_um) + "\n";
    const std::string vectors = "i(vd) i(vdlow) i(vdhigh) " + gate_capacitances(model);

    std::string deck = title + "\n" + header;
    deck += "vd d 0 " + format_number(sign * vds) + "\n";
    deck += "vdlow dlow 0 " + format_number(sign * (vds - sweep.delta)) + "\n";
    deck += "vdhigh dhigh 0 " + format_number(sign * (vds + sweep.delta)) + "\n";
    deck += "vg g 0 0\n";
    deck += "xm1 d g 0 0" + device;
    deck += "xm2 dlow g 0 0" + device;
    deck += "xm3 dhigh g 0 0" + device;

    // tight tolerances, since gds comes from a 2*delta drain step
    deck += ".options reltol=1e-6 abstol=1e-15\n";

    deck += ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n";
    deck += "save " + vectors + "\n";
    deck += "dc vg 0 " + format_number(sign * sweep.vdd) + " " + format_number(sign * sweep.step) +
            "\n";
    deck += "wrdata " + data + " " + vectors + "\n";
    deck += ".endc\n.end\n";
    return deck;
}

void write_table(const spicerun::Table& table, const std::string& model, const Sweep& sweep,
                 const fs::path& path) {
    const double sign = polarity_of(model);
    const std::vector<double>& gate = table.column("v-sweep");
    const std::vector<double>& center = table.column("i(vd)");
    const std::vector<double>& low = table.column("i(vdlow)");
    const std::vector<double>& high = table.column("i(vdhigh)");
    std::vector<double> cgg(gate.size(), 0.0);
    for (const std::string& name : gate_capacitance_names(model)) {
        const std::vector<double>& part = table.column(name);
        for (std::size_t k = 0; k < cgg.size(); ++k) cgg[k] += part[k];
    }

    const std::size_t expected = static_cast<std::size_t>(std::lround(sweep.vdd / sweep.step)) + 1;
    if (table.rows() != expected)
        throw RunError("dc sweep has " + std::to_string(table.rows()) + " points, expected " +
                       std::to_string(expected));

    std::vector<double> vgs(gate.size()), id(gate.size());
    for (std::size_t k = 0; k < gate.size(); ++k) {
        vgs[k] = sign * gate[k];
        id[k] = -sign * center[k];
    }
    const std::vector<double> gm = derivative(vgs, id);

    const double vds = sweep.vdd / 2.0;
    const std::vector<double> drain = {vds - sweep.delta, vds, vds + sweep.delta};

    std::ostringstream out;
    out << "vgs_v,id_ua,id_w_ua_um,gm_us,gm_id_per_v,gds_us,gm_gds,cgg_ff,ft_ghz\n";
    for (std::size_t k = 0; k < vgs.size(); ++k) {
        const double gds = derivative(drain, {-sign * low[k], id[k], -sign * high[k]})[1];
        if (!(id[k] > 0.0))
            throw NumericError("drain current not positive at vgs=" + format_number(vgs[k]));
        if (!(cgg[k] > 0.0))
            throw NumericError("cgg not positive at vgs=" + format_number(vgs[k]));
        const double ft = gm[k] / (2.0 * pi * cgg[k]);

        out << format_number(vgs[k]) << ',' << format_number(id[k] * 1e6) << ','
            << format_number(id[k] * 1e6 / width_um) << ',' << format_number(gm[k] * 1e6) << ','
            << format_number(gm[k] / id[k]) << ',' << format_number(gds * 1e6) << ','
            << format_number(gm[k] / gds) << ',' << format_number(cgg[k] * 1e15) << ','
            << format_number(ft * 1e-9) << '\n';
    }

    std::ofstream file(path);
    file << out.str();
    if (!file) throw RunError("cannot write " + path.string());
}

void usage() {
    std::cout << "usage: gmid_table [--out DIR] [--work DIR] [--ngspice PROGRAM]\n"
                 "                  [--devices sg13_lv_nmos,sg13_lv_pmos]\n"
                 "                  [--lengths 0.13,0.2,0.26,0.5,0.52,0.6,1,1.5,2]\n"
                 "                  [--corners tt,ss_hot,ff_cold] [--step 0.005]\n";
}

}  // namespace

int main(int argc, char** argv) {
    try {
        const Options options(argc, argv,
                              {"out", "work", "ngspice", "devices", "lengths", "corners", "step"});
        if (options.help()) {
            usage();
            return 0;
        }

        const fs::path out = options.text("out", "build/tables");
        const fs::path work = options.text("work", (out / "run").string());
        const std::vector<std::string> models =
            options.words("devices", "sg13_lv_nmos,sg13_lv_pmos");
        const std::vector<double> lengths =
            options.numbers("lengths", "0.13,0.2,0.26,0.5,0.52,0.6,1,1.5,2");
        const std::vector<std::string> corner_names = options.words("corners", "tt,ss_hot,ff_cold");
        const double step = options.number("step", 0.005);

        for (const std::string& model : models) polarity_of(model);
        for (const std::string& name : corner_names) find_corner(name);

        spicerun::Simulator simulator;
        simulator.program = options.text("ngspice", "ngspice");
        simulator.pdk_root = pdk_root_from_environment();
        fs::create_directories(out);

        for (const std::string& name : corner_names) {
            const Corner& corner = find_corner(name);
            const std::string header = model_header(corner, simulator.pdk_root);
            const Sweep sweep = {corner.vdd, step, 0.01};

            for (const std::string& model : models) {
                for (double length : lengths) {
                    const auto start = std::chrono::steady_clock::now();
                    const std::string stem = model + "_l" + format_number(length);
                    const std::string title =
                        "gmid " + model + " l=" + format_number(length) + "u " + corner.name;
                    const fs::path folder = work / ("gmid_" + corner.name);
                    const fs::path csv = out / ("gmid_" + stem + "_" + corner.name + ".csv");
                    fs::remove(csv);

                    spicerun::run_ngspice(simulator, folder, stem,
                                deck_text(title, header, model, length, sweep, stem + ".data"),
                                {stem + ".data"});
                    const spicerun::Table table =
                        spicerun::read_wrdata((folder / (stem + ".data")).string(), "v-sweep");
                    write_table(table, model, sweep, csv);

                    const std::chrono::duration<double> elapsed =
                        std::chrono::steady_clock::now() - start;
                    std::cout << title << ": " << table.rows() << " points in "
                              << format_number(elapsed.count()) << " s, " << csv.string()
                              << std::endl;
                }
            }
        }
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "gmid_table: " << error.what() << std::endl;
        return 1;
    }
}
