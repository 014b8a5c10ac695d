#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <limits>
#include <vector>

#include "check.hpp"
#include "oscillator.hpp"

using namespace velring::vcobench;
namespace spicerun = velring::spicerun;

namespace {

const double nan = std::numeric_limits<double>::quiet_NaN();
const std::vector<double> ends = {window_low, window_high};
const std::vector<double> five = {0.45, 0.55, 0.65, 0.75, 0.85};

// bands of equal width stepping by `step` with the given fine range over the window
TuningTable ladder(int count, double first, double step, double fine) {
    TuningTable table;
    table.vctrl = ends;
    for (int band = 0; band < count; ++band) {
        table.bands.push_back(band);
        const double low = first + step * band;
        table.mhz.push_back({low, low + fine});
    }
    return table;
}

void window_frequency(const std::string& cases) {
    const auto table = spicerun::read_wrdata(cases + "/two_rates.txt");
    const auto result = window_frequencies(table, "v(clk_out)", 0.6,
                                           {{1e-9, 39.5e-9}, {40.5e-9, 79.5e-9}, {10e-9, 60e-9}});
    check_close(result[0].hz, 250e6, 1e-3, "slow window");
    check_close(result[1].hz, 500e6, 1e-3, "fast window");
    check_close(result[0].trend_pct, 0.0, 1e-9, "slow trend");

    // edges at 12..40 ns every 4 ns, then every 2 ns to 60 ns: 7 + 10 periods in 48 ns
    check_close(result[2].hz, 17.0 / 48e-9, 1e-3, "window across the change");
    CHECK(result[2].trend_pct > 20.0);

    check_throws<MeasureError>(
        [&] { window_frequencies(table, "v(clk_out)", 0.6, {{1e-9, 7e-9}}); }, "one period only");
    check_throws<MeasureError>(
        [&] { window_frequencies(table, "v(clk_out)", 1.3, {{1e-9, 39e-9}}); }, "threshold above the swing");
}

void window_garbled(const std::string& cases) {
    check_throws<spicerun::RunError>([&] { spicerun::read_wrdata(cases + "/garbled.txt"); }, "nan sample");
    check_throws<spicerun::RunError>([&] { spicerun::read_wrdata(cases + "/missing.txt"); }, "missing file");
}

void window_missing(const std::string& cases) {
    const auto table = spicerun::read_wrdata(cases + "/no_clock.txt");
    check_throws<spicerun::RunError>(
        [&] { window_frequencies(table, "v(clk_out)", 0.6, {{1e-9, 10e-9}}); }, "no clock column");
}

void tail_sweep(const std::string& cases) {
    const auto one = read_tail_sweep(cases + "/tail_sweep.txt", 5, 8, 1);
    CHECK(one.size() == 1 && one[0].size() == 4);
    check_close(one[0][0], 41.0, 1e-9, "code 5 in uA");
    check_close(one[0][3], 53.0, 1e-9, "code 8 in uA");

    // the outer sweep restarts the codes
    const auto two = read_tail_sweep(cases + "/tail_nested.txt", 5, 8, 2);
    CHECK(two.size() == 2);
    check_close(two[0][2], 49.0, 1e-9, "first sweep, code 7");
    check_close(two[1][2], 59.0, 1e-9, "second sweep, code 7");

    check_throws<MeasureError>([&] { read_tail_sweep(cases + "/tail_nested.txt", 5, 8, 1); }, "one sweep expected, two found");
    check_throws<MeasureError>([&] { read_tail_sweep(cases + "/tail_nested.txt", 5, 8, 3); }, "three sweeps expected, two found");
    check_throws<MeasureError>([&] { read_tail_sweep(cases + "/tail_sweep.txt", 4, 7, 1); }, "codes shifted");
    check_throws<MeasureError>([&] { read_tail_sweep(cases + "/tail_sweep.txt", 5, 9, 1); }, "one code short");
    check_throws<MeasureError>([&] { read_tail_sweep(cases + "/tail_gap.txt", 5, 8, 1); }, "code 7 missing");
    check_throws<MeasureError>([&] { read_tail_sweep(cases + "/tail_negative.txt", 5, 8, 1); }, "negative current");
    check_throws<spicerun::RunError>([&] { read_tail_sweep(cases + "/tail_other.txt", 5, 8, 1); }, "no current column");
    check_throws<spicerun::RunError>([&] { read_tail_sweep(cases + "/tail_garbled.txt", 5, 8, 1); }, "nan current");
    check_throws<std::runtime_error>([&] { read_tail_sweep(cases + "/garbled.txt", 5, 8, 1); }, "transient file");
    check_throws<spicerun::RunError>([&] { read_tail_sweep(cases + "/missing.txt", 5, 8, 1); }, "missing file");
}

void headroom(const std::string& cases) {
    const auto band = read_code_sweep(cases + "/headroom_sweep.txt", "band_margin", 28, 30, 1);
    const auto fine = read_code_sweep(cases + "/headroom_sweep.txt", "fine_margin", 28, 30, 1);
    const TailHeadroom worst = worst_headroom(28, band.front(), fine.front());
    check_close(worst.band_mv, -12.0, 1e-9, "band tail margin in mV, negative at code 30");
    CHECK(worst.band_code == 30);
    check_close(worst.fine_mv, 87.0, 1e-9, "fine tail margin in mV");
    CHECK(worst.fine_code == 30);

    // the smallest of each wins in either order
    const TailHeadroom forward = worst_headroom(10, {0.08, 0.05}, {0.02, 0.09});
    const TailHeadroom backward = worst_headroom(10, {0.05, 0.08}, {0.09, 0.02});
    check_close(forward.band_mv, 50.0, 1e-9, "band, second code");
    CHECK(forward.band_code == 11 && forward.fine_code == 10);
    check_close(backward.fine_mv, 20.0, 1e-9, "fine, second code");
    CHECK(backward.band_code == 10 && backward.fine_code == 11);

    check_throws<MeasureError>([&] { worst_headroom(10, {0.05}, {0.05, 0.06}); }, "ragged margins");
    check_throws<MeasureError>([&] { worst_headroom(10, {}, {}); }, "no margins");
    check_throws<MeasureError>([&] { worst_headroom(10, {std::nan("")}, {0.05}); }, "nan margin");
    check_throws<spicerun::RunError>([&] { read_code_sweep(cases + "/headroom_sweep.txt", "tail", 28, 30, 1); }, "no such column");
    check_throws<MeasureError>([&] { read_code_sweep(cases + "/headroom_sweep.txt", "band_margin", 27, 29, 1); }, "codes shifted");
}

void low_high(const std::string&) {
    TuningTable table = ladder(4, 300.0, 20.0, 50.0);
    check_close(low_mhz(table), 300.0, 1e-12, "low");
    check_close(high_mhz(table), 410.0, 1e-12, "high");

    // a falling band still gives its lowest and highest point
    table.mhz.front() = {330.0, 310.0};
    table.mhz.back() = {420.0, 400.0};
    check_close(low_mhz(table), 310.0, 1e-12, "low of a falling band");
    check_close(high_mhz(table), 420.0, 1e-12, "high of a falling band");

    table.mhz[1] = {nan, 350.0};
    check_throws<MeasureError>([&] { low_mhz(table); }, "nan point");
    TuningTable empty;
    check_throws<MeasureError>([&] { high_mhz(empty); }, "empty table");
}

void overlap_ordered(const std::string&) {
    // step 20, fine 50: overlap 30 of 50
    TuningTable table = ladder(6, 300.0, 20.0, 50.0);
    Overlap result = overlap(table);
    check_close(result.pct, 60.0, 1e-9, "even ladder");

    // one narrow band sets the share, the smaller of the two widths
    table.mhz[3] = {360.0, 395.0};
    result = overlap(table);
    check_close(result.pct, 100.0 * 15.0 / 35.0, 1e-9, "narrow band 3 against band 4");
    CHECK(result.band == 3);

    // worst pair found in either place
    TuningTable early = ladder(6, 300.0, 20.0, 50.0);
    early.mhz[1] = {335.0, 385.0};
    check_close(overlap(early).pct, 30.0, 1e-9, "early pair");
    CHECK(overlap(early).band == 0);
    TuningTable late = ladder(6, 300.0, 20.0, 50.0);
    late.mhz[5] = {415.0, 465.0};
    check_close(overlap(late).pct, 30.0, 1e-9, "late pair");
    CHECK(overlap(late).band == 4);
}

void overlap_gap(const std::string&) {
    TuningTable table = ladder(4, 300.0, 20.0, 50.0);
    table.mhz[2] = {375.0, 425.0};
    table.mhz[3] = {395.0, 445.0};
    const Overlap result = overlap(table);
    check_close(result.pct, -10.0, 1e-9, "5 MHz gap over 50 MHz bands");
    CHECK(result.band == 1);

    TuningTable bands = ladder(4, 300.0, 20.0, 50.0);
    bands.bands = {0, 1, 3, 4};
    check_throws<MeasureError>([&] { overlap(bands); }, "codes not neighbours");
    TuningTable flat = ladder(4, 300.0, 20.0, 50.0);
    flat.mhz[2] = {340.0, 340.0};
    check_throws<MeasureError>([&] { overlap(flat); }, "band that does not tune");
    TuningTable one = ladder(1, 300.0, 20.0, 50.0);
    check_throws<MeasureError>([&] { overlap(one); }, "one band");
    TuningTable middle = ladder(3, 300.0, 20.0, 50.0);
    middle.vctrl = {0.45, 0.65};
    check_throws<MeasureError>([&] { overlap(middle); }, "no 0.85 V column");
}

void overlap_reversed(const std::string&) {
    // band 2 lies below band 1 although the ranges overlap heavily
    TuningTable table = ladder(4, 300.0, 20.0, 50.0);
    table.mhz[2] = {315.0, 365.0};
    const Overlap result = overlap(table);
    check_close(result.pct, -110.0, 1e-9, "band 2 5 MHz below band 1");
    CHECK(result.band == 1);

    // equal bands count as out of order as well
    TuningTable same = ladder(3, 300.0, 20.0, 50.0);
    same.mhz[2] = same.mhz[1];
    check_close(overlap(same).pct, -100.0, 1e-9, "two equal bands");
}

void gains(const std::string&) {
    TuningTable table;
    table.vctrl = five;
    table.bands = {0, 1, 2};
    table.mhz = {{300, 310, 320, 330, 340},      // 100 MHz/V
                 {400, 430, 450, 460, 465},      // 300 down to 50
                 {500, 508, 520, 540, 580}};     // 80 up to 400
    GainRange range = local_gains(table, {0, 1, 2});
    check_close(range.lowest, 50.0, 1e-9, "lowest");
    CHECK(range.lowest_band == 1);
    check_close(range.highest, 400.0, 1e-9, "highest");
    CHECK(range.highest_band == 2);

    range = local_gains(table, {2, 0});
    check_close(range.lowest, 80.0, 1e-9, "lowest without band 1");
    CHECK(range.lowest_band == 2);
    check_close(range.highest, 400.0, 1e-9, "highest without band 1");

    // a falling band gives a negative gain
    table.mhz[0] = {340, 330, 320, 310, 300};
    range = local_gains(table, {0, 2});
    check_close(range.lowest, -100.0, 1e-9, "falling band");
    CHECK(range.lowest_band == 0);

    check_throws<MeasureError>([&] { local_gains(table, {7}); }, "band not in table");
    table.vctrl = {0.45, 0.55, 0.55, 0.75, 0.85};
    check_throws<MeasureError>([&] { local_gains(table, {0}); }, "repeated control voltage");
}

void steps(const std::string&) {
    TuningTable table;
    table.vctrl = five;
    for (int band = 0; band < 5; ++band) {
        table.bands.push_back(band);
        const double mid = 400.0 + 10.0 * band + (band == 3 ? 4.0 : 0.0);
        table.mhz.push_back({mid - 20, mid - 10, mid, mid + 10, mid + 20});
    }
    const BandStep step = velring::vcobench::band_step(table, 0.65);
    check_close(step.mean_mhz, 10.0, 1e-9, "mean step");
    check_close(step.smallest_mhz, 6.0, 1e-9, "smallest step");
    check_close(step.largest_mhz, 14.0, 1e-9, "largest step");
    // steps 10, 10, 14, 6 leave -2 and 6 against their neighbours
    check_close(step.irregularity_pct, 100.0 * std::sqrt(20.0) / 10.0, 1e-9, "irregularity");

    // a smooth trend in the step is not irregular
    TuningTable smooth = table;
    for (int band = 0; band < 5; ++band) {
        const double mid = 400.0 + 10.0 * band + 0.5 * band * band;
        smooth.mhz[band] = {mid - 20, mid - 10, mid, mid + 10, mid + 20};
    }
    check_close(velring::vcobench::band_step(smooth, 0.65).irregularity_pct, 0.0, 1e-9, "smooth trend");
    check_throws<MeasureError>([&] { velring::vcobench::band_step(table, 0.6); }, "no column at 0.6 V");
}

void calibration(const std::string&) {
    // bands 0..5 from 300 MHz in 20 MHz steps, 50 MHz over the window
    const TuningTable table = ladder(6, 300.0, 20.0, 50.0);

    // 360 MHz is reached by band 1 at 0.77 V, band 2 at 0.61 V and band 3 at 0.45 V
    Calibration result = calibrate(table, 360.0);
    CHECK(result.band == 2);
    check_close(result.vctrl, 0.61, 1e-9, "vctrl for 360 MHz in band 2");

    result = calibrate(table, 385.0);
    CHECK(result.band == 3);
    check_close(result.vctrl, 0.65, 1e-9, "mid-window in band 3");

    check_throws<MeasureError>([&] { calibrate(table, 299.0); }, "below every band");
    check_throws<MeasureError>([&] { calibrate(table, 451.0); }, "above every band");
    check_close(control_for(five, {400, 410, 430, 440, 460}, 420.0), 0.6, 1e-12, "interpolation");
    check_throws<MeasureError>([&] { control_for(five, {400, 410, 405, 440, 460}, 420.0); },
                               "frequency falling");
}

void drift(const std::string&) {
    // targets 360 (band 3, 0 MHz left below) and 385 (band 3 at mid-window)
    const TuningTable nominal = ladder(6, 300.0, 20.0, 50.0);
    TuningTable up = ladder(6, 300.0, 20.0, 50.0);
    TuningTable down = ladder(6, 300.0, 20.0, 50.0);
    for (auto& row : up.mhz)
        for (double& value : row) value *= 1.02;
    for (auto& row : down.mhz)
        for (double& value : row) value *= 0.97;

    // band 3 drifts to 367.2..418.2 and 349.2..397.7 MHz
    DriftMargin margin = drift_margin({385.0}, nominal, {up, down});
    check_close(margin.pct, 100.0 * (397.7 - 385.0) / 385.0, 1e-9, "falling drift limits the top");
    CHECK(margin.condition == 1);
    CHECK(margin.band == 3);
    margin = drift_margin({385.0}, nominal, {down, up});
    CHECK(margin.condition == 0);

    // with the drifts swapped in size the bottom limits instead
    for (auto& row : up.mhz)
        for (double& value : row) value *= 1.04 / 1.02;
    margin = drift_margin({385.0, 300.0}, nominal, {up, down});
    check_close(margin.pct, 100.0 * (300.0 - 312.0) / 300.0, 1e-9, "300 MHz leaves band 0 when it rises");
    CHECK(margin.target_mhz == 300.0);
    CHECK(margin.band == 0);

    TuningTable partial = up;
    partial.bands.resize(2);
    partial.mhz.resize(2);
    check_throws<MeasureError>([&] { drift_margin({385.0}, nominal, {partial}); }, "band missing after drift");
    check_throws<MeasureError>([&] { drift_margin({385.0}, nominal, {}); }, "no drift");
}

void sensitivities(const std::string&) {
    const Condition corner{1.2, 27.0};
    const auto conditions = drift_conditions(corner);
    check_close(conditions[0].supply, 1.26, 1e-12, "supply high");
    check_close(conditions[3].supply, 1.14, 1e-12, "supply low");
    check_close(conditions[0].temp, 87.0, 1e-12, "temp high");
    check_close(conditions[3].temp, -33.0, 1e-12, "temp low");

    // f = 800 (1 + 0.8 dV/V + 0.001 dT)
    std::vector<double> mhz;
    for (const Condition& condition : conditions)
        mhz.push_back(800.0 * (1.0 + 0.8 * (condition.supply - 1.2) / 1.2 +
                               0.001 * (condition.temp - 27.0)));
    Sensitivity result = velring::vcobench::sensitivity(corner, 800.0, conditions, mhz);
    check_close(result.pushing, 0.8, 1e-9, "pushing");
    check_close(result.tempco_pct, 0.1, 1e-9, "tempco");

    // a falling temperature slope and a negative pushing keep their signs
    mhz.clear();
    for (const Condition& condition : conditions)
        mhz.push_back(800.0 * (1.0 - 0.3 * (condition.supply - 1.2) / 1.2 -
                               0.0005 * (condition.temp - 27.0)));
    result = velring::vcobench::sensitivity(corner, 800.0, conditions, mhz);
    check_close(result.pushing, -0.3, 1e-9, "negative pushing");
    check_close(result.tempco_pct, -0.05, 1e-9, "negative tempco");

    // clipped at the slow and the fast corner
    const auto hot = drift_conditions({1.14, 125.0});
    check_close(hot[2].supply, 1.14, 1e-12, "ss_hot supply stays at 1.14");
    check_close(hot[0].supply, 1.197, 1e-12, "ss_hot supply up 5%");
    check_close(hot[0].temp, 125.0, 1e-12, "ss_hot temperature stays at 125");
    check_close(hot[1].temp, 65.0, 1e-12, "ss_hot temperature down 60");
    const auto cold = drift_conditions({1.26, -40.0});
    check_close(cold[0].supply, 1.26, 1e-12, "ff_cold supply stays at 1.26");
    check_close(cold[3].temp, -40.0, 1e-12, "ff_cold temperature stays at -40");
    check_close(cold[0].temp, 20.0, 1e-12, "ff_cold temperature up 60");

    check_throws<MeasureError>(
        [&] { velring::vcobench::sensitivity(corner, 800.0, conditions, {800.0, 801.0, nan, 799.0}); },
        "nan frequency");
    check_throws<MeasureError>(
        [&] { velring::vcobench::sensitivity(corner, 800.0, {conditions[3], conditions[2], conditions[1], conditions[0]}, mhz); },
        "conditions reversed");
}

void frequency_map(const std::string&) {
    // f = 4000 (x - 0.3)^2 for x from 0.4 to 0.6
    const auto f = [](double v) { return 4000.0 * (v - 0.3) * (v - 0.3); };
    std::vector<double> tail;
    std::vector<double> mhz;
    for (int k = 0; k <= 8; ++k) {
        tail.push_back(0.6 - 0.025 * k);
        mhz.push_back(f(tail.back()));
    }
    const FrequencyMap map(tail, mhz);
    for (double v = 0.4; v <= 0.6; v += 0.003) check_close(map(v), f(v), 1e-6, "parabola between anchors");
    check_close(map(0.4), 40.0, 1e-9, "end anchor");
    check_close(map(0.605), f(0.6) + 8000.0 * 0.3 * 0.005, 1e-6, "linear beyond the end");

    // a kinked curve stays monotone between its anchors
    const FrequencyMap kinked({0.40, 0.45, 0.50, 0.55}, {300.0, 301.0, 302.0, 600.0});
    double previous = 0.0;
    for (double v = 0.40; v <= 0.55; v += 0.001) {
        CHECK(kinked(v) >= previous);
        previous = kinked(v);
    }
    check_close(map(0.64), f(0.6) + 8000.0 * 0.3 * 0.04, 1e-6, "20% beyond the end");
    check_throws<MeasureError>([&] { map(0.642); }, "far beyond the anchors");
    check_throws<MeasureError>([&] { map(0.358); }, "far below the anchors");

    mhz[3] = mhz[5];
    check_throws<MeasureError>([&] { FrequencyMap(tail, mhz); }, "frequency falling");
    check_throws<MeasureError>([&] { FrequencyMap({0.4, 0.4}, {100.0, 200.0}); }, "repeated anchor");
    check_throws<MeasureError>([&] { FrequencyMap({0.4}, {100.0}); }, "one anchor");
    check_throws<MeasureError>([&] { FrequencyMap({0.4, nan}, {100.0, 200.0}); }, "nan anchor");
}

void anchors(const std::string&) {
    BiasTable bias;
    bias.vctrl = ends;
    for (int code = 0; code < 64; ++code)
        bias.tail_ua.push_back({0.40 + 0.0025 * code, 0.42 + 0.0025 * code});
    const auto slots = spread_anchors(bias, 5);
    CHECK(slots.size() == 5);
    CHECK(slots.front().band == 0 && slots.front().vctrl == window_low);
    CHECK(slots.back().band == 63 && slots.back().vctrl == window_high);

    // the middle aim is the geometric mean of 0.40 and 0.5775, which no entry holds exactly
    const double middle = slots[2].vctrl == window_low ? bias.tail_ua[slots[2].band][0] : bias.tail_ua[slots[2].band][1];
    check_close(middle, std::sqrt(0.40 * 0.5775), 0.00126, "middle anchor");
    for (std::size_t k = 1; k < slots.size(); ++k) {
        const double previous = slots[k - 1].vctrl == window_low ? bias.tail_ua[slots[k - 1].band][0]
                                                                 : bias.tail_ua[slots[k - 1].band][1];
        const double here = slots[k].vctrl == window_low ? bias.tail_ua[slots[k].band][0]
                                                         : bias.tail_ua[slots[k].band][1];
        CHECK(here > previous);
    }

    const auto table = mapped_tuning(bias, FrequencyMap({0.40, 0.5775}, {300.0, 1000.0}));
    check_close(table.mhz[0][0], 300.0, 1e-9, "band 0 low");
    check_close(table.mhz[63][1], 1000.0, 1e-9, "band 63 high");
    check_close(table.mhz[10][1], 300.0 + 700.0 * 0.045 / 0.1775, 1e-9, "band 10 high");

    BiasTable flat = bias;
    for (auto& row : flat.tail_ua) row = {0.5, 0.5};
    check_throws<MeasureError>([&] { spread_anchors(flat, 5); }, "bias does not move");
    check_throws<MeasureError>([&] { spread_anchors(bias, 1); }, "one anchor");
    BiasTable negative = bias;
    negative.tail_ua[0] = {-0.1, 0.42};
    check_throws<MeasureError>([&] { spread_anchors(negative, 5); }, "negative tail current");
}

void drifted(const std::string&) {
    BiasTable bias;
    bias.vctrl = ends;
    for (int code = 0; code < 64; ++code)
        bias.tail_ua.push_back({0.40 + 0.0025 * code, 0.42 + 0.0025 * code});
    const FrequencyMap nominal({0.39, 0.60}, {300.0, 1000.0});

    // anchors 3% and 5% up at the ends, so the ratio is linear in between and beyond
    const std::vector<Slot> anchors = {{4, window_low}, {40, window_high}};
    const double tail_low = 0.41;
    const double tail_high = 0.52;
    const std::vector<double> mhz = {1.03 * nominal(tail_low), 1.05 * nominal(tail_high)};
    const TuningTable table = drifted_tuning(bias, nominal, anchors, mhz, {4, 20, 40});
    const auto ratio = [&](double v) { return 1.03 + 0.02 * (v - tail_low) / (tail_high - tail_low); };
    check_close(table.mhz[0][0], 1.03 * nominal(0.41), 1e-9, "anchor itself");
    check_close(table.mhz[1][1], ratio(0.47) * nominal(0.47), 1e-9, "between the anchors");
    check_close(table.mhz[2][1], 1.05 * nominal(0.52), 1e-9, "upper anchor");
    check_close(table.mhz[0][1], ratio(0.43) * nominal(0.43), 1e-9, "band 4 at the top");

    // one anchor scales every band alike
    const TuningTable single = drifted_tuning(bias, nominal, {anchors[1]}, {mhz[1]}, {4, 40});
    check_close(single.mhz[0][0], 1.05 * nominal(0.41), 1e-9, "one anchor, band 4");
    check_close(single.mhz[1][1], 1.05 * nominal(0.52), 1e-9, "one anchor, band 40");

    BiasTable partial = bias;
    partial.tail_ua[20] = {nan, nan};
    check_throws<MeasureError>([&] { drifted_tuning(partial, nominal, anchors, mhz, {4, 20}); },
                               "band 20 not swept");
    check_throws<MeasureError>([&] { drifted_tuning(bias, nominal, anchors, {mhz[0]}, {4}); }, "count mismatch");
    check_throws<MeasureError>(
        [&] { drifted_tuning(bias, nominal, {{4, 0.65}, {40, window_high}}, mhz, {4}); }, "no bias at 0.65 V");
}

// edges of a clock whose frequency moves from f0 to f1 at ts with a first-order lag tau
std::vector<double> lag_edges(double f0, double f1, double tau, double ts, double stop) {
    std::vector<double> edges;
    const auto phase = [&](double t) {
        if (t <= ts) return f0 * t;
        const double s = t - ts;
        return f0 * ts + f1 * s - (f1 - f0) * tau * (1.0 - std::exp(-s / tau));
    };
    for (int k = 1;; ++k) {
        double low = 0.0;
        double high = stop;
        if (phase(high) < k) break;
        for (int iteration = 0; iteration < 200; ++iteration) {
            const double mid = 0.5 * (low + high);
            (phase(mid) < k ? low : high) = mid;
        }
        edges.push_back(0.5 * (low + high));
    }
    return edges;
}

void timing(const std::string&) {
    check_close(timing_for(850.0).count, 10e-9, 1e-15, "eight and a half periods at 850 MHz");
    check_close(timing_for(2000.0).count, 6e-9, 1e-15, "floor at 6 ns");
    check_close(timing_for(300.0).count, 14e-9, 1e-15, "ceiling at 14 ns");
    check_close(timing_for(0.0).count, SlotTiming{}.count, 1e-15, "unknown frequency keeps the default");
    CHECK(timing_for(850.0).settle == SlotTiming{}.settle);
    check_close(step_for(800.0), 20e-12, 1e-18, "20 ps cap");
    check_close(step_for(1500.0), 1.0 / (55.0 * 1.5e9), 1e-18, "55 steps at 1.5 GHz");

    BiasTable bias;
    bias.vctrl = ends;
    bias.tail_ua = {{40.0, 50.0}, {44.0, 54.0}};
    const auto tail = anchor_tail(bias, {{1, window_high}, {0, window_low}});
    check_close(tail[0], 54.0, 1e-12, "band 1 at 0.85 V");
    check_close(tail[1], 40.0, 1e-12, "band 0 at 0.45 V");
    check_throws<MeasureError>([&] { anchor_tail(bias, {{2, window_low}}); }, "band outside the table");
    check_throws<MeasureError>([&] { anchor_tail(bias, {{0, 0.65}}); }, "no column at 0.65 V");
}

void lag(const std::string&) {
    Lag result = fit_lag(lag_edges(800e6, 801e6, 3e-9, 20.3e-9, 60e-9), 20.3e-9);
    check_close(result.tau, 3e-9, 0.03e-9, "upward step, 3 ns");
    check_close(result.before_hz, 800e6, 1e3, "frequency before");
    check_close(result.after_hz, 801e6, 1e3, "frequency after");

    result = fit_lag(lag_edges(800e6, 799e6, 6e-9, 20.3e-9, 60e-9), 20.3e-9);
    check_close(result.tau, 6e-9, 0.06e-9, "downward step, 6 ns");
    check_close(result.after_hz, 799e6, 1e3, "frequency after a downward step");

    result = fit_lag(lag_edges(400e6, 402e6, 1.5e-9, 20.3e-9, 60e-9), 20.3e-9);
    check_close(result.tau, 1.5e-9, 0.03e-9, "1.5 ns at 400 MHz");
}

void lag_garbled(const std::string&) {
    const auto edges = lag_edges(800e6, 801e6, 3e-9, 20.3e-9, 60e-9);
    check_throws<MeasureError>([&] { fit_lag(lag_edges(800e6, 800e6, 3e-9, 20.3e-9, 60e-9), 20.3e-9); },
                               "no step");
    check_throws<MeasureError>([&] { fit_lag(edges, 1e-9); }, "no edges before the step");
    check_throws<MeasureError>([&] { fit_lag(edges, 58e-9); }, "too few edges after the step");
    std::vector<double> swapped = edges;
    std::swap(swapped[10], swapped[11]);
    check_throws<MeasureError>([&] { fit_lag(swapped, 20.3e-9); }, "edges out of order");
    std::vector<double> broken = edges;
    broken[20] = nan;
    check_throws<MeasureError>([&] { fit_lag(broken, 20.3e-9); }, "nan edge");
    check_throws<MeasureError>(
        [&] { fit_lag(lag_edges(800e6, 801e6, 200e-9, 20.3e-9, 60e-9), 20.3e-9); }, "lag longer than the record");
}

// clk_out through the given rising edges, high for half of each period
spicerun::Table clock_table(const std::vector<double>& edges) {
    spicerun::Table table;
    table.names = {"time", "v(clk_out)"};
    table.columns.resize(2);
    const auto sample = [&](double time, double value) {
        table.columns[0].push_back(time);
        table.columns[1].push_back(value);
    };
    sample(0.0, 0.0);
    for (std::size_t k = 0; k + 1 < edges.size(); ++k) {
        const double fall = 0.5 * (edges[k] + edges[k + 1]);
        sample(edges[k] - 5e-12, 0.0);
        sample(edges[k] + 5e-12, 1.2);
        sample(fall - 5e-12, 1.2);
        sample(fall + 5e-12, 0.0);
    }
    return table;
}

void slot_lags(const std::string&) {
    // the step into slot 1 at 20.3 ns, the count window of slot 0 from 10 ns
    SlotRun run;
    run.table = clock_table(lag_edges(800e6, 801e6, 3e-9, 20.3e-9, 60e-9));
    run.starts = {0.0, 20.3e-9};
    run.windows = {{10e-9, 20.3e-9}, {20.3e-9, 59e-9}};
    Lag result = slot_lag(run, 1, 0.6);
    check_close(result.tau, 3e-9, 0.03e-9, "3 ns up");
    check_close(result.before_hz, 800e6, 1e3, "frequency before");
    check_close(result.after_hz, 801e6, 1e3, "frequency after");

    // a step down, and edges before the count window left out
    run.table = clock_table(lag_edges(800e6, 798e6, 6e-9, 40.3e-9, 120e-9));
    run.starts = {0.0, 40.3e-9};
    run.windows = {{30e-9, 40.3e-9}, {40.3e-9, 119e-9}};
    result = slot_lag(run, 1, 0.6);
    check_close(result.tau, 6e-9, 0.06e-9, "6 ns down");
    check_close(result.after_hz, 798e6, 1e3, "frequency after a step down");

    check_throws<MeasureError>([&] { slot_lag(run, 0, 0.6); }, "no slot before the step");
    check_throws<MeasureError>([&] { slot_lag(run, 2, 0.6); }, "no such slot");
    check_throws<MeasureError>([&] { slot_lag(run, 1, 1.5); }, "threshold above the swing");
    SlotRun flat = run;
    flat.table = clock_table(lag_edges(800e6, 800e6, 6e-9, 40.3e-9, 120e-9));
    check_throws<MeasureError>([&] { slot_lag(flat, 1, 0.6); }, "no step");
    SlotRun other = run;
    other.table.names[1] = "v(clk)";
    check_throws<spicerun::RunError>([&] { slot_lag(other, 1, 0.6); }, "no clock column");
}

spicerun::CoreDevices tails(const std::vector<std::string>& band, const std::vector<std::string>& fine) {
    spicerun::CoreDevices core;
    for (const auto& path : band) core.band_tails.push_back({path, "sg13_lv_nmos"});
    for (const auto& path : fine) core.fine_tails.push_back({path, "sg13_lv_nmos"});
    return core;
}

void probe_lines(const std::string&) {
    // the schematic's two tails give the lines the decks held before the marks
    const TailProbes schematic = tail_probes(tails({"xcore.x1.xm9"}, {"xcore.x1.xm10"}));
    CHECK(schematic.current_save == "save @n.xcore.x1.xm9.nsg13_lv_nmos[ids] @n.xcore.x1.xm10.nsg13_lv_nmos[ids]");
    CHECK(schematic.current == "let tail = @n.xcore.x1.xm9.nsg13_lv_nmos[ids] + @n.xcore.x1.xm10.nsg13_lv_nmos[ids]");
    CHECK(schematic.margin_save ==
          "save @n.xcore.x1.xm9.nsg13_lv_nmos[vds] @n.xcore.x1.xm9.nsg13_lv_nmos[vdss] "
          "@n.xcore.x1.xm10.nsg13_lv_nmos[vds] @n.xcore.x1.xm10.nsg13_lv_nmos[vdss]");
    CHECK(schematic.margins ==
          "let band_margin = @n.xcore.x1.xm9.nsg13_lv_nmos[vds] - @n.xcore.x1.xm9.nsg13_lv_nmos[vdss]\n"
          "let fine_margin = @n.xcore.x1.xm10.nsg13_lv_nmos[vds] - @n.xcore.x1.xm10.nsg13_lv_nmos[vdss]");

    // four band fingers and one fine finger, summed four to a line
    const TailProbes flat = tail_probes(tails({"xcore.x1", "xcore.x12", "xcore.x30", "xcore.x7"}, {"xcore.x5"}));
    CHECK(flat.current_save ==
          "save @n.xcore.x1.nsg13_lv_nmos[ids] @n.xcore.x12.nsg13_lv_nmos[ids] @n.xcore.x30.nsg13_lv_nmos[ids] "
          "@n.xcore.x7.nsg13_lv_nmos[ids]\nsave @n.xcore.x5.nsg13_lv_nmos[ids]");
    CHECK(flat.current ==
          "let tail = @n.xcore.x1.nsg13_lv_nmos[ids] + @n.xcore.x12.nsg13_lv_nmos[ids] + "
          "@n.xcore.x30.nsg13_lv_nmos[ids] + @n.xcore.x7.nsg13_lv_nmos[ids]\n"
          "let tail = tail + @n.xcore.x5.nsg13_lv_nmos[ids]");
    const TailProbes two = tail_probes(tails({"xcore.x1", "xcore.x12"}, {"xcore.x5"}));
    CHECK(two.margins ==
          "let band_margin = @n.xcore.x1.nsg13_lv_nmos[vds] - @n.xcore.x1.nsg13_lv_nmos[vdss]\n"
          "let finger_margin = @n.xcore.x12.nsg13_lv_nmos[vds] - @n.xcore.x12.nsg13_lv_nmos[vdss]\n"
          "let band_margin = (band_margin + finger_margin - abs(band_margin - finger_margin)) / 2\n"
          "let fine_margin = @n.xcore.x5.nsg13_lv_nmos[vds] - @n.xcore.x5.nsg13_lv_nmos[vdss]");

    check_throws<MeasureError>([&] { tail_probes(tails({}, {"xcore.x5"})); }, "no band tail");
    check_throws<MeasureError>([&] { tail_probes(tails({"xcore.x1"}, {})); }, "no fine tail");
}

// two band fingers, one drawn with its source on the tail and on a drain voltage of its own, and one
// fine finger, in the kit's models; the band finger on the swept tail has the smaller margin below
// 0.3 V and the larger above
void probe_run(const std::string&) {
    const char* root = std::getenv("PDK_ROOT");
    if (root == nullptr || *root == '\0') throw std::runtime_error("PDK_ROOT is not set");
    const std::string pdk_root = root;
    const TailProbes probes = tail_probes(tails({"xa", "xb"}, {"xc"}));
    const std::string deck =
        "tail probes on kit devices\n"
        ".lib " + pdk_root + "/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n"
        "vtail tail 0 0.3\n"
        "vreverse reverse 0 0.3\n"
        "vband vbn 0 0.75\n"
        "vfine vbf 0 0.65\n"
        "xa tail vbn 0 0 sg13_lv_nmos w=4u l=2u\n"
        "xb 0 vbn reverse 0 sg13_lv_nmos w=4u l=2u\n"
        "xc tail vbf 0 0 sg13_lv_nmos w=2u l=0.26u\n"
        ".control\n"
        "set num_threads=1\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        "set numdgt=15\n"
        "{{tail_save}}\n{{margin_save}}\n"
        "save i(vtail) i(vreverse)\n"
        // the sweep stops at 0.5 V, above which the short fine finger's bulk current parts its ids
        // from the source currents by more than the tolerance
        "dc vtail 0.05 0.5 0.05\n"
        "{{tail_current}}\n{{tail_margins}}\n"
        "let supplied = -i(vtail) - i(vreverse)\n"
        "let vds_a = @n.xa.nsg13_lv_nmos[vds]\n"
        "let vds_b = @n.xb.nsg13_lv_nmos[vds]\n"
        "let margin_a = @n.xa.nsg13_lv_nmos[vds] - @n.xa.nsg13_lv_nmos[vdss]\n"
        "let margin_b = @n.xb.nsg13_lv_nmos[vds] - @n.xb.nsg13_lv_nmos[vdss]\n"
        "let margin_c = @n.xc.nsg13_lv_nmos[vds] - @n.xc.nsg13_lv_nmos[vdss]\n"
        "wrdata probes.txt tail supplied band_margin fine_margin vds_a vds_b margin_a margin_b margin_c\n"
        ".endc\n"
        ".end\n";
    const std::string filled = spicerun::fill_marks(deck, {{"tail_save", probes.current_save},
                                                           {"tail_current", probes.current},
                                                           {"margin_save", probes.margin_save},
                                                           {"tail_margins", probes.margins}});
    const auto folder = std::filesystem::current_path() / "probe_run";
    spicerun::run_ngspice({"ngspice", pdk_root}, folder, "probes", filled, {"probes.txt"});
    const spicerun::Table table = spicerun::read_wrdata((folder / "probes.txt").string(), "v-sweep");

    const auto& sweep = table.column("v-sweep");
    CHECK(table.rows() == 10);
    bool a_least = false;
    bool b_least = false;
    for (std::size_t k = 0; k < table.rows(); ++k) {
        const double tail = table.column("tail")[k];
        CHECK(tail > 1e-6);
        check_close(tail, table.column("supplied")[k], 1e-4 * tail, "summed current against the sources");
        check_close(table.column("vds_a")[k], sweep[k], 1e-9, "vds of the finger on the swept tail");
        check_close(table.column("vds_b")[k], 0.3, 1e-9, "vds of the finger drawn with its source on the tail");
        const double margin_a = table.column("margin_a")[k];
        const double margin_b = table.column("margin_b")[k];
        check_close(table.column("band_margin")[k], std::min(margin_a, margin_b), 1e-9, "least band margin");
        check_close(table.column("fine_margin")[k], table.column("margin_c")[k], 1e-12, "fine margin");
        a_least = a_least || margin_a < margin_b - 0.05;
        b_least = b_least || margin_b < margin_a - 0.05;
    }
    CHECK(a_least && b_least);
}

}  // namespace

