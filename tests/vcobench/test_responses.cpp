#include <cmath>
#include <complex>
#include <limits>
#include <vector>

#include "check.hpp"
#include "oscillator.hpp"

using namespace velring::vcobench;

namespace {

const double nan = std::numeric_limits<double>::quiet_NaN();

// frequency held at hz[k] from starts[k] on, edges where the phase reaches a whole cycle
struct Segment {
    double start;
    double hz;
};

std::vector<double> piecewise_edges(const std::vector<Segment>& segments, double stop) {
    std::vector<double> edges;
    double phase = 0.0;
    for (std::size_t k = 0; k < segments.size(); ++k) {
        const double end = k + 1 < segments.size() ? segments[k + 1].start : stop;
        const double hz = segments[k].hz;
        double next = std::floor(phase) + 1.0;
        while (segments[k].start + (next - phase) / hz <= end) {
            edges.push_back(segments[k].start + (next - phase) / hz);
            next += 1.0;
        }
        phase += hz * (end - segments[k].start);
    }
    return edges;
}

void trace(const std::string&) {
    const auto edges = piecewise_edges({{0.0, 800e6}}, 100e-9);
    const FrequencyTrace result = running_frequency(edges, 6);
    CHECK(result.hz.size() == edges.size() - 6);
    check_close(result.hz.front(), 800e6, 1.0, "first span");
    check_close(result.hz.back(), 800e6, 1.0, "last span");
    check_close(result.to[3] - result.from[3], 7.5e-9, 1e-15, "six periods of 1.25 ns");

    std::vector<double> broken = edges;
    broken[5] = nan;
    check_throws<MeasureError>([&] { running_frequency(broken, 6); }, "nan edge");
    std::vector<double> swapped = edges;
    std::swap(swapped[7], swapped[8]);
    check_throws<MeasureError>([&] { running_frequency(swapped, 6); }, "edges out of order");
    check_throws<MeasureError>([&] { running_frequency(edges, 0); }, "no cycles");
}

void excursion(const std::string&) {
    // 5% up for 30 ns, then 1% up for good
    const auto up = piecewise_edges({{0.0, 800e6}, {100e-9, 840e6}, {130e-9, 808e6}}, 300e-9);
    Excursion result = largest_excursion(up, 6, 800e6, 100e-9, 300e-9);
    check_close(result.pct, 5.0, 1e-6, "5% up");
    check_close(result.end_pct, 1.0, 1e-6, "1% up at the end");
    CHECK(result.time > 100e-9 && result.time < 100e-9 + 5.0 / 840e6);

    // 7% down, sign kept
    const auto down = piecewise_edges({{0.0, 800e6}, {100e-9, 744e6}, {130e-9, 800e6}}, 300e-9);
    result = largest_excursion(down, 6, 800e6, 100e-9, 300e-9);
    check_close(result.pct, -7.0, 1e-6, "7% down");
    check_close(result.end_pct, 0.0, 1e-6, "back at the end");

    // the larger of two departures of opposite sign, in both orders
    const auto small_first =
        piecewise_edges({{0.0, 800e6}, {100e-9, 824e6}, {130e-9, 760e6}, {160e-9, 800e6}}, 300e-9);
    check_close(largest_excursion(small_first, 6, 800e6, 100e-9, 300e-9).pct, -5.0, 1e-6,
                "3% up, then 5% down");
    const auto large_first =
        piecewise_edges({{0.0, 800e6}, {100e-9, 760e6}, {130e-9, 824e6}, {160e-9, 800e6}}, 300e-9);
    check_close(largest_excursion(large_first, 6, 800e6, 100e-9, 300e-9).pct, -5.0, 1e-6,
                "5% down, then 3% up");
    const auto late_up =
        piecewise_edges({{0.0, 800e6}, {100e-9, 776e6}, {130e-9, 840e6}, {160e-9, 800e6}}, 300e-9);
    check_close(largest_excursion(late_up, 6, 800e6, 100e-9, 300e-9).pct, 5.0, 1e-6,
                "3% down, then 5% up");

    // a departure before the window does not count, and one after it neither
    const auto outside =
        piecewise_edges({{0.0, 960e6}, {50e-9, 800e6}, {100e-9, 816e6}, {200e-9, 640e6}}, 300e-9);
    result = largest_excursion(outside, 6, 800e6, 100e-9, 200e-9);
    check_close(result.pct, 2.0, 1e-6, "2% inside the window");
    check_close(result.end_pct, 2.0, 1e-6, "2% at the end of the window");

    check_throws<MeasureError>([&] { largest_excursion(up, 6, nan, 100e-9, 300e-9); }, "no settled frequency");
    check_throws<MeasureError>([&] { largest_excursion(up, 6, 0.0, 100e-9, 300e-9); }, "zero settled frequency");
    check_throws<MeasureError>([&] { largest_excursion(up, 6, 800e6, 300e-9, 100e-9); }, "window reversed");
    check_throws<MeasureError>([&] { largest_excursion(up, 6, 800e6, 100e-9, 108e-9); }, "window of one span");
    check_throws<MeasureError>([&] { largest_excursion({}, 6, 800e6, 100e-9, 300e-9); }, "no edges");
    std::vector<double> broken = up;
    broken[200] = nan;
    check_throws<MeasureError>([&] { largest_excursion(broken, 6, 800e6, 100e-9, 300e-9); }, "nan edge");
}

void kick_error(const std::string&) {
    // 0.5% high from 100 ns
    const auto up = piecewise_edges({{0.0, 800e6}, {100e-9, 804e6}}, 400e-9);
    check_close(error_from(up, 120e-9, 8, 800e6), 0.5, 1e-6, "0.5% high after the change");
    check_close(error_from(up, 40e-9, 8, 800e6), 0.0, 1e-6, "settled before the change");
    check_close(error_until(up, 390e-9, 8, 800e6), 0.5, 1e-6, "0.5% high at the end");
    check_close(error_until(up, 90e-9, 8, 800e6), 0.0, 1e-6, "settled up to the change");

    // low by 1%, against the settled value of the other band
    const auto down = piecewise_edges({{0.0, 800e6}, {100e-9, 792e6}}, 400e-9);
    check_close(error_from(down, 120e-9, 8, 800e6), -1.0, 1e-6, "1% low after the change");
    check_close(error_until(down, 390e-9, 8, 792e6), 0.0, 1e-6, "on its own settled value");

    // the first cycles after `at` and the last before it, not the whole record
    const auto late = piecewise_edges({{0.0, 800e6}, {200e-9, 808e6}}, 400e-9);
    check_close(error_from(late, 100e-9, 8, 800e6), 0.0, 1e-6, "first cycles after 100 ns");
    check_close(error_until(late, 150e-9, 8, 800e6), 0.0, 1e-6, "last cycles before 150 ns");
    check_close(error_until(late, 390e-9, 8, 800e6), 1.0, 1e-6, "last cycles before 390 ns");

    check_throws<MeasureError>([&] { error_from(up, 395e-9, 8, 800e6); }, "too few cycles after");
    check_throws<MeasureError>([&] { error_until(up, 5e-9, 8, 800e6); }, "too few cycles before");
    check_throws<MeasureError>([&] { error_from(up, 120e-9, 8, nan); }, "no settled frequency");
    check_throws<MeasureError>([&] { error_until({}, 120e-9, 8, 800e6); }, "no edges");
    std::vector<double> broken = up;
    broken[100] = broken[99];
    check_throws<MeasureError>([&] { error_from(broken, 120e-9, 8, 800e6); }, "repeated edge");
    check_throws<MeasureError>([&] { error_until(up, 390e-9, 0, 800e6); }, "no cycles");
}

// returned over injected for a loop gain of `dc` with real poles, twenty points a decade
struct Sweep {
    std::vector<double> frequency;
    std::vector<double> real;
    std::vector<double> imag;
};

Sweep sweep(double dc, const std::vector<double>& poles, double first = 1e3, double last = 1e10,
            double sign = -1.0) {
    Sweep result;
    for (int k = 0;; ++k) {
        const double f = first * std::pow(10.0, k / 20.0);
        if (f > last * 1.0001) break;
        std::complex<double> gain = dc;
        for (double pole : poles) gain /= std::complex<double>(1.0, f / pole);
        const std::complex<double> returned = sign * gain;
        result.frequency.push_back(f);
        result.real.push_back(returned.real());
        result.imag.push_back(returned.imag());
    }
    return result;
}

// unity crossing and margin of the same loop, by bisection on the exact gain
LoopMargin exact(double dc, const std::vector<double>& poles) {
    const auto magnitude = [&](double f) {
        double value = dc;
        for (double pole : poles) value /= std::hypot(1.0, f / pole);
        return value;
    };
    double low = 1.0;
    double high = 1e12;
    for (int iteration = 0; iteration < 200; ++iteration) {
        const double middle = std::sqrt(low * high);
        (magnitude(middle) > 1.0 ? low : high) = middle;
    }
    double phase = 0.0;
    for (double pole : poles) phase -= std::atan(low / pole) * 180.0 / M_PI;
    return {20.0 * std::log10(dc), low, 180.0 + phase};
}

void loop(const std::string&) {
    // 40 dB, poles at 1 and 100 MHz: about 10 MHz and 84 deg
    Sweep data = sweep(100.0, {1e6, 100e6});
    LoopMargin result = loop_margin(data.frequency, data.real, data.imag);
    LoopMargin expected = exact(100.0, {1e6, 100e6});
    check_close(result.gain_db, 40.0, 0.01, "40 dB");
    check_close(result.unity_hz, expected.unity_hz, 0.01 * expected.unity_hz, "unity near 10 MHz");
    check_close(result.margin_deg, expected.margin_deg, 0.5, "margin near 84 deg");

    // a closer second pole: about 80 MHz and 52 deg
    data = sweep(1000.0, {100e3, 100e6});
    result = loop_margin(data.frequency, data.real, data.imag);
    expected = exact(1000.0, {100e3, 100e6});
    check_close(result.gain_db, 60.0, 0.01, "60 dB");
    check_close(result.unity_hz, expected.unity_hz, 0.01 * expected.unity_hz, "unity near 80 MHz");
    check_close(result.margin_deg, expected.margin_deg, 0.5, "margin near 52 deg");
    CHECK(expected.margin_deg > 45.0 && expected.margin_deg < 60.0);

    // three poles past -180 deg at the crossing: a negative margin, not a wrapped one
    data = sweep(1000.0, {1e6, 10e6, 20e6});
    result = loop_margin(data.frequency, data.real, data.imag);
    expected = exact(1000.0, {1e6, 10e6, 20e6});
    CHECK(expected.margin_deg < -20.0);
    check_close(result.margin_deg, expected.margin_deg, 0.5, "negative margin");
    check_close(result.unity_hz, expected.unity_hz, 0.01 * expected.unity_hz, "unity of the unstable loop");

    // a full turn of phase well below the crossing, at unit gain, leaves the margin as it was
    data = sweep(100.0, {1e6, 100e6});
    for (std::size_t k = 0; k < data.frequency.size(); ++k) {
        const double ratio = data.frequency[k] / 1e5;
        const double turn = 2.0 * M_PI * ratio * ratio / (1.0 + ratio * ratio);
        const std::complex<double> value =
            std::complex<double>(data.real[k], data.imag[k]) * std::polar(1.0, turn);
        data.real[k] = value.real();
        data.imag[k] = value.imag();
    }
    result = loop_margin(data.frequency, data.real, data.imag);
    expected = exact(100.0, {1e6, 100e6});
    check_close(result.margin_deg, expected.margin_deg, 0.5, "margin after a full turn below the crossing");
}

void loop_garbled(const std::string&) {
    const Sweep good = sweep(100.0, {1e6, 100e6});

    // a loop that returns the injected signal without inversion feeds back positively
    const Sweep positive = sweep(100.0, {1e6, 100e6}, 1e3, 1e10, 1.0);
    check_throws<MeasureError>([&] { loop_margin(positive.frequency, positive.real, positive.imag); },
                               "positive feedback");

    const Sweep short_sweep = sweep(100.0, {1e6, 100e6}, 1e3, 5e6);
    check_throws<MeasureError>([&] { loop_margin(short_sweep.frequency, short_sweep.real, short_sweep.imag); },
                               "sweep ends above unity");
    const Sweep small = sweep(0.5, {1e6, 100e6});
    check_throws<MeasureError>([&] { loop_margin(small.frequency, small.real, small.imag); }, "never above unity");
    const Sweep late = sweep(100.0, {1e6, 100e6}, 5e5);
    check_throws<MeasureError>([&] { loop_margin(late.frequency, late.real, late.imag); },
                               "sweep starts above the first pole");

    Sweep flipped = good;
    flipped.real[70] = -flipped.real[70];
    flipped.imag[70] = -flipped.imag[70];
    check_throws<MeasureError>([&] { loop_margin(flipped.frequency, flipped.real, flipped.imag); },
                               "one sample inverted below the crossing");
    Sweep broken = good;
    broken.imag[40] = nan;
    check_throws<MeasureError>([&] { loop_margin(broken.frequency, broken.real, broken.imag); }, "nan sample");
    Sweep backwards = good;
    std::swap(backwards.frequency[30], backwards.frequency[31]);
    check_throws<MeasureError>([&] { loop_margin(backwards.frequency, backwards.real, backwards.imag); },
                               "frequency out of order");
    Sweep missing = good;
    missing.imag.pop_back();
    check_throws<MeasureError>([&] { loop_margin(missing.frequency, missing.real, missing.imag); },
                               "column one short");
    check_throws<MeasureError>([&] { loop_margin({}, {}, {}); }, "no samples");
}

void loop_worst(const std::string&) {
    const LoopMargin a{45.0, 60e6, 70.0};
    const LoopMargin b{38.0, 90e6, 55.0};
    const LoopMargin c{41.0, 50e6, 62.0};
    for (const auto& margins : {std::vector<LoopMargin>{a, b, c}, std::vector<LoopMargin>{c, b, a},
                                std::vector<LoopMargin>{b, c, a}}) {
        const LoopMargin worst = worst_margin(margins);
        check_close(worst.gain_db, 38.0, 1e-12, "least gain");
        check_close(worst.unity_hz, 50e6, 1e-6, "least unity frequency");
        check_close(worst.margin_deg, 55.0, 1e-12, "least margin");
    }
    check_throws<MeasureError>([&] { worst_margin({}); }, "no loops");
    check_throws<MeasureError>([&] { worst_margin({a, {nan, 60e6, 70.0}}); }, "nan gain");
}

}  // namespace

int main(int argc, char** argv) {
    return run_case(argc, argv,
                    {{"trace", trace},
                     {"excursion", excursion},
                     {"kick_error", kick_error},
                     {"loop", loop},
                     {"loop_garbled", loop_garbled},
                     {"loop_worst", loop_worst}});
}
