#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <iterator>
#include <sstream>

#include "meas.hpp"
#include "oscillator.hpp"

namespace velring::vcobench {

namespace fs = std::filesystem;

namespace {

const std::vector<std::string> parents = {"swing_ref"};
const std::vector<double> bias_vctrl = {0.45, 0.55, 0.65, 0.75, 0.85};
constexpr int codes = 64;
constexpr double edge = 10e-12;
const std::string tail_column = "tail";

std::string number(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

void write_file(const fs::path& path, const std::string& text) {
    std::ofstream out(path);
    out << text;
    if (!out) throw spicerun::RunError("cannot write " + path.string());
}

fs::path bench(const spicerun::Environment& environment, const std::string& name) {
    return fs::path(environment.root) / "benches" / name;
}

spicerun::Simulator simulator(const spicerun::Environment& environment) {
    spicerun::Simulator result;
    result.pdk_root = environment.pdk_root;
    return result;
}

// a pwl that holds each value for its slot and moves in one short edge
std::string hold_pwl(const std::string& name, const std::string& node,
                     const std::vector<double>& times, const std::vector<double>& values) {
    std::string text = name + " " + node + " 0 pwl(0 " + number(values.front());
    for (std::size_t k = 1; k < values.size(); ++k) {
        text += "\n+ " + number(times[k]) + " " + number(values[k - 1]) + " " +
                number(times[k] + edge) + " " + number(values[k]);
    }
    return text + ")\n";
}

// the deck's tran reads its stop time through a .csparam, which ngspice prints to six significant
// digits, so the stop is rounded up to six digits here; rounded down it would end a long run
// picoseconds before its last window
double printed_stop(double time) {
    const double unit = std::pow(10.0, std::floor(std::log10(time)) - 5.0);
    return std::ceil(time / unit) * unit;
}

// the bench supply, with a ramp at each slot that changes it and no corner elsewhere
std::string supply_pwl(const std::vector<double>& times, const std::vector<double>& values) {
    std::string text = "vsupply vdd 0 pwl(0 " + number(values.front());
    for (std::size_t k = 1; k < values.size(); ++k) {
        if (values[k] == values[k - 1]) continue;
        text += "\n+ " + number(times[k]) + " " + number(values[k - 1]) + " " +
                number(times[k] + supply_ramp) + " " + number(values[k]);
    }
    return text + ")\n";
}

}  // namespace

std::vector<std::vector<double>> read_code_sweep(const std::string& path, const std::string& column,
                                                 int first_code, int last_code, int blocks) {
    std::ifstream in(path);
    if (!in) throw spicerun::RunError("cannot open " + path);
    std::string header;
    std::vector<std::string> rows;
    for (std::string line; std::getline(in, line);) {
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        (header.empty() ? header : rows.emplace_back()) = line;
    }
    const int expected = last_code - first_code + 1;
    if (expected < 1 || blocks < 1 ||
        rows.size() != static_cast<std::size_t>(expected) * static_cast<std::size_t>(blocks))
        throw MeasureError(path + ": " + std::to_string(rows.size()) + " rows, expected " +
                           std::to_string(blocks) + " sweeps of " + std::to_string(expected) + " codes");

    // the outer sweep restarts the code column, so each block is read as a file of its own
    std::vector<std::vector<double>> result;
    for (int block = 0; block < blocks; ++block) {
        std::istringstream text(header + "\n" + [&] {
            std::string joined;
            for (int row = 0; row < expected; ++row) joined += rows[block * expected + row] + "\n";
            return joined;
        }());
        const spicerun::Table sweep = spicerun::parse_wrdata(text, path, "v-sweep");
        const auto& code = sweep.column("v-sweep");
        const auto& values = sweep.column(column);
        for (int row = 0; row < expected; ++row)
            if (std::fabs(code[row] - (first_code + row)) > 1e-6)
                throw MeasureError(path + ": sweep " + std::to_string(block) + " row " +
                                   std::to_string(row) + " is code " + number(code[row]));
        result.emplace_back(values.begin(), values.end());
    }
    return result;
}

std::vector<std::vector<double>> read_tail_sweep(const std::string& path, int first_code,
                                                 int last_code, int blocks) {
    auto result = read_code_sweep(path, tail_column, first_code, last_code, blocks);
    for (auto& block : result) {
        for (std::size_t row = 0; row < block.size(); ++row) {
            if (!(block[row] > 0.0))
                throw MeasureError(path + ": tail current " + number(block[row]) + " A at code " +
                                   std::to_string(first_code + static_cast<int>(row)));
            block[row] *= 1e6;
        }
    }
    return result;
}

const std::vector<std::string> rail_nodes = {"v(v_low)", "v(vbp)", "v(replica)", "v(vbn)",
                                             "v(vbf)", "v(nbias)", "v(vbn_ref)"};

void check_rails(const std::string& path, int first_code, int last_code, int blocks) {
    const double slack = 0.1;
    const auto supply = read_code_sweep(path, "v(vdd)", first_code, last_code, blocks);
    for (const std::string& node : rail_nodes) {
        const auto values = read_code_sweep(path, node, first_code, last_code, blocks);
        for (int block = 0; block < blocks; ++block) {
            for (std::size_t row = 0; row < values[block].size(); ++row) {
                const double v = values[block][row];
                if (!(v >= -slack && v <= supply[block][row] + slack))
                    throw MeasureError(path + ": " + node + " at " + number(v) + " V at code " +
                                       std::to_string(first_code + static_cast<int>(row)) + " of sweep " +
                                       std::to_string(block) + ", outside the rails");
            }
        }
    }
}

namespace {

// one file of nested sweeps, block k at vctrl[k], codes first_code..last_code
void fill_bias(BiasTable& table, const std::string& path, const std::vector<double>& vctrl,
               int first_code, int last_code) {
    check_rails(path, first_code, last_code, static_cast<int>(vctrl.size()));
    const auto blocks = read_tail_sweep(path, first_code, last_code, static_cast<int>(vctrl.size()));
    for (std::size_t k = 0; k < vctrl.size(); ++k) {
        const auto column = std::find_if(table.vctrl.begin(), table.vctrl.end(),
                                          [&](double v) { return std::fabs(v - vctrl[k]) < 1e-9; });
        if (column == table.vctrl.end()) throw MeasureError(path + ": no column for " + number(vctrl[k]));
        for (std::size_t row = 0; row < blocks[k].size(); ++row)
            table.tail_ua[first_code + row][column - table.vctrl.begin()] = blocks[k][row];
    }
}

BiasTable empty_bias(const std::vector<double>& vctrl) {
    BiasTable table;
    table.vctrl = vctrl;
    table.tail_ua.assign(codes, std::vector<double>(vctrl.size(), std::nan("")));
    return table;
}

// the parents are copied once into the run folder, because the leaf cells that signoff hands over
// are fixed for the run while spice/ can change under a run of several minutes
std::string core_includes(const spicerun::Environment& environment) {
    const fs::path copy = environment.folder / "parents.sp";
    if (!fs::exists(copy)) {
        std::string text;
        std::vector<std::string> blocks = parents;
        blocks.insert(blocks.end(), environment.fixtures.begin(), environment.fixtures.end());
        for (const std::string& parent : blocks) {
            const fs::path path = fs::path(environment.root) / "spice" / (parent + ".sp");
            std::ifstream in(path);
            if (!in) throw spicerun::RunError("no " + path.string());
            text += std::string(std::istreambuf_iterator<char>(in), {}) + "\n";
        }
        fs::create_directories(environment.folder);
        write_file(copy, text);
    }
    std::string text = spicerun::includes(environment, {});
    return text + ".include " + copy.string() + "\n";
}

}  // namespace

std::vector<Condition> drift_conditions(const Condition& corner) {
    const double supply_high = std::min(1.26, corner.supply * 1.05);
    const double supply_low = std::max(1.14, corner.supply * 0.95);
    const double temp_high = std::min(125.0, corner.temp + 60.0);
    const double temp_low = std::max(-40.0, corner.temp - 60.0);
    return {{supply_high, temp_high}, {supply_high, temp_low}, {supply_low, temp_high},
            {supply_low, temp_low}};
}

SlotRun simulate_slots(const spicerun::Environment& environment, const std::vector<Slot>& slots,
                       const std::vector<double>& settle, const std::vector<double>& count,
                       const Condition& condition, double max_step, const std::string& stem) {
    if (slots.empty()) throw MeasureError(stem + ": no slots");
    if (settle.size() != slots.size() || count.size() != slots.size())
        throw MeasureError(stem + ": settle and count times do not match the slots");
    SlotRun run{};
    std::vector<double> code_values;
    std::vector<double> controls;
    std::vector<double> supplies;
    std::vector<double> holds;
    double time = 0.0;
    for (std::size_t k = 0; k < slots.size(); ++k) {
        const double supply = slots[k].supply > 0.0 ? slots[k].supply : condition.supply;
        if (slots[k].band < 0 || slots[k].band >= codes)
            throw MeasureError(stem + ": band " + std::to_string(slots[k].band) + " out of range");
        if (!(slots[k].vctrl > 0.0 && slots[k].vctrl < supply))
            throw MeasureError(stem + ": control voltage " + number(slots[k].vctrl) + " out of range");
        if (k > 0 && supply != supplies.back() && settle[k] + count[k] < supply_ramp)
            throw MeasureError(stem + ": slot " + std::to_string(k) + " is shorter than its supply ramp");
        run.starts.push_back(time);
        code_values.push_back(slots[k].band);
        controls.push_back(slots[k].vctrl);
        supplies.push_back(supply);
        holds.push_back(slots[k].bypass ? condition.supply : 0.0);
        time += settle[k];
        run.windows.push_back({time, time + count[k]});
        time += count[k];
    }

    const fs::path folder = environment.folder / stem;
    fs::create_directories(folder);
    write_file(folder / "stimulus.sp", hold_pwl("vcode", "code", run.starts, code_values) +
                                           hold_pwl("vcontrol", "vctrl", run.starts, controls) +
                                           supply_pwl(run.starts, supplies) +
                                           hold_pwl("vhold", "hold_in", run.starts, holds));
    std::string lines = core_includes(environment);
    lines += ".include " + (folder / "stimulus.sp").string() + "\n";
    lines += ".param run_temp=" + number(condition.temp) + " max_step=" + number(max_step) +
             " stop=" + number(printed_stop(time)) + "\n";
    const std::string deck = spicerun::fill_bench(bench(environment, "vco_tran.sp"), lines);
    spicerun::run_ngspice(simulator(environment), folder, "vco_tran", deck, {"tran.txt"});

    run.table = spicerun::read_wrdata((folder / "tran.txt").string());
    if (run.table.column("time").back() < time - 1e-12)
        throw MeasureError(stem + ": transient stopped at " + number(run.table.column("time").back()));
    return run;
}

std::vector<SlotResult> run_slots(const spicerun::Environment& environment,
                                  const std::vector<Slot>& slots, const Condition& condition,
                                  double max_step, const std::string& stem,
                                  const SlotTiming& timing) {
    std::vector<double> settle(slots.size(), timing.settle);
    std::vector<double> count(slots.size(), timing.count);
    if (!settle.empty()) settle.front() += timing.start;
    const SlotRun run = simulate_slots(environment, slots, settle, count, condition, max_step, stem);
    const auto measured =
        window_frequencies(run.table, "v(clk_out)", 0.5 * condition.supply, run.windows);

    std::vector<SlotResult> results;
    for (std::size_t k = 0; k < slots.size(); ++k)
        results.push_back({slots[k], 1e-6 * measured[k].hz, measured[k].trend_pct});
    return results;
}

TuningTable measure_tuning(const spicerun::Environment& environment, const std::vector<int>& bands,
                           const std::vector<double>& vctrl, const std::string& stem) {
    if (bands.empty() || vctrl.empty()) throw MeasureError("measure_tuning: nothing to measure");

    // alternate the control direction from band to band, so each slot moves a little
    std::vector<Slot> slots;
    for (std::size_t b = 0; b < bands.size(); ++b) {
        for (std::size_t k = 0; k < vctrl.size(); ++k) {
            const std::size_t index = b % 2 == 0 ? k : vctrl.size() - 1 - k;
            slots.push_back({bands[b], vctrl[index]});
        }
    }

    // a band faster than 1 GHz runs again at 50 steps of its own period
    const Condition corner{environment.vdd, environment.temp};
    auto results = run_slots(environment, slots, corner, 20e-12, stem);
    double fastest = 0.0;
    for (const SlotResult& result : results) fastest = std::max(fastest, result.mhz);
    if (fastest > 1e-6 / (50.0 * 20e-12))
        results = run_slots(environment, slots, corner, 1.0 / (55.0 * 1e6 * fastest), stem);

    TuningTable table;
    table.bands = bands;
    table.vctrl = vctrl;
    table.mhz.assign(bands.size(), std::vector<double>(vctrl.size(), 0.0));
    std::size_t next = 0;
    for (std::size_t b = 0; b < bands.size(); ++b) {
        for (std::size_t k = 0; k < vctrl.size(); ++k) {
            const std::size_t index = b % 2 == 0 ? k : vctrl.size() - 1 - k;
            table.mhz[b][index] = results[next++].mhz;
        }
    }
    return table;
}

SlotTiming timing_for(double lowest_mhz) {
    SlotTiming timing;
    if (lowest_mhz > 0.0) timing.count = std::clamp(8.5 / (1e6 * lowest_mhz), 6e-9, 14e-9);
    return timing;
}

BandCurve measure_band(const spicerun::Environment& environment, int band,
                       const std::vector<double>& vctrl, const Kick& kick, double max_step,
                       const std::string& stem, const SlotTiming& timing) {
    const auto reference = std::find_if(vctrl.begin(), vctrl.end(),
                                        [&](double v) { return std::fabs(v - kick.vctrl) < 1e-9; });
    if (reference == vctrl.end())
        throw MeasureError(stem + ": no point at the kick's control voltage " + number(kick.vctrl));

    // the kick's lower band starts from its own operating point, and its slot is not counted
    std::vector<Slot> slots = {{kick.from_band, kick.vctrl}, {band, kick.vctrl}};
    std::vector<double> settle = {timing.start + timing.settle, 0.0};
    std::vector<double> count = {0.0, kick.record};
    for (double v : vctrl) {
        slots.push_back({band, v});
        settle.push_back(timing.settle);
        count.push_back(timing.count);
    }
    settle.back() = timing.lag_settle;
    const Condition corner{environment.vdd, environment.temp};
    const SlotRun run = simulate_slots(environment, slots, settle, count, corner, max_step, stem);

    // points in rising control voltage
    const double threshold = 0.5 * environment.vdd;
    const auto measured = window_frequencies(run.table, "v(clk_out)", threshold,
                                             {run.windows.begin() + 2, run.windows.end()});
    std::vector<std::size_t> order(vctrl.size());
    for (std::size_t k = 0; k < order.size(); ++k) order[k] = k;
    std::sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) { return vctrl[a] < vctrl[b]; });
    BandCurve curve;
    for (std::size_t k : order) {
        curve.vctrl.push_back(vctrl[k]);
        curve.mhz.push_back(1e-6 * measured[k].hz);
        curve.trend_pct.push_back(measured[k].trend_pct);
    }
    curve.kick_settled_hz = measured[static_cast<std::size_t>(reference - vctrl.begin())].hz;