void rails(const std::string& cases) {
    check_rails(cases + "/rails_sweep.txt", 5, 8, 2);
    check_throws<MeasureError>([&] { check_rails(cases + "/rails_high_first.txt", 5, 8, 2); },
                               "v_low at 1e14 V in the first sweep");
    check_throws<MeasureError>([&] { check_rails(cases + "/rails_high_second.txt", 5, 8, 2); },
                               "replica 0.15 V above the supply in the second sweep");
    check_throws<MeasureError>([&] { check_rails(cases + "/rails_low.txt", 5, 8, 2); }, "vbp below ground");
    check_throws<spicerun::RunError>([&] { check_rails(cases + "/rails_missing.txt", 5, 8, 2); },
                                     "no vbn_ref column");
    check_throws<MeasureError>([&] { check_rails(cases + "/rails_sweep.txt", 5, 8, 1); }, "one sweep expected");
    check_throws<spicerun::RunError>([&] { check_rails(cases + "/tail_sweep.txt", 5, 8, 1); }, "no bias columns");
}

int main(int argc, char** argv) {
    return run_case(argc, argv,
                    {{"window_frequency", window_frequency},
                     {"window_garbled", window_garbled},
                     {"window_missing", window_missing},
                     {"tail_sweep", tail_sweep},
                     {"rails", rails},
                     {"headroom", headroom},
                     {"low_high", low_high},
                     {"overlap_ordered", overlap_ordered},
                     {"overlap_gap", overlap_gap},
                     {"overlap_reversed", overlap_reversed},
                     {"gains", gains},
                     {"band_step", steps},
                     {"calibration", calibration},
                     {"drift", drift},
                     {"sensitivity", sensitivities},
                     {"frequency_map", frequency_map},
                     {"anchors", anchors},
                     {"drifted", drifted},
                     {"timing", timing},
                     {"lag", lag},
                     {"lag_garbled", lag_garbled},
                     {"slot_lag", slot_lags},
                     {"probe_lines", probe_lines},
                     {"probe_run", probe_run}});
}
