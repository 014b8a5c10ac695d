#include "../common/check.hpp"

#include <sstream>

#include "parameter_file.hpp"

using namespace velring::model;

namespace {

std::string cases;

std::string path(const std::string& name) {
    return cases + "/" + name;
}

void small_file() {
    const Parameters parameters = read_parameters(path("small.txt"));
    CHECK(parameters.corner == "tt");
    CHECK(parameters.bands.size() == 2);
    CHECK(parameters.bands[1].band == 63);
    CHECK_NEAR(parameters.bands[1].frequency[2], 1000e6, 1e-3);
    CHECK_NEAR(parameters.resistance, 20.9e3, 1e-9);
    CHECK_NEAR(parameters.c2, 1.36e-12, 1e-24);
    CHECK_NEAR(parameters.strobe_delay, -112e-12, 1e-24);
    CHECK(parameters.pump.size() == 2);
    CHECK_NEAR(parameters.pump[1].down[1], 62e-6, 1e-15);
    CHECK_NEAR(parameters.pump[1].up[0], 60e-6, 1e-15);
}

void round_trip() {
    const Parameters nominal = nominal_parameters();
    std::stringstream text;
    write_parameters(text, nominal);
    const Parameters back = read_parameters(text, "round trip");
    CHECK(back.bands.size() == 64);
    CHECK_NEAR(back.bands[45].frequency[2], nominal.bands[45].frequency[2], 1e-3);
    CHECK_NEAR(back.park_time_constant, nominal.park_time_constant, 1e-18);
    CHECK_NEAR(back.strobe_delay, nominal.strobe_delay, 1e-21);
    CHECK(back.pump.size() == nominal.pump.size());
}

void garbled_files() {
    for (const char* name : {"missing_scalar.txt", "bad_number.txt", "odd_band.txt", "falling_vctrl.txt",
                             "negative_capacitance.txt", "unknown_entry.txt", "repeated_scalar.txt",
                             "short_pump.txt", "truncated.txt", "empty.txt", "no_such_file.txt"}) {
        CHECK_THROWS_AS(read_parameters(path(name)), ParameterError);
    }
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: model_parameter_file_test CASES\n";
        return 2;
    }
    cases = argv[1];
    return check::run("model_parameter_file",
                      {{"small_file", small_file}, {"round_trip", round_trip}, {"garbled_files", garbled_files}});
}
