#include "characterise.hpp"

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <functional>
#include <map>

#include "meas.hpp"
#include "../vcobench/oscillator.hpp"

namespace velring::model {

namespace {

namespace fs = std::filesystem;

constexpr double target_frequency = 800e6;
constexpr double output_period = 1.25e-9;
constexpr double feedback_period = 20e-9;
constexpr double crossover_frequency = 1.2e6;
constexpr double fit_tolerance = 0.01;

constexpr int anchor_count = 6;
constexpr double map_tolerance = 0.02;

// a block bench, benches/<stem>.sp
struct Deck {
    std::string stem;
    std::vector<std::string> parents;
    std::vector<std::string> outputs;
};

class Benches {
public:
    explicit Benches(const spicerun::Environment& environment)
        : environment_(environment), folder_(environment.folder / "characterise") {
        simulator_.pdk_root = environment.pdk_root;
    }

    // the decks side by side with the other tasks, since none reads another's output; returns
    // the cpu seconds of the other tasks' runs
    double simulate(const std::vector<Deck>& decks, std::vector<std::function<void()>> tasks) {
        const double before = spicerun::child_cpu_seconds();
        for (const Deck& deck : decks) {
            decks_[deck.stem] = deck;
            cpu_[deck.stem] = 0.0;
        }
        for (const Deck& deck : decks) {
            double& cpu = cpu_.at(deck.stem);
            tasks.push_back([this, deck, &cpu] {
                const fs::path path = fs::path(environment_.root) / "benches" / (deck.stem + ".sp");
                cpu = spicerun::run_ngspice(simulator_, folder_, deck.stem,
                                            spicerun::fill_bench(path, spicerun::includes(environment_, deck.parents)),
                                            deck.outputs);
            });
        }
        spicerun::run_parallel(tasks, spicerun::parallel_runs);

        double others = spicerun::child_cpu_seconds() - before;
        for (const auto& [stem, cpu] : cpu_) others -= cpu;
        return others;
    }

    spicerun::Table table(const std::string& stem, const std::string& scale = "time") {
        return tables(stem, {scale}).front();
    }