    curve.kick_time = run.starts[1];
    for (double time : meas::crossings(run.table.column("time"), run.table.column("v(clk_out)"),
                                       threshold, meas::Edge::rising))
        if (time >= curve.kick_time && time <= run.windows[1].to) curve.kick_edges.push_back(time);
    return curve;
}

Lag slot_lag(const SlotRun& run, std::size_t step, double threshold) {
    if (step == 0 || step >= run.starts.size()) throw MeasureError("slot_lag: no slot before the step");
    std::vector<double> edges;
    for (double time : meas::crossings(run.table.column("time"), run.table.column("v(clk_out)"),
                                       threshold, meas::Edge::rising))
        if (time >= run.windows[step - 1].from && time <= run.windows[step].to) edges.push_back(time);
    return fit_lag(edges, run.starts[step]);
}

StepResponses measure_steps(const spicerun::Environment& environment, int band, double vctrl,
                            const std::vector<double>& supplies, double hold, double max_step,
                            const std::string& stem, const SlotTiming& timing) {
    const Condition corner{environment.vdd, environment.temp};
    // the filter is in place, as in lock
    std::vector<Slot> slots = {{band, vctrl - 0.01, 0.0, false}, {band, vctrl, 0.0, false}};
    std::vector<double> settle = {timing.start + timing.lag_settle, 0.0};
    std::vector<double> count = {timing.count, timing.lag_record};
    for (double supply : supplies) {
        if (!(supply >= 1.14 - 1e-9 && supply <= 1.26 + 1e-9))
            throw MeasureError(stem + ": supply " + number(supply) + " V outside 1.14 to 1.26 V");
        slots.push_back({band, vctrl, supply, false});
        settle.push_back(0.0);
        count.push_back(hold);
    }
    const SlotRun run = simulate_slots(environment, slots, settle, count, corner, max_step, stem);

    const double threshold = 0.5 * environment.vdd;
    StepResponses responses{};
    try {
        responses.lag = slot_lag(run, 1, threshold);
    } catch (const MeasureError& error) {
        responses.lag = {0.0, 0.0, 0.0};
        responses.lag_error = error.what();
    }

    responses.duty = meas::duty_cycle(run.table.column("time"), run.table.column("v(clk_out)"), threshold,
                                      run.windows[0].from, run.windows[0].to);

    // the settled frequency before each step is the last count window of the slot before it
    const auto edges = meas::crossings(run.table.column("time"), run.table.column("v(clk_out)"),
                                       threshold, meas::Edge::rising);
    responses.trace = running_frequency(edges, step_cycles);
    double from_supply = corner.supply;
    for (std::size_t k = 2; k < slots.size(); ++k) {
        const double start = run.starts[k];
        const Window before{std::max(run.windows[k - 1].from, start - timing.count), start};
        const double settled = window_frequencies(run.table, "v(clk_out)", threshold, {before}).front().hz;
        responses.supply.push_back({start, from_supply, slots[k].supply, settled,
                                    largest_excursion(edges, step_cycles, settled, start, run.windows[k].to)});
        from_supply = slots[k].supply;
    }
    return responses;
}

