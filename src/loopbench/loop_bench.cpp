#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <future>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "agreement.hpp"
#include "characterise.hpp"
#include "decks.hpp"
#include "logic_log.hpp"
#include "loop.hpp"
#include "meas.hpp"
#include "rest.hpp"
#include "spicerun.hpp"
#include "start_state.hpp"
#include "supply_step.hpp"
#include "tuning.hpp"

namespace fs = std::filesystem;
namespace meas = velring::meas;
namespace spicerun = velring::spicerun;
namespace loopbench = velring::loopbench;
namespace model = velring::model;
using velring::loopbench::value_at;

namespace {

constexpr double target_mhz = 800.0;
constexpr double reference_period = 20e-9;
constexpr double oscillator_stop = 30e-9;

// the reference of a placement run starts long after its feedback edge
constexpr double placement_reference = 1e-6;
constexpr int settling_cycles = 20;
constexpr int measured_cycles = 20;
const std::vector<double> window = {0.45, 0.55, 0.65, 0.75, 0.85};

const std::vector<std::string> oscillator_parents = {"swing_ref"};
const std::vector<std::string> loop_parents = {"swing_ref", "prog_div", "clockgen_analog"};

struct TuningPoint {
    int band;
    double vctrl;
    double mhz;
};

struct Context {
    spicerun::Environment environment;
    spicerun::Simulator simulator;
    std::vector<TuningPoint> tuning;
};

std::string read_text(const fs::path& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path.string());
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

// fill a bench deck, run it in its own folder and check that its start state took
void run_bench(const Context& context, const std::string& bench, const std::string& parameters,
               const std::vector<std::string>& parents, const fs::path& folder,
               const std::string& stem, const std::vector<std::string>& outputs) {
    const std::string deck = spicerun::fill_bench(
        fs::path(context.environment.root) / "benches" / bench,
        spicerun::includes(context.environment, parents) + parameters);
    spicerun::run_ngspice(context.simulator, folder, stem, deck, outputs);
    loopbench::check_start_state(deck, read_text(folder / (stem + ".log")));
}

// clk_out frequency over the second half of each run, in a folder of the run's own
std::vector<double> oscillator_mhz(const Context& context, int band, double first, double step,
                                   int points) {
    loopbench::OscillatorRun run;
    run.band = band;
    run.first_vctrl = first;
    run.vctrl_step = step;
    run.points = points;
    run.stop = oscillator_stop;

    std::vector<std::string> outputs;
    for (int k = 0; k < points; ++k) outputs.push_back("osc_" + std::to_string(k) + ".txt");
    const std::string stem = "band" + std::to_string(band) + "_" + std::to_string(std::lround(1e3 * first)) + "mv";
    const fs::path folder = context.environment.folder / "oscillator" / stem;
    run_bench(context, "loop_oscillator.sp", loopbench::oscillator_parameters(run), oscillator_parents, folder,
              stem, outputs);

    std::vector<double> result;
    for (int k = 0; k < points; ++k) {
        const spicerun::Table table = spicerun::read_wrdata((folder / outputs[k]).string());
        const auto edges = meas::crossings(table.column("time"), table.column("v(clk_out)"),
                                           0.5 * context.environment.vdd, meas::Edge::rising);
        result.push_back(1e-6 * meas::mean_frequency(edges, 0.5 * run.stop, run.stop));
    }
    return result;
}

void record(Context& context, int band, double first, double step, const std::vector<double>& mhz) {
    for (std::size_t k = 0; k < mhz.size(); ++k) context.tuning.push_back({band, first + k * step, mhz[k]});
}

struct Operating {
    int band = 0;
    double vctrl = 0.0;
    std::vector<double> mhz;
};

// band step from two bands at mid-window, then the band nearest 800 mhz there, then its curve
Operating find_band(Context& context) {
    std::vector<double> low, high;
    spicerun::run_parallel({[&] { low = oscillator_mhz(context, 16, 0.65, 0.0, 1); },
                            [&] { high = oscillator_mhz(context, 48, 0.65, 0.0, 1); }},
                           spicerun::parallel_runs);
    record(context, 16, 0.65, 0.0, low);
    record(context, 48, 0.65, 0.0, high);
    const double low_band_mhz = low.front();
    const double high_band_mhz = high.front();
    const double step = (high_band_mhz - low_band_mhz) / 32.0;
    if (!(step > 0.0)) throw std::runtime_error("band frequencies do not rise with the code");
    std::printf("band step %.2f MHz (band 16 %.1f MHz, band 48 %.1f MHz at 0.65 V)\n", step,
                low_band_mhz, high_band_mhz);

    int band = std::clamp(static_cast<int>(std::lround(16.0 + (target_mhz - low_band_mhz) / step)), 0, 63);
    int best = band;
    double best_miss = 1e9;
    std::vector<int> tried;
    std::map<int, double> middle;
    for (int attempt = 0; attempt < 4; ++attempt) {
        tried.push_back(band);
        const double mhz = oscillator_mhz(context, band, 0.65, 0.0, 1).front();
        record(context, band, 0.65, 0.0, {mhz});
        middle[band] = mhz;
        std::printf("band %d: %.1f MHz at 0.65 V\n", band, mhz);
        if (std::fabs(mhz - target_mhz) < best_miss) {
            best = band;
            best_miss = std::fabs(mhz - target_mhz);
        }
        const int shift = static_cast<int>(std::lround((mhz - target_mhz) / step));
        const int next = std::clamp(band - shift, 0, 63);
        if (shift == 0 || std::find(tried.begin(), tried.end(), next) != tried.end()) break;
        band = next;
    }

    // the rest of the chosen band's curve, its mid-window point already measured
    Operating operating;
    operating.band = best;
    const double spacing = window[1] - window[0];
    std::vector<double> below, above;
    spicerun::run_parallel({[&] { below = oscillator_mhz(context, best, window[0], spacing, 2); },
                            [&] { above = oscillator_mhz(context, best, window[3], spacing, 2); }},
                           spicerun::parallel_runs);
    record(context, best, window[0], spacing, below);
    record(context, best, window[3], spacing, above);
    operating.mhz = below;
    operating.mhz.push_back(middle.at(best));
    for (double mhz : above) operating.mhz.push_back(mhz);
    std::printf("band %d:", best);
    for (std::size_t k = 0; k < window.size(); ++k)
        std::printf(" %.1f MHz at %.2f V%s", operating.mhz[k], window[k], k + 1 < window.size() ? "," : "\n");
    operating.vctrl = loopbench::control_for_frequency(window, operating.mhz, target_mhz);
    return operating;
}

// runs one of the model characterisation's decks, which writes <stem>.txt
std::vector<spicerun::Table> model_deck(const Context& context, const std::string& stem,
                                        const std::vector<std::string>& parents,
                                        const std::vector<std::string>& outputs,
                                        const std::vector<std::string>& scales) {
    const fs::path folder = context.environment.folder / "model";
    spicerun::run_ngspice(context.simulator, folder, stem,
                          spicerun::fill_bench(fs::path(context.environment.root) / "benches" / (stem + ".sp"),
                                               spicerun::includes(context.environment, parents)),
                          outputs);
    std::vector<spicerun::Table> tables;
    for (std::size_t k = 0; k < outputs.size(); ++k)
        tables.push_back(spicerun::read_wrdata((folder / outputs[k]).string(), scales.at(k)));
    return tables;
}

// the model's pump, detector and filter decks, which run beside the transistor loop
struct ModelDecks {
    spicerun::Table pump;
    spicerun::Table detector;
    std::vector<spicerun::Table> filter;
};

ModelDecks model_decks(const Context& context) {
    ModelDecks decks;
    decks.pump = model_deck(context, "model_pump", {"swing_ref"}, {"model_pump.txt"}, {"v-sweep"}).front();
    decks.detector = model_deck(context, "model_detector", {"swing_ref"}, {"model_detector.txt"}, {"time"}).front();
    decks.filter = model_deck(context, "model_filter", loop_parents, {"model_filter_op.txt", "model_filter_ac.txt"},
                              {"v-sweep", "frequency"});
    return decks;
}

// the preset band's curve from this bench, the pump, detector and filter from the model's decks
model::Parameters model_parameters(const Context& context, const Operating& operating, const ModelDecks& decks) {
    const spicerun::Environment& environment = context.environment;
    model::Parameters parameters;
    parameters.corner = environment.corner;
    parameters.vdd = environment.vdd;
    parameters.temp = environment.temp;

    model::BandCurve curve{operating.band, window, {}};
    for (double mhz : operating.mhz) curve.frequency.push_back(1e6 * mhz);
    parameters.bands = {curve};

    const spicerun::Table& sweep = decks.pump;
    parameters.pump = {model::pump_curve(sweep, 0, "i(vm_up0)", "i(vm_dn0)"),
                       model::pump_curve(sweep, 4, "i(vm_up4)", "i(vm_dn4)")};
    std::vector<double> leakage;
    for (double current : sweep.column("i(vm_idle)")) leakage.push_back(-current);
    parameters.leakage = model::largest_magnitude(leakage);

    const spicerun::Table& detector = decks.detector;
    parameters.reset_width = model::overlap_width(detector.column("time"), detector.column("v(up)"),
                                                  detector.column("v(dn)"), 0.5 * environment.vdd, 10e-9);

    const auto& filter = decks.filter;
    const spicerun::Table& ac = filter[1];
    const model::FilterFit fit = model::fit_filter(ac.column("frequency"), ac.column("alone_conductance"),
                                                   ac.column("alone_susceptance"));
    if (fit.residual > 0.01) throw std::runtime_error("filter admittance departs from R, C1 and C2");
    parameters.resistance = fit.resistance;
    parameters.c1 = fit.c1;
    parameters.c2 = fit.c2 + model::load_capacitance(ac.column("frequency"), ac.column("susceptance"),
                                                     ac.column("alone_susceptance"), 1.2e6);
    parameters.v_mid = filter[0].column("v(xtop.v_mid)").at(0);

    const auto& up = parameters.pump[1].up;
    const auto& down = parameters.pump[1].down;
    std::printf("model: band %d from this bench, pump %.2f uA up and %.2f uA dn at %.2f V, reset %.1f ps, "
                "filter R %.2f kohm, C1 %.3f pF, C2 %.4f pF, no replica lag\n",
                operating.band, 1e6 * up[up.size() / 2], 1e6 * down[down.size() / 2],
                parameters.pump[1].vctrl[up.size() / 2], 1e12 * parameters.reset_width,
                1e-3 * parameters.resistance, 1e12 * parameters.c1, 1e12 * parameters.c2);
    return parameters;
}

struct Response {
    double settle;
    double peak;
};

// settling inside 5% of the step around the final value, from the first sample, and output peak
Response response(const std::vector<meas::DetectorSample>& samples) {
    const double step = samples.front().error;
    return {meas::settling_time(samples, step, 0.05, 20) - samples.front().time, loopbench::output_peak(samples)};
}

// the model answers the same step over the same span. Its figures are left out when it cannot
// run, so their rows fail without voiding the transistor figures printed before them.
void compare_with_model(const Context& context, const Operating& operating, std::future<ModelDecks>& decks,
                        const spicerun::Table& loop, const std::vector<meas::DetectorSample>& samples) {
    const auto& time = loop.column("time");
    const auto& first = samples.front();
    const fs::path& folder = context.environment.folder;
    try {
        const model::Parameters parameters = model_parameters(context, operating, decks.get());
        model::StepStart start;
        start.band = operating.band;
        start.vctrl = value_at(time, loop.column("v(vctrl)"), first.time);
        start.v1 = value_at(time, loop.column("v(xtop.xfilter.zero)"), first.time);
        start.first_error = first.error;
        const double span = samples.back().time - first.time;
        start.duration = reference_period + span + 0.5 * reference_period;
        const model::StepResponse answer = model::phase_step(parameters, start, 1.0 / reference_period);

        std::vector<meas::DetectorSample> modelled;
        for (const auto& sample : answer.errors)
            if (sample.time - answer.errors.front().time <= span + 1e-12) modelled.push_back(sample);
        std::ofstream out(folder / "model_error.csv");
        out << "time_s,error_s\n";
        for (const auto& sample : modelled)
            out << sample.time - modelled.front().time + first.time << "," << sample.error << "\n";

        const Response transistor = response(samples);
        const Response predicted = response(modelled);
        std::printf("model first error %.3f ns, %zu samples against %zu\n", 1e9 * modelled.front().error,
                    modelled.size(), samples.size());
        std::printf("settling inside 5%%: transistors %.3f us, model %.3f us\n", 1e6 * transistor.settle,
                    1e6 * predicted.settle);
        std::printf("output peak: transistors %.3f ns, model %.3f ns\n", 1e9 * transistor.peak,
                    1e9 * predicted.peak);
        std::printf("settle_error_pct = %.2f\n", loopbench::percent_error(predicted.settle, transistor.settle));
        std::printf("peak_error_pct = %.2f\n", loopbench::percent_error(predicted.peak, transistor.peak));
    } catch (const std::exception& error) {
        std::printf("agreement not measured: %s\n", error.what());
    }
}

// phase error paired by count from the step on, so that a slip shows as a whole period
void supply_step_figures(const spicerun::Table& loop, const std::vector<double>& reference,
                         const std::vector<double>& feedback, const loopbench::SupplyStep& step,
                         const fs::path& folder) {
    const auto& time = loop.column("time");
    const auto& vctrl = loop.column("v(vctrl)");
    const auto after = loopbench::unwrapped_errors(reference, feedback, step.start, reference_period);
    std::ofstream out(folder / "supply_step_error.csv");
    out << "time_s,error_s\n";
    for (const auto& sample : after) out << sample.time << "," << sample.error << "\n";

    const double excursion = loopbench::largest_departure(time, vctrl, step.start);
    const std::size_t first = std::lower_bound(time.begin(), time.end(), step.start) - time.begin();
    const auto range = std::minmax_element(vctrl.begin() + first, vctrl.end());
    const meas::LockResult relock = meas::lock_check(after, 200e-12, 20);
    std::printf("supply step %.1f mV from %.3f us, vctrl %.4f V there, run ended %.3f us after it\n",
                1e3 * step.size, 1e6 * step.start, value_at(time, vctrl, step.start),
                1e6 * (time.back() - step.start));
    std::printf("after the step vctrl %.4f to %.4f V, last detector error %.1f ps\n", *range.first,
                *range.second, 1e12 * after.back().error);
    if (relock.locked)
        std::printf("inside 200 ps from %.3f us after the step, held %d cycles\n",
                    1e6 * (relock.settle_time - step.start), relock.held_cycles);
    std::printf("supply_step_mv = %.1f\n", 1e3 * step.size);
    std::printf("step_phase_error_ps = %.1f\n", 1e12 * loopbench::largest_error(after));
    std::printf("vctrl_excursion_mv = %.1f\n", 1e3 * excursion);
    std::printf("slipped_cycles = %d\n", loopbench::slipped_cycles(after, reference_period));
    std::printf("locked_after_step = %d\n", relock.locked ? 1 : 0);
}

// the logic's pre-roll, handover and states from the wrapper's log, with the supply step at `step`
void logic_figures(const fs::path& folder, int preset_band, double step, double end) {
    const loopbench::LogicLog log = loopbench::read_logic_log(folder / "logic_states.txt");
    const loopbench::LogicSummary summary = loopbench::summarize_logic(log, step, end);

    std::printf("logic pre-roll on its own clock of 10 ps a cycle:");
    const char* separator = " ";
    for (std::size_t k = 0; k < log.preroll.size(); ++k) {
        if (k > 0 && log.preroll[k].state == log.preroll[k - 1].state) continue;
        std::printf("%s%s at %.3f ns", separator, log.preroll[k].state.c_str(), 1e9 * log.preroll[k].time);
        separator = ", ";
    }
    std::printf("\n");
    const loopbench::LogicStatus& handover = log.handover;
    std::printf("logic handed over at %.3f ns in %s, lock %d, ref_lost %d, band %d\n", 1e9 * handover.time,
                handover.state.c_str(), handover.lock ? 1 : 0, handover.ref_lost ? 1 : 0, handover.band);

    std::printf("logic states from the handover:");
    separator = " ";
    for (const loopbench::LogicStatus& status : summary.states) {
        std::printf("%s%s at %.3f us (%+.3f us from the step)", separator, status.state.c_str(),
                    1e6 * status.time, 1e6 * (status.time - step));
        separator = ", ";
    }
    std::printf("\n");
    std::printf("logic window counts used after the handover:");
    if (log.windows.empty()) std::printf(" none");
    separator = " ";
    for (const loopbench::WindowUse& window : log.windows) {
        std::printf("%s%d at %.3f us", separator, window.count, 1e6 * window.time);
        separator = ", ";
    }
    std::printf("\n");

    std::printf("logic strobes after the handover: %d, %d bad", summary.strobes, summary.bad_strobes);
    if (summary.bad_strobes > 0)
        std::printf(", the first at %.3f us, at most %d in a row", 1e6 * summary.first_bad, summary.longest_bad_run);
    std::printf("\n");

    if (summary.lock_low.empty()) std::printf("lock stayed high from the handover to the end at %.3f us\n", 1e6 * end);
    for (const loopbench::LockLow& low : summary.lock_low) {
        std::printf("lock fell at %.3f us (%+.3f us from the step) ", 1e6 * low.fell, 1e6 * (low.fell - step));
        if (low.back)
            std::printf("and rose at %.3f us, low %.3f us\n", 1e6 * low.rose, 1e6 * (low.rose - low.fell));
        else
            std::printf("and was still low when the run ended at %.3f us, low %.3f us\n", 1e6 * end,
                        1e6 * (end - low.fell));
    }
    if (summary.band_changes.empty()) std::printf("band %d throughout\n", handover.band);
    for (const loopbench::LogicStatus& change : summary.band_changes)
        std::printf("band changed to %d at %.3f us in %s\n", change.band, 1e6 * change.time, change.state.c_str());
    std::printf("ref_lost %s\n", summary.ref_lost_raised ? "rose after the handover" : "stayed low");

    const bool locked_at_step = summary.at_step.state == "LOCKED" && summary.at_step.lock &&
                                summary.at_step.band == preset_band;
    std::printf("logic_locked_at_step = %d\n", locked_at_step ? 1 : 0);
    std::printf("lock_fell = %d\n", summary.lock_low.empty() ? 0 : 1);
    std::printf("lock_low_us = %.3f\n", 1e6 * summary.low_time);
    std::printf("lock_at_end = %d\n", summary.lock_low.empty() || summary.lock_low.back().back ? 1 : 0);
    std::printf("band_changes = %zu\n", summary.band_changes.size());
    std::printf("ref_lost_raised = %d\n", summary.ref_lost_raised ? 1 : 0);
    std::printf("bad_strobes = %d\n", summary.bad_strobes);
    std::printf("longest_bad_run = %d\n", summary.longest_bad_run);

    // sample margins, negative at a bad strobe
    const loopbench::StrobeMargins margins = loopbench::strobe_margins(log);
    const auto margin_line = [step](const char* sample, const char* name, const loopbench::Margin& margin) {
        std::printf("smallest margin of %s at the strobe at %.3f us (%+.3f us from the step)\n", sample,
                    1e6 * margin.strobe, 1e6 * (margin.strobe - step));
        std::printf("%s = %.0f\n", name, 1e12 * margin.value);
    };
    margin_line("up at fb_early", "early_up_margin_ps", margins.early_up);
    margin_line("dn at fb_strobe", "strobe_dn_margin_ps", margins.strobe_dn);
    margin_line("up at fb_strobe", "strobe_up_margin_ps", margins.strobe_up);
    if (!locked_at_step)
        throw std::runtime_error("the logic was not in LOCKED on band " + std::to_string(preset_band) +
                                 " when the supply stepped");
}

struct Placement {
    double feedback = 0.0;     // first fb_clk edge
    double line_start = 0.0;   // band line at the start, V
    double line_after = 0.0;   // band line over the placement's last 10 ns, after the ring's start
};

// first fb_clk edge of the loop deck with the reference held off, and the band line's kick from
// the ring's start
Placement place(const Context& context, loopbench::LoopRun run, const fs::path& folder, double stop) {
    run.reference_delay = placement_reference;
    run.min_stop = stop;
    run.stop = stop;
    run.supply_step = 0.0;
    run.after_step = 0.0;
    run_bench(context, "loop.sp", loopbench::loop_parameters(run), loop_parents, folder, "placement",
              {"loop.txt"});
    const spicerun::Table placement = spicerun::read_wrdata((folder / "loop.txt").string());
    const auto& time = placement.column("time");
    const auto edges = meas::crossings(time, placement.column("v(fb_clk)"),
                                       0.5 * context.environment.vdd, meas::Edge::rising);
    if (edges.empty())
        throw std::runtime_error("no feedback edge in " + std::to_string(std::lround(1e9 * stop)) + " ns");
    const auto& line = placement.column("v(xtop.vbn)");
    return {edges.front(), line.front(), meas::mean_value(time, line, time.back() - 10e-9, time.back())};
}

// the band line must come within this of the step run's after the ring's start. Near 800 MHz the
// frequency follows the line by about 8 GHz/V through the replica loop, so 0.01 mV is 0.01% and
// 5 ps a cycle of phase. A placement stops short of it after two corrections, and the line then
// misses by up to 0.1 mV, which fails.
constexpr double band_line_aim = 0.01e-3;
constexpr double band_line_match = 0.1e-3;
constexpr int band_line_placements = 3;

// the loop from rest in the state where the step run left it: the step run's settled vctrl on both
// filter capacitors, and its band line less the kick that the ring's start gives the line. The
// line's filter holds a kick for 12 us, which the step run's vctrl has followed, so a run that
// started the line from its operating point would start off frequency. A first placement finds
// the kick and later ones correct the start for it. The buffered reference edge is placed on the
// last placement's first feedback edge. The measured cycles must each stay inside 200 ps, or no figure is
// printed. The placements stop 3 ns after the step run's first feedback edge, since vctrl is only
// a few mV away from the step run's start.
void rest_figures(const Context& context, int band, double vctrl, double band_line, double step_error,
                  double step_feedback, double buffer_source, double buffer_edge, double max_step) {
    const fs::path folder = context.environment.folder / "rest";
    const double vdd = context.environment.vdd;
    const double placement_stop = std::min(30e-9, step_feedback + 3e-9);
    loopbench::LoopRun run;
    run.band = band;
    run.vctrl_start = vctrl;
    run.band_line_start = band_line;
    run.max_step = max_step;
    // the kick depends a little on the line's start, so the start is corrected by a secant step
    std::vector<std::pair<double, double>> tried;   // start and line after the ring's start
    Placement placement;
    double miss = 0.0;
    for (int k = 0; k < band_line_placements; ++k) {
        if (k == 1) {
            run.band_line_start = band_line - (tried[0].second - tried[0].first);
        } else if (k == 2) {
            const auto& [first_start, first_after] = tried[0];
            const auto& [second_start, second_after] = tried[1];
            const double slope = (second_after - first_after) / (second_start - first_start);
            if (!(slope > 0.5 && slope < 2.0))
                throw std::runtime_error("band line after the start does not follow its start");
            run.band_line_start = second_start + (band_line - second_after) / slope;
        }
        placement = place(context, run, folder / ("placement_" + std::to_string(k + 1)), placement_stop);
        tried.push_back({run.band_line_start, placement.line_after});
        miss = placement.line_after - band_line;
        std::printf("run from rest: placement %d, band line started at %.5f V, %.5f V after the ring's start, "
                    "%+.4f mV from the step run's %.5f V\n",
                    k + 1, run.band_line_start, placement.line_after, 1e3 * miss, band_line);
        if (k > 0 && std::fabs(miss) <= band_line_aim) break;
    }
    if (std::fabs(miss) > band_line_match)
        throw std::runtime_error("band line " + std::to_string(1e3 * miss) + " mV from the step run's after the start");

    run.reference_delay = loopbench::reference_source_for(placement.feedback, buffer_source, buffer_edge);
    if (run.reference_delay < 1e-9)
        throw std::runtime_error("first feedback edge too early to place the reference");
    run.min_stop = run.reference_delay + (settling_cycles + measured_cycles - 1) * reference_period + 2e-9;
    run.stop = run.min_stop;
    run_bench(context, "loop.sp", loopbench::loop_parameters(run), loop_parents, folder, "rest", {"loop.txt"});

    const spicerun::Table loop = spicerun::read_wrdata((folder / "loop.txt").string());
    const auto& time = loop.column("time");
    const auto reference = meas::crossings(time, loop.column("v(ref_clk)"), 0.5 * vdd, meas::Edge::rising);
    const auto feedback = meas::crossings(time, loop.column("v(fb_clk)"), 0.5 * vdd, meas::Edge::rising);
    const auto samples = meas::detector_errors(reference, feedback, reference_period);
    std::ofstream errors(folder / "detector_error.csv");
    errors << "time_s,error_s\n";
    for (const auto& sample : samples) errors << sample.time << "," << sample.error << "\n";

    const loopbench::RestError rest =
        loopbench::rest_error(samples, reference_period, settling_cycles, measured_cycles, 200e-12);
    const auto& control = loop.column("v(vctrl)");
    const auto& line = loop.column("v(xtop.vbn)");
    const double measured_from = samples[settling_cycles].time;
    const double measured_middle = samples[settling_cycles + measured_cycles / 2].time;
    const double measured_to = samples.back().time;
    const double line_early = meas::mean_value(time, line, measured_from, measured_middle);
    const double line_late = meas::mean_value(time, line, measured_middle, measured_to);
    std::printf("run from rest: vctrl %.4f V on both filter capacitors, first feedback edge at %.3f ns, "
                "first detector error %.1f ps\n",
                vctrl, 1e9 * placement.feedback, 1e12 * samples.front().error);
    std::printf("run from rest: vctrl %.4f V at its end, %d cycles measured after %d, mean error %.2f ps, "
                "largest %.1f ps\n",
                control.back(), measured_cycles, settling_cycles, 1e12 * rest.mean, 1e12 * rest.largest);
    std::printf("run from rest: band line %.4f and %.4f V over the earlier and later half of the measured cycles, "
                "%+.3f mV/us\n",
                line_early, line_late, 1e3 * (line_late - line_early) / (1e6 * 0.5 * (measured_to - measured_from)));
    std::printf("static error, step run: %.2f ps, its mean detector error over its last 20 cycles, with vctrl "
                "%.4f V and the band line %.4f V\n",
                1e12 * step_error, vctrl, band_line);
    std::printf("static error, run from rest: %.2f ps over the measured cycles, %.2f ps over their earlier half "
                "and %.2f ps over their later half\n",
                1e12 * rest.mean, 1e12 * rest.first_half, 1e12 * rest.second_half);
    std::printf("phase_error_ps = %.2f\n", std::fabs(1e12 * rest.mean));
}

struct Options {
    double first_error = 2e-9;     // reference lead at the first detector edge
    double min_stop = 0.6e-6;
    double stop = 1.6e-6;
    double max_step = 25e-12;
    double supply_step = 0.0;
    double after_step = 0.8e-6;
    double decide_after = 0.5e-6;  // a window's count is used this long after the earliest step
};

double number_argument(int argc, char** argv, int& k) {
    if (k + 1 >= argc) throw std::runtime_error(std::string(argv[k]) + " needs a value");
    std::size_t used = 0;
    const std::string text = argv[++k];
    const double value = std::stod(text, &used);
    if (used != text.size() || !std::isfinite(value))
        throw std::runtime_error(std::string(argv[k - 1]) + " is not a number: " + text);
    return value;
}

// LOOP_SUPPLY_STEP_MV reaches the bench through signoff sim, which passes no arguments. A supply
// step run joins the logic and starts from a 0.2 ns phase step, so that lock holds from 0.45 us.
// It runs 1.9 us past the step, long enough for 64 good strobes after the error has come back,
// and still fits the bench's 40 minutes.
Options parse(int argc, char** argv) {
    Options options;
    if (const char* text = std::getenv("LOOP_SUPPLY_STEP_MV"); text != nullptr && *text != '\0') {
        std::size_t used = 0;
        const std::string value = text;
        options.supply_step = 1e-3 * std::stod(value, &used);
        if (used != value.size() || !std::isfinite(options.supply_step) || options.supply_step == 0.0)
            throw std::runtime_error("LOOP_SUPPLY_STEP_MV is not a non-zero number: " + value);
        options.first_error = 0.2e-9;
        options.min_stop = 0.45e-6;
        options.after_step = 1.9e-6;
    }
    for (int k = 1; k < argc; ++k) {
        const std::string argument = argv[k];
        if (argument == "--first-error-ns")
            options.first_error = 1e-9 * number_argument(argc, argv, k);
        else if (argument == "--min-stop-us")
            options.min_stop = 1e-6 * number_argument(argc, argv, k);
        else if (argument == "--stop-us")
            options.stop = 1e-6 * number_argument(argc, argv, k);
        else if (argument == "--max-step-ps")
            options.max_step = 1e-12 * number_argument(argc, argv, k);
        else if (argument == "--after-step-us")
            options.after_step = 1e-6 * number_argument(argc, argv, k);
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
        context.environment = spicerun::from_environment();
        context.simulator.pdk_root = context.environment.pdk_root;
        const fs::path folder = context.environment.folder;
        const double vdd = context.environment.vdd;

        // the model's decks beside the transistor runs; a supply step run compares with no model
        std::future<ModelDecks> decks;
        if (options.supply_step == 0.0) decks = std::async(std::launch::async, model_decks, std::cref(context));

        // band and control voltage for 800 mhz, core alone
        const Operating operating = find_band(context);
        const auto gain = loopbench::local_gain(window, operating.mhz);
        std::printf("local gain of band %d from %.1f to %.1f MHz/V over 0.45 to 0.85 V\n",
                    operating.band, gain.lowest, gain.highest);
        std::ofstream tuning(folder / "tuning.csv");
        tuning << "band,vctrl_v,frequency_mhz\n";
        for (const TuningPoint& point : context.tuning)
            tuning << point.band << "," << point.vctrl << "," << point.mhz << "\n";
        std::printf("preset band %d, vctrl %.4f V\n", operating.band, operating.vctrl);
        std::printf("cpu seconds after the oscillator runs %.1f\n", spicerun::child_cpu_seconds());

        // first feedback edge with the reference held off
        loopbench::LoopRun run;
        run.band = operating.band;
        run.vctrl_start = operating.vctrl;
        run.max_step = options.max_step;
        if (options.supply_step != 0.0) {
            // the deck compiles the logic from $ROOT. The placement run holds the logic in its
            // pre-roll, with the analog side as in the run.
            run.logic = true;
            run.handover = placement_reference - 3e-9;
            run.decide_edge = 4;
            setenv("ROOT", context.environment.root.c_str(), 1);
        }
        const Placement placement = place(context, run, folder / "placement", 30e-9);
        const double first_feedback = placement.feedback;
        std::printf("band line %.4f V at the start, %.4f V after the ring's start\n", placement.line_start,
                    placement.line_after);

        // closed loop from a phase step, ended by the deck once it has held lock
        run.reference_delay = first_feedback - options.first_error;
        if (run.reference_delay < 1e-9)
            throw std::runtime_error("first feedback edge too early to place the reference");
        run.min_stop = options.min_stop;
        run.stop = options.stop;
        run.supply_step = options.supply_step;
        run.after_step = options.supply_step != 0.0 ? options.after_step : 0.0;
        if (run.logic) {
            // the handover comes 3 ns before the reference source steps, well ahead of the first
            // fb_early, and a window's count is used about 0.5 us after the earliest step
            run.handover = run.reference_delay - 3e-9;
            run.decide_edge = static_cast<int>(
                std::lround((options.min_stop + options.decide_after - run.reference_delay) / reference_period)) + 1;
        }
        run_bench(context, "loop.sp", loopbench::loop_parameters(run), loop_parents, folder, "loop",
                  {"loop.txt"});

        const spicerun::Table loop = spicerun::read_wrdata((folder / "loop.txt").string());
        const auto& time = loop.column("time");
        const auto reference = meas::crossings(time, loop.column("v(ref_clk)"), 0.5 * vdd, meas::Edge::rising);
        const auto feedback = meas::crossings(time, loop.column("v(fb_clk)"), 0.5 * vdd, meas::Edge::rising);
        const auto every_sample = meas::detector_errors(reference, feedback, reference_period);
        if (every_sample.empty()) throw std::runtime_error("no detector samples");

        std::ofstream errors(folder / "detector_error.csv");
        errors << "time_s,error_s\n";
        for (const auto& sample : every_sample) errors << sample.time << "," << sample.error << "\n";

        // lock, power and late error from the part before a supply step
        double end = time.back();
        loopbench::SupplyStep step;
        if (options.supply_step != 0.0) {
            try {
                step = loopbench::find_supply_step(time, loop.column("v(vdd)"));
            } catch (const std::exception& error) {
                const bool held = meas::lock_check(every_sample, 200e-12, 20).locked;
                throw std::runtime_error(std::string(error.what()) + (held ? "" : " (the loop never held lock)"));
            }
            if (std::fabs(step.size - options.supply_step) > 0.05 * std::fabs(options.supply_step))
                throw std::runtime_error("the supply stepped by " + std::to_string(1e3 * step.size) + " mV");
            end = step.start;
        }
        std::vector<meas::DetectorSample> samples;
        for (const auto& sample : every_sample)
            if (sample.time <= end) samples.push_back(sample);
        if (samples.empty()) throw std::runtime_error("no detector samples before the supply step");

        const meas::LockResult lock = meas::lock_check(samples, 200e-12, 20);
        const double from = end - 20 * reference_period;
        std::vector<double> current = loop.column("i(vdd)");
        for (double& value : current) value = -value;
        const double power = vdd * meas::mean_value(time, current, from, end);

        const auto& first = samples.front();
        std::printf("first detector error %.3f ns at %.1f ns, vctrl %.4f V, zero %.4f V\n",
                    1e9 * first.error, 1e9 * first.time, value_at(time, loop.column("v(vctrl)"), first.time),
                    value_at(time, loop.column("v(xtop.xfilter.zero)"), first.time));
        std::printf("run ended at %.3f us\n", 1e6 * time.back());
        if (lock.locked) {
            std::printf("settled inside 200 ps at %.3f us, held %d cycles\n", 1e6 * lock.settle_time,
                        lock.held_cycles);
        } else {
            std::printf("not settled, last detector error %.1f ps\n", 1e12 * samples.back().error);
        }
        std::printf("cpu seconds of the transistor runs %.1f\n", spicerun::child_cpu_seconds());
        std::printf("locked = %d\n", lock.locked ? 1 : 0);
        std::printf("power_mw = %.4f\n", 1e3 * power);
        if (!lock.locked && options.supply_step != 0.0)
            throw std::runtime_error("the supply stepped before the loop held lock");
        if (!lock.locked) return 0;
        std::printf("the step run's mean detector error over its last 20 cycles, still in the step's tail, "
                    "%.1f ps\n", 1e12 * lock.static_error);

        if (options.supply_step != 0.0) {
            std::printf("no run from rest in a supply step run, so phase_error_ps is not measured\n");
            supply_step_figures(loop, reference, feedback, step, folder);
            logic_figures(folder, operating.band, step.start, time.back());
            return 0;
        }

        // static error from rest, then the model's answer to the step
        int status = 0;
        try {
            const double settled = meas::mean_value(time, loop.column("v(vctrl)"),
                                                    time.back() - 20 * reference_period, time.back());
            const double band_line = meas::mean_value(time, loop.column("v(xtop.vbn)"),
                                                      time.back() - 20 * reference_period, time.back());
            rest_figures(context, operating.band, settled, band_line, lock.static_error, first_feedback,
                         run.reference_delay, reference.front(), options.max_step);
        } catch (const std::exception& error) {
            std::printf("phase_error_ps not measured: %s\n", error.what());
            std::fprintf(stderr, "loop bench: run from rest: %s\n", error.what());
            status = 1;
        }
        std::printf("cpu seconds after the run from rest %.1f\n", spicerun::child_cpu_seconds());
        compare_with_model(context, operating, decks, loop, samples);
        std::printf("cpu seconds %.1f\n", spicerun::child_cpu_seconds());
        return status;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "loop bench: %s\n", error.what());
        return 1;
    }
}
