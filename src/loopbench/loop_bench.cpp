#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <string>
#include <vector>

#include "decks.hpp"
#include "meas.hpp"
#include "spicerun.hpp"
#include "tuning.hpp"

namespace fs = std::filesystem;
namespace meas = velring::meas;
namespace spicerun = velring::spicerun;
using velring::loopbench::LoopRun;
using velring::loopbench::Setup;

namespace {

constexpr double target_mhz = 800.0;
constexpr double reference_period = 20e-9;
constexpr double window_low = 0.45;
constexpr double window_high = 0.85;

std::string environment(const char* name) {
    const char* value = std::getenv(name);
    if (value == nullptr || *value == '\0')
        throw std::runtime_error(std::string(name) + " is not set");
    return value;
}

struct TuningPoint {
    int band;
    double vctrl;
    double mhz;
};

struct Context {
    Setup setup;
    spicerun::Simulator simulator;
    fs::path folder;
    std::vector<TuningPoint> tuning;
};

void simulate(const Context& context, const std::string& stem, const std::string& deck,
              const std::vector<std::string>& outputs) {
    spicerun::run_ngspice(context.simulator, context.folder, stem, deck, outputs);
}

// clk_out frequency over the second half of each run, one value for each control voltage
std::vector<double> oscillator_mhz(Context& context, int band,
                                   const std::vector<double>& vctrl) {
    const double stop = 30e-9;
    const std::string stem = "osc_b" + std::to_string(band) + "_";
    std::vector<std::string> outputs;
    for (std::size_t k = 0; k < vctrl.size(); ++k)
        outputs.push_back(stem + std::to_string(k) + ".txt");
    simulate(context, "osc_b" + std::to_string(band),
             velring::loopbench::oscillator_deck(context.setup, band, vctrl, stop, stem), outputs);

    std::vector<double> result;
    for (const std::string& output : outputs) {
        const spicerun::Table table = spicerun::read_wrdata((context.folder / output).string());
        const auto edges = meas::crossings(table.column("time"), table.column("v(clk_out)"),
                                           0.5 * context.setup.vdd, meas::Edge::rising);
        result.push_back(1e-6 * meas::mean_frequency(edges, 0.5 * stop, stop));
        context.tuning.push_back({band, vctrl[result.size() - 1], result.back()});
    }
    return result;
}

struct Operating {
    int band = 0;
    double vctrl = 0.0;
    std::vector<double> vctrl_points;
    std::vector<double> mhz;
};

// two coarse points give the band step, five points across the window the local gain
Operating find_band(Context& context) {
    const std::vector<double> middle = {0.65};
    const double low_band_mhz = oscillator_mhz(context, 16, middle).front();
    const double high_band_mhz = oscillator_mhz(context, 48, middle).front();
    const double step = (high_band_mhz - low_band_mhz) / 32.0;
    if (!(step > 0.0)) throw std::runtime_error("band frequencies do not rise with the code");
    std::printf("band step %.2f MHz (band 16 %.1f MHz, band 48 %.1f MHz at 0.65 V)\n", step,
                low_band_mhz, high_band_mhz);

    // aim for 800 mhz near the middle of the window, where the pump has most headroom
    int band = static_cast<int>(std::lround(16.0 + (target_mhz - low_band_mhz) / step));
    const std::vector<double> window = {0.45, 0.55, 0.65, 0.75, 0.85};
    std::vector<Operating> reaching;
    std::vector<int> tried;
    for (int attempt = 0; attempt < 4; ++attempt) {
        band = std::clamp(band, 0, 63);
        tried.push_back(band);
        const std::vector<double> mhz = oscillator_mhz(context, band, window);
        std::printf("band %d:", band);
        for (std::size_t k = 0; k < window.size(); ++k)
            std::printf(" %.1f MHz at %.2f V%s", mhz[k], window[k], k + 1 < window.size() ? "," : "\n");
        if (target_mhz >= mhz.front() && target_mhz <= mhz.back())
            reaching.push_back({band, velring::loopbench::control_for_frequency(window, mhz, target_mhz),
                                window, mhz});

        const int shift = static_cast<int>(std::lround((mhz[2] - target_mhz) / step));
        const int next = std::clamp(band - shift, 0, 63);
        if (shift == 0 || std::find(tried.begin(), tried.end(), next) != tried.end()) break;
        band = next;
    }
    if (reaching.empty()) throw std::runtime_error("no band reaches 800 MHz inside the control window");
    return *std::min_element(reaching.begin(), reaching.end(), [](const Operating& a, const Operating& b) {
        return std::fabs(a.vctrl - 0.65) < std::fabs(b.vctrl - 0.65);
    });
}

void print_gain(const Operating& operating) {
    const auto gain = velring::loopbench::local_gain(operating.vctrl_points, operating.mhz);
    std::printf("oscillator gain of band %d from %.1f to %.1f MHz/V across the window\n",
                operating.band, gain.lowest, gain.highest);
}

// divider flip-flops cleared, fb_clk and fb_strobe low, so the first feedback edge comes a few
// cycles in at a place that the placement run measures. the detector starts cleared and armed,
// because from the operating point it can hold up or dn on and pump vctrl before the first edge.
std::string start_state(double vdd) {
    const std::string high = std::to_string(vdd);
    std::string text = ".ic v(xtop.xdiv2.state)=0\n";
    auto flop = [&](const std::string& name, bool q) {
        const std::string path = "xtop.xdivm." + name + ".";
        text += ".ic v(" + path + "m)=" + (q ? high : "0") + " v(" + path + "mb)=" + (q ? "0" : high) +
                " v(" + path + "sb)=" + (q ? "0" : high) + " v(" + path + "s)=" + (q ? high : "0") + "\n";
    };
    flop("xq0", false);
    flop("xq1", false);
    flop("xq2", false);
    flop("xfb", true);
    flop("xst", false);
    for (const std::string side : {"up", "dn"}) {
        const std::string path = "xtop.xpfd." + side;
        text += ".ic v(" + path + "_state)=0 v(" + path + "_stateb)=" + high + "\n";
    }
    for (const std::string input : {"ref", "fb"}) {
        const std::string path = "xtop.xpfd." + input;
        text += ".ic v(" + path + "_armed)=" + high + " v(" + path + "_armedb)=0\n";
    }
    text += ".ic v(xtop.xpfd.reset_ramp)=0 v(xtop.xpfd.resetb)=" + high + " v(xtop.xpfd.reset)=0\n";
    return text;
}

struct Options {
    double first_error = 2e-9;     // reference lead at the first detector edge
    double stop = 3e-6;
};

Options parse(int argc, char** argv) {
    Options options;
    for (int k = 1; k < argc; ++k) {
        const std::string argument = argv[k];
        if (argument == "--first-error-ns" && k + 1 < argc)
            options.first_error = 1e-9 * std::stod(argv[++k]);
        else if (argument == "--stop-us" && k + 1 < argc)
            options.stop = 1e-6 * std::stod(argv[++k]);
        else
            throw std::runtime_error("unknown argument " + argument);
    }
    return options;
}

}  // namespace