std::vector<LoopMargin> replica_loop(const spicerun::Environment& environment,
                                     const std::vector<int>& bands, const std::string& stem) {
    if (bands.size() != 4) throw MeasureError("replica_loop: four bands expected");
    for (int band : bands)
        if (band < 0 || band >= codes) throw MeasureError("replica_loop: band " + std::to_string(band) + " out of range");
    const fs::path folder = environment.folder / stem;
    const std::vector<std::string> names = {"a", "b", "c", "d"};
    std::vector<std::string> files;
    std::string lines = core_includes(environment) + ".param";
    for (std::size_t k = 0; k < names.size(); ++k) {
        files.push_back("replica_" + names[k] + ".txt");
        lines += " band_" + names[k] + "=" + std::to_string(bands[k]);
    }
    const std::string deck = spicerun::fill_bench(bench(environment, "vco_replica_ac.sp"), lines + "\n");
    spicerun::run_ngspice(simulator(environment), folder, "vco_replica_ac", deck, files);

    std::vector<LoopMargin> margins;
    for (const std::string& file : files) {
        const spicerun::Table sweep = spicerun::read_wrdata((folder / file).string(), "frequency");
        margins.push_back(loop_margin(sweep.column("frequency"), sweep.column("returned_real"),
                                      sweep.column("returned_imag")));
    }
    return margins;
}

