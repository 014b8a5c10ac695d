#include "characterise.hpp"

#include <cmath>
#include <cstdio>
#include <filesystem>

#include "meas.hpp"
#include "../vcobench/oscillator.hpp"

namespace velring::model {

namespace {

namespace fs = std::filesystem;

constexpr double target_frequency = 800e6;
constexpr double output_period = 1.25e-9;
constexpr double feedback_period = 20e-9;

// the search can stop on any code, and the model interpolates in the code between listed bands
const std::vector<int> coarse_bands = {0, 4, 8, 12, 16, 20, 24, 28, 32, 36, 40, 44, 48, 52, 56, 60, 63};
const std::vector<double> coarse_points = {0.45, 0.65, 0.85};
const std::vector<int> shape_bands = {0, 20, 40, 63};
const std::vector<double> shape_points = {0.55, 0.75};
const std::vector<double> grid = {0.45, 0.55, 0.65, 0.75, 0.85};

class Benches {
public:
    explicit Benches(const spicerun::Environment& environment)
        : environment_(environment), folder_(environment.folder / "characterise") {
        simulator_.pdk_root = environment.pdk_root;
    }

    // runs benches/<stem>.sp, which writes <stem>.txt
    spicerun::Table run(const std::string& stem, const std::vector<std::string>& parents,
                        const std::string& scale = "time") {
        return run(stem, parents, {stem + ".txt"}, {scale}).front();
    }

