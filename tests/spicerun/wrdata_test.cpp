#include "check.hpp"

using namespace velring::meas;
using namespace velring::spicerun;

namespace {

std::string cases;

std::string path(const std::string& name) {
    return cases + "/" + name;
}

void ngspice_output() {
    const Table table = read_wrdata(path("pulse_rc.txt"));
    CHECK((table.names == std::vector<std::string>{"time", "v(a)", "v(b)"}));
    CHECK(table.columns.size() == 3);
    CHECK(table.rows() == 72);
    CHECK(table.column("time").front() == 0.0);
    CHECK(table.column("time").back() == 3.0e-9);
    CHECK(table.column("v(a)")[30] == 1.2);
    CHECK(table.column("v(b)").back() == 3.4227102e-01);
    CHECK_THROWS(table.column("v(c)"));
    CHECK_THROWS(table.column("V(a)"));
}

void ngspice_pulse_answers() {
    // 0 to 1.2 V pulse, 1 ns delay, 100 ps edges, 1 ns top
    const Table table = read_wrdata(path("pulse_rc.txt"));
    const auto& time = table.column("time");
    const auto& pulse = table.column("v(a)");

    const auto rising = crossings(time, pulse, 0.6, Edge::rising);
    const auto falling = crossings(time, pulse, 0.6, Edge::falling);
    CHECK(rising.size() == 1);
    CHECK(falling.size() == 1);
    CHECK_NEAR(rising.at(0), 1.05e-9, 1e-14);
    CHECK_NEAR(falling.at(0), 2.15e-9, 1e-14);
    CHECK_NEAR(integral(time, pulse, 0.0, 3.0e-9), 1.2 * 1.1e-9, 1e-16);
    CHECK_NEAR(mean_value(time, pulse, 0.0, 3.0e-9), 0.44, 1e-6);

    const auto& filtered = table.column("v(b)");
    CHECK(crossings(time, filtered, 0.6, Edge::rising).size() == 1);
    CHECK(crossings(time, filtered, 0.6, Edge::falling).size() == 1);
}

void small_file() {
    const Table table = read_wrdata(path("small.txt"));
    CHECK((table.names == std::vector<std::string>{"time", "v(ref)", "v(fb)"}));
    CHECK(table.rows() == 4);
    CHECK(table.column("time")[3] == 7.5e-11);
    CHECK(table.column("v(ref)")[1] == 0.3);
    CHECK(table.column("v(fb)")[2] == 0.9);
}

void crlf_file() {
    const Table table = read_wrdata(path("crlf.txt"));
    CHECK(table.names.back() == "v(fb)");
    CHECK(table.rows() == 4);
    CHECK(table.column("v(fb)")[3] == 0.6);
}

void missing_file() {
    CHECK_THROWS(read_wrdata(path("absent.txt")));
    CHECK_THROWS(read_wrdata(cases));
}

void garbled_files() {
    for (const char* name :
         {"empty.txt", "no_header.txt", "wrong_scale.txt", "header_only.txt", "short_row.txt",
          "long_row.txt", "truncated.txt", "bad_number.txt", "nan.txt", "inf.txt",
          "time_backwards.txt", "time_repeated.txt", "repeated_name.txt"}) {
        bool thrown = false;
        try {
            read_wrdata(path(name));
        } catch (const RunError&) {
            thrown = true;
        }
        if (!thrown) {
            check::report(__FILE__, __LINE__, std::string(name) + " was accepted");
        }
        ++check::checks;
    }
}

void error_names_line() {
    try {
        read_wrdata(path("short_row.txt"));
        check::report(__FILE__, __LINE__, "short_row.txt was accepted");
    } catch (const RunError& error) {
        const std::string message = error.what();
        CHECK(message.find("short_row.txt:4") != std::string::npos);
    }
}

void sweep_stream() {
    std::istringstream in(" v-sweep         i(vd)           @n.xm1.nsg13_lv_nmos[cgg] \n"
                          " 0.00000000e+00 -1.55279211e-11  9.88845032e-17 \n"
                          " 1.00000000e-01 -2.32775569e-10  9.27454661e-17 \n"
                          " 2.00000000e-01 -3.61250871e-09  8.78692749e-17 \n"
                          "\n");
    const Table table = parse_wrdata(in, "sweep", "v-sweep");
    CHECK(table.names.size() == 3);
    CHECK(table.names[0] == "v-sweep");
    CHECK(table.rows() == 3);
    CHECK_NEAR(table.column("v-sweep")[2], 0.2, 1e-15);
    CHECK_NEAR(table.column("i(vd)")[1], -2.32775569e-10, 1e-20);
    CHECK_NEAR(table.column("@n.xm1.nsg13_lv_nmos[cgg]")[0], 9.88845032e-17, 1e-26);
    CHECK_THROWS(table.column("i(vg)"));
}

void descending_sweep() {
    std::istringstream in(" v-sweep i(vd)\n 0 0\n -0.005 1e-12\n -0.01 3e-12\n");
    const Table table = parse_wrdata(in, "pmos", "v-sweep");
    CHECK(table.rows() == 3);
    CHECK(table.column("v-sweep").back() == -0.01);

    std::istringstream turning(" v-sweep i(vd)\n 0 0\n -0.005 1e-12\n 0 3e-12\n");
    CHECK_THROWS(parse_wrdata(turning, "turning", "v-sweep"));
    std::istringstream flat(" v-sweep i(vd)\n 0 0\n 0 1e-12\n");
    CHECK_THROWS(parse_wrdata(flat, "flat", "v-sweep"));
    std::istringstream backwards(" time v(a)\n 1e-12 0\n 0 1\n");
    CHECK_THROWS(parse_wrdata(backwards, "backwards"));
}

void garbled_streams() {
    for (const char* text : {
             " v-sweep i(vd)\n 0.0 -1.55279211e-11\n 1.0e-01 -2.3277x569e-10\n",
             " v-sweep i(vd)\n 0.0 -1.55279211e-11\n 1.0e-01\n",
             " 0.0 -1.55279211e-11\n 1.0e-01 -2.32775569e-10\n",
             "",
             " v-sweep i(vd)\n",
             " v-sweep i(vd)\n 0.0 nan\n",
             " v-sweep i(vd)\n 0 1.2\n 1e-12",
             " v-sweep v-sweep\n 0 1\n",
             " time i(vd)\n 0 1\n",
         }) {
        std::istringstream in(text);
        CHECK_THROWS(parse_wrdata(in, "garbled", "v-sweep"));
    }

    // a last row without its newline is whole and kept
    std::istringstream unterminated(" time v(o1p)\n 0 1.2\n 1e-12 1.1");
    CHECK(parse_wrdata(unterminated, "unterminated").rows() == 2);
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: spicerun_wrdata_test <cases folder>\n";
        return 2;
    }
    cases = argv[1];

    return check::run("spicerun_wrdata", {
                                         {"ngspice_output", ngspice_output},
                                         {"ngspice_pulse_answers", ngspice_pulse_answers},
                                         {"small_file", small_file},
                                         {"crlf_file", crlf_file},
                                         {"missing_file", missing_file},
                                         {"garbled_files", garbled_files},
                                         {"error_names_line", error_names_line},
                                         {"sweep_stream", sweep_stream},
                                         {"descending_sweep", descending_sweep},
                                         {"garbled_streams", garbled_streams},
                                     });
}
