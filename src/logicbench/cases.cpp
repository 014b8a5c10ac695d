#include "cases.hpp"

#include "bands.hpp"
#include "plant.hpp"

#include <cmath>
#include <cstdio>
#include <memory>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace velring::logicbench {

namespace {

constexpr double kRefFrequency = 50e6;
constexpr double kRefPeriod = Plant::kRefPeriod;
constexpr double kWindowLow = 0.45;
constexpr double kWindowHigh = 0.85;

// status bits
constexpr int kLockBit = 1 << 0;
constexpr int kCalDoneBit = 1 << 1;
constexpr int kCalFailBit = 1 << 2;
constexpr int kRefLostBit = 1 << 3;
constexpr int kLockLostBit = 1 << 4;

// cold start through the park and the search takes about 52 us, the acquisition at most 2 x 40 us
constexpr double kStartLimit = 160e-6;

// the count of a search step ends this many cycles before its decision moves the band
constexpr double kCountToDecision = 259.0;

// a park a quarter slower than at ss_hot (1.26 us)
constexpr double kSlowPark = 1.6e-6;
constexpr double kMid = 0.65;

int ratio(int n_code) { return 2 * (n_code + 4); }

double target(int n_code) { return ratio(n_code) * kRefFrequency; }

// fb_strobe follows fb_clk by one clk_out period
double strobe_time(int n_code) { return 1.0 / target(n_code); }

// a stop ends at the next feedback edge, so DN reaches the pump from each feedback edge to its
// strobe until the flag, which comes at the second empty strobe at the latest
double dn_after_loss(int n_code) { return 2.0 * strobe_time(n_code) + 0.5e-9; }

std::string format(const char* pattern, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

bool contains(const std::vector<int>& bands, int band)
{
    for (int b : bands) {
        if (b == band) {
            return true;
        }
    }
    return false;
}

std::string band_list(const std::vector<int>& bands)
{
    std::string text;
    for (int b : bands) {
        text += (text.empty() ? "" : " or ") + std::to_string(b);
    }
    return text;
}

struct Bench {
    std::unique_ptr<Plant> loop;

    Bench(const PlantFactory& factory, const OscillatorSetup& setup, const Timing& timing = {})
        : loop(factory(setup, timing))
    {
        loop->run(200e-9);
    }

    void start(int n_code, bool force = false, int forced = 0)
    {
        if (force) {
            loop->write(kBand, forced);
        }
        loop->write(kCtrl, 1 | (n_code << 1) | (force ? 1 << 4 : 0));
    }

    bool run_to_lock(double limit)
    {
        return loop->run_until([](const Plant& l) { return l.lock(); }, loop->time() + limit);
    }
};

class Report {
public:
    Report(const std::string& filter, const Shard& shard, std::ostream& out)
        : filter_(filter), shard_(shard), out_(out) {}

    // every case asks once, in the same order in every shard
    bool wanted(const std::string& name)
    {
        if (!filter_.empty() && name.find(filter_) == std::string::npos) {
            return false;
        }
        return matched_++ % shard_.count == shard_.index;
    }

    void result(const std::string& name, bool pass, const std::string& detail)
    {
        out_ << (pass ? "PASS " : "FAIL ") << name << ": " << detail << std::endl;
        if (!pass) {
            ++failures_;
        }
        ++cases_;
    }

    int failures() const { return failures_; }
    int cases() const { return cases_; }

private:
    std::string filter_;
    Shard shard_;
    std::ostream& out_;
    int matched_ = 0;
    int failures_ = 0;
    int cases_ = 0;
};

// lock on an acceptable band with vctrl inside the window, held for 20 us, and no flag from
// `quiet` on (from the start when negative)
void check_lock(Report& report, const std::string& name, Bench& bench, int n_code,
                const OscillatorSetup& setup, double limit, double quiet = -1.0)
{
    Plant& loop = *bench.loop;
    const double start = loop.time();
    const std::vector<int> bands = expected_bands(setup, n_code);
    if (!bench.run_to_lock(limit)) {
        const int status = loop.read(kStatus);
        report.result(name, false,
                      "no lock within " + format("%.0f us", limit * 1e6) + ", band " +
                          std::to_string(loop.band()) + ", status " + std::to_string(status));
        return;
    }
    const double locked_at = loop.time();
    loop.run(locked_at + 20e-6);
    if (quiet < 0.0) {
        quiet = start;
    }

    std::ostringstream detail;
    detail << "locked at " << format("%.1f us", (locked_at - start) * 1e6) << " on band "
           << loop.band() << " (expected " << band_list(bands) << "), vctrl "
           << format("%.3f V", loop.vctrl());
    const int status = loop.read(kStatus);
    bool pass = contains(bands, loop.band());
    if (loop.lock_trace().first_fall(locked_at) >= 0.0) {
        detail << ", lock fell at " << format("%.2f us", loop.lock_trace().first_fall(locked_at) * 1e6);
        pass = false;
    }
    if (loop.ref_lost_trace().ever_high(quiet, loop.time())) {
        detail << ", ref_lost raised at "
               << format("%.3f us", (loop.ref_lost_trace().first_rise(quiet) - quiet) * 1e6);
        pass = false;
    }
    if ((status & (kLockBit | kCalDoneBit | kCalFailBit | kRefLostBit)) != (kLockBit | kCalDoneBit)) {
        detail << ", status " << status;
        pass = false;
    }
    if (loop.vctrl() < kWindowLow || loop.vctrl() > kWindowHigh) {
        detail << ", vctrl outside the window";
        pass = false;
    }
    if (loop.m_code() != n_code) {
        detail << ", m " << loop.m_code();
        pass = false;
    }
    report.result(name, pass, detail.str());
}

// the plan's band table at typical: band 0 at 300 MHz, 17 MHz a band
OscillatorSetup plain()
{
    return OscillatorSetup{};
}

// band `band` exactly on the target at v_mid
OscillatorSetup centred(int n_code, int band)
{
    OscillatorSetup setup;
    setup.band0 = target(n_code) - setup.step * band;
    return setup;
}

void cold_starts(Report& report, const PlantFactory& factory)
{
    for (int n_code = 0; n_code <= 4; ++n_code) {
        const std::string name = "cold_start_n" + std::to_string(ratio(n_code));
        if (!report.wanted(name)) {
            continue;
        }
        Bench bench(factory, plain());
        bench.start(n_code);
        check_lock(report, name, bench, n_code, plain(), kStartLimit);
    }
}

// fine gain at about half and twice the 100 MHz/V that the filter is sized for
void gain_spread(Report& report, const PlantFactory& factory)
{
    for (double gain : {50e6, 180e6}) {
        for (int n_code : {0, 4}) {
            const std::string name = "cold_start_gain_" + format("%.0f", gain / 1e6) + "_n" +
                                     std::to_string(ratio(n_code));
            if (!report.wanted(name)) {
                continue;
            }
            OscillatorSetup setup = plain();
            setup.gain = gain;
            Bench bench(factory, setup);
            bench.start(n_code);
            check_lock(report, name, bench, n_code, setup, kStartLimit);
        }
    }
}

void forced_band(Report& report, const PlantFactory& factory)
{
    const std::string name = "forced_band_n16";
    if (!report.wanted(name)) {
        return;
    }
    const OscillatorSetup setup = centred(4, 29);
    Bench bench(factory, setup);
    bench.start(4, true, 29);
    check_lock(report, name, bench, 4, setup, 60e-6);
}

// bands 60 MHz apart, wider than the fine gain can cover: a forced band one below the right one
// times out in ACQUIRE and the neighbour above locks, while one two below fails after both
void acquire_neighbour(Report& report, const PlantFactory& factory)
{
    OscillatorSetup setup;
    setup.step = 60e6;
    setup.band0 = target(4) - 10e6 - setup.step * 8;

    const std::string name = "acquire_neighbour_n16";
    if (report.wanted(name)) {
        Bench bench(factory, setup);
        bench.start(4, true, 7);
        check_lock(report, name, bench, 4, setup, kStartLimit);
    }

    const std::string fail = "acquire_fail_n16";
    if (report.wanted(fail)) {
        Bench bench(factory, setup);
        bench.start(4, true, 6);
        Plant& loop = *bench.loop;
        const double start = loop.time();
        loop.run(start + kStartLimit);
        const int status = loop.read(kStatus);
        std::ostringstream detail;
        detail << "band " << loop.band() << ", status " << status << ", pump_en " << loop.pump_en();
        const bool pass = (status & (kCalFailBit | kCalDoneBit)) == kCalFailBit && !loop.pump_en() &&
                          loop.band() == 7 &&
                          !loop.lock_trace().ever_high(start, loop.time());
        report.result(fail, pass, detail.str());
    }
}

// no band reaches the target: cal_fail with the pump off and no lock
void impossible(Report& report, const PlantFactory& factory)
{
    struct Variant {
        const char* name;
        int n_code;
        double band0;
        double step;
    };
    const Variant variants[] = {
        {"cal_fail_range_below_n16", 4, 300e6, 5e6},
        {"cal_fail_range_above_n8", 0, 600e6, 17e6},
    };
    for (const auto& variant : variants) {
        if (!report.wanted(variant.name)) {
            continue;
        }
        OscillatorSetup setup;
        setup.band0 = variant.band0;
        setup.step = variant.step;
        Bench bench(factory, setup);
        bench.start(variant.n_code);
        Plant& loop = *bench.loop;
        const double start = loop.time();
        loop.run(start + kStartLimit);

        const int status = loop.read(kStatus);
        std::ostringstream detail;
        detail << "band " << loop.band() << ", status " << status << ", pump_en "
               << loop.pump_en() << ", vctrl_hold " << loop.vctrl_hold();
        const bool pass = (status & (kCalFailBit | kCalDoneBit | kLockBit)) == kCalFailBit &&
                          !loop.pump_en() &&
                          loop.vctrl_hold() && !loop.lock_trace().ever_high(start, loop.time());
        report.result(variant.name, pass, detail.str());
    }
}

// target 0.8 of a step above band 29 (N = 16) or band 6 (N = 8): the band above is nearer
void nearer_band(Report& report, const PlantFactory& factory)
{
    for (int n_code : {4, 0}) {
        const std::string name = "nearer_band_0.8_step_n" + std::to_string(ratio(n_code));
        if (!report.wanted(name)) {
            continue;
        }
        const int below = n_code == 4 ? 29 : 6;
        OscillatorSetup setup;
        setup.band0 = target(n_code) - setup.step * (below + 0.8);
        Bench bench(factory, setup);
        bench.start(n_code);
        check_lock(report, name, bench, n_code, setup, kStartLimit);
    }
}

// N = 8 with the band table shifted in tenths of a step across one step: CHECK must pass
void check_sweep(Report& report, const PlantFactory& factory)
{
    for (int tenth = 0; tenth < 10; ++tenth) {
        const std::string name = "check_n8_shift_0." + std::to_string(tenth);
        if (!report.wanted(name)) {
            continue;
        }
        OscillatorSetup setup;
        setup.band0 = target(0) - setup.step * (6 + 0.1 * tenth);
        Bench bench(factory, setup);
        bench.start(0);
        check_lock(report, name, bench, 0, setup, kStartLimit);
    }
}

// vctrl pinned with the oscillator off target: lock must stay low or fall
void slipping(Report& report, const PlantFactory& factory)
{
    for (double offset : {0.001, -0.001, 0.003, -0.003, 0.01, -0.01}) {
        const std::string name = std::string("slip_") + (offset > 0 ? "fast_" : "slow_") +
                                 format("%.1f", std::fabs(offset) * 100.0) + "pct_n16";
        if (!report.wanted(name)) {
            continue;
        }
        OscillatorSetup setup = centred(4, 29);
        setup.pinned = 0.65;
        setup.factor = 1.0 + offset;
        Bench bench(factory, setup);
        bench.start(4, true, 29);
        Plant& loop = *bench.loop;
        const double start = loop.time();
        loop.run(start + 100e-6);
        loop.run_until([](const Plant& l) { return !l.lock(); }, loop.time() + 5e-6);

        const double longest = loop.lock_trace().longest_high(start, loop.time());
        const int rises = loop.lock_trace().rises(start, loop.time());
        std::ostringstream detail;
        detail << "lock rose " << rises << " times, longest " << format("%.2f us", longest * 1e6)
               << ", lock at end " << loop.lock();
        // a 1 ns phase window crossed at the slowest slip (20 ps a cycle) lasts about 1 us
        const bool pass = !loop.lock() && longest < 2e-6;
        report.result(name, pass, detail.str());
    }
}

// measured detector reset widths and buffer delays, with fb_strobe 1.138 ns after fb_clk at
// N = 16 as in the divider bench (112 ps before the next clk_out edge) plus a buffer
void buffer_delays(Report& report, const PlantFactory& factory)
{
    for (int n_code : {4, 0}) {
        for (double width : {293e-12, 443e-12}) {
            const std::string name = "delays_reset_" + format("%.0f", width * 1e12) + "ps_n" +
                                     std::to_string(ratio(n_code));
            if (!report.wanted(name)) {
                continue;
            }
            Timing timing;
            timing.reset_width = width;
            timing.up_delay = 140e-12;
            timing.down_delay = 90e-12;
            timing.early_delay = 110e-12;
            timing.divider_strobe = -112e-12;
            timing.strobe_delay = 120e-12;
            Bench bench(factory, plain(), timing);
            bench.start(n_code);
            check_lock(report, name, bench, n_code, plain(), kStartLimit);
        }
    }
}

// a new N while locked: relock at the new ratio with ref_lost low
void ratio_change(Report& report, const PlantFactory& factory)
{
    const int pairs[][2] = {{4, 2}, {4, 0}, {0, 4}};
    for (const auto& pair : pairs) {
        const std::string name = "n_change_" + std::to_string(ratio(pair[0])) + "_to_" +
                                 std::to_string(ratio(pair[1]));
        if (!report.wanted(name)) {
            continue;
        }
        Bench bench(factory, plain());
        bench.start(pair[0]);
        if (!bench.run_to_lock(kStartLimit)) {
            report.result(name, false, "no first lock");
            continue;
        }
        Plant& loop = *bench.loop;
        loop.run(loop.time() + 5e-6);
        const double written = loop.time();
        loop.write(kCtrl, 1 | (pair[1] << 1));
        if (!loop.run_until([](const Plant& l) { return !l.lock(); }, written + 1e-6)) {
            report.result(name, false, "lock stayed high after the write");
            continue;
        }
        check_lock(report, name, bench, pair[1], plain(), kStartLimit, written);
    }
}

// reference stopped about 1 us into ACQUIRE with the feedback held 1% fast or slow; each later
// stop by ten periods moves the feedback phase at the loss by a tenth of a period
void stop_in_acquire(Report& report, const PlantFactory& factory)
{
    for (int n_code : {0, 4}) {
        for (double offset : {0.01, -0.01}) {
            for (int k = 0; k < 10; ++k) {
                const double shift = k * 10 * kRefPeriod;
                const std::string name = std::string("ref_stop_acquire_n") +
                                         std::to_string(ratio(n_code)) +
                                         (offset > 0 ? "_fast_" : "_slow_") + "phase_" +
                                         std::to_string(k);
                if (!report.wanted(name)) {
                    continue;
                }
                const int band = n_code == 4 ? 29 : 6;
                OscillatorSetup setup = centred(n_code, band);
                setup.pinned = 0.65;
                setup.factor = 1.0 + offset;
                Bench bench(factory, setup);
                bench.start(n_code, true, band);
                Plant& loop = *bench.loop;
                if (!loop.run_until([](const Plant& l) { return l.pump_en(); }, loop.time() + 10e-6)) {
                    report.result(name, false, "never reached ACQUIRE");
                    continue;
                }
                const double stop = loop.time() + 1e-6 + shift + 0.5 * kRefPeriod;
                loop.stop_reference(stop, -1.0);
                loop.run(stop + 10 * kRefPeriod);

                const double missing = loop.missing_edge();
                const double flag = loop.ref_lost_trace().first_rise(stop - kRefPeriod);
                std::ostringstream detail;
                if (missing < 0.0 || flag < 0.0) {
                    detail << "no flag";
                    report.result(name, false, detail.str());
                    continue;
                }

                // the pump may already be stopped for a late edge when the reference goes
                const double pump_off = loop.pump_en_trace().last_fall(flag);
                const double delay = (flag - missing) / kRefPeriod;
                const double held = loop.pull_down_trace().total_high(missing, loop.time());
                detail << "flag " << format("%.2f", delay)
                       << " periods after the first missing edge, DN on the pump for "
                       << format("%.2f ns", held * 1e9) << " after it";
                bool pass = delay > 0.0 && delay <= 2.0 && held <= dn_after_loss(n_code);
                if (pump_off < 0.0 || loop.pump_en() ||
                    loop.pump_en_trace().rises(pump_off, loop.time()) != 0) {
                    detail << ", pump_en not held low from the flag on";
                    pass = false;
                }
                report.result(name, pass, detail.str());
            }
        }
    }
}

// reference stopped while locked: the pump stops at the first empty strobe, the flag follows
// within two periods, the band holds, and the loop locks again once the reference returns
void stop_in_lock(Report& report, const PlantFactory& factory)
{
    for (int n_code : {4, 0}) {
        const std::string name = "ref_stop_locked_n" + std::to_string(ratio(n_code));
        if (!report.wanted(name)) {
            continue;
        }
        Bench bench(factory, plain());
        bench.start(n_code);
        Plant& loop = *bench.loop;
        if (!bench.run_to_lock(kStartLimit)) {
            report.result(name, false, "no first lock");
            continue;
        }
        const int band = loop.band();
        const double stop = loop.time() + 5e-6 + 0.5 * kRefPeriod;
        loop.stop_reference(stop, stop + 2e-6);
        loop.run(stop + 2e-6);
        const double missing = loop.missing_edge();
        const double flag = loop.ref_lost_trace().first_rise(stop - kRefPeriod);
        if (missing < 0.0 || flag < 0.0) {
            report.result(name, false, "no flag");
            continue;
        }
        const double pump_off = loop.pump_en_trace().first_fall(missing);
        const double off_for_good = loop.pump_en_trace().last_fall(flag);
        if (pump_off < 0.0 || off_for_good < 0.0 || loop.pump_en_trace().rises(off_for_good, stop + 2e-6) != 0) {
            report.result(name, false, "the pump did not stop, or not for good at the flag");
            continue;
        }
        const double delay = (flag - missing) / kRefPeriod;
        const double cut = (pump_off - missing) / kRefPeriod;
        const double held = loop.pull_down_trace().total_high(missing, flag);
        std::ostringstream detail;
        detail << "pump off " << format("%.2f", cut) << " and flag " << format("%.2f", delay)
               << " periods after the first missing edge, DN on the pump for "
               << format("%.2f ns", held * 1e9) << ", band " << band << " held "
               << (loop.band() == band ? "yes" : "no");
        const bool relocked = bench.run_to_lock(60e-6);
        detail << ", relocked " << (relocked ? "yes" : "no") << " on band " << loop.band();
        const bool pass = cut > 0.0 && cut <= 0.2 && delay > 0.0 && delay <= 2.0 &&
                          held <= dn_after_loss(n_code) && relocked &&
                          loop.band() == band && !loop.ref_lost();
        report.result(name, pass, detail.str());
    }
}

// reference lost for 2 us early in ACQUIRE: HOLD keeps the band, then the loop locks on it
void return_in_acquire(Report& report, const PlantFactory& factory)
{
    for (int n_code : {4, 0}) {
        const std::string name = "ref_return_acquire_n" + std::to_string(ratio(n_code));
        if (!report.wanted(name)) {
            continue;
        }
        Bench bench(factory, plain());
        bench.start(n_code);
        Plant& loop = *bench.loop;
        if (!loop.run_until([](const Plant& l) { return l.pump_en(); }, loop.time() + kStartLimit)) {
            report.result(name, false, "never reached ACQUIRE");
            continue;
        }
        const int band = loop.band();
        const double stop = loop.time() + 1e-6 + 0.5 * kRefPeriod;
        loop.stop_reference(stop, stop + 2e-6);
        loop.run(stop + 2e-6);
        std::ostringstream detail;
        const bool flagged = loop.ref_lost_trace().ever_high(stop, loop.time());
        const bool held = loop.band() == band && !loop.pump_en();
        detail << "flag " << (flagged ? "raised" : "not raised") << ", band " << band
               << (held ? " held with the pump off" : " not held") << ", ";
        if (!flagged || !held) {
            report.result(name, false, detail.str());
            continue;
        }
        check_lock(report, name, bench, n_code, plain(), 60e-6, loop.time() + 2e-6);
    }
}

// time at which each search step ends, from the band changes of an undisturbed start, the first
// when bit 4 is first set
std::vector<double> step_ends(const PlantFactory& factory, int n_code)
{
    Bench bench(factory, plain());
    bench.start(n_code);
    Plant& loop = *bench.loop;
    std::vector<double> ends;
    int band = loop.band();
    loop.run_until(
        [&](const Plant& l) {
            if (l.band() != band) {
                band = l.band();
                ends.push_back(l.time());
            }
            return ends.size() >= 5;
        },
        loop.time() + 60e-6);
    return ends;
}

// a 2 us gap in the middle of a count of the search must raise the flag, restart the search and
// end locked on the right band
// a step lasts 267 cycles (8 to wait, 256 to count, 3 to decide), the first one four more
void gaps_in_search(Report& report, const PlantFactory& factory)
{
    struct Point {
        const char* label;
        double cycles;   // middle of the count, from the end of the first step
    };
    const Point points[] = {{"step1", -271.0 + 12 + 128}, {"step2", 8 + 128},
                            {"step6", 4 * 267 + 8 + 128}, {"count_b", 5 * 267 + 8 + 128},
                            {"count_b1", 6 * 267 + 8 + 128}};
    for (int n_code : {0, 4}) {
        const std::vector<double> ends = step_ends(factory, n_code);
        for (const auto& point : points) {
            const std::string name = std::string("ref_gap_") + point.label + "_n" +
                                     std::to_string(ratio(n_code));
            if (!report.wanted(name)) {
                continue;
            }
            if (ends.size() < 5) {
                report.result(name, false, "the undisturbed search changed band only " +
                                               std::to_string(ends.size()) + " times");
                continue;
            }
            Bench bench(factory, plain());
            bench.start(n_code);
            Plant& loop = *bench.loop;
            const double stop = ends[0] + (point.cycles + 0.5) * kRefPeriod;
            loop.run(stop);
            loop.stop_reference(stop, stop + 2e-6);
            loop.run(stop + 2e-6);
            const bool flagged = loop.ref_lost_trace().ever_high(stop, loop.time());
            if (!flagged) {
                report.result(name, false, "ref_lost not raised in the gap");
                continue;
            }
            const double back = loop.time();
            if (!loop.run_until([](const Plant& l) { return !l.ref_lost(); }, back + 10e-6)) {
                report.result(name, false, "ref_lost still high 10 us after the gap");
                continue;
            }
            check_lock(report, name, bench, n_code, plain(), kStartLimit, loop.time());
        }
    }
}

// lock first, then 5 us more; false when the loop never locked
bool lock_then_rest(Report& report, const std::string& name, Bench& bench, int n_code, bool force = false,
                    int forced = 0)
{
    bench.start(n_code, force, forced);
    if (!bench.run_to_lock(kStartLimit)) {
        report.result(name, false, "no first lock");
        return false;
    }
    bench.loop->run(bench.loop->time() + 5e-6);
    return true;
}

// just after a reference edge, clear of every feedback edge of a locked loop
double after_reference_edge(const Plant& loop)
{
    return (std::floor(loop.time() / kRefPeriod) + 1.0) * kRefPeriod + 0.25 * kRefPeriod;
}

// after a disturbance at `from` in lock: lock may fall, but the band stays, no search begins and
// lock returns; the detail names how long lock stayed low and the band before and after
struct Ride {
    bool fell = false;
    bool returned = false;
    double low = 0.0;        // s that lock stayed low
    bool searched = false;   // vctrl_hold raised, so the sequence went back to SETTLE
    bool flagged = false;
    int band = 0;
    std::string detail;
};

Ride ride_through(Plant& loop, int band, double from, double limit)
{
    Ride ride;
    ride.fell = loop.run_until([](const Plant& l) { return !l.lock(); }, from + 10e-6);
    if (ride.fell) {
        const double fell = loop.time();
        ride.returned = loop.run_until([](const Plant& l) { return l.lock(); }, from + limit);
        ride.low = loop.time() - fell;
    } else {
        ride.returned = true;
    }
    if (ride.returned) {
        loop.run(loop.time() + 20e-6);
        ride.returned = loop.lock() && loop.lock_trace().first_fall(loop.time() - 20e-6) < 0.0;
    }
    ride.searched = loop.vctrl_hold_trace().ever_high(from, loop.time());
    ride.flagged = loop.ref_lost_trace().ever_high(from, loop.time());
    ride.band = loop.band();

    std::ostringstream detail;
    if (ride.fell) {
        detail << "lock low for " << format("%.2f us", ride.low * 1e6);
    } else {
        detail << "lock held";
    }
    detail << ", band " << band << " then " << ride.band << ", vctrl " << format("%.3f V", loop.vctrl());
    if (!ride.returned) {
        detail << ", lock not back and held 20 us";
    }
    if (ride.searched) {
        detail << ", vctrl_hold raised";
    }
    if (ride.flagged) {
        detail << ", ref_lost raised";
    }
    ride.detail = detail.str();
    return ride;
}

bool rode(const Ride& ride, int band)
{
    return ride.returned && !ride.searched && !ride.flagged && ride.band == band;
}

// the oscillator jumps in lock with vctrl free: lock may fall, the band stays and lock returns
void jumps(Report& report, const PlantFactory& factory)
{
    for (double offset : {0.005, -0.005, 0.01, -0.01, 0.03, -0.03}) {
        const std::string name = std::string("jump_") + (offset > 0 ? "fast_" : "slow_") +
                                 format("%.1f", std::fabs(offset) * 100.0) + "pct_n16";
        if (!report.wanted(name)) {
            continue;
        }
        Bench bench(factory, plain());
        if (!lock_then_rest(report, name, bench, 4)) {
            continue;
        }
        Plant& loop = *bench.loop;
        const int band = loop.band();
        const double jump = loop.time();
        loop.set_scale(1.0 + offset);
        const Ride ride = ride_through(loop, band, jump, 100e-6);
        report.result(name, rode(ride, band), ride.detail);
    }
}

// a 3% jump makes lock fall; lock_lost then sticks until written, and the band is kept
void lock_loss(Report& report, const PlantFactory& factory)
{
    const std::string name = "lock_loss_jump_n16";
    if (!report.wanted(name)) {
        return;
    }
    Bench bench(factory, plain());
    if (!lock_then_rest(report, name, bench, 4)) {
        return;
    }
    Plant& loop = *bench.loop;
    const int band = loop.band();
    const double jump = loop.time();
    loop.set_scale(1.03);
    const Ride ride = ride_through(loop, band, jump, 100e-6);
    const bool sticky = loop.read(kStatus) & kLockLostBit;
    loop.write(kStatus, kLockLostBit);
    loop.run(loop.time() + 200e-9);
    const bool cleared = !(loop.read(kStatus) & kLockLostBit);
    report.result(name, ride.fell && rode(ride, band) && sticky && cleared,
                  ride.detail + ", lock_lost " + (sticky ? "set" : "not set") + ", " +
                      (cleared ? "cleared" : "not cleared") + " by writing 1");
}

// a band that the fine range cannot hold: vctrl sits on its rail, every count misses by less than
// two, and only the slip sum restarts calibration, which then locks on the neighbouring band
void beyond_reach(Report& report, const PlantFactory& factory)
{
    constexpr double reach = 0.15;
    for (double residual : {0.003, -0.003, 0.006, -0.006}) {
        const std::string name = std::string("beyond_reach_") + (residual > 0 ? "fast_" : "slow_") +
                                 format("%.1f", std::fabs(residual) * 100.0) + "pct_n16";
        if (!report.wanted(name)) {
            continue;
        }
        OscillatorSetup setup = centred(4, 29);
        setup.reach = reach;
        Bench bench(factory, setup);
        if (!lock_then_rest(report, name, bench, 4)) {
            continue;
        }
        Plant& loop = *bench.loop;
        const int band = loop.band();

        // the rail leaves exactly the residual
        const double edge = target(4) + (residual > 0 ? -1.0 : 1.0) * setup.gain * reach;
        const double scale = target(4) * (1.0 + residual) / edge;
        OscillatorSetup moved = setup;
        moved.factor = scale;
        const double jump = loop.time();
        loop.set_scale(scale);
        if (!loop.run_until([](const Plant& l) { return l.vctrl_hold(); }, jump + 300e-6)) {
            report.result(name, false, "no restart within 300 us, band " + std::to_string(loop.band()) +
                                           ", vctrl " + format("%.3f V", loop.vctrl()) + ", lock " +
                                           std::to_string(loop.lock()));
            continue;
        }
        const double restart = loop.time() - jump;
        const std::vector<int> bands = expected_bands(moved, 4);
        const bool neighbour = !contains(bands, band) && (contains(bands, band - 1) || contains(bands, band + 1));
        report.result(name + "_restart", neighbour,
                      "restart " + format("%.1f us", restart * 1e6) + " after the jump from band " +
                          std::to_string(band) + ", the moved table's nearest " + band_list(bands));
        check_lock(report, name, bench, 4, moved, kStartLimit, jump);
    }
}

// locked at N = 16, then a 1.5 ns phase kick that the detector sees as bad strobes, until lock
// falls; returns the time of the kick, or a negative time once it has reported why not
double kick_into_track(Report& report, const std::string& name, Bench& bench)
{
    if (!lock_then_rest(report, name, bench, 4)) {
        return -1.0;
    }
    Plant& loop = *bench.loop;
    loop.run(after_reference_edge(loop));
    const double kick = loop.time();
    loop.kick(1.5e-9);
    if (!loop.run_until([](const Plant& l) { return !l.lock(); }, loop.time() + 10e-6)) {
        report.result(name, false, "lock did not fall after the kick");
        return -1.0;
    }
    return kick;
}

// TRACK after the kick, then LOCKED on the same band
void phase_kick(Report& report, const PlantFactory& factory)
{
    const std::string name = "phase_kick_1.5ns_n16";
    if (!report.wanted(name)) {
        return;
    }
    Bench bench(factory, plain());
    const double kick = kick_into_track(report, name, bench);
    if (kick < 0.0) {
        return;
    }
    const Ride ride = ride_through(*bench.loop, bench.loop->band(), kick, 100e-6);
    report.result(name, ride.fell && rode(ride, bench.loop->band()), ride.detail);
}

// a feedback lead just under the strobe delay, where a stop held until the next reference edge
// blanked every DN pulse: the feedback's advance must shrink every cycle until it is under a quarter of the
// kick, and be under half of it by the seventh cycle, as a lead outside that range is
void leads(Report& report, const PlantFactory& factory)
{
    struct Lead {
        int n_code;
        double lead;
    };
    const Lead kicks[] = {{4, 0.9e-9}, {4, 1.0e-9}, {4, 1.1e-9}, {4, 1.2e-9}, {0, 2.0e-9},
                          {0, 2.1e-9}, {0, 2.2e-9}, {0, 2.3e-9}, {0, 2.4e-9}};
    constexpr int cycles = 40;
    for (const auto& kick : kicks) {
        const std::string name = "lead_" + format("%.1f", kick.lead * 1e9) + "ns_n" +
                                 std::to_string(ratio(kick.n_code));
        if (!report.wanted(name)) {
            continue;
        }
        Bench bench(factory, plain());
        if (!lock_then_rest(report, name, bench, kick.n_code)) {
            continue;
        }
        Plant& loop = *bench.loop;
        const int band = loop.band();
        loop.run(after_reference_edge(loop));
        const double from = loop.time();
        loop.kick(kick.lead);
        loop.run(from + cycles * kRefPeriod);
        std::vector<double> measured;
        try {
            measured = detector_leads(loop.up_trace(), loop.down_trace(), from, loop.time());
        } catch (const TraceError& error) {
            report.result(name, false, error.what());
            continue;
        }

        std::ostringstream detail;
        detail << "leads";
        bool shrinking = !measured.empty();
        std::size_t k = 0;
        for (; k < measured.size() && measured[k] > 0.25 * kick.lead; ++k) {
            detail << " " << format("%.3f", measured[k] * 1e9);
            if (k > 0 && !(measured[k] < measured[k - 1])) {
                shrinking = false;
            }
        }
        const bool ended = k < measured.size();
        detail << " ns" << (ended ? ", then " + format("%.3f ns", measured[k] * 1e9) : "");
        const Ride ride = ride_through(loop, band, from, 100e-6);
        detail << ", " << ride.detail;
        const bool halved = measured.size() > 6 && measured[6] < 0.5 * kick.lead;
        if (!halved) {
            detail << ", not halved by the seventh cycle";
        }
        report.result(name, shrinking && ended && halved && k >= 1 && rode(ride, band), detail.str());
    }
}

// a loss of reference while the loop tracks goes to HOLD with the band kept, and lock returns on
// that band
void loss_in_track(Report& report, const PlantFactory& factory)
{
    const std::string name = "ref_stop_track_n16";
    if (!report.wanted(name)) {
        return;
    }
    Bench bench(factory, plain());
    if (kick_into_track(report, name, bench) < 0.0) {
        return;
    }
    Plant& loop = *bench.loop;
    const int band = loop.band();
    const double stop = loop.time() + 0.5e-6 + 0.5 * kRefPeriod;
    loop.stop_reference(stop, stop + 2e-6);
    loop.run(stop + 2e-6);
    const bool flagged = loop.ref_lost_trace().ever_high(stop, loop.time());
    const bool held = loop.band() == band && !loop.pump_en();
    std::ostringstream detail;
    detail << "flag " << (flagged ? "raised" : "not raised") << ", band " << band
           << (held ? " held with the pump off" : " not held");
    if (!flagged || !held) {
        report.result(name, false, detail.str());
        return;
    }
    if (!loop.run_until([](const Plant& l) { return !l.ref_lost(); }, loop.time() + 10e-6)) {
        report.result(name, false, detail.str() + ", ref_lost still high 10 us after the gap");
        return;
    }
    const double back = loop.time();
    const bool relocked = loop.run_until([](const Plant& l) { return l.lock(); }, back + 60e-6);
    const bool searched = loop.vctrl_hold_trace().ever_high(stop, loop.time());
    detail << ", lock " << (relocked ? "back " + format("%.2f us", (loop.time() - back) * 1e6) + " after the flag cleared" : "not back")
           << " on band " << loop.band() << (searched ? ", vctrl_hold raised" : "");
    report.result(name, relocked && !searched && loop.band() == band, detail.str());
}

// a new N while the loop tracks starts the search over, as from LOCKED
void ratio_in_track(Report& report, const PlantFactory& factory)
{
    const std::string name = "n_change_track_16_to_8";
    if (!report.wanted(name)) {
        return;
    }
    Bench bench(factory, plain());
    if (kick_into_track(report, name, bench) < 0.0) {
        return;
    }
    Plant& loop = *bench.loop;
    loop.run(loop.time() + 0.5e-6);
    const double written = loop.time();
    loop.write(kCtrl, 1);
    check_lock(report, name, bench, 0, plain(), kStartLimit, written);
}

// vctrl as the count of the next search's first step began; that step always ends by moving the
// band from mid-scale to 16 or 48
double first_count_vctrl(Plant& loop, double limit)
{
    std::vector<std::pair<double, double>> samples;
    int band = loop.band();
    const bool decided = loop.run_until(
        [&](const Plant& l) {
            samples.emplace_back(l.time(), l.vctrl());
            const bool first = band == 32 && (l.band() == 16 || l.band() == 48);
            band = l.band();
            return first;
        },
        limit);
    if (!decided) {
        return std::nan("");
    }
    const double begun = loop.time() - (kCountToDecision + 1.0) * kRefPeriod;
    double vctrl = std::nan("");
    for (const auto& [time, value] : samples) {
        if (time <= begun) {
            vctrl = value;
        }
    }
    return vctrl;
}

// the park's residual at the first count must move the oscillator by less than a tenth of a band
// step
void check_park(Report& report, const std::string& name, Plant& loop, const OscillatorSetup& setup,
                double from)
{
    const double vctrl = first_count_vctrl(loop, loop.time() + kStartLimit);
    if (std::isnan(vctrl)) {
        report.result(name, false, "the search never made its first decision");
        return;
    }
    const double moved = setup.gain * std::fabs(vctrl - kMid);
    report.result(name, moved < 0.1 * setup.step,
                  "park from " + format("%.3f V", from) + ", vctrl " + format("%.4f V", vctrl) +
                      " as the first count began, " +
                      format("%.3f MHz", moved / 1e6) + " off, band step " +
                      format("%.1f MHz", setup.step / 1e6));
}

// a slow park from a discharged filter, from the rail, and from a lock far from v_mid followed
// by a new N
void slow_park(Report& report, const PlantFactory& factory)
{
    struct Start {
        const char* name;
        int n_code;
        double vctrl;
    };
    const Start starts[] = {{"park_from_0v_n16", 4, 0.0}, {"park_from_1v2_n8", 0, 1.2}};
    for (const auto& start : starts) {
        if (!report.wanted(start.name)) {
            continue;
        }
        OscillatorSetup setup = plain();
        setup.park = kSlowPark;
        setup.start = start.vctrl;
        Bench bench(factory, setup);
        bench.start(start.n_code);
        check_park(report, start.name, *bench.loop, setup, start.vctrl);
        check_lock(report, std::string(start.name) + "_lock", bench, start.n_code, setup, kStartLimit);
    }

    // band 28 holds 800 MHz at about 0.89 V
    const std::string name = "park_n_change_16_to_8";
    if (!report.wanted(name)) {
        return;
    }
    OscillatorSetup setup = plain();
    setup.park = kSlowPark;
    Bench bench(factory, setup);
    bench.start(4, true, 28);
    if (!bench.run_to_lock(kStartLimit)) {
        report.result(name, false, "no first lock on band 28");
        return;
    }
    Plant& loop = *bench.loop;
    loop.run(loop.time() + 5e-6);
    const double locked = loop.vctrl();
    const double written = loop.time();
    loop.write(kCtrl, 1);
    check_park(report, name, loop, setup, locked);
    check_lock(report, name + "_lock", bench, 0, setup, kStartLimit, written);
}

// register reset values, an unused n_code, a self-clearing restart and the band read-back
void registers(Report& report, const PlantFactory& factory)
{
    const std::string name = "registers_n16";
    if (!report.wanted(name)) {
        return;
    }
    Bench bench(factory, plain());
    Plant& loop = *bench.loop;
    std::ostringstream detail;
    bool pass = true;
    const auto expect = [&](const char* what, int address, int value) {
        loop.run(loop.time() + 200e-9);
        const int read = loop.read(address);
        if (read != value) {
            detail << what << " read " << read << " not " << value << ", ";
            pass = false;
        }
    };
    expect("CTRL after reset", kCtrl, 0x08);
    expect("BAND after reset", kBand, 0x20);
    expect("STATUS after reset", kStatus, 0x00);
    loop.write(kCtrl, 0x0f);
    expect("CTRL with n_code 111", kCtrl, 0x09);
    loop.write(kCtrl, 0x29);
    expect("CTRL after restart", kCtrl, 0x09);
    loop.write(kBand, 0x15);
    expect("BAND while settling", kBand, 0x20);
    if (!pass) {
        report.result(name, false, detail.str());
        return;
    }
    check_lock(report, name, bench, 4, plain(), kStartLimit);
}

// reset in the middle of the search, then a normal start
void reset_in_search(Report& report, const PlantFactory& factory)
{
    const std::string name = "reset_mid_search_n16";
    if (!report.wanted(name)) {
        return;
    }
    Bench bench(factory, plain());
    bench.start(4);
    Plant& loop = *bench.loop;
    int changes = 0;
    int band = loop.band();
    const bool reached = loop.run_until(
        [&](const Plant& l) {
            if (l.band() != band) {
                band = l.band();
                ++changes;
            }
            return changes == 2;
        },
        loop.time() + 60e-6);
    if (!reached) {
        report.result(name, false, "search never reached its third step");
        return;
    }
    loop.run(loop.time() + 100 * kRefPeriod);
    loop.set_reset(true);
    loop.run(loop.time() + 100e-9);
    std::ostringstream detail;
    detail << "in reset: band " << loop.band() << " pump_en " << loop.pump_en() << " vctrl_hold "
           << loop.vctrl_hold() << " lock " << loop.lock() << " ref_lost " << loop.ref_lost();
    const bool clean = loop.band() == 32 && !loop.pump_en() && loop.vctrl_hold() && !loop.lock() &&
                       !loop.ref_lost();
    loop.set_reset(false);
    loop.run(loop.time() + 300e-9);
    if (!clean) {
        report.result(name, false, detail.str());
        return;
    }
    bench.start(4);
    check_lock(report, name, bench, 4, plain(), kStartLimit);
}

}  // namespace

int run_cases(const PlantFactory& factory, const std::string& filter, std::ostream& out, const Shard& shard)
{
    if (shard.count < 1 || shard.index < 0 || shard.index >= shard.count) {
        throw std::invalid_argument("shard " + std::to_string(shard.index) + " of " + std::to_string(shard.count));
    }
    Report report(filter, shard, out);
    cold_starts(report, factory);
    gain_spread(report, factory);
    forced_band(report, factory);
    impossible(report, factory);
    acquire_neighbour(report, factory);
    nearer_band(report, factory);
    check_sweep(report, factory);
    slipping(report, factory);
    buffer_delays(report, factory);
    ratio_change(report, factory);
    stop_in_acquire(report, factory);
    stop_in_lock(report, factory);
    return_in_acquire(report, factory);
    gaps_in_search(report, factory);
    reset_in_search(report, factory);
    lock_loss(report, factory);
    jumps(report, factory);
    beyond_reach(report, factory);
    phase_kick(report, factory);
    leads(report, factory);
    loss_in_track(report, factory);
    ratio_in_track(report, factory);
    registers(report, factory);
    slow_park(report, factory);
    out << "cases = " << report.cases() << std::endl;
    return report.cases() == 0 ? -1 : report.failures();
}

}  // namespace velring::logicbench