namespace {

// save lines of a few vectors each
std::string save_lines(const std::vector<std::string>& vectors) {
    std::string text;
    for (std::size_t k = 0; k < vectors.size(); k += 4) {
        text += text.empty() ? "save" : "\nsave";
        for (std::size_t n = k; n < std::min(k + 4, vectors.size()); ++n) text += " " + vectors[n];
    }
    return text;
}

std::string least_margin(const std::string& name, const std::vector<spicerun::CoreDevice>& fingers) {
    const auto margin = [](const spicerun::CoreDevice& finger) {
        return spicerun::mos_probe(finger, "vds") + " - " + spicerun::mos_probe(finger, "vdss");
    };
    std::string text = "let " + name + " = " + margin(fingers.front());
    for (std::size_t k = 1; k < fingers.size(); ++k)
        text += "\nlet finger_margin = " + margin(fingers[k]) + "\nlet " + name + " = (" + name +
                " + finger_margin - abs(" + name + " - finger_margin)) / 2";
    return text;
}

// probes of the first stage's tails in the netlist of the run
TailProbes run_probes(const spicerun::Environment& environment) {
    return tail_probes(spicerun::read_core_devices(environment.netlist));
}

}  // namespace

TailProbes tail_probes(const spicerun::CoreDevices& core) {
    if (core.band_tails.empty() || core.fine_tails.empty()) throw MeasureError("tail_probes: no band or no fine tail");
    std::vector<spicerun::CoreDevice> fingers = core.band_tails;
    fingers.insert(fingers.end(), core.fine_tails.begin(), core.fine_tails.end());

    // PSP reports ids, vds and vdss with the lower terminal as its source, so a finger drawn
    // either way round adds its current with the same sign
    TailProbes probes;
    std::vector<std::string> currents;
    std::vector<std::string> margins;
    for (const auto& finger : fingers) {
        currents.push_back(spicerun::mos_probe(finger, "ids"));
        margins.push_back(spicerun::mos_probe(finger, "vds"));
        margins.push_back(spicerun::mos_probe(finger, "vdss"));
    }
    probes.current_save = save_lines(currents);
    for (std::size_t k = 0; k < currents.size(); k += 4) {
        probes.current += k == 0 ? "let tail = " : "\nlet tail = tail + ";
        for (std::size_t n = k; n < std::min(k + 4, currents.size()); ++n)
            probes.current += (n == k ? "" : " + ") + currents[n];
    }
    probes.margin_save = save_lines(margins);
    probes.margins = least_margin("band_margin", core.band_tails) + "\n" + least_margin("fine_margin", core.fine_tails);
    return probes;
}

