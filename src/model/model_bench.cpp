#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <exception>
#include <iostream>
#include <string>
#include <utility>
#include <vector>

#include "characterise.hpp"
#include "disturbances.hpp"
#include "jitter.hpp"
#include "open_loop.hpp"
#include "parameter_file.hpp"
#include "parameters.hpp"
#include "runs.hpp"
#include "spicerun.hpp"
#include "worst.hpp"

using namespace velring::model;

namespace {

std::string format_number(const char* pattern, double value) {
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

constexpr double reference_frequency = 50e6;
const std::vector<int> ratios = {8, 10, 12, 14, 16};
const std::vector<int> cold_start_ratios = {8, 16};

// stops in lock at this many successive edges; in ACQUIRE at slips of 4 periods, 4% of a period
// of alignment each, over one whole period
constexpr int lock_stops = 4;
constexpr int acquire_slip_step = 4;
constexpr int acquire_stops = 25;

double cpu_seconds() {
    return static_cast<double>(std::clock()) / CLOCKS_PER_SEC + velring::spicerun::child_cpu_seconds();
}

Parameters load(const std::string& option, const std::string& file) {
    if (option == "--nominal") {
        std::cout << "parameters: the plan's typical figures, not characterised\n";
        return nominal_parameters();
    }
    if (option == "--parameters") {
        std::cout << "parameters: read from " << file << "\n";
        return read_parameters(file);
    }
    const auto environment = velring::spicerun::from_environment();
    Parameters parameters = characterise(environment);
    std::cout << "parameters: characterised from the block benches at corner " << environment.corner << "\n";
    const auto written = environment.folder / "model_parameters.txt";
    write_parameters(written.string(), parameters);
    std::cout << "parameters written to " << written.string() << "\n";
    return parameters;
}

// an N without a band that reaches it is left out here and fails its cold start instead
void phase_margins(const Parameters& parameters) {
    std::vector<BandMargin> every;
    for (int ratio : ratios) {
        const auto margins = band_margins(parameters, ratio, reference_frequency, {window_low, window_high});
        if (margins.empty()) {
            std::printf("N %d: no band reaches %.0f MHz inside the control window\n", ratio,
                        ratio * reference_frequency / 1e6);
            continue;
        }
        const auto gain = [](const BandMargin& entry) { return entry.gain.oscillator_gain; };
        const BandMargin& low = smallest(margins, gain, "lowest gain");
        const BandMargin& high = largest(margins, gain, "highest gain");
        const BandMargin& worst =
            smallest(margins, [](const BandMargin& entry) { return entry.margin.degrees; }, "margin");
        std::printf("N %d: bands %d to %d, lowest gain %.1f MHz/V (band %d): crossover %.3f MHz, margin %.1f deg\n",
                    ratio, margins.front().band, margins.back().band, low.gain.oscillator_gain / 1e6, low.band,
                    low.margin.crossover / 1e6, low.margin.degrees);
        std::printf("N %d: highest gain %.1f MHz/V (band %d): crossover %.3f MHz, margin %.1f deg\n", ratio,
                    high.gain.oscillator_gain / 1e6, high.band, high.margin.crossover / 1e6, high.margin.degrees);
        std::printf("N %d: smallest margin %.1f deg in band %d\n", ratio, worst.margin.degrees, worst.band);
        every.insert(every.end(), margins.begin(), margins.end());
    }
    const BandMargin& worst =
        smallest(every, [](const BandMargin& entry) { return entry.margin.degrees; }, "phase margin");
    std::printf("phase_margin_deg = %.2f\n", worst.margin.degrees);
}

// every cold start of the table shifted in tenths of a band step must lock
void cold_starts(const Parameters& parameters) {
    for (int ratio : cold_start_ratios) {
        bool every = true;
        for (int tenth = 0; tenth < 10; ++tenth) {
            ColdStartOptions options;
            options.shift = 0.1 * tenth;
            const ColdStart start = cold_start(parameters, ratio, options);
            if (tenth == 0) {
                std::printf("cold start N %d: vctrl %.2f mV from v_mid as the first count begins, park time "
                            "constant %.3f us\n",
                            ratio, 1e3 * start.park_error, 1e6 * parameters.park_time_constant);
            }
            if (start.lock_time > 0.0) {
                std::printf("cold start N %d, table shifted %.1f band: lock at %.2f us, band %d, vctrl %.3f V, "
                            "%.3f MHz, %s\n",
                            ratio, options.shift, start.lock_time * 1e6, start.band, start.vctrl,
                            start.frequency / 1e6, start.locked ? "held" : "not held");
            } else {
                std::printf("cold start N %d, table shifted %.1f band: no lock, band %d, vctrl %.3f V, %.3f MHz, "
                            "cal_fail %d\n",
                            ratio, options.shift, start.band, start.vctrl, start.frequency / 1e6,
                            start.cal_fail ? 1 : 0);
            }
            every = every && start.locked;
        }
        std::printf("lock_n%d = %d\n", ratio, every ? 1 : 0);
    }
}

// runs that the design review asks of the model; they print and gate nothing
void review_cases(const Parameters& parameters) {
    int failed = 0;
    int total = 0;
    auto verdict = [&](bool passed) {
        ++total;
        failed += passed ? 0 : 1;
        return passed ? "pass" : "FAIL";
    };

    for (const auto& [from, to] : std::vector<std::pair<int, int>>{{16, 12}, {16, 8}, {8, 16}}) {
        const RatioChange change = ratio_change(parameters, from, to);
        const bool passed = change.relocked && !change.reference_lost;
        std::printf("review, N written from %d to %d in lock: %s, relock %s after %.2f us at %.3f MHz, ref_lost %s\n",
                    from, to, verdict(passed), change.relocked ? "yes" : "no", change.relock_time * 1e6,
                    change.frequency / 1e6, change.reference_lost ? "raised" : "low");
    }

    const char* names[] = {"step 1", "step 2", "step 3", "step 4", "step 5", "step 6", "count of B", "count of B+1"};
    for (int ratio : cold_start_ratios) {
        const ColdStart clean = cold_start(parameters, ratio);
        for (int window : {0, 1, 5, 6, 7}) {
            const SearchGap gap = search_gap(parameters, ratio, window);
            const bool passed = gap.flagged && gap.locked && std::abs(gap.band - clean.band) <= 1;
            std::printf("review, N %d, reference gone 2 us in %s: %s, flag %s, %s on band %d (band %d without the gap)\n",
                        ratio, names[window], verdict(passed), gap.flagged ? "raised" : "missing",
                        gap.locked ? "locked" : "not locked", gap.band, clean.band);
        }
    }

    for (double offset : {0.001, 0.003, 0.01}) {
        const OffTarget moved = off_target(parameters, 16, offset);
        const bool passed = moved.was_locked && moved.fell;
        std::printf("review, N 16, vctrl pinned and the oscillator %.1f%% off: %s, lock %s\n", 100.0 * offset,
                    verdict(passed), moved.fell ? "fell" : "stayed high");
        if (moved.fell) {
            std::printf("  lock fell %.2f us after the move\n", moved.fall_time * 1e6);
        }
    }
    // disturbances in lock: the band must be kept unless the fine range cannot hold it
    auto ride = [](const Disturbance& result) {
        std::string text = result.fell ? "lock low " + format_number("%.2f us", result.low_time * 1e6) : "lock held";
        text += ", band " + std::to_string(result.band_before) + " then " + std::to_string(result.band_after);
        text += ", largest excursion " + format_number("%.2f", result.largest_slip) + " feedback cycles";
        if (result.searched) {
            text += ", restart " + format_number("%.1f us", result.restart_time * 1e6) + " after it";
        }
        if (result.flagged) {
            text += ", ref_lost raised";
        }
        return text;
    };
    auto kept = [](const Disturbance& result) {
        return result.reached && result.returned && !result.searched && !result.flagged &&
               result.band_after == result.band_before;
    };
    for (double offset : {0.005, -0.005, 0.01, -0.01, 0.03, -0.03}) {
        const Disturbance result = frequency_jump(parameters, 16, offset);
        std::printf("review, N 16, oscillator jumps %+.1f%% in lock: %s, %s\n", 100.0 * offset,
                    verdict(kept(result)), ride(result).c_str());
    }
    for (double residual : {0.003, -0.003, 0.006, -0.006}) {
        const Disturbance result = beyond_reach(parameters, 16, residual);
        const bool passed = result.reached && result.searched && result.returned && !result.cal_fail &&
                            !result.flagged && result.band_after != result.band_before;
        std::printf("review, N 16, oscillator %.1f%% %s beyond the control window: %s, %s\n", 100.0 * std::abs(residual),
                    residual > 0 ? "fast" : "slow", verdict(passed), ride(result).c_str());
    }
    {
        const Disturbance result = phase_kick(parameters, 16, 1.5e-9);
        std::printf("review, N 16, 1.5 ns phase kick in lock: %s, %s\n", verdict(result.fell && kept(result)),
                    ride(result).c_str());
    }
    const std::vector<std::pair<int, double>> leads = {{16, 0.9e-9}, {16, 1.0e-9}, {16, 1.1e-9}, {16, 1.2e-9},
                                                       {8, 2.0e-9},  {8, 2.1e-9},  {8, 2.2e-9},  {8, 2.3e-9},
                                                       {8, 2.4e-9}};
    for (const auto& [ratio, lead] : leads) {
        const Disturbance result = phase_kick(parameters, ratio, lead);
        bool shrinking = result.leads.size() > 6 && result.leads[6] < 0.5 * lead;
        std::string series;
        for (std::size_t k = 0; k < result.leads.size() && k < 8; ++k) {
            series += std::string(k ? " " : "") + format_number("%.3f", result.leads[k] * 1e9);
            if (k > 0 && result.leads[k - 1] > 0.25 * lead && !(result.leads[k] < result.leads[k - 1])) {
                shrinking = false;
            }
        }
        std::printf("review, N %d, feedback led by %.1f ns: %s, leads %s ns, %s\n", ratio, lead * 1e9,
                    verdict(shrinking && kept(result)), series.c_str(), ride(result).c_str());
    }
    std::printf("review cases: %d of %d failed\n", failed, total);
}

// a case whose loop never reached its base point leaves both figures unprinted, so that the rows
// read as not measured
void reference_losses(const Parameters& parameters) {
    std::vector<LossResult> results;
    bool decided = true;
    for (int ratio : cold_start_ratios) {
        for (bool in_lock : {true, false}) {
            for (double drift : {1.01, 0.99}) {
                const int stops = in_lock ? lock_stops : acquire_stops;
                for (int stop = 0; stop < stops; ++stop) {
                    const int slip = in_lock ? stop : stop * acquire_slip_step;
                    const LossResult result = reference_loss(parameters, {ratio, in_lock, drift, slip});
                    if (!result.reached) {
                        std::printf("loss of reference N %d %s: the loop never got there\n", ratio,
                                    in_lock ? "in lock" : "in ACQUIRE");
                        decided = false;
                        break;
                    }
                    results.push_back(result);
                }
            }
        }
    }
    if (results.empty()) {
        std::printf("loss of reference: no case reached its base point\n");
        return;
    }

    const auto describe = [](const char* what, const LossResult& result) {
        std::printf("loss of reference, %s: N %d %s, feedback %+.0f%%, stop %d periods after the base point: "
                    "%s after %.3f periods, drift %.3f%%\n",
                    what, result.setting.ratio, result.setting.in_lock ? "in lock" : "1 us into ACQUIRE",
                    100.0 * (result.setting.drift - 1.0), result.setting.slip,
                    result.flagged ? "flag" : "no flag", result.flag_periods, result.drift_pct);
    };
    const LossResult& slowest =
        largest(results, [](const LossResult& result) { return result.flag_periods; }, "flag periods");
    const LossResult& farthest =
        largest(results, [](const LossResult& result) { return result.drift_pct; }, "drift");
    describe("latest flag", slowest);
    describe("largest drift", farthest);
    if (!slowest.flagged) {
        std::printf("loss of reference: no flag in %.1f periods\n", slowest.flag_periods);
    }
    if (decided) {
        std::printf("lor_flag_periods = %.3f\n", slowest.flag_periods);
        std::printf("lor_drift_pct = %.3f\n", farthest.drift_pct);
    } else {
        std::printf("loss of reference: figures not printed, because some cases never reached their base point\n");
    }
}

// random jitter at N = 16: device noise and sensitivities simulated on the schematic at this
// corner, shaped by the model's loop; the benches need the corner's environment
void jitter(const Parameters& parameters) {
    const auto environment = velring::spicerun::from_environment();
    const auto point = velring::noise::operating_point(parameters, 16, reference_frequency);
    const auto estimate = velring::noise::estimate_jitter(environment, parameters, point.band, point.vctrl);
    std::cout << velring::noise::report(estimate);
    velring::noise::write_csv(environment.folder / "phase_noise.csv", estimate);
}

}  // namespace

int main(int argc, char** argv) {
    const std::string option = argc > 1 ? argv[1] : "";
    const bool usable = (argc == 1) || (argc == 2 && option == "--nominal") || (argc == 3 && option == "--parameters");
    if (!usable) {
        std::cerr << "usage: model_bench [--nominal | --parameters FILE]\n";
        return 2;
    }
    // line-buffered, so that the characterisation's lines appear as each bench ends
    std::setvbuf(stdout, nullptr, _IOLBF, 0);
    try {
        const Parameters parameters = load(option, argc == 3 ? argv[2] : "");
        validate(parameters);
        std::cout << "figures from the loop model around the Verilated velring_ctrl\n";

        phase_margins(parameters);
        cold_starts(parameters);
        reference_losses(parameters);
        review_cases(parameters);

        // the noise runs cost about two cpu minutes, and the row holds jitter at tt alone
        const char* corner = std::getenv("SIGNOFF_CORNER");
        if (option.empty() && corner != nullptr && std::string(corner) == "tt") {
            jitter(parameters);
        } else if (option.empty()) {
            std::cout << "jitter: estimated at tt only, jitter_ps not printed at " << (corner ? corner : "this corner") << "\n";
        } else {
            std::cout << "jitter: needs the corner's benches, not run with " << option << ", jitter_ps not printed\n";
        }

        std::printf("cpu_seconds = %.1f\n", cpu_seconds());
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "model_bench: " << error.what() << "\n";
        std::printf("cpu_seconds = %.1f\n", cpu_seconds());
        return 1;
    }
}