    std::vector<spicerun::Table> tables(const std::string& stem, const std::vector<std::string>& scales) {
        const auto deck = decks_.find(stem);
        if (deck == decks_.end()) throw CharacteriseError(stem + " was not simulated");
        std::printf("%s: %.1f cpu seconds\n", stem.c_str(), cpu_.at(stem));

        std::vector<spicerun::Table> tables;
        for (std::size_t k = 0; k < deck->second.outputs.size(); ++k)
            tables.push_back(spicerun::read_wrdata((folder_ / deck->second.outputs[k]).string(), scales.at(k)));
        return tables;
    }

private:
    const spicerun::Environment& environment_;
    spicerun::Simulator simulator_;
    fs::path folder_;
    std::map<std::string, Deck> decks_;
    std::map<std::string, double> cpu_;
};

// every code's tail current from dc, mapped to frequency through transient anchors, and the
// band for 800 mhz measured directly as a check of the map, with the replica lag
void measure_oscillator(const spicerun::Environment& environment, const vcobench::BiasTable& bias,
                        double bias_cpu, Parameters& parameters) {
    const double before = spicerun::child_cpu_seconds() - bias_cpu;
    const std::vector<vcobench::Slot> anchors = vcobench::spread_anchors(bias, anchor_count);
    const std::vector<double> tail = vcobench::anchor_tail(bias, anchors);
    std::vector<double> anchor_mhz;
    // side by side here, though not in the vco bench, whose mismatch samples already fill the machine
    for (const vcobench::SlotResult& result :
         vcobench::measure_anchors(environment, anchors, tail, "characterise_anchors", spicerun::parallel_runs)) {
        std::printf("anchor band %d at %.2f V: %.2f MHz\n", result.slot.band, result.slot.vctrl, result.mhz);
        anchor_mhz.push_back(result.mhz);
    }
    const vcobench::FrequencyMap map(tail, anchor_mhz);
    const vcobench::TuningTable table = vcobench::mapped_tuning(bias, map);

    parameters.bands.clear();
    for (std::size_t b = 0; b < table.bands.size(); ++b) {
        BandCurve curve{table.bands[b], table.vctrl, {}};
        std::printf("band %d:", curve.band);
        for (double mhz : table.mhz[b]) {
            curve.frequency.push_back(1e6 * mhz);
            std::printf(" %.1f", mhz);
        }
        std::printf(" MHz at %.2f to %.2f V\n", table.vctrl.front(), table.vctrl.back());
        parameters.bands.push_back(curve);
    }

    // one slot at the control voltage that the map gives for 800 mhz checks the map, and a 10 mv
    // step two slots later gives the replica lag. the library records the step for 100 ns, because
    // at ss_hot the lag comes near a 30 ns record and its fit then fails. the band line filter
    // closes after the first slot, as in lock, because the bypassed line still settles from the
    // ring's start, and that drift in the slot before the step spoiled the fit at ss_hot
    const vcobench::Calibration calibration = vcobench::calibrate(table, 1e-6 * target_frequency);
    const auto& mapped = table.mhz.at(static_cast<std::size_t>(calibration.band));
    const vcobench::SlotTiming timing;
    const vcobench::SlotRun run = vcobench::simulate_slots(
        environment,
        {{calibration.band, calibration.vctrl},
         {calibration.band, calibration.vctrl, 0.0, false},
         {calibration.band, calibration.vctrl + 0.01, 0.0, false}},
        {timing.start + timing.lag_settle, timing.settle, 0.0}, {timing.count, timing.count, timing.lag_record},
        {environment.vdd, environment.temp}, vcobench::step_for(mapped.back()), "characterise_lag");
    const double threshold = 0.5 * environment.vdd;
    const double mhz =
        1e-6 * vcobench::window_frequencies(run.table, "v(clk_out)", threshold, {run.windows.front()}).front().hz;
    const double error = (1e-6 * target_frequency - mhz) / mhz;
    std::printf("band %d at %.3f V: %.2f MHz in transient, map %+.2f%%\n", calibration.band,
                calibration.vctrl, mhz, 100.0 * error);
    if (std::fabs(error) > map_tolerance)
        throw CharacteriseError("tuning map departs from the transient by " + std::to_string(100.0 * error) + "%");

    parameters.replica_lag = vcobench::slot_lag(run, 2, threshold).tau;
    std::printf("replica lag %.2f ns at band %d, %.3f V\n", 1e9 * parameters.replica_lag,
                calibration.band, calibration.vctrl);
    std::printf("oscillator: %.1f cpu seconds\n", spicerun::child_cpu_seconds() - before);
}

void measure_pump(Benches& benches, Parameters& parameters) {
    const spicerun::Table sweep = benches.table("model_pump", "v-sweep");
    parameters.pump = {pump_curve(sweep, 0, "i(vm_up0)", "i(vm_dn0)"),
                       pump_curve(sweep, 4, "i(vm_up4)", "i(vm_dn4)")};
    for (const PumpCurve& curve : parameters.pump)
        for (std::size_t k = 0; k < curve.vctrl.size(); ++k)
            std::printf("pump m=%d up %.2f uA, dn %.2f uA at %.2f V\n", curve.m_code,
                        1e6 * curve.up[k], 1e6 * curve.down[k], curve.vctrl[k]);

    // ammeters point into the pins, so current into vctrl is the negative reading
    const auto& vctrl = sweep.column("v-sweep");
    std::vector<double> leakage;
    for (const char* column : {"i(vm_idle)", "i(vm_held)"})
        for (std::size_t k = 0; k < vctrl.size(); ++k)
            if (vctrl[k] > vcobench::window_low - 1e-9 && vctrl[k] < vcobench::window_high + 1e-9)
                leakage.push_back(-sweep.column(column)[k]);
    parameters.leakage = largest_magnitude(leakage);
    std::printf("leakage %.4f nA into vctrl with pump_en low, largest over the window\n",
                1e9 * parameters.leakage);
}

void measure_detector(Benches& benches, const spicerun::Environment& environment,
                      Parameters& parameters) {
    const spicerun::Table run = benches.table("model_detector");
    parameters.reset_width = overlap_width(run.column("time"), run.column("v(up)"),
                                           run.column("v(dn)"), 0.5 * environment.vdd, 10e-9);
    std::printf("reset width %.1f ps\n", 1e12 * parameters.reset_width);
}

// the filter's parts from the filter alone, c2 with the loads that the top puts on vctrl
void measure_filter(Benches& benches, Parameters& parameters) {
    const auto tables = benches.tables("model_filter", {"v-sweep", "frequency"});
    const auto& v_mid = tables[0].column("v(xtop.v_mid)");
    if (v_mid.size() != 1) throw CharacteriseError("model_filter: expected one operating point");
    parameters.v_mid = v_mid.front();

    const spicerun::Table& ac = tables[1];
    const FilterFit fit = fit_filter(ac.column("frequency"), ac.column("alone_conductance"),
                                     ac.column("alone_susceptance"));
    if (fit.residual > fit_tolerance)
        throw CharacteriseError("filter admittance departs from R, C1 and C2 by " +
                                std::to_string(100.0 * fit.residual) + "%");
    const double load = load_capacitance(ac.column("frequency"), ac.column("susceptance"),
                                         ac.column("alone_susceptance"), crossover_frequency);
    parameters.resistance = fit.resistance;
    parameters.c1 = fit.c1;
    parameters.c2 = fit.c2 + load;
    std::printf("filter R %.2f kohm, C1 %.3f pF, C2 %.4f pF and %.4f pF of vctrl loads at %.1f MHz, "
                "fit within %.3f%%\n",
                1e-3 * fit.resistance, 1e12 * fit.c1, 1e12 * fit.c2, 1e12 * load,
                1e-6 * crossover_frequency, 100.0 * fit.residual);
    std::printf("v_mid %.4f V\n", parameters.v_mid);
}

void measure_park(Benches& benches, Parameters& parameters) {
    const spicerun::Table run = benches.table("model_park");
    parameters.park_time_constant = settling_time_constant(run.column("time"), run.column("v(vctrl)"), 20e-9);
    std::printf("park time constant %.3f us\n", 1e6 * parameters.park_time_constant);
}

void measure_divider(Benches& benches, const spicerun::Environment& environment,
                     Parameters& parameters) {
    const spicerun::Table run = benches.table("model_divider");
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
    vcobench::BiasTable bias;
    const auto tail_bias = [&] { bias = vcobench::tail_bias(environment, "characterise_bias"); };
    const std::vector<Deck> decks = {
        {"model_pump", {"swing_ref"}, {"model_pump.txt"}},
        {"model_detector", {"swing_ref"}, {"model_detector.txt"}},
        {"model_filter", {"swing_ref", "prog_div", "clockgen_analog"}, {"model_filter_op.txt", "model_filter_ac.txt"}},
        {"model_park", {"swing_ref"}, {"model_park.txt"}},
        {"model_divider", {"prog_div"}, {"model_divider.txt"}},
    };
    const double bias_cpu = benches.simulate(decks, {tail_bias});
    measure_pump(benches, parameters);
    measure_detector(benches, environment, parameters);
    measure_filter(benches, parameters);
    measure_park(benches, parameters);
    measure_divider(benches, environment, parameters);
    measure_oscillator(environment, bias, bias_cpu, parameters);
    return parameters;
}

}  // namespace velring::model
