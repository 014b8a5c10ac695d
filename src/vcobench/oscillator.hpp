#pragma once

#include <stdexcept>
#include <string>
#include <vector>

#include "core_devices.hpp"
#include "spicerun.hpp"

namespace velring::vcobench {

struct MeasureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

constexpr double window_low = 0.45;
constexpr double window_high = 0.85;
constexpr double window_mid = 0.65;

// clk_out frequency, mhz[band index][vctrl index]
struct TuningTable {
    std::vector<int> bands;
    std::vector<double> vctrl;
    std::vector<std::vector<double>> mhz;
};

// one transient on the core with a settling slot for each band and control voltage
TuningTable measure_tuning(const spicerun::Environment& environment, const std::vector<int>& bands,
                           const std::vector<double>& vctrl, const std::string& stem);

// first-order lag of the frequency after a step
struct Lag {
    double tau;
    double before_hz;
    double after_hz;
};

// frequency from edges[k] to edges[k + cycles] of a clock
struct FrequencyTrace {
    std::vector<double> from;
    std::vector<double> to;
    std::vector<double> hz;
};

// largest departure of the frequency from a settled value after a step, sign kept
struct Excursion {
    double pct;
    double time;             // middle of the span of the largest departure
    double end_pct;
};

// figures of a feedback loop from an ac sweep
struct LoopMargin {
    double gain_db;
    double unity_hz;
    double margin_deg;
};

// supply and temperature of one run; the corner's own unless a drift run changes them
struct Condition {
    double supply;
    double temp;
};

struct Window {
    double from;
    double to;
};

// one point of a transient run, held for settle + count seconds. A supply above zero ramps the
// bench supply, and with it the code buffers, to that value over supply_ramp at the slot's start.
struct Slot {
    int band;
    double vctrl;
    double supply = 0.0;
    bool bypass = true;      // band line filter bypassed, as in the band search
};

constexpr double supply_ramp = 10e-9;

// periods in each frequency of a step response
constexpr int step_cycles = 6;

struct SlotTiming {
    double start = 10e-9;    // extra time in the first slot for the ring to start
    double settle = 25e-9;
    double count = 14e-9;
    double lag_record = 100e-9;
    double lag_settle = 40e-9;
};

// count window that holds about eight periods at the lowest expected frequency, 6 to 14 ns
SlotTiming timing_for(double lowest_mhz);

// the transient itself: slot k is held for settle[k] and then counted for count[k]
struct SlotRun {
    spicerun::Table table;
    std::vector<double> starts;
    std::vector<Window> windows;
};
SlotRun simulate_slots(const spicerun::Environment& environment, const std::vector<Slot>& slots,
                       const std::vector<double>& settle, const std::vector<double>& count,
                       const Condition& condition, double max_step, const std::string& stem);

struct SlotResult {
    Slot slot;
    double mhz;
    double trend_pct;        // second half of the count window against the first
};

std::vector<SlotResult> run_slots(const spicerun::Environment& environment,
                                  const std::vector<Slot>& slots, const Condition& condition,
                                  double max_step, const std::string& stem,
                                  const SlotTiming& timing = SlotTiming{});

// a step of the band code up to `band` at one control voltage, followed for `record` seconds
struct Kick {
    int from_band;
    double vctrl;
    double record;
};

// the kick first, from the operating point of its lower band, and then one band at each control
// voltage, in one transient at the corner. The kick's control voltage must be among the points,
// which give its settled frequency; the last point is held for lag_settle.
struct BandCurve {
    std::vector<double> vctrl;
    std::vector<double> mhz;
    std::vector<double> trend_pct;
    std::vector<double> kick_edges;   // rising clk_out edges from the band change on
    double kick_time;
    double kick_settled_hz;
};
BandCurve measure_band(const spicerun::Environment& environment, int band,
                       const std::vector<double>& vctrl, const Kick& kick, double max_step,
                       const std::string& stem, const SlotTiming& timing = SlotTiming{});

// lag of the step into slot `step`, fitted on the rising edges from the count window before it on
Lag slot_lag(const SlotRun& run, std::size_t step, double threshold);

// the lag after a 10 mV step of vctrl up to `vctrl`, recorded for timing.lag_record, and then a
// supply step to each of `supplies` in turn, each followed for `hold` seconds, in one transient
struct SupplyResponse {
    double start;            // start of the supply ramp
    double from_supply;
    double to_supply;
    double settled_hz;       // count window before the step
    Excursion excursion;
};
struct StepResponses {
    Lag lag;
    std::string lag_error;   // why the lag fit failed, tau then zero
    std::vector<SupplyResponse> supply;
    FrequencyTrace trace;
    double duty = 0.0;       // clk_out high over the first slot's count window
};
StepResponses measure_steps(const spicerun::Environment& environment, int band, double vctrl,
                            const std::vector<double>& supplies, double hold, double max_step,
                            const std::string& stem, const SlotTiming& timing = SlotTiming{});

// loop gain of the replica bias's swing loop, opened at the amplifier input, at each band with
// vctrl at 0.65 V and the ring at its operating point
std::vector<LoopMargin> replica_loop(const spicerun::Environment& environment,
                                     const std::vector<int>& bands, const std::string& stem);

// tail current in uA from dc sweeps, tail_ua[code][vctrl index], nan for a code not swept
// smallest drain voltage above saturation of the band and fine tails, at the replica's tail voltage
// with vctrl at the top of the window, over a range of band codes
struct TailHeadroom {
    double band_mv;
    double fine_mv;
    int band_code;
    int fine_code;
};
TailHeadroom tail_headroom(const spicerun::Environment& environment, int first_code, int last_code,
                          const std::string& stem);

// the smallest margins in mV and their codes, from margins in V for codes first_code upwards
TailHeadroom worst_headroom(int first_code, const std::vector<double>& band_v, const std::vector<double>& fine_v);

struct BiasTable {
    std::vector<double> vctrl;
    std::vector<std::vector<double>> tail_ua;
};

// one column of a dc sweep of codes first_code..last_code nested in `blocks` steps of an outer
// source, as wrdata writes it, one vector for each step
std::vector<std::vector<double>> read_code_sweep(const std::string& path, const std::string& column,
                                                 int first_code, int last_code, int blocks);

// the first stage's tail current in uA from a dc sweep of codes first_code..last_code
// nested in `blocks` steps of an outer source, as wrdata writes it, one vector for each step
std::vector<std::vector<double>> read_tail_sweep(const std::string& path, int first_code,
                                                 int last_code, int blocks);

// the bias lines that a dc deck writes beside its sweep, each checked against the rails
extern const std::vector<std::string> rail_nodes;

// fails where a bias line of a code sweep lies more than 0.1 V outside 0 and v(vdd), because
// ngspice can accept such a point as converged (v_low at 1e14 V with the rhigh model clamped)
void check_rails(const std::string& path, int first_code, int last_code, int blocks);

// ngspice control lines that probe every finger of the first stage's band and fine tails, for the
// marks of the dc decks: the vector tail sums their drain currents, and band_margin and fine_margin
// are the least vds - vdss over the fingers of each tail
struct TailProbes {
    std::string current_save;
    std::string current;
    std::string margin_save;
    std::string margins;
};
TailProbes tail_probes(const spicerun::CoreDevices& core);

// every code at 0.45, 0.55, 0.65, 0.75 and 0.85 V, or at the window ends alone
BiasTable tail_bias(const spicerun::Environment& environment, const std::string& stem,
                    bool full_sweep = true);

// codes first_code..last_code at 0.45 and 0.85 V and mid_code at 0.65 V, in each of the four
// conditions of drift_conditions(), in its order
std::vector<BiasTable> drift_tail_bias(const spicerun::Environment& environment,
                                       const std::vector<Condition>& conditions, int first_code,
                                       int last_code, int mid_code, const std::string& stem);

// +-5% supply and +-60 C from the corner, clipped to 1.14..1.26 V and -40..125 C, in the order
// (high, high), (high, low), (low, high), (low, low) of supply and temperature
std::vector<Condition> drift_conditions(const Condition& corner);

// measurement, no simulation

// mean frequency of the rising crossings of column `clock` inside each window [from, to]
struct WindowFrequency {
    double hz;
    double trend_pct;
};
std::vector<WindowFrequency> window_frequencies(const spicerun::Table& table,
                                                const std::string& clock, double threshold,
                                                const std::vector<Window>& windows,
                                                int least_edges = 3);

// frequency over `cycles` periods from each rising edge, edges[k] to edges[k + cycles]
FrequencyTrace running_frequency(const std::vector<double>& edges, int cycles);

// largest departure, sign kept, of the frequency over `cycles` periods from settled_hz, over the
// spans that lie inside [from, to], and the departure of the last of them
Excursion largest_excursion(const std::vector<double>& edges, int cycles, double settled_hz,
                            double from, double to);

// departure in percent from settled_hz of the mean frequency over `cycles` periods, from the first
// edge at or after `at`, or up to the last edge at or before it
double error_from(const std::vector<double>& edges, double at, int cycles, double settled_hz);
double error_until(const std::vector<double>& edges, double at, int cycles, double settled_hz);

// figures of a negative feedback loop from the returned over the injected signal at its break,
// whose negative is the loop gain: the gain at the lowest frequency, where it must be flat, the
// first unity crossing and the phase margin there; throws when the gain never falls to unity or
// the phase is not continuous
LoopMargin loop_margin(const std::vector<double>& frequency, const std::vector<double>& real,
                       const std::vector<double>& imag);

// least gain, least unity frequency and least margin, each over the loops
LoopMargin worst_margin(const std::vector<LoopMargin>& margins);

// lowest band's lowest and highest band's highest frequency
double low_mhz(const TuningTable& table);
double high_mhz(const TuningTable& table);

// smallest overlap of adjacent band codes between the window ends, as a share of the narrower
// band. A gap gives a negative share, and a band whose range does not lie above its
// neighbour's counts as -100% less its reversal, so that it always reads worse than a gap.
struct Overlap {
    double pct;
    int band;                // lower band of the worst pair
};
Overlap overlap(const TuningTable& table);

// slopes between neighbouring control points of the given bands, MHz/V
struct GainRange {
    double lowest;
    int lowest_band;
    double highest;
    int highest_band;
};
GainRange local_gains(const TuningTable& table, const std::vector<int>& bands);

// frequency step between neighbouring codes at one control voltage
struct BandStep {
    double mean_mhz;
    double smallest_mhz;
    double largest_mhz;
    double irregularity_pct; // rms of each step less the mean of its neighbours, over the mean
};
BandStep band_step(const TuningTable& table, double vctrl);

// the band whose control voltage for target lies nearest mid-window, and that voltage
struct Calibration {
    int band;
    double vctrl;
};
Calibration calibrate(const TuningTable& table, double target_mhz);

// control voltage at which one band's curve reaches target, by linear interpolation
double control_for(const std::vector<double>& vctrl, const std::vector<double>& mhz,
                   double target_mhz);

// smallest fine range left on either side of each target, as % of the target, after each
// drift; every table holds the calibrated bands at the window ends
struct DriftMargin {
    double pct;
    double target_mhz;
    int band;
    int condition;
};
DriftMargin drift_margin(const std::vector<double>& targets_mhz, const TuningTable& nominal,
                         const std::vector<TuningTable>& drifted);

// pushing in %/% and temperature coefficient in %/C from the four drift conditions
struct Sensitivity {
    double pushing;
    double tempco_pct;
};
Sensitivity sensitivity(const Condition& corner, double nominal_mhz,
                        const std::vector<Condition>& conditions,
                        const std::vector<double>& mhz);

// frequency against the tail current through transient anchors, monotone cubic between them and linear
// for at most 20% of the span beyond the end anchors, where drift runs can reach
class FrequencyMap {
public:
    FrequencyMap(std::vector<double> tail, std::vector<double> mhz);
    double operator()(double tail) const;
    double lowest_tail() const { return tail_.front(); }
    double highest_tail() const { return tail_.back(); }

private:
    std::vector<double> tail_;
    std::vector<double> mhz_;
    std::vector<double> slope_;
};

// 50 time steps in the period of the fastest slot with 10% in hand, at most 20 ps
double step_for(double highest_mhz);

// tail current of each anchor from the bias table
std::vector<double> anchor_tail(const BiasTable& bias, const std::vector<Slot>& anchors);

// transient anchors at the corner, each in a run of its own (stem_low_K and stem_high_K, up to
// `jobs` at once), the upper half with a step for the frequency that the lower half points to; an
// anchor too fast for its step runs again finer in stem_fast_K
std::vector<SlotResult> measure_anchors(const spicerun::Environment& environment,
                                        const std::vector<Slot>& anchors,
                                        const std::vector<double>& tail, const std::string& stem,
                                        int jobs = 1);

// anchors spread in equal ratios of tail current from the lowest to the highest entry of the bias
// table, always holding both ends; equal ratios keep the relative step from anchor to anchor, and
// so the settling it needs, alike
std::vector<Slot> spread_anchors(const BiasTable& bias, int count);

// the tuning table that the map gives for every code of the bias table
TuningTable mapped_tuning(const BiasTable& bias, const FrequencyMap& map);

// tuning of the given bands at the window ends in a drift condition: the nominal map scaled by
// the ratio that the drift anchors measured against it, constant for one anchor, otherwise
// linear in the tail current between anchors and beyond the end ones
TuningTable drifted_tuning(const BiasTable& drift_bias, const FrequencyMap& nominal,
                           const std::vector<Slot>& anchors, const std::vector<double>& anchor_mhz,
                           const std::vector<int>& bands);

// fitted first-order lag from the clock's rising edges around a frequency step at step_time:
// the phase stays continuous and the frequency moves from its value before the step to a
// fitted final value with time constant tau
Lag fit_lag(const std::vector<double>& edges, double step_time);

}  // namespace velring::vcobench
