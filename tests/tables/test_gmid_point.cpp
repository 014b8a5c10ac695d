#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "options.hpp"
#include "spice.hpp"
#include "spicerun.hpp"

namespace fs = std::filesystem;
namespace spicerun = velring::spicerun;
using namespace velring::tables;

namespace {

struct Row {
    double vgs;
    double id_ua;
    double gm_us;
    double gm_id;
};

std::vector<Row> read_table(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw CheckFailure("cannot open " + path);
    std::string line;
    std::getline(in, line);
    CHECK(line == "vgs_v,id_ua,id_w_ua_um,gm_us,gm_id_per_v,gds_us,gm_gds,cgg_ff,ft_ghz");

    std::vector<Row> rows;
    while (std::getline(in, line)) {
        std::istringstream fields(line);
        std::vector<double> values;
        for (std::string field; std::getline(fields, field, ',');)
            values.push_back(parse_number(field));
        CHECK(values.size() == 9);
        rows.push_back({values[0], values[1], values[3], values[4]});
    }
    return rows;
}

const Row& row_at(const std::vector<Row>& rows, double vgs) {
    for (const Row& row : rows)
        if (std::fabs(row.vgs - vgs) < 1e-9) return row;
    throw CheckFailure("the table has no row at vgs = " + format_number(vgs));
}

// ngspice's own gm and ids of the device at one gate voltage, from `print` lines "name = value"
std::map<std::string, double> operating_point(const std::string& deck_path, const fs::path& work,
                                              const std::string& pdk_root, double vgs) {
    std::ifstream in(deck_path);
    if (!in) throw CheckFailure("cannot open " + deck_path);
    std::ostringstream text;
    text << in.rdbuf();
    const std::string deck =
        spicerun::fill_marks(text.str(), {{"pdk_root", pdk_root}, {"vgs", format_number(vgs)}});

    spicerun::Simulator simulator;
    simulator.pdk_root = pdk_root;
    const fs::path folder = work / ("op_" + format_number(vgs));
    spicerun::run_ngspice(simulator, folder, "op", deck, {"op.txt"});

    std::ifstream printed(folder / "op.txt");
    std::map<std::string, double> values;
    for (std::string line; std::getline(printed, line);) {
        std::istringstream fields(line);
        std::string name, equals, value;
        if (!(fields >> name >> equals >> value) || equals != "=")
            throw CheckFailure("unexpected line in op.txt: " + line);
        values[name] = parse_number(value);
    }
    CHECK(values.size() == 2);
    return values;
}

// the three-point derivative on the test's 25 mV grid reads about 1.1% above ngspice's gm at 0.35 V,
// where gm/ID is near 20 per volt, and far less in strong inversion, so 2% holds both
void gmid_point(const std::string& csv, const std::string& deck, const fs::path& work) {
    const char* root = std::getenv("PDK_ROOT");
    const std::string pdk_root = root != nullptr && *root != '\0' ? root : "/opt/pdk";
    const std::vector<Row> rows = read_table(csv);
    CHECK(rows.size() == 49);

    for (const double vgs : {0.35, 0.8}) {
        const Row& row = row_at(rows, vgs);
        const std::map<std::string, double> point = operating_point(deck, work, pdk_root, vgs);
        const double gm = point.at("@n.xm1.nsg13_lv_nmos[gm]");
        const double ids = point.at("@n.xm1.nsg13_lv_nmos[ids]");
        const double expected = gm / ids;
        std::cout << "vgs " << format_number(vgs) << " V: table " << format_number(row.gm_id)
                  << " /V, operating point " << format_number(expected) << " /V ("
                  << format_number(gm * 1e6) << " uS over " << format_number(ids * 1e6)
                  << " uA)\n";

        CHECK(ids > 0.0 && gm > 0.0);
        check_close(row.id_ua, ids * 1e6, 1e-3 * ids * 1e6, "drain current");
        check_close(row.gm_us, gm * 1e6, 0.02 * gm * 1e6, "gm");
        check_close(row.gm_id, expected, 0.02 * expected, "gm/ID");
    }
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 4) {
        std::cerr << "usage: " << argv[0] << " TABLE_CSV OP_DECK WORK_DIR\n";
        return 2;
    }
    try {
        gmid_point(argv[1], argv[2], argv[3]);
    } catch (const std::exception& error) {
        std::cerr << "gmid_point failed: " << error.what() << '\n';
        return 1;
    }
    std::cout << "gmid_point passed\n";
    return 0;
}