BiasTable tail_bias(const spicerun::Environment& environment, const std::string& stem,
                    bool full_sweep) {
    const fs::path folder = environment.folder / stem;
    const std::string lines = core_includes(environment) +
                              ".param full_sweep=" + std::string(full_sweep ? "1" : "0") + "\n";
    const TailProbes probes = run_probes(environment);
    const std::string deck =
        spicerun::fill_marks(spicerun::fill_bench(bench(environment, "vco_dc.sp"), lines),
                             {{"tail_save", probes.current_save}, {"tail_current", probes.current}});
    spicerun::run_ngspice(simulator(environment), folder, "vco_dc", deck, {"tail.txt"});

    const std::vector<double> vctrl =
        full_sweep ? bias_vctrl : std::vector<double>{window_low, window_high};
    BiasTable table = empty_bias(vctrl);
    fill_bias(table, (folder / "tail.txt").string(), vctrl, 0, codes - 1);
    return table;
}

TailHeadroom tail_headroom(const spicerun::Environment& environment, int first_code, int last_code,
                          const std::string& stem) {
    if (first_code < 0 || last_code >= codes || first_code > last_code)
        throw MeasureError("tail_headroom: bad code range");
    const fs::path folder = environment.folder / stem;
    const std::string lines = core_includes(environment) + ".param code_low=" + std::to_string(first_code) +
                              " code_high=" + std::to_string(last_code) + " control=" + number(window_high) + "\n";
    const TailProbes probes = run_probes(environment);
    const std::string deck =
        spicerun::fill_marks(spicerun::fill_bench(bench(environment, "vco_headroom.sp"), lines),
                             {{"margin_save", probes.margin_save}, {"tail_margins", probes.margins}});
    spicerun::run_ngspice(simulator(environment), folder, "vco_headroom", deck, {"headroom.txt"});

    const std::string path = (folder / "headroom.txt").string();
    check_rails(path, first_code, last_code, 1);
    return worst_headroom(first_code, read_code_sweep(path, "band_margin", first_code, last_code, 1).front(),
                          read_code_sweep(path, "fine_margin", first_code, last_code, 1).front());
}

