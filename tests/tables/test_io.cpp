#include <fstream>
#include <sstream>
#include <string>

#include "check.hpp"
#include "netlist.hpp"
#include "spice.hpp"
#include "wrdata.hpp"

using namespace velring::tables;

namespace {

std::string contents(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw CheckFailure("cannot open " + path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

void wrdata_good(const std::string& cases) {
    const Table table = read_wrdata(cases + "/good.data");
    CHECK(table.names.size() == 3);
    CHECK(table.names[0] == "v-sweep");
    CHECK(table.rows() == 3);
    check_close(table.column("v-sweep")[2], 0.2, 1e-15, "scale");
    check_close(table.column("i(vd)")[1], -2.32775569e-10, 1e-20, "current");
    check_close(table.column("@n.xm1.nsg13_lv_nmos[cgg]")[0], 9.88845032e-17, 1e-26, "cgg");
    check_throws<FormatError>([&] { table.column("i(vg)"); }, "missing column");
}

void wrdata_rejects(const std::string& cases) {
    for (const char* name : {"garbled_number", "short_row", "no_names", "empty", "names_only",
                             "nan", "does_not_exist"})
        check_throws<FormatError>([&] { read_wrdata(cases + "/" + name + ".data"); }, name);

    std::istringstream truncated(" time v(o1p)\n 0 1.2\n 1e-12 1.1");
    CHECK(parse_wrdata(truncated, "truncated").rows() == 2);
    std::istringstream cut(" time v(o1p)\n 0 1.2\n 1e-12");
    check_throws<FormatError>([&] { parse_wrdata(cut, "cut"); }, "row cut short");
    std::istringstream duplicate(" time time\n 0 1.2\n");
    check_throws<FormatError>([&] { parse_wrdata(duplicate, "duplicate"); }, "duplicate name");
}

void corner_headers(const std::string& cases) {
    for (const char* name : {"tt", "ss_hot", "ff_cold"}) {
        const std::string expected = contents(cases + "/header_" + name + ".spice");
        CHECK(model_header(find_corner(name), "/opt/pdk") == expected);
    }
    check_close(find_corner("ss_hot").vdd, 1.14, 0.0, "ss_hot supply");
    check_close(find_corner("ff_cold").temp, -40.0, 0.0, "ff_cold temperature");
    check_throws<std::invalid_argument>([] { find_corner("sf"); }, "unknown corner");
    CHECK(spiceinit_text("/opt/pdk") == contents(cases + "/spiceinit.txt"));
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
    const std::vector<std::string> expected = {"w=5u",    "l=0.5u",  "ng=1",     "as=1.7p",
                                               "ad=1.7p", "ps=10.68u", "pd=10.68u"};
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

void gmid_csv(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw CheckFailure("cannot open " + path);
    std::string line;
    std::getline(in, line);
    CHECK(line == "vgs_v,id_ua,id_w_ua_um,gm_us,gm_id_per_v,gds_us,gm_gds,cgg_ff,ft_ghz");

    std::vector<std::vector<double>> rows;
    while (std::getline(in, line)) {
        std::istringstream fields(line);
        std::vector<double> row;
        for (std::string field; std::getline(fields, field, ',');) row.push_back(std::stod(field));
        CHECK(row.size() == 9);
        rows.push_back(row);
    }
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

}  // namespace

int main(int argc, char** argv) {
    return run_case(argc, argv,
                    {
                        {"wrdata_good", wrdata_good},
                        {"wrdata_rejects", wrdata_rejects},
                        {"corner_headers", corner_headers},
                        {"mos_geometry", mos_geometry},
                        {"cell_tail", cell_tail},
                        {"cell_rejects", cell_rejects},
                        {"gmid_csv", gmid_csv},
                    });
}