    std::vector<spicerun::Table> run(const std::string& stem, const std::vector<std::string>& parents,
                                     const std::vector<std::string>& outputs,
                                     const std::vector<std::string>& scales) {
        const fs::path deck = fs::path(environment_.root) / "benches" / (stem + ".sp");
        const double before = spicerun::child_cpu_seconds();
        spicerun::run_ngspice(simulator_, folder_, stem,
                              spicerun::fill_bench(deck, spicerun::includes(environment_, parents)),
                              outputs);
        std::printf("%s: %.1f cpu seconds\n", stem.c_str(), spicerun::child_cpu_seconds() - before);

        std::vector<spicerun::Table> tables;
        for (std::size_t k = 0; k < outputs.size(); ++k)
            tables.push_back(spicerun::read_wrdata((folder_ / outputs[k]).string(), scales.at(k)));
        return tables;
    }

private:
    const spicerun::Environment& environment_;
    spicerun::Simulator simulator_;
    fs::path folder_;
};

std::vector<BandCurve> band_curves(const vcobench::TuningTable& table) {
    if (table.bands.empty() || table.mhz.size() != table.bands.size())
        throw CharacteriseError("tuning table has no bands");
    std::vector<BandCurve> curves;
    for (std::size_t b = 0; b < table.bands.size(); ++b) {
        if (table.mhz[b].size() != table.vctrl.size())
            throw CharacteriseError("tuning table row of band " + std::to_string(table.bands[b]) +
                                    " does not match its control points");
        BandCurve curve{table.bands[b], table.vctrl, {}};
        for (double mhz : table.mhz[b]) curve.frequency.push_back(1e6 * mhz);
        curves.push_back(curve);
    }
    return curves;
}

void measure_oscillator(const spicerun::Environment& environment, Parameters& parameters) {
    const double before = spicerun::child_cpu_seconds();
    const auto coarse = vcobench::measure_tuning(environment, coarse_bands, coarse_points,
                                                 "characterise_coarse");
    const auto shape = vcobench::measure_tuning(environment, shape_bands, shape_points,
                                                "characterise_shape");
    const std::vector<BandCurve> measured = merge_curves(band_curves(coarse), band_curves(shape));
    parameters.bands = complete_bands(measured, grid);
    for (const BandCurve& curve : parameters.bands) {
        std::printf("band %d:", curve.band);
        for (std::size_t k = 0; k < curve.vctrl.size(); ++k)
            std::printf(" %.1f", 1e-6 * curve.frequency[k]);
        std::printf(" MHz at 0.45 to 0.85 V\n");
    }

    vcobench::TuningTable table;
    table.vctrl = grid;
    for (const BandCurve& curve : parameters.bands) {
        table.bands.push_back(curve.band);
        table.mhz.emplace_back();
        for (double frequency : curve.frequency) table.mhz.back().push_back(1e-6 * frequency);
    }
    const vcobench::Calibration calibration = vcobench::calibrate(table, 1e-6 * target_frequency);
    parameters.replica_lag = vcobench::replica_time_constant(environment, calibration.band,
                                                             calibration.vctrl, "characterise_replica");
    std::printf("replica lag %.2f ns at band %d, %.3f V\n", 1e9 * parameters.replica_lag,
                calibration.band, calibration.vctrl);
    std::printf("oscillator: %.1f cpu seconds\n", spicerun::child_cpu_seconds() - before);
}

void measure_pump(Benches& benches, Parameters& parameters) {
    const spicerun::Table sweep = benches.run("model_pump", {"swing_ref"}, "v-sweep");
    parameters.pump = {pump_curve(sweep, 0, "i(vm_up0)", "i(vm_dn0)"),
                       pump_curve(sweep, 4, "i(vm_up4)", "i(vm_dn4)")};
    for (const PumpCurve& curve : parameters.pump)
        for (std::size_t k = 0; k < curve.vctrl.size(); ++k)
            std::printf("pump m=%d up %.2f uA, dn %.2f uA at %.2f V\n", curve.m_code,
                        1e6 * curve.up[k], 1e6 * curve.down[k], curve.vctrl[k]);

    // ammeters point into the pins, so current into vctrl is the negative reading
    std::vector<double> leakage;
    for (const char* column : {"i(vm_idle)", "i(vm_held)"})
        for (double current : sweep.column(column)) leakage.push_back(-current);
    parameters.leakage = largest_magnitude(leakage);
    std::printf("leakage %.4f nA into vctrl with pump_en low\n", 1e9 * parameters.leakage);
}

void measure_detector(Benches& benches, const spicerun::Environment& environment,
                      Parameters& parameters) {
    const spicerun::Table run = benches.run("model_detector", {"swing_ref"});
    parameters.reset_width = overlap_width(run.column("time"), run.column("v(up)"),
                                           run.column("v(dn)"), 0.5 * environment.vdd, 20e-9);
    std::printf("reset width %.1f ps\n", 1e12 * parameters.reset_width);
}

void measure_filter(Benches& benches, Parameters& parameters) {
    const auto tables = benches.run("model_filter",
                                    {"vco_ring", "replica_bias", "swing_ref", "prog_div", "clockgen_analog"},
                                    {"model_filter_op.txt", "model_filter_ac.txt"},
                                    {"v-sweep", "frequency"});
    const auto& v_mid = tables[0].column("v(xtop.v_mid)");
    if (v_mid.size() != 1) throw CharacteriseError("model_filter: expected one operating point");
    parameters.v_mid = v_mid.front();

    const FilterFit fit = fit_filter(tables[1].column("frequency"), tables[1].column("conductance"),
                                     tables[1].column("susceptance"));
    if (fit.residual > 0.05)
        throw CharacteriseError("filter admittance departs from R, C1 and C2 by " +
                                std::to_string(100.0 * fit.residual) + "%");
    parameters.resistance = fit.resistance;
    parameters.c1 = fit.c1;
    parameters.c2 = fit.c2;
    std::printf("filter R %.2f kohm, C1 %.3f pF, C2 %.4f pF, shunt %.2f nS, fit within %.2f%%\n",
                1e-3 * fit.resistance, 1e12 * fit.c1, 1e12 * fit.c2, 1e9 * fit.conductance,
                100.0 * fit.residual);
    std::printf("v_mid %.4f V\n", parameters.v_mid);
}

void measure_park(Benches& benches, Parameters& parameters) {
    const spicerun::Table run = benches.run("model_park", {"swing_ref"});
    parameters.park_time_constant = settling_time_constant(run.column("time"), run.column("v(vctrl)"), 20e-9);
    std::printf("park time constant %.3f us\n", 1e6 * parameters.park_time_constant);
}

void measure_divider(Benches& benches, const spicerun::Environment& environment,
                     Parameters& parameters) {
    const spicerun::Table run = benches.run("model_divider", {"prog_div"});
    const auto& time = run.column("time");
    const double half = 0.5 * environment.vdd;
    auto edges = [&](const char* column) {
        return meas::crossings(time, run.column(column), half, meas::Edge::rising);
    };
    const DividerEdges measured = divider_edges(edges("v(fb)"), edges("v(strobe)"), edges("v(early)"),
                                                feedback_period);
    parameters.strobe_delay = measured.strobe_delay - output_period;
    parameters.early_lead = measured.early_lead - output_period;
    std::printf("fb_strobe %.1f ps after fb_clk, fb_early %.1f ps before it, at 800 MHz\n",
                1e12 * measured.strobe_delay, 1e12 * measured.early_lead);
}

}  // namespace

Parameters characterise(const spicerun::Environment& environment) {
    Parameters parameters;
    parameters.corner = environment.corner;
    parameters.vdd = environment.vdd;
    parameters.temp = environment.temp;

    Benches benches(environment);
    measure_pump(benches, parameters);
    measure_detector(benches, environment, parameters);
    measure_filter(benches, parameters);
    measure_park(benches, parameters);
    measure_divider(benches, environment, parameters);
    measure_oscillator(environment, parameters);
    return parameters;
}

}  // namespace velring::model
