#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <set>
#include <string>
#include <vector>

#include "oscillator.hpp"
#include "spicerun.hpp"

namespace spicerun = velring::spicerun;
using namespace velring::vcobench;

namespace {

constexpr int corner_anchors = 6;
constexpr int sample_anchors = 5;
const std::vector<double> targets = {400.0, 500.0, 600.0, 700.0, 800.0};

// the logic waits 8 reference cycles after a band change and then counts for 256
constexpr int kick_codes = 8;
constexpr double kick_delay = 160e-9;
constexpr double count_time = 5.12e-6;
constexpr int kick_cycles = 8;

// A ground-referred filter on v_low settles in about 0.3 us and moved the frequency by 9.5% within
// 20 ns of a step, so 60 ns after each step still shows such a tail in full. The band line's own
// 12 us filter is far longer than any window here, and its share is the drift runs' pushing.
constexpr double supply_step = 0.06;
constexpr double supply_hold = 60e-9;

void write_table(const std::filesystem::path& path, const TuningTable& table) {
    std::ofstream out(path);
    out << "band";
    for (double v : table.vctrl) out << ",mhz_at_" << v;
    out << "\n";
    for (std::size_t b = 0; b < table.bands.size(); ++b) {
        out << table.bands[b];
        for (double f : table.mhz[b]) out << "," << f;
        out << "\n";
    }
}

void write_trace(const std::filesystem::path& path, const FrequencyTrace& trace) {
    std::ofstream out(path);
    out << "from_s,to_s,mhz\n";
    for (std::size_t k = 0; k < trace.hz.size(); ++k)
        out << trace.from[k] << "," << trace.to[k] << "," << 1e-6 * trace.hz[k] << "\n";
}

// VCO_BAND_KICK=1 follows the band kick through the whole count and leaves out the later runs
bool band_kick_mode() {
    const char* text = std::getenv("VCO_BAND_KICK");
    if (text == nullptr || *text == '\0') return false;
    if (std::string(text) != "1") throw std::runtime_error(std::string("VCO_BAND_KICK is not 1: ") + text);
    return true;
}

void print_anchors(const std::vector<SlotResult>& results, const std::vector<double>& tail) {
    double worst = 0.0;
    for (std::size_t k = 0; k < results.size(); ++k) {
        std::printf("anchor band %d at %.2f V: %.2f MHz, tail %.2f uA, trend %.3f%%\n",
                    results[k].slot.band, results[k].slot.vctrl, results[k].mhz, tail[k],
                    results[k].trend_pct);
        worst = std::max(worst, std::fabs(results[k].trend_pct));
    }
    std::printf("largest trend inside a count window %.3f%%\n", worst);
}

}  // namespace