TailHeadroom worst_headroom(int first_code, const std::vector<double>& band_v, const std::vector<double>& fine_v) {
    if (band_v.empty() || band_v.size() != fine_v.size()) throw MeasureError("worst_headroom: ragged margins");
    TailHeadroom result{1e3 * band_v.front(), 1e3 * fine_v.front(), first_code, first_code};
    for (std::size_t k = 0; k < band_v.size(); ++k) {
        if (!std::isfinite(band_v[k]) || !std::isfinite(fine_v[k])) throw MeasureError("worst_headroom: margin not finite");
        const int code = first_code + static_cast<int>(k);
        if (1e3 * band_v[k] < result.band_mv) {
            result.band_mv = 1e3 * band_v[k];
            result.band_code = code;
        }
        if (1e3 * fine_v[k] < result.fine_mv) {
            result.fine_mv = 1e3 * fine_v[k];
            result.fine_code = code;
        }
    }
    return result;
}

std::vector<BiasTable> drift_tail_bias(const spicerun::Environment& environment,
                                       const std::vector<Condition>& conditions, int first_code,
                                       int last_code, int mid_code, const std::string& stem) {
    if (conditions.size() != 4) throw MeasureError("drift_tail_bias: four conditions expected");
    if (first_code < 0 || last_code >= codes || first_code >= last_code || mid_code < 0 ||
        mid_code >= codes)
        throw MeasureError("drift_tail_bias: bad code range");
    const fs::path folder = environment.folder / stem;
    std::vector<std::string> files;
    for (int k = 0; k < 4; ++k) {
        files.push_back("drift_" + std::to_string(k) + "_ends.txt");
        files.push_back("drift_" + std::to_string(k) + "_mid.txt");
    }
    std::string lines = core_includes(environment);
    lines += ".param supply_high=" + number(conditions[0].supply) +
             " supply_low=" + number(conditions[3].supply) +
             " temp_high=" + number(conditions[0].temp) + " temp_low=" + number(conditions[3].temp) +
             " code_low=" + std::to_string(first_code) + " code_high=" + std::to_string(last_code) +
             " code_mid=" + std::to_string(mid_code) + "\n";
    const TailProbes probes = run_probes(environment);
    const std::string deck =
        spicerun::fill_marks(spicerun::fill_bench(bench(environment, "vco_drift_dc.sp"), lines),
                             {{"tail_save", probes.current_save}, {"tail_current", probes.current}});
    spicerun::run_ngspice(simulator(environment), folder, "vco_drift_dc", deck, files);

    std::vector<BiasTable> tables;
    for (int k = 0; k < 4; ++k) {
        BiasTable table = empty_bias({window_low, window_mid, window_high});
        fill_bias(table, (folder / files[2 * k]).string(), {window_low, window_high}, first_code, last_code);
        fill_bias(table, (folder / files[2 * k + 1]).string(), {window_mid}, mid_code, mid_code);
        tables.push_back(table);
    }
    return tables;
}

