#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <string>
#include <vector>

#include "held_currents.hpp"
#include "pump_measure.hpp"
#include "spicerun.hpp"

namespace fs = std::filesystem;
namespace run = velring::spicerun;
using namespace velring::pumpbench;

namespace {

constexpr double reference_hz = 50e6;
constexpr double reference_period = 20e-9;
constexpr double target_mhz = 800.0;
const std::vector<double> window = {0.45, 0.55, 0.65, 0.75, 0.85};

struct Bench {
    run::Environment environment;
    run::Simulator simulator;
};

std::string number(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

// 0.45 -> "045"
std::string point_name(double vctrl) {
    char text[8];
    std::snprintf(text, sizeof text, "%03d", static_cast<int>(std::lround(100.0 * vctrl)));
    return text;
}

// every run has its own folder, so the decks can keep fixed output names
std::vector<run::Table> simulate(const Bench& bench, const std::string& deck,
                                 const std::string& params,
                                 const std::vector<std::string>& outputs,
                                 const std::string& stem, const std::string& scale = "time") {
    const std::vector<std::string> parents = {"swing_ref"};
    const std::string lines = run::includes(bench.environment, parents) + params;
    const std::string text = run::fill_bench(bench.environment.root + "/benches/" + deck, lines);
    const fs::path folder = bench.environment.folder / stem;
    const double start = run::child_cpu_seconds();
    run::run_ngspice(bench.simulator, folder, stem, text, outputs);
    std::printf("run %s: %.1f s of cpu\n", stem.c_str(), run::child_cpu_seconds() - start);
    std::vector<run::Table> tables;
    for (const std::string& output : outputs)
        tables.push_back(run::read_wrdata((folder / output).string(), scale));
    return tables;
}

// held currents at m = 100 and 000, leakage with both switches off and with pump_en low
HeldCurrents held_currents(const Bench& bench) {
    const run::Table table =
        simulate(bench, "pump_dc.sp", "", {"pump_dc.txt"}, "dc", "v-sweep").front();
    const HeldCurrents currents = read_held_currents(table, window);
    for (std::size_t k = 0; k < window.size(); ++k) {
        const std::string point = point_name(window[k]);
        std::printf("up_m8_%s_ua = %.3f\n", point.c_str(), currents.up8[k]);
        std::printf("dn_m8_%s_ua = %.3f\n", point.c_str(), currents.dn8[k]);
        std::printf("up_m4_%s_ua = %.3f\n", point.c_str(), currents.up4[k]);
        std::printf("dn_m4_%s_ua = %.3f\n", point.c_str(), currents.dn4[k]);
        std::printf("leak_enabled_%s_na = %.4f\n", point.c_str(), currents.enabled[k]);
        std::printf("leak_idle_%s_na = %.4f\n", point.c_str(), currents.idle[k]);
        std::printf("leak_dn_held_%s_na = %.4f\n", point.c_str(), currents.held[k]);
    }
    std::printf("mismatch_pct = %.3f\n", mismatch_pct(currents));
    std::printf("leak_na = %.4f\n", leak_off_na(currents));
    std::printf("leak_enabled_na = %.4f\n", leak_enabled_na(currents));
    return currents;
}

// a coarse point runs 12 ns and counts from 7 ns, within about 2% of the settled frequency;
// a fine point runs 20 ns and counts after the replica loop has settled, from 15 ns
std::vector<double> oscillator_mhz(const Bench& bench, int band, const std::vector<double>& vctrl,
                                   bool coarse = false) {
    if (vctrl.empty() || vctrl.size() > 3) throw MeasureError("one to three control points a run");
    const double stop = coarse ? 12e-9 : 20e-9;
    std::string stem = (coarse ? "vco_coarse_b" : "vco_b") + std::to_string(band);
    std::string params = ".param band=" + std::to_string(band) + " stop=" + number(stop) +
                         " count=" + std::to_string(vctrl.size());
    std::vector<std::string> outputs;
    for (std::size_t k = 0; k < 3; ++k) {
        const double point = vctrl[std::min(k, vctrl.size() - 1)];
        params += " vpoint" + std::to_string(k + 1) + "=" + number(point);
        if (k < vctrl.size()) {
            stem += "_" + point_name(point);
            outputs.push_back("pump_vco" + std::to_string(k + 1) + ".txt");
        }
    }
    const auto tables = simulate(bench, "pump_vco.sp", params + "\n", outputs, stem);

    std::vector<double> result;
    for (std::size_t k = 0; k < vctrl.size(); ++k) {
        const auto& time = tables[k].column("time");
        const auto edges = crossings(time, tables[k].column("v(clk_out)"),
                                     0.5 * bench.environment.vdd, Edge::rising);
        result.push_back(1e-6 * mean_frequency(edges, coarse ? 7e-9 : 15e-9, time.back()));
        std::printf("band %d at %.3f V: %.2f MHz\n", band, vctrl[k], result.back());
    }
    return result;
}

struct Tuning {
    int band = 0;
    double vctrl = 0.0;        // for 800 mhz
    double gain = 0.0;         // highest local gain near it, Hz/V
};

// two bands at mid-window give the step; the band nearest 800 mhz at 0.65 v is then taken, and
// three points around 0.65 v give the control voltage for 800 mhz and the local gain
Tuning find_tuning(const Bench& bench) {
    // bands 24 and 40 bracket the 800 mhz band at every corner, and the bands bend upwards, so a
    // wider pair would aim one band high
    const double low = oscillator_mhz(bench, 24, {0.65}, true).front();
    const double high = oscillator_mhz(bench, 40, {0.65}, true).front();
    const double step = (high - low) / 16.0;
    if (!(step > 0.0)) throw MeasureError("band frequencies do not rise with the code");

    int band = std::clamp(static_cast<int>(std::lround(24.0 + (target_mhz - low) / step)), 0, 63);
    double middle = oscillator_mhz(bench, band, {0.65}).front();
    for (int attempt = 0; attempt < 2; ++attempt) {
        const int shift = static_cast<int>(std::lround((middle - target_mhz) / step));
        const int next = std::clamp(band - shift, 0, 63);
        if (shift == 0 || next == band) break;
        band = next;
        middle = oscillator_mhz(bench, band, {0.65}).front();
    }

    const std::vector<double> control = {0.55, 0.65, 0.75};
    const std::vector<double> sides = oscillator_mhz(bench, band, {0.55, 0.75});
    const std::vector<double> mhz = {sides[0], middle, sides[1]};
    Tuning tuning;
    tuning.band = band;
    tuning.vctrl = control_for_frequency(control, mhz, target_mhz);
    tuning.gain = 1e6 * highest_local_gain(control, mhz);
    std::printf("band_800 = %d\n", band);
    std::printf("vctrl_800_v = %.4f\n", tuning.vctrl);
    std::printf("kvco_mhz_per_v = %.2f\n", 1e-6 * tuning.gain);
    return tuning;
}

// net charge a cycle with the edges aligned, reset width and complement skew; returns the feedback
// delay that makes the net charge zero at the lock voltage
double locked_charge(const Bench& bench, const HeldCurrents& currents, double lock_vctrl) {
    const std::vector<double> points = {0.45, 0.85, lock_vctrl};
    std::string params = ".param offset=0";
    for (std::size_t k = 0; k < points.size(); ++k)
        params += " v" + std::to_string(k + 1) + "=" + number(points[k]);
    const auto tables = simulate(bench, "pump_charge.sp", params + "\n",
                                 {"pump_charge1.txt", "pump_charge2.txt", "pump_charge3.txt"},
                                 "charge");
    const double half = 0.5 * bench.environment.vdd;

    // the third cycle, 40 to 60 ns; at the bottom of the window the second still carries the
    // start-up of the pump's inner nodes
    std::vector<double> charge;
    for (const run::Table& table : tables)
        charge.push_back(integral(table.column("time"), table.column("i(vforce)"), 40e-9, 60e-9));
    std::printf("net_charge_045_fc = %.3f\n", 1e15 * charge[0]);
    std::printf("net_charge_085_fc = %.3f\n", 1e15 * charge[1]);
    std::printf("net_charge_lock_fc = %.3f\n", 1e15 * charge[2]);

    const run::Table& lock = tables[2];
    const auto& time = lock.column("time");
    const double reset = overlap(time, lock.column("v(up)"), lock.column("v(dn)"), half, 40e-9);
    const double skew =
        std::max(complement_skew(time, lock.column("v(up)"), lock.column("v(upb)"), half, 40e-9),
                 complement_skew(time, lock.column("v(dn)"), lock.column("v(dnb)"), half, 40e-9));
    std::printf("reset_ps = %.1f\n", 1e12 * reset);
    std::printf("skew_ps = %.1f\n", 1e12 * skew);

    const double current = 0.5e-6 * (current_at(currents.vctrl, currents.up8, lock_vctrl) +
                                     current_at(currents.vctrl, currents.dn8, lock_vctrl));
    const double offset = zero_charge_offset(charge[2], current);
    std::printf("offset_ps = %.2f\n", 1e12 * offset);
    return offset;
}

// ripple in lock and the step when the reference stops
void spur(const Bench& bench, const Tuning& tuning, double offset) {
    const std::string params =
        ".param offset=" + number(offset) + " v800=" + number(tuning.vctrl) + "\n";
    const run::Table table = simulate(bench, "pump_spur.sp", params, {"pump_spur.txt"}, "spur").front();
    const auto& time = table.column("time");
    const auto& vctrl = table.column("v(vctrl)");

    // three locked cycles after the first
    const double ripple = tone_amplitude(time, vctrl, reference_hz, 25e-9, 85e-9);
    // the net charge shows on the integrating node, while vctrl also relaxes towards it
    const auto& zero = table.column("v(xfilter.zero)");
    const double drift = (mean_value(time, zero, 65e-9, 85e-9) - mean_value(time, zero, 25e-9, 45e-9)) /
                         (2.0 * reference_period);
    std::printf("ripple_uv = %.3f\n", 1e6 * ripple);
    std::printf("zero_drift_mv_per_us = %.3f\n", 1e-3 * drift);
    std::printf("spur_dbc = %.2f\n", spur_dbc(tuning.gain, ripple, reference_hz));

    // the reference edge at 85 ns is missing; dn rises on the feedback edge and holds
    const double half = 0.5 * bench.environment.vdd;
    const double dn_rise = first_crossing(time, table.column("v(dn)"), half, Edge::rising, 75e-9);
    const double enable_fall =
        first_crossing(time, table.column("v(pump_en)"), half, Edge::falling, 75e-9);
    const double before = value_at(time, vctrl, dn_rise - 0.5e-9);
    const double lowest = minimum(time, vctrl, dn_rise, time.back());
    const double after = value_at(time, vctrl, enable_fall + 20e-9);
    std::printf("lor_dn_ns = %.3f\n", 1e9 * (enable_fall - dn_rise));
    std::printf("lor_vctrl_peak_mv = %.2f\n", 1e3 * (lowest - before));
    std::printf("lor_vctrl_20ns_mv = %.2f\n", 1e3 * (after - before));
}

// pump_en 0 -> 1 -> 0 and m 100 -> 000 -> 100 with the core running at the 800 mhz band
void enable_steps(const Bench& bench, const Tuning& tuning) {
    const std::string params = ".param band=" + std::to_string(tuning.band) +
                               " v800=" + number(tuning.vctrl) + "\n";
    const run::Table table =
        simulate(bench, "pump_enable.sp", params, {"pump_enable.txt"}, "enable").front();
    const auto& time = table.column("time");
    const auto& reference = table.column("v(vbn_ref)");
    const std::vector<double> steps = {16e-9, 23e-9, 30e-9, 37e-9};

    const double baseline = mean_value(time, reference, 11e-9, 16e-9);
    const double dip = baseline - minimum(time, reference, 16e-9, time.back());
    const auto edges = crossings(time, table.column("v(clk_out)"), 0.5 * bench.environment.vdd,
                                 Edge::rising);
    std::printf("vbn_ref_v = %.4f\n", baseline);
    std::printf("vbn_ref_dip_mv = %.3f\n", 1e3 * dip);
    std::printf("period_change_pct = %.3f\n", period_change_pct(edges, steps, time.back(), 4));
}

}  // namespace

int main() {
    std::setvbuf(stdout, nullptr, _IOLBF, 0);
    try {
        Bench bench;
        bench.environment = run::from_environment();
        bench.simulator.pdk_root = bench.environment.pdk_root;

        const HeldCurrents currents = held_currents(bench);
        const Tuning tuning = find_tuning(bench);
        const double offset = locked_charge(bench, currents, tuning.vctrl);
        spur(bench, tuning, offset);
        enable_steps(bench, tuning);
        std::printf("cpu_s = %.1f\n", run::child_cpu_seconds());
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "pump bench: %s\n", error.what());
        return 1;
    }
}
