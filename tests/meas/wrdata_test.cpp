#include "check.hpp"

using namespace velring::meas;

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
        } catch (const MeasureError&) {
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
    } catch (const MeasureError& error) {
        const std::string message = error.what();
        CHECK(message.find("short_row.txt:4") != std::string::npos);
    }
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: meas_wrdata_test <cases folder>\n";
        return 2;
    }
    cases = argv[1];

    return check::run("meas_wrdata", {
                                         {"ngspice_output", ngspice_output},
                                         {"ngspice_pulse_answers", ngspice_pulse_answers},
                                         {"small_file", small_file},
                                         {"crlf_file", crlf_file},
                                         {"missing_file", missing_file},
                                         {"garbled_files", garbled_files},
                                         {"error_names_line", error_names_line},
                                     });
}
