#include <fstream>
#include <sstream>
#include <string>

#include "check.hpp"
#include "netlist.hpp"
#include "spice.hpp"
#include "spicerun.hpp"

using namespace velring::tables;
using namespace velring::netlist;

namespace {

std::string contents(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw CheckFailure("cannot open " + path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

void corner_headers(const std::string& cases) {
    for (const char* name : {"tt", "ss_hot", "ff_cold"}) {
        const std::string expected = contents(cases + "/header_" + name + ".spice");
        CHECK(model_header(find_corner(name), "/opt/pdk") == expected);
    }
    check_close(find_corner("ss_hot").vdd, 1.14, 0.0, "ss_hot supply");
    check_close(find_corner("ff_cold").temp, -40.0, 0.0, "ff_cold temperature");
    check_throws<std::invalid_argument>([] { find_corner("sf"); }, "unknown corner");
    CHECK(velring::spicerun::spiceinit_text("/opt/pdk") == contents(cases + "/spiceinit.txt"));
}

void mos_geometry(const std::string&) {
    CHECK(mos_parameters(2.0, 0.13) == "w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u");
    CHECK(mos_parameters(1.0, 0.26) == "w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u");
}

void cell_tail(const std::string& cases) {
    const Subcircuit cell = read_subcircuit(cases + "/vco_cell_split.sp", "vco_cell");
    CHECK(cell.ports.size() == 10);
    CHECK(cell.ports[6] == "vbn");
    CHECK(cell.instances.size() == 10);

    const std::vector<Instance> tails = devices_on_gate(cell, "sg13_lv_nmos", "vbn");
    CHECK(tails.size() == 2);
    CHECK(tails[0].name == "xm9a");
    CHECK(tails[1].name == "xm9b");
    const std::vector<Parameter> expected = {{"w", "12u"},    {"l", "0.5u"},    {"ng", "2"},     {"as", "3.06p"},
                                             {"ad", "3.06p"}, {"ps", "19.02u"}, {"pd", "19.02u"}};
    CHECK(tails[0].parameters == expected);
    CHECK(tails[1].parameters == expected);
    CHECK(devices_on_gate(cell, "sg13_lv_pmos", "vbp").size() == 2);
}

void cell_rejects(const std::string& cases) {
    const Subcircuit cell = read_subcircuit(cases + "/vco_cell_no_tail.sp", "vco_cell");
    CHECK(devices_on_gate(cell, "sg13_lv_nmos", "vbn").empty());
    check_throws<NetlistError>([&] { read_subcircuit(cases + "/vco_cell_split.sp", "vco_ring"); },
                               "missing subcircuit");
    check_throws<NetlistError>(
        [&] { read_subcircuit(cases + "/vco_cell_unterminated.sp", "vco_cell"); }, "no .ends");
    check_throws<NetlistError>([&] { read_subcircuit(cases + "/nothing.sp", "vco_cell"); },
                               "missing file");
}

std::vector<std::vector<double>> read_csv(const std::string& path, const std::string& header) {
    std::ifstream in(path);
    if (!in) throw CheckFailure("cannot open " + path);
    std::string line;
    std::getline(in, line);
    CHECK(line == header);

    std::vector<std::vector<double>> rows;
    while (std::getline(in, line)) {
        std::istringstream fields(line);
        std::vector<double> row;
        for (std::string field; std::getline(fields, field, ',');) row.push_back(std::stod(field));
        rows.push_back(row);
    }
    return rows;
}

void gmid_csv(const std::string& path) {
    const std::vector<std::vector<double>> rows =
        read_csv(path, "vgs_v,id_ua,id_w_ua_um,gm_us,gm_id_per_v,gds_us,gm_gds,cgg_ff,ft_ghz");
    for (const std::vector<double>& row : rows) CHECK(row.size() == 9);
    CHECK(rows.size() == 241);

    // weak inversion near 1/(n*UT), strong inversion well below it
    CHECK(rows[40][4] > 20.0 && rows[40][4] < 40.0);
    CHECK(rows.back()[4] > 1.0 && rows.back()[4] < 6.0);
    double peak_ft = 0.0;
    for (const std::vector<double>& row : rows) {
        CHECK(row[1] > 0.0);
        CHECK(row[7] > 0.0);
        peak_ft = std::max(peak_ft, row[8]);
    }
    CHECK(peak_ft > 20.0 && peak_ft < 500.0);
    CHECK(rows[160][3] > 0.0 && rows[160][5] > 0.0 && rows[160][6] > 1.0);

    // overlap included: the intrinsic part alone is near 0.6 fF here
    CHECK(rows.back()[7] > 1.2 && rows.back()[7] < 3.0);
}

// expected vbp and tail currents from an operating point of the same stage, diodes and fine path,
// with an ideal amplifier of gain 1e4 holding the tied outputs at v_low in place of the sweep
void delay_csv(const std::string& path) {
    const std::vector<std::vector<double>> rows =
        read_csv(path,
                 "i_band_ua,i_fine_ua,i_tail_ua,vctrl_v,extra_load_ff_per_output,vbp_v,freq_mhz,"
                 "stage_delay_ps,v_low_v,v_high_v,swing_v");
    CHECK(rows.size() == 2);
    for (const std::vector<double>& row : rows) {
        CHECK(row.size() == 11);
        check_close(row[3], 0.65, 1e-9, "vctrl at v_mid");
        check_close(row[4], 10.0, 0.0, "extra load");
        check_close(row[7] * 1e-12 * 6.0 * row[6] * 1e6, 1.0, 1e-4, "six stage delays a period");
        CHECK(row[10] > 0.5 && row[9] < 1.25);
    }
    check_close(rows[0][0], 150.0, 0.0, "first band current");
    check_close(rows[0][1], 118.90, 1.2, "fine tail at 150 ua");
    check_close(rows[0][2], 262.02, 2.6, "both tails at 150 ua");
    check_close(rows[0][5], 0.46719, 0.002, "vbp at 150 ua");
    check_close(rows[1][0], 600.0, 0.0, "second band current");
    check_close(rows[1][1], 114.77, 1.2, "fine tail at 600 ua");
    check_close(rows[1][2], 652.90, 6.5, "both tails at 600 ua");
    check_close(rows[1][5], 0.25410, 0.002, "vbp at 600 ua");
    CHECK(rows[0][6] > 100.0 && rows[1][6] > 2.0 * rows[0][6]);
}

}  // namespace

int main(int argc, char** argv) {
    return run_case(argc, argv,
                    {
                        {"corner_headers", corner_headers},
                        {"mos_geometry", mos_geometry},
                        {"cell_tail", cell_tail},
                        {"cell_rejects", cell_rejects},
                        {"gmid_csv", gmid_csv},
                        {"delay_csv", delay_csv},
                    });
}