int main(int argc, char** argv) {
    std::setvbuf(stdout, nullptr, _IOLBF, 0);
    try {
        const Options options = parse(argc, argv);
        Context context;
        context.setup.header = environment("SIGNOFF_HEADER");
        context.setup.netlist = environment("SIGNOFF_NETLIST");
        context.setup.vdd = std::stod(environment("SIGNOFF_VDD"));
        context.setup.root = fs::current_path().string();
        context.setup.pdk_root = environment("PDK_ROOT");
        context.simulator.pdk_root = context.setup.pdk_root;
        context.folder = environment("SIGNOFF_DIR");

        // band and control voltage for 800 mhz
        const Operating operating = find_band(context);
        print_gain(operating);
        std::ofstream tuning(context.folder / "tuning.csv");
        tuning << "band,vctrl_v,frequency_mhz\n";
        for (const TuningPoint& point : context.tuning)
            tuning << point.band << "," << point.vctrl << "," << point.mhz << "\n";
        std::printf("preset band %d, vctrl %.4f V\n", operating.band, operating.vctrl);

        // first feedback edge with the reference held off
        LoopRun run;
        run.codes.band = operating.band;
        run.vctrl_start = operating.vctrl;
        run.start_ic = start_state(context.setup.vdd);
        run.reference_delay = 1e-6;
        run.stop = 40e-9;
        run.output = "placement.txt";
        simulate(context, "placement", velring::loopbench::loop_deck(context.setup, run),
                 {run.output});
        const spicerun::Table placement = spicerun::read_wrdata((context.folder / run.output).string());
        const auto first_feedback = meas::crossings(placement.column("time"),
                                                    placement.column("v(fb_clk)"),
                                                    0.5 * context.setup.vdd, meas::Edge::rising);
        if (first_feedback.empty()) throw std::runtime_error("no feedback edge in 40 ns");

        // closed loop from a phase step
        run.reference_delay = first_feedback.front() - options.first_error;
        if (run.reference_delay < 1e-9)
            throw std::runtime_error("first feedback edge too early to place the reference");
        run.stop = options.stop;
        run.output = "loop.txt";
        simulate(context, "loop", velring::loopbench::loop_deck(context.setup, run), {run.output});

        const spicerun::Table loop = spicerun::read_wrdata((context.folder / run.output).string());
        const auto& time = loop.column("time");
        const double half = 0.5 * context.setup.vdd;
        const auto reference = meas::crossings(time, loop.column("v(ref_clk)"), half, meas::Edge::rising);
        const auto feedback = meas::crossings(time, loop.column("v(fb_clk)"), half, meas::Edge::rising);
        const auto samples = meas::detector_errors(reference, feedback, reference_period);
        if (samples.empty()) throw std::runtime_error("no detector samples");

        std::ofstream errors(context.folder / "detector_error.csv");
        errors << "time_s,error_s\n";
        for (const auto& sample : samples) errors << sample.time << "," << sample.error << "\n";

        const meas::LockResult lock = meas::lock_check(samples, 200e-12, 20);
        const double from = time.back() - 20 * reference_period;
        std::vector<double> current = loop.column("i(vdd)");
        for (double& value : current) value = -value;
        const double power = context.setup.vdd * meas::mean_value(time, current, from, time.back());

        std::printf("first detector error %.3f ns at %.1f ns\n", 1e9 * samples.front().error,
                    1e9 * samples.front().time);
        if (lock.locked)
            std::printf("settled inside 200 ps at %.3f us, held %d cycles\n", 1e6 * lock.settle_time,
                        lock.held_cycles);
        else
            std::printf("not settled, last detector error %.1f ps\n", 1e12 * samples.back().error);
        std::printf("cpu seconds %.1f\n", spicerun::child_cpu_seconds());
        std::printf("locked = %d\n", lock.locked ? 1 : 0);
        std::printf("power_mw = %.4f\n", 1e3 * power);
        if (lock.locked) std::printf("phase_error_ps = %.2f\n", std::fabs(1e12 * lock.static_error));
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "loop bench: %s\n", error.what());
        return 1;
    }
}
