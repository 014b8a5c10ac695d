#include "jitter.hpp"

#include <algorithm>
#include <cstdio>
#include <cmath>
#include <exception>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <thread>

#include "meas.hpp"
#include "noise_table.hpp"
#include "open_loop.hpp"
#include "oscillator.hpp"
#include "phase_noise.hpp"
#include "runs.hpp"
#include "sense.hpp"

namespace velring::noise {

namespace fs = std::filesystem;

namespace {

constexpr double reference_frequency = 50e6;
constexpr int ratio = 16;

// kicks of 1 fc, about 1% of the swing charge of a ring node, 4 cycles and a twentieth apart so
// that they walk once across the cycle
constexpr int kick_count = 20;
constexpr double kick_spacing = 4.0 + 1.0 / kick_count;
constexpr double kick_charge = 1e-15;
constexpr double kick_rise = 2e-12;
constexpr double kick_width = 16e-12;
// the replica loop still moves the period by 0.2 ps a cycle at 25 ns, which biased the first kick
constexpr double kick_start = 28e-9;

constexpr int phase_count = 8;
constexpr int ring_nodes = 6;
// the frequency is curved against each line, so that the one-sided values of a 1 mV step lie up
// to 0.19 GHz/V apart. The sensitivity is the central difference of steps of 0.5 mV up and down,
// whose one-sided values must agree within the tolerance. Steps of 0.25 mV, or 50 time steps a
// period, left them apart by up to 0.1 and 0.37 GHz/V of numerical noise.
constexpr double sense_slot = 10e-9;
constexpr double sense_settle = 3e-9;
constexpr double sense_step = 0.5e-3;
constexpr double sense_tolerance = 0.15e9;
constexpr double sense_steps_per_period = 100.0;

const std::vector<std::string> core_parents = {"swing_ref"};

// a device goes to the first group whose prefix it starts with
const std::vector<std::pair<std::string, std::string>> bias_groups = {
    {"ring cells", "xcore.x1."},
    {"ring cells", "xcore.x2."},
    {"ring cells", "xcore.x3."},
    {"band line filter resistor", "xcore.xrf"},
    {"replica amplifier", "xcore.xamp."},
    {"replica cells", "xcore.xcell1."},
    {"replica cells", "xcore.xcell2."},
    {"replica cells", "xcore.xrz"},
    {"replica cells", "xcore.xcc"},
    {"band and fine paths", "xcore."},
    {"swing reference divider", "xswing.xrt"},
    {"swing reference divider", "xswing.xrb"},
    {"i_ref", "xswing."},
    {"i_ref", "xbias."},
};
const std::string bias_other = "buffers";

const std::map<std::string, std::string> figure_names = {
    {"ring thermal", "jitter_ring_thermal_ps"},
    {"ring flicker", "jitter_ring_flicker_ps"},
    {"band line filter resistor", "jitter_band_filter_ps"},
    {"band and fine paths", "jitter_tail_paths_ps"},
    {"replica amplifier", "jitter_replica_amplifier_ps"},
    {"replica cells", "jitter_replica_cells_ps"},
    {"swing reference divider", "jitter_swing_divider_ps"},
    {"i_ref", "jitter_i_ref_ps"},
    {"buffers", "jitter_buffers_ps"},
    {"pump", "jitter_pump_ps"},
    {"filter", "jitter_loop_filter_ps"},
};

std::string number(double value) {
    std::ostringstream out;
    out.precision(12);
    out << value;
    return out.str();
}

spicerun::Simulator simulator(const spicerun::Environment& environment) {
    spicerun::Simulator result;
    result.pdk_root = environment.pdk_root;
    return result;
}

fs::path bench(const spicerun::Environment& environment, const std::string& name) {
    return fs::path(environment.root) / "benches" / name;
}

double value_at(const std::vector<double>& time, const std::vector<double>& value, double at) {
    const auto upper = std::upper_bound(time.begin(), time.end(), at);
    if (upper == time.begin() || upper == time.end()) throw NoiseError("sample time outside the run");
    const std::size_t k = static_cast<std::size_t>(upper - time.begin());
    const double share = (at - time[k - 1]) / (time[k] - time[k - 1]);
    return value[k - 1] + (value[k] - value[k - 1]) * share;
}

std::vector<double> squared(const std::vector<double>& density) {
    std::vector<double> result;
    for (double value : density) result.push_back(value * value);
    return result;
}

struct KickRun {
    std::vector<IsfSample> samples;
    double period = 0.0;
    double swing = 0.0;
    std::vector<std::vector<double>> ring_voltages;   // [phase][node]
};

KickRun kick_run(const spicerun::Environment& environment, int band, double vctrl, double expected_frequency) {
    const double period = 1.0 / expected_frequency;
    std::vector<double> kicks;
    std::string pwl = "ikick 0 o1p pwl(0 0";
    for (int k = 0; k < kick_count; ++k) {
        const double start = kick_start + 6.0 * period + k * kick_spacing * period;
        const double level = kick_charge / (kick_width + kick_rise);
        pwl += " " + number(start) + " 0 " + number(start + kick_rise) + " " + number(level) + " " +
               number(start + kick_rise + kick_width) + " " + number(level) + " " +
               number(start + 2.0 * kick_rise + kick_width) + " 0";
        kicks.push_back(start + kick_rise + 0.5 * kick_width);
    }
    pwl += ")\n";
    const double stop = kicks.back() + 6.0 * period;

    const fs::path folder = environment.folder / "noise" / "kicks";
    const std::string lines = spicerun::includes(environment, core_parents) + pwl + ".param band=" +
                              std::to_string(band) + " control=" + number(vctrl) +
                              " max_step=" + number(period / 200.0) + " stop=" + number(stop) + "\n";
    spicerun::run_ngspice(simulator(environment), folder, "noise_isf",
                          spicerun::fill_bench(bench(environment, "noise_isf.sp"), lines), {"isf.txt"});
    const spicerun::Table table = spicerun::read_wrdata((folder / "isf.txt").string());
    const auto& time = table.column("time");
    if (time.back() < stop - 1e-12) throw NoiseError("kick run stopped at " + number(time.back()));

    const auto edges = meas::crossings(time, table.column("v(clk_out)"), 0.5 * environment.vdd, meas::Edge::rising);
    KickRun run;
    run.samples = impulse_sensitivity(edges, kicks, kick_charge);

    // the ring's voltages over one clean cycle two periods before the first kick
    std::vector<double> before;
    for (double edge : edges)
        if (edge < kicks.front() - 2.0 * period) before.push_back(edge);
    if (before.size() < 4) throw NoiseError("kick run: too few edges before the kicks");
    const double from = before[before.size() - 2];
    run.period = before.back() - from;
    const char* nodes[ring_nodes] = {"v(o1p)", "v(o1n)", "v(o2p)", "v(o2n)", "v(o3p)", "v(o3n)"};
    for (int p = 0; p < phase_count; ++p) {
        std::vector<double> voltages;
        for (const char* node : nodes)
            voltages.push_back(value_at(time, table.column(node), from + run.period * p / phase_count));
        run.ring_voltages.push_back(voltages);
    }
    const auto& o1p = table.column("v(o1p)");
    double low = 1e9, high = -1e9;
    for (std::size_t k = 0; k < time.size(); ++k) {
        if (time[k] < from || time[k] > from + run.period) continue;
        low = std::min(low, o1p[k]);
        high = std::max(high, o1p[k]);
    }
    run.swing = high - low;
    return run;
}

struct Sensitivities {
    std::vector<LineSensitivity> lines;
    double frequency = 0.0;   // Hz at the held levels