double step_for(double highest_mhz) {
    return std::min(20e-12, 1.0 / (55.0 * 1e6 * highest_mhz));
}

std::vector<double> anchor_tail(const BiasTable& bias, const std::vector<Slot>& anchors) {
    std::vector<double> tail;
    for (const Slot& slot : anchors) {
        const auto found = std::find_if(bias.vctrl.begin(), bias.vctrl.end(),
                                        [&](double v) { return std::fabs(v - slot.vctrl) < 1e-9; });
        if (found == bias.vctrl.end() || slot.band < 0 ||
            static_cast<std::size_t>(slot.band) >= bias.tail_ua.size())
            throw MeasureError("anchor_tail: no bias for band " + std::to_string(slot.band) + " at " +
                               number(slot.vctrl) + " V");
        tail.push_back(bias.tail_ua[slot.band][static_cast<std::size_t>(found - bias.vctrl.begin())]);
    }
    return tail;
}

std::vector<SlotResult> measure_anchors(const spicerun::Environment& environment,
                                        const std::vector<Slot>& anchors,
                                        const std::vector<double>& tail, const std::string& stem,
                                        int jobs) {
    if (anchors.size() < 4) throw MeasureError("fewer than four anchors");
    const Condition corner{environment.vdd, environment.temp};
    const std::size_t half = anchors.size() / 2;

    // every anchor runs from its own operating point, because the band line takes tens of
    // nanoseconds to follow a band change even with its filter bypassed
    const auto alone = [&](std::size_t k, double max_step, const std::string& name, const SlotTiming& timing) {
        return run_slots(environment, {anchors[k]}, corner, max_step, stem + name + std::to_string(k), timing).front();
    };
    // anchors of one group run side by side
    std::vector<SlotResult> results(anchors.size());
    const auto group = [&](std::size_t from, std::size_t to, const auto& anchor) {
        std::vector<std::function<void()>> tasks;
        for (std::size_t k = from; k < to; ++k) tasks.push_back([&, k] { results[k] = anchor(k); });
        spicerun::run_parallel(tasks, jobs);
    };

    // the lowest anchor of a slow sample runs near 170 MHz, so the low anchors count over 25 ns
    SlotTiming low_timing;
    low_timing.count = 25e-9;
    group(0, half, [&](std::size_t k) { return alone(k, 20e-12, "_low_", low_timing); });

    // frequency grows a little slower than the tail current, so a power law through the last two
    // anchors estimates the upper ones closer than a straight line
    const std::size_t last = half - 1;
    const double power = std::log(results[last].mhz / results[last - 1].mhz) / std::log(tail[last] / tail[last - 1]);
    const auto estimate = [&](double current) { return results[last].mhz * std::pow(current / tail[last], power); };
    const double highest = 1.03 * estimate(tail.back());
    const double first = estimate(tail[half]);
    group(half, anchors.size(), [&](std::size_t k) {
        return alone(k, step_for(highest), "_high_", timing_for(0.95 * first));
    });

    double fastest = 0.0;
    for (const SlotResult& result : results) fastest = std::max(fastest, result.mhz);
    std::vector<std::function<void()>> again;
    for (std::size_t k = 0; k < results.size(); ++k) {
        const double step = k < half ? 20e-12 : step_for(highest);
        if (results[k].mhz > 1e-6 / (50.0 * step))
            again.push_back([&, k] { results[k] = alone(k, step_for(fastest), "_fast_", SlotTiming{}); });
    }
    spicerun::run_parallel(again, jobs);
    return results;
}

}  // namespace velring::vcobench
