#include <limits>
#include <stdexcept>
#include <vector>

#include "check.hpp"
#include "tuning.hpp"

using namespace velring::loopbench;

namespace {

const std::vector<double> window = {0.45, 0.55, 0.65, 0.75, 0.85};

struct Known {
    double target;
    double vctrl;
};

void check_curve(const std::vector<double>& mhz, double lowest, double highest,
                 const std::vector<Known>& answers) {
    const GainRange gain = local_gain(window, mhz);
    check_close(gain.lowest, lowest, 1e-9, "lowest gain");
    check_close(gain.highest, highest, 1e-9, "highest gain");
    for (const Known& known : answers)
        check_close(control_for_frequency(window, mhz, known.target), known.vctrl, 1e-12,
                    "control for " + std::to_string(known.target) + " MHz");
}

void line(const std::string&) {
    std::vector<double> mhz;
    for (double v : window) mhz.push_back(600.0 + 500.0 * (v - 0.45));
    check_curve(mhz, 500.0, 500.0, {{725.0, 0.7}, {650.0, 0.55}, {600.0, 0.45}, {800.0, 0.85}});
}

void steepest_first(const std::string&) {
    check_curve({500.0, 580.0, 630.0, 660.0, 680.0}, 200.0, 800.0, {{540.0, 0.5}, {670.0, 0.8}});
}

void steepest_last(const std::string&) {
    check_curve({500.0, 520.0, 550.0, 600.0, 680.0}, 200.0, 800.0, {{510.0, 0.5}, {640.0, 0.8}});
}

void falling(const std::string&) {
    check_curve({900.0, 890.0, 860.0, 840.0, 820.0}, -300.0, -100.0, {{875.0, 0.6}, {830.0, 0.8}});
}

void outside(const std::string&) {
    const std::vector<double> mhz = {600.0, 650.0, 700.0, 750.0, 800.0};
    check_throws<std::runtime_error>([&] { control_for_frequency(window, mhz, 599.9); }, "below");
    check_throws<std::runtime_error>([&] { control_for_frequency(window, mhz, 800.1); }, "above");
    const std::vector<double> flat(window.size(), 700.0);
    check_throws<std::runtime_error>([&] { control_for_frequency(window, flat, 700.0); }, "flat");
}

void garbled(const std::string&) {
    const double nan = std::numeric_limits<double>::quiet_NaN();
    const std::vector<double> mhz = {600.0, 650.0, 700.0, 750.0, 800.0};
    const std::vector<std::vector<double>> bad_vctrl = {
        {0.45, 0.55, 0.65, 0.75},
        {0.45, 0.55, 0.55, 0.75, 0.85},
        {0.45, 0.65, 0.55, 0.75, 0.85},
        {0.85, 0.75, 0.65, 0.55, 0.45},
        {0.45, nan, 0.65, 0.75, 0.85},
    };
    for (const std::vector<double>& vctrl : bad_vctrl) {
        check_throws<std::runtime_error>([&] { control_for_frequency(vctrl, mhz, 700.0); },
                                         "control voltages");
        check_throws<std::runtime_error>([&] { local_gain(vctrl, mhz); }, "control voltages");
    }

    const std::vector<double> bad_mhz = {600.0, nan, 700.0, 750.0, 800.0};
    check_throws<std::runtime_error>([&] { control_for_frequency(window, bad_mhz, 700.0); },
                                     "nan frequency");
    check_throws<std::runtime_error>([&] { local_gain(window, bad_mhz); }, "nan frequency");
    check_throws<std::runtime_error>([&] { control_for_frequency(window, mhz, nan); },
                                     "nan target");

    for (const std::vector<double>& one : {std::vector<double>{0.65}, std::vector<double>{}}) {
        const std::vector<double> same(one.size(), 700.0);
        check_throws<std::runtime_error>([&] { control_for_frequency(one, same, 700.0); },
                                         "too few points");
        check_throws<std::runtime_error>([&] { local_gain(one, same); }, "too few points");
    }
}

}  // namespace

int main(int argc, char** argv) {
    return run_case(argc, argv,
                    {
                        {"line", line},
                        {"steepest_first", steepest_first},
                        {"steepest_last", steepest_last},
                        {"falling", falling},
                        {"outside", outside},
                        {"garbled", garbled},
                    });
}