int main() {
    std::setvbuf(stdout, nullptr, _IOLBF, 0);
    try {
        const bool band_kick = band_kick_mode();
        const spicerun::Environment environment = spicerun::from_environment();
        const bool sample = environment.seed.has_value();
        const Condition corner{environment.vdd, environment.temp};
        std::printf("corner %s, %.3f V, %.1f C%s\n", environment.corner.c_str(), environment.vdd,
                    environment.temp,
                    sample ? (", mismatch seed " + std::to_string(*environment.seed)).c_str() : "");

        // every code from dc, frequency through transient anchors
        const BiasTable bias = tail_bias(environment, "dc", !sample);
        const std::vector<Slot> anchors = spread_anchors(bias, sample ? sample_anchors : corner_anchors);
        const std::vector<double> tail = anchor_tail(bias, anchors);
        const std::vector<SlotResult> measured = measure_anchors(environment, anchors, tail, "anchors");
        print_anchors(measured, tail);
        std::vector<double> anchor_mhz;
        for (const SlotResult& result : measured) anchor_mhz.push_back(result.mhz);
        const FrequencyMap map(tail, anchor_mhz);
        const TuningTable table = mapped_tuning(bias, map);
        write_table(environment.folder / "tuning.csv", table);

        const Overlap worst = overlap(table);
        const double step_vctrl = sample ? window_low : window_mid;
        const BandStep step = band_step(table, step_vctrl);
        std::printf("band step at %.2f V: mean %.2f MHz, %.2f to %.2f MHz, irregularity %.2f%%\n",
                    step_vctrl, step.mean_mhz, step.smallest_mhz, step.largest_mhz, step.irregularity_pct);
        std::printf("smallest overlap between bands %d and %d\n", worst.band, worst.band + 1);
        std::printf("low_mhz = %.2f\n", low_mhz(table));
        std::printf("high_mhz = %.2f\n", high_mhz(table));
        std::printf("overlap_pct = %.2f\n", worst.pct);
        if (sample) {
            std::printf("cpu_seconds = %.1f\n", spicerun::child_cpu_seconds());
            return 0;
        }

        // gains of five bands over the codes and of the band for 800 mhz
        std::vector<Calibration> calibrations;
        for (double target : targets) {
            calibrations.push_back(calibrate(table, target));
            std::printf("%.0f MHz: band %d at %.3f V\n", target, calibrations.back().band,
                        calibrations.back().vctrl);
        }
        const int top = calibrations.back().band;
        std::vector<int> gain_bands = {0, 16, 32, 48, 63};
        if (std::find(gain_bands.begin(), gain_bands.end(), top) == gain_bands.end())
            gain_bands.push_back(top);
        for (int band : gain_bands) {
            const GainRange gain = local_gains(table, {band});
            std::printf("band %d local gain %.1f to %.1f MHz/V (map)\n", band, gain.lowest, gain.highest);
        }
        const GainRange gains = local_gains(table, gain_bands);
        std::printf("local gain over bands 0, 16, 32, 48, 63 and %d: lowest %.1f MHz/V (band %d), "
                    "highest %.1f MHz/V (band %d)\n",
                    top, gains.lowest, gains.lowest_band, gains.highest, gains.highest_band);

        // tail headroom at the top of the window over the bands of n = 8 to 16
        const TailHeadroom headroom =
            tail_headroom(environment, calibrations.front().band, top, "headroom");
        std::printf("tails above saturation at %.2f V, bands %d to %d: band tail %.1f mV (band %d), "
                    "fine tail %.1f mV (band %d)\n",
                    window_high, calibrations.front().band, top, headroom.band_mv, headroom.band_code,
                    headroom.fine_mv, headroom.fine_code);
        std::printf("tail_margin_mv = %.1f\n", std::min(headroom.band_mv, headroom.fine_mv));

        // a kick from eight bands down and five points of the band for 800 mhz in one transient
        const std::size_t top_index = static_cast<std::size_t>(top);
        // steps of 0.1 to 0.2 V inside one band settle sooner than the jumps between anchors
        SlotTiming band_timing = timing_for(0.98 * table.mhz[top_index].front());
        band_timing.settle = 15e-9;
        // the record holds eight periods after the first edge past the wait, with room in hand
        const double kick_until = band_kick ? kick_delay + count_time : kick_delay + 1.5 * band_timing.count;
        const Kick kick{top - kick_codes, window_mid, kick_until};
        const BandCurve direct = measure_band(environment, top, {0.45, 0.55, 0.75, 0.85, window_mid}, kick,
                                              step_for(1.02 * table.mhz[top_index].back()),
                                              "band_" + std::to_string(top), band_timing);
        TuningTable direct_table{{top}, direct.vctrl, {direct.mhz}};
        const GainRange direct_gain = local_gains(direct_table, {top});
        std::printf("band %d transient:", top);
        for (std::size_t k = 0; k < direct.vctrl.size(); ++k)
            std::printf(" %.2f MHz at %.2f V (trend %.3f%%)%s", direct.mhz[k], direct.vctrl[k],
                        direct.trend_pct[k], k + 1 < direct.vctrl.size() ? "," : "\n");
        std::printf("band %d local gain %.1f to %.1f MHz/V (transient)\n", top, direct_gain.lowest,
                    direct_gain.highest);

        const double kick_start =
            error_from(direct.kick_edges, direct.kick_time + kick_delay, kick_cycles, direct.kick_settled_hz);
        std::printf("band kick from %d to %d at %.2f V against %.2f MHz settled: %+.3f%% at %.0f ns\n",
                    kick.from_band, top, kick.vctrl, 1e-6 * direct.kick_settled_hz, kick_start, 1e9 * kick_delay);
        std::printf("kick_start_pct = %.3f\n", kick_start);
        if (band_kick) {
            const double kick_end = error_until(direct.kick_edges, direct.kick_time + kick_until, kick_cycles,
                                                direct.kick_settled_hz);
            std::printf("band kick at the end of the count, %.2f us after the band change: %+.3f%%\n",
                        1e6 * kick_until, kick_end);
            std::printf("kick_end_pct = %.3f\n", kick_end);
            std::printf("band kick run only: no supply step, replica loop or drift runs\n");
            std::printf("cpu_seconds = %.1f\n", spicerun::child_cpu_seconds());
            return 0;
        }

        // lag and supply steps at the band for 800 mhz, out and back inside 1.14 to 1.26 V
        const Calibration& top_point = calibrations.back();
        const double other_supply =
            corner.supply - supply_step >= 1.14 - 1e-9 ? corner.supply - supply_step : corner.supply + supply_step;
        const StepResponses steps =
            measure_steps(environment, top, top_point.vctrl, {other_supply, corner.supply}, supply_hold,
                          1.0 / (50.0 * 1e6 * targets.back()), "steps", band_timing);
        write_trace(environment.folder / "supply_step.csv", steps.trace);
        std::printf("clk_out duty cycle at band %d, %.3f V: %.2f%%\n", top, top_point.vctrl - 0.01, 100.0 * steps.duty);
        std::printf("duty_pct = %.2f\n", 100.0 * steps.duty);
        if (steps.lag_error.empty()) {
            std::printf("lag after 10 mV up to %.3f V at band %d: %.2f to %.2f MHz\n", top_point.vctrl, top,
                        1e-6 * steps.lag.before_hz, 1e-6 * steps.lag.after_hz);
            std::printf("lag_ns = %.3f\n", 1e9 * steps.lag.tau);
        } else {
            std::printf("lag_ns not measured: %s\n", steps.lag_error.c_str());
        }
        double supply_worst = 0.0;
        for (const SupplyResponse& response : steps.supply) {
            const double end_mhz = 1e-6 * response.settled_hz * (1.0 + 0.01 * response.excursion.end_pct);
            std::printf("supply %.3f to %.3f V from %.2f MHz: largest excursion %+.3f%% at %.1f ns, "
                        "%.2f MHz (%+.3f%%) at the end of %.0f ns\n",
                        response.from_supply, response.to_supply, 1e-6 * response.settled_hz,
                        response.excursion.pct, 1e9 * (response.excursion.time - response.start), end_mhz,
                        response.excursion.end_pct, 1e9 * supply_hold);
            supply_worst = std::max(supply_worst, std::fabs(response.excursion.pct));
        }
        std::printf("supply_step_pct = %.3f\n", supply_worst);

        // swing loop opened at the amplifier input
        // the figures hold over the bands the loop locks on, from the band for 400 mhz to the band for
        // 800 mhz; bands 0 and 63, which only the search visits, are printed beside them
        const int bottom = calibrations.front().band;
        const std::vector<int> loop_bands = {bottom, top, 0, 63};
        const std::vector<LoopMargin> loops = replica_loop(environment, loop_bands, "replica_ac");
        for (std::size_t k = 0; k < loops.size(); ++k)
            std::printf("replica loop at band %d%s: %.2f dB, unity %.2f MHz, margin %.2f deg\n", loop_bands[k],
                        k < 2 ? "" : " (search only)", loops[k].gain_db, 1e-6 * loops[k].unity_hz,
                        loops[k].margin_deg);
        const LoopMargin loop = worst_margin({loops[0], loops[1]});
        std::printf("replica_gain_db = %.2f\n", loop.gain_db);
        std::printf("replica_unity_mhz = %.2f\n", 1e-6 * loop.unity_hz);
        std::printf("replica_margin_deg = %.2f\n", loop.margin_deg);

        // drift after calibration: every band the targets use from dc, and the ring's own drift
        // from one anchor in the middle of the band for 800 mhz
        const std::vector<Condition> conditions = drift_conditions(corner);
        std::set<int> used;
        for (const Calibration& calibration : calibrations) used.insert(calibration.band);
        const std::vector<int> used_bands(used.begin(), used.end());
        const int first = std::min(used_bands.front(), 62);
        const int last = std::max(used_bands.back(), first + 1);
        const std::vector<BiasTable> drift_bias =
            drift_tail_bias(environment, conditions, first, last, top, "drift_dc");
        const std::vector<Slot> drift_anchor = {{top, window_mid}};
        const double top_mid = direct.mhz[2];

        std::vector<TuningTable> drifted;
        std::vector<double> top_drifted;
        // a drift run starts from its own operating point, which settles in about 25 ns
        SlotTiming drift_timing = timing_for(0.9 * top_mid);
        drift_timing.settle = 15e-9;
        for (std::size_t c = 0; c < conditions.size(); ++c) {
            const auto results = run_slots(environment, drift_anchor, conditions[c],
                                           step_for(1.1 * top_mid), "drift_" + std::to_string(c),
                                           drift_timing);
            top_drifted.push_back(results.front().mhz);
            std::printf("drift %.3f V, %.0f C: band %d %.2f MHz at 0.65 V, trend %.3f%%\n",
                        conditions[c].supply, conditions[c].temp, top, results.front().mhz,
                        results.front().trend_pct);
            drifted.push_back(drifted_tuning(drift_bias[c], map, drift_anchor, {results.front().mhz},
                                             used_bands));
        }
        const Sensitivity drift = sensitivity(corner, top_mid, conditions, top_drifted);
        std::printf("band %d at 0.65 V: pushing %.3f %%/%%, temperature coefficient %.4f %%/C\n", top,
                    drift.pushing, drift.tempco_pct);

        const DriftMargin margin = drift_margin(targets, table, drifted);
        std::printf("smallest drift margin at %.0f MHz, band %d, %.3f V and %.0f C\n", margin.target_mhz,
                    margin.band, conditions[margin.condition].supply, conditions[margin.condition].temp);
        std::printf("drift_margin_pct = %.2f\n", margin.pct);
        std::printf("cpu_seconds = %.1f\n", spicerun::child_cpu_seconds());
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "vco_bench: %s\n", error.what());
        return 1;
    }
}