    double central(const std::string& line) const {
        for (const auto& entry : lines)
            if (entry.line == line) return entry.difference.central;
        throw NoiseError("no sensitivity to " + line);
    }
};

Sensitivities sense_run(const spicerun::Environment& environment, int band, double vctrl, double expected_frequency) {
    const fs::path folder = environment.folder / "noise" / "sense";
    const double stop = sense_slots * sense_slot;
    const std::string lines = spicerun::includes(environment, core_parents) + ".param band=" + std::to_string(band) +
                              " control=" + number(vctrl) + " step=" + number(sense_step) +
                              " slot=" + number(sense_slot) +
                              " max_step=" + number(1.0 / (sense_steps_per_period * expected_frequency)) +
                              " stop=" + number(stop) + "\n";
    spicerun::run_ngspice(simulator(environment), folder, "noise_sense",
                          spicerun::fill_bench(bench(environment, "noise_sense.sp"), lines), {"sense.txt"});
    const SenseReading reading = read_sense_table((folder / "sense.txt").string(), environment.vdd,
                                                  {sense_slot, sense_settle, sense_step, sense_tolerance});
    return {reading.lines, reading.frequency};
}

struct CorePoint {
    std::vector<double> frequency;
    std::vector<double> ring_current;                        // A^2/Hz into o1p from the ring cells
    std::map<std::string, std::vector<double>> bias;         // Hz^2/Hz at clk_out by group
    double capacitance = 0.0;
};

// the bias lines do not depend on the ring's phase, so one point computes them
CorePoint core_run(const spicerun::Environment& environment, const spicerun::CoreDevices& core, int band,
                   double vctrl, const std::vector<double>& voltages, const Sensitivities& sensitivity, int phase,
                   bool bias_lines) {
    const fs::path folder = environment.folder / "noise" / ("core_" + std::to_string(phase));
    const char* names[ring_nodes] = {"v1p", "v1n", "v2p", "v2n", "v3p", "v3n"};
    std::string parameters = ".param band=" + std::to_string(band) + " control=" + number(vctrl) +
                              " sense_vbn=" + number(sensitivity.central("vbn")) +
                             " sense_vbp=" + number(sensitivity.central("vbp")) +
                             " sense_vbf=" + number(sensitivity.central("vbf")) +
                             " bias_lines=" + (bias_lines ? "1" : "0");
    for (int k = 0; k < ring_nodes; ++k) parameters += std::string(" ") + names[k] + "=" + number(voltages[k]);
    const std::string lines = spicerun::includes(environment, core_parents) + parameters + "\n";
    std::vector<std::string> outputs = {"noise_node.txt", "node_capacitance.txt"};
    if (bias_lines) outputs.push_back("noise_bias.txt");
    spicerun::run_ngspice(simulator(environment), folder, "noise_core",
                          spicerun::fill_bench(bench(environment, "noise_core.sp"), lines), outputs);

    CorePoint point;
    const NoiseTable node = read_noise_table((folder / "noise_node.txt").string());
    point.frequency = node.frequency();
    const std::vector<std::pair<std::string, std::string>> ring_groups = {
        {"ring", "xcore.x1."}, {"ring", "xcore.x2."}, {"ring", "xcore.x3."}};
    const auto node_devices = device_densities(node, core);
    if (group_counts(node_devices, ring_groups, "rest").at("ring") == 0)
        throw NoiseError("core noise: no ring cell device in " + (folder / "noise_node.txt").string());
    point.ring_current = group_densities(node_devices, ring_groups, "rest").at("ring");

    if (bias_lines) {
        const NoiseTable bias = read_noise_table((folder / "noise_bias.txt").string());
        if (bias.frequency() != point.frequency) throw NoiseError("core noise runs on different frequencies");
        const auto devices = device_densities(bias, core);
        require_devices(group_counts(devices, bias_groups, bias_other));
        point.bias = group_densities(devices, bias_groups, bias_other);
    }

    const NoiseTable capacitance = read_noise_table((folder / "node_capacitance.txt").string());
    point.capacitance = capacitance.column("capacitance").front();
    if (!(point.capacitance > 0.0)) throw NoiseError("node capacitance not positive");
    return point;
}

struct PumpNoise {
    std::vector<double> frequency;
    std::vector<double> pump;      // A^2/Hz with both switches on
    std::vector<double> filter;    // A^2/Hz
};

PumpNoise pump_run(const spicerun::Environment& environment, double vctrl) {
    const fs::path folder = environment.folder / "noise" / "pump";
    const std::string lines = spicerun::includes(environment, {"swing_ref"}) + ".param control=" + number(vctrl) + "\n";
    spicerun::run_ngspice(simulator(environment), folder, "noise_pump",
                          spicerun::fill_bench(bench(environment, "noise_pump.sp"), lines),
                          {"noise_pump.txt", "noise_filter.txt"});
    const NoiseTable pump = read_noise_table((folder / "noise_pump.txt").string());
    const NoiseTable filter = read_noise_table((folder / "noise_filter.txt").string());
    if (pump.frequency() != filter.frequency()) throw NoiseError("pump and filter noise on different frequencies");
    return {pump.frequency(), squared(pump.column("onoise_spectrum")), squared(filter.column("onoise_spectrum"))};
}

JitterSource source(const std::string& name, const std::vector<double>& offset, const std::vector<double>& linear,
                    double carrier) {
    const auto figure = figure_names.find(name);
    if (figure == figure_names.end()) throw NoiseError("no figure name for the source " + name);
    JitterSource result;
    result.name = name;
    result.figure = figure->second;
    result.offset_hz = offset;
    for (double value : linear) result.phase_noise_dbc_hz.push_back(to_dbc(value));
    result.rms_ps = 1e12 * rms_jitter(offset, linear, carrier);
    return result;
}

// the ring devices through the impulse sensitivity, at the points of the cycle that the core runs held
RingLine fit_ring(const KickRun& kicks, const std::vector<CorePoint>& points) {
    if (static_cast<int>(points.size()) != phase_count || static_cast<int>(kicks.ring_voltages.size()) != phase_count)
        throw NoiseError("ring fit: need one core run for each point of the cycle");
    RingLine line;
    line.frequency = 1.0 / kicks.period;
    double capacitance = 0.0;
    for (int p = 0; p < phase_count; ++p) {
        line.currents.push_back(fit_white_flicker(points[p].frequency, points[p].ring_current, 1e4, 1e8));
        line.sensitivities.push_back(sensitivity_at(kicks.samples, static_cast<double>(p) / phase_count));
        capacitance += points[p].capacitance / phase_count;
    }
    line.swing_charge = capacitance * kicks.swing;
    line.noise = ring_noise(line.currents, line.sensitivities, ring_nodes);
    return line;
}

}  // namespace

OperatingPoint operating_point(const model::Parameters& parameters, int ratio_n, double reference) {
    const auto margins =
        model::band_margins(parameters, ratio_n, reference, {model::window_low, model::window_high});
    if (margins.empty()) throw NoiseError("no band reaches the target inside the control window");
    const double middle = 0.5 * (model::window_low + model::window_high);
    const model::BandMargin* best = &margins.front();
    for (const auto& entry : margins)
        if (std::fabs(entry.vctrl - middle) < std::fabs(best->vctrl - middle)) best = &entry;
    return {best->band, best->vctrl};
}

JitterEstimate estimate_jitter(const spicerun::Environment& environment, const model::Parameters& parameters,
                               int band, double vctrl) {
    const spicerun::CoreDevices core = spicerun::read_core_devices(environment.netlist);
    const model::LoopGain gain = model::gain_at(parameters, ratio, band, vctrl, reference_frequency);
    const double expected = model::BandTable(parameters.bands).curve(band).frequency(vctrl);
    if (!(expected > 0.0)) throw NoiseError("band " + std::to_string(band) + " has no frequency at this vctrl");
    const double carrier = ratio * reference_frequency;

    // the kicks are spaced on the ring's own period, so the sensitivity run goes first; a period
    // 1% off the tuning table made the kicks fall on two points of the cycle only
    const Sensitivities sensitivity = sense_run(environment, band, vctrl, expected);
    KickRun kicks;
    std::exception_ptr kick_error;
    std::thread kick_thread([&] {
        try {
            kicks = kick_run(environment, band, vctrl, sensitivity.frequency);
        } catch (...) {
            kick_error = std::current_exception();
        }
    });
    PumpNoise pump;
    try {
        pump = pump_run(environment, vctrl);
    } catch (...) {
        kick_thread.join();
        throw;
    }
    kick_thread.join();
    if (kick_error) std::rethrow_exception(kick_error);

    std::vector<CorePoint> points(phase_count);
    std::vector<std::function<void()>> tasks;
    for (int p = 0; p < phase_count; ++p)
        tasks.push_back([&, p] {
            points[p] = core_run(environment, core, band, vctrl, kicks.ring_voltages[p], sensitivity, p, p == 0);
        });
    spicerun::run_parallel(tasks, spicerun::parallel_runs);
    const RingLine line = fit_ring(kicks, points);
    const RingNoise& ring = line.noise;
    {
        std::ofstream out(environment.folder / "noise" / "isf.csv");
        out << "phase,rad_per_fc\n";
        for (const auto& sample : kicks.samples) out << sample.phase << "," << sample.sensitivity * 1e-15 << "\n";
    }

    JitterEstimate estimate;
    estimate.extracted = core.flat;
    estimate.band = band;
    estimate.vctrl = vctrl;
    estimate.ring_frequency = line.frequency;
    estimate.kick_charge = kick_charge;
    estimate.swing_charge = line.swing_charge;
    estimate.ring_thermal_dbc_hz = to_dbc(ring.thermal_dbc(1e6));
    double mean = 0.0, square = 0.0;
    for (int k = 0; k < 200; ++k) {
        const double h = sensitivity_at(kicks.samples, k / 200.0);
        mean += h / 200.0;
        square += h * h / 200.0;
    }
    estimate.gamma_dc = mean * estimate.swing_charge;
    estimate.gamma_rms = std::sqrt(square) * estimate.swing_charge;
    estimate.sensitivities = sensitivity.lines;
    estimate.sensitivity_step = sense_step;
    estimate.pump_duty = parameters.reset_width * reference_frequency;
    if (!(estimate.pump_duty > 0.0 && estimate.pump_duty < 1.0)) throw NoiseError("reset width gives no pump duty");

    const std::vector<double> grid = offsets(jitter_from, jitter_to, 20);
    const auto& bias = points.front().bias;

    std::vector<std::pair<std::string, std::vector<double>>> linear;
    std::vector<double> thermal, flicker, pump_noise, filter_noise;
    for (double offset : grid) {
        const double oscillator = oscillator_shaping(gain, offset);
        const double vctrl_path = vctrl_current_shaping(gain, offset);
        thermal.push_back(ring.thermal_dbc(offset) * oscillator);
        flicker.push_back(ring.flicker_dbc(offset) * oscillator);
        // the pump is on only for the reset width, and the white part of gated noise scales with
        // the duty; the flicker part is scaled the same way, which overstates it
        pump_noise.push_back(0.5 * estimate.pump_duty * spectrum_at(pump.frequency, pump.pump, offset) * vctrl_path);
        filter_noise.push_back(0.5 * spectrum_at(pump.frequency, pump.filter, offset) * vctrl_path);
    }
    linear.push_back({"ring thermal", thermal});
    linear.push_back({"ring flicker", flicker});
    for (const auto& [group, density] : bias) {
        if (group == "ring cells") continue;
        std::vector<double> shaped;
        for (double offset : grid)
            shaped.push_back(phase_noise_from_frequency(spectrum_at(points.front().frequency, density, offset), offset) *
                             oscillator_shaping(gain, offset));
        linear.push_back({group, shaped});
    }
    linear.push_back({"pump", pump_noise});
    linear.push_back({"filter", filter_noise});

    std::vector<double> total(grid.size(), 0.0);
    for (const auto& [name, values] : linear) {
        estimate.sources.push_back(source(name, grid, values, carrier));
        estimate.sources.back().through_lines = bias.count(name) > 0;
        for (std::size_t k = 0; k < grid.size(); ++k) total[k] += values[k];
    }
    for (double value : total) estimate.total_dbc_hz.push_back(to_dbc(value));
    estimate.total_ps = 1e12 * rms_jitter(grid, total, carrier);
    return estimate;
}

RingLine ring_line(const spicerun::Environment& environment, const model::Parameters& parameters, int band,
                   double vctrl) {
    const spicerun::CoreDevices core = spicerun::read_core_devices(environment.netlist);
    const double expected = model::BandTable(parameters.bands).curve(band).frequency(vctrl);
    if (!(expected > 0.0)) throw NoiseError("band " + std::to_string(band) + " has no frequency at this vctrl");
    const Sensitivities sensitivity = sense_run(environment, band, vctrl, expected);
    const KickRun kicks = kick_run(environment, band, vctrl, sensitivity.frequency);
    std::vector<CorePoint> points(phase_count);
    std::vector<std::function<void()>> tasks;
    for (int p = 0; p < phase_count; ++p)
        tasks.push_back([&, p] {
            points[p] = core_run(environment, core, band, vctrl, kicks.ring_voltages[p], sensitivity, p, false);
        });
    spicerun::run_parallel(tasks, spicerun::parallel_runs);
    return fit_ring(kicks, points);
}

void write_csv(const fs::path& path, const JitterEstimate& estimate) {
    if (estimate.sources.empty()) throw NoiseError("no sources to write");
    std::ofstream out(path);
    out << "offset_hz";
    for (const auto& source : estimate.sources) out << "," << source.name;
    out << ",total\n";
    const auto& grid = estimate.sources.front().offset_hz;
    for (std::size_t k = 0; k < grid.size(); ++k) {
        out << number(grid[k]);
        for (const auto& source : estimate.sources) out << "," << number(source.phase_noise_dbc_hz[k]);
        out << "," << number(estimate.total_dbc_hz[k]) << "\n";
    }
    if (!out) throw NoiseError("cannot write " + path.string());
}

std::string report(const JitterEstimate& estimate) {
    for (const auto& name : sense_lines())
        if (std::none_of(estimate.sensitivities.begin(), estimate.sensitivities.end(),
                         [&](const LineSensitivity& entry) { return entry.line == name; }))
            throw NoiseError("the estimate has no sensitivity to " + name);
    char line[320];
    std::string text;
    std::snprintf(line, sizeof line,
                  "jitter: estimate from kick, sensitivity and .noise runs of the %s, shaped by the loop model "
                  "at N = %d, band %d, vctrl %.3f V\n",
                  estimate.extracted ? "extracted core" : "schematic", ratio, estimate.band, estimate.vctrl);
    text += line;
    std::snprintf(line, sizeof line,
                  "jitter: ring %.1f MHz, kick %.2f fC of %.1f fC swing charge, Gamma rms %.3f, Gamma dc %.3f\n",
                  estimate.ring_frequency / 1e6, estimate.kick_charge * 1e15, estimate.swing_charge * 1e15,
                  estimate.gamma_rms, estimate.gamma_dc);
    text += line;
    std::snprintf(line, sizeof line, "jitter: pump duty %.4f\n", estimate.pump_duty);
    text += line;
    std::vector<std::string> unreliable;
    for (const auto& entry : estimate.sensitivities) {
        const Difference& difference = entry.difference;
        std::snprintf(line, sizeof line,
                      "jitter: df/d%s %+.0f MHz/V central, %+.0f MHz/V up and %+.0f MHz/V down, steps of %.2f mV "
                      "with the other lines held, %s the %.0f MHz/V tolerance\n",
                      entry.line.c_str(), difference.central / 1e6, difference.upper / 1e6, difference.lower / 1e6,
                      1e3 * estimate.sensitivity_step, difference.agree ? "within" : "beyond",
                      difference.tolerance / 1e6);
        text += line;
        if (!difference.agree) unreliable.push_back(entry.line);
    }
    std::string unreliable_names;
    for (const auto& name : unreliable) unreliable_names += (unreliable_names.empty() ? "" : ", ") + name;
    if (!unreliable.empty())
        text += "jitter: the one-sided sensitivities to " + unreliable_names +
                " disagree, so every figure that rests on the bias line sensitivities is unreliable and not printed\n";

    for (const auto& source : estimate.sources) {
        std::snprintf(line, sizeof line, "jitter, %s: %.3f ps rms, %.1f dBc/Hz at 1 MHz\n", source.name.c_str(),
                      source.rms_ps, spectrum_at(source.offset_hz, source.phase_noise_dbc_hz, 1e6));
        text += line;
    }
    const std::vector<std::pair<std::string, std::vector<std::string>>> lines = {
        {"oscillator",
         {"ring thermal", "ring flicker", "band line filter resistor", "band and fine paths", "buffers"}},
        {"pump and filter resistor", {"pump", "filter"}},
        {"i_ref, swing reference and replica",
         {"i_ref", "swing reference divider", "replica amplifier", "replica cells"}},
    };
    for (const auto& [budget, members] : lines) {
        double sum = 0.0;
        for (const auto& source : estimate.sources)
            if (std::find(members.begin(), members.end(), source.name) != members.end()) sum += source.rms_ps * source.rms_ps;
        std::snprintf(line, sizeof line, "jitter budget line, %s: %.3f ps rms\n", budget.c_str(), std::sqrt(sum));
        text += line;
    }
    text += "jitter, divider and detector: not estimated\n";
    for (const auto& source : estimate.sources) {
        if (source.figure.empty()) continue;
        if (source.through_lines && !unreliable.empty()) {
            std::snprintf(line, sizeof line, "%s not printed: %.3f ps rms is unreliable\n", source.figure.c_str(),
                          source.rms_ps);
        } else {
            std::snprintf(line, sizeof line, "%s = %.3f\n", source.figure.c_str(), source.rms_ps);
        }
        text += line;
    }
    for (const auto& entry : estimate.sensitivities) {
        if (entry.difference.agree) {
            std::snprintf(line, sizeof line, "dfd%s_ghz_per_v = %.4f\n", entry.line.c_str(),
                          entry.difference.central / 1e9);
        } else {
            std::snprintf(line, sizeof line,
                          "dfd%s_ghz_per_v not printed: central %.4f GHz/V is unreliable, one-sided %.4f and %.4f\n",
                          entry.line.c_str(), entry.difference.central / 1e9, entry.difference.upper / 1e9,
                          entry.difference.lower / 1e9);
        }
        text += line;
    }
    std::snprintf(line, sizeof line, "ring_thermal_dbc_hz = %.2f\n", estimate.ring_thermal_dbc_hz);
    text += line;
    if (unreliable.empty()) {
        std::snprintf(line, sizeof line, "jitter_ps = %.3f\n", estimate.total_ps);
    } else {
        std::snprintf(line, sizeof line, "jitter_ps not printed: %.3f ps rms is unreliable, as the sensitivities to %s are\n",
                      estimate.total_ps, unreliable_names.c_str());
    }
    text += line;
    return text;
}

}  // namespace velring::noise
