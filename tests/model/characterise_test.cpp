#include <cmath>
#include <complex>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "characterise.hpp"

using namespace velring::model;
namespace spicerun = velring::spicerun;

namespace {

int failures = 0;
std::string cases;

void check(bool condition, const std::string& what) {
    if (!condition) {
        ++failures;
        std::cerr << "failed: " << what << "\n";
    }
}

void near(double actual, double expected, double tolerance, const std::string& what) {
    std::ostringstream text;
    text.precision(12);
    text << what << " = " << actual << ", expected " << expected << " within " << tolerance;
    check(std::fabs(actual - expected) <= tolerance, text.str());
}

void throws(const std::function<void()>& body, const std::string& what) {
    try {
        body();
    } catch (const std::runtime_error&) {
        return;
    }
    check(false, what + " did not throw");
}

// filter

struct Admittance {
    std::vector<double> frequency, conductance, susceptance;
};

Admittance network(double r, double c1, double c2, double g) {
    Admittance y;
    for (int k = 0; k <= 40; ++k) {
        const double f = 1e4 * std::pow(10.0, k / 10.0);
        const double w = 2.0 * M_PI * f;
        const std::complex<double> j(0.0, 1.0);
        const std::complex<double> value = g + j * w * c2 + j * w * c1 / (1.0 + j * w * r * c1);
        y.frequency.push_back(f);
        y.conductance.push_back(value.real());
        y.susceptance.push_back(value.imag());
    }
    return y;
}

void filter_plan() {
    const Admittance y = network(20.9e3, 20.3e-12, 1.36e-12, 6e-9);
    const FilterFit fit = fit_filter(y.frequency, y.conductance, y.susceptance);
    near(fit.resistance, 20.9e3, 20.0, "resistance");
    near(fit.c1, 20.3e-12, 0.02e-12, "c1");
    near(fit.c2, 1.36e-12, 0.002e-12, "c2");
    near(fit.conductance, 6e-9, 0.1e-9, "shunt conductance");
    check(fit.residual < 1e-6, "residual of an exact network");
}

// the small and large capacitors swapped, and no shunt
void filter_swapped() {
    const Admittance y = network(10e3, 1.36e-12, 20.3e-12, 0.0);
    const FilterFit fit = fit_filter(y.frequency, y.conductance, y.susceptance);
    near(fit.resistance, 10e3, 10.0, "resistance");
    near(fit.c1, 1.36e-12, 0.002e-12, "c1");
    near(fit.c2, 20.3e-12, 0.02e-12, "c2");
}

// a 10% error in one sample shows in the residual
void filter_residual() {
    Admittance y = network(20.9e3, 20.3e-12, 1.36e-12, 0.0);
    y.susceptance[20] *= 1.1;
    const FilterFit fit = fit_filter(y.frequency, y.conductance, y.susceptance);
    check(fit.residual > 0.01, "residual of a disturbed sample");
}

void filter_garbled() {
    const Admittance y = network(20.9e3, 20.3e-12, 1.36e-12, 0.0);
    throws([&] {
        Admittance bad = y;
        bad.conductance[3] = NAN;
        fit_filter(bad.frequency, bad.conductance, bad.susceptance);
    }, "fit with a nan");
    throws([&] {
        Admittance bad = y;
        bad.susceptance.pop_back();
        fit_filter(bad.frequency, bad.conductance, bad.susceptance);
    }, "fit with a short column");
    throws([&] {
        fit_filter({1e4, 1e5, 1e6}, {0, 0, 0}, {1e-6, 1e-5, 1e-4});
    }, "fit with three samples");
    throws([&] {
        const Admittance capacitor = network(0.0, 0.0, 10e-12, 0.0);
        fit_filter(capacitor.frequency, capacitor.conductance, capacitor.susceptance);
    }, "fit of a lone capacitor");
    throws([&] {
        fit_filter(std::vector<double>(10, 0.0), std::vector<double>(10, 1e-6),
                   std::vector<double>(10, 1e-6));
    }, "fit at zero frequency");
}

// the loads as 0.1 pf behind 300 kohm and 50 ff straight on vctrl
void load_known() {
    const Admittance alone = network(20.9e3, 20.3e-12, 1.36e-12, 0.0);
    std::vector<double> top;
    for (std::size_t k = 0; k < alone.frequency.size(); ++k) {
        const double w = 2.0 * M_PI * alone.frequency[k];
        const std::complex<double> j(0.0, 1.0);
        const std::complex<double> branch = 1.0 / (300e3 + 1.0 / (j * w * 0.1e-12));
        top.push_back(alone.susceptance[k] + branch.imag() + w * 50e-15);
    }
    const double w = 2.0 * M_PI * 1e6;
    const double expected = 50e-15 + 0.1e-12 / (1.0 + std::pow(w * 300e3 * 0.1e-12, 2));
    near(load_capacitance(alone.frequency, top, alone.susceptance, 1e6), expected, 0.05e-15, "load at 1 MHz");
    near(load_capacitance(alone.frequency, top, alone.susceptance, 1e4), 150e-15, 0.05e-15, "load at 10 kHz");

    throws([&] { load_capacitance(alone.frequency, alone.susceptance, top, 1e6); }, "top and alone swapped");
    throws([&] { load_capacitance(alone.frequency, top, alone.susceptance, 1e9); }, "outside the sweep");
    throws([&] {
        std::vector<double> shorter(top.begin(), top.end() - 1);
        load_capacitance(alone.frequency, shorter, alone.susceptance, 1e6);
    }, "short column");
}

// pulses

struct Pulses {
    std::vector<double> time, a, b;
};

// trapezoids with 40 ps edges on a 1 ps grid, crossing half level at the given times
std::vector<double> trapezoid(const std::vector<double>& time,
                              const std::vector<std::pair<double, double>>& pulses) {
    std::vector<double> value;
    for (double t : time) {
        double v = 0.0;
        for (const auto& [rise, fall] : pulses) {
            const double up = std::clamp((t - rise) / 40e-12 + 0.5, 0.0, 1.0);
            const double down = std::clamp((fall - t) / 40e-12 + 0.5, 0.0, 1.0);
            v = std::max(v, 1.2 * std::min(up, down));
        }
        value.push_back(v);
    }
    return value;
}

Pulses pulses(const std::vector<std::pair<double, double>>& a,
              const std::vector<std::pair<double, double>>& b) {
    Pulses p;
    for (int k = 0; k <= 30000; ++k) p.time.push_back(k * 1e-12 + 0.3e-12);
    p.a = trapezoid(p.time, a);
    p.b = trapezoid(p.time, b);
    return p;
}

void overlap_orders() {
    // a first, b last to fall
    Pulses p = pulses({{1e-9, 1.4e-9}, {11e-9, 11.37e-9}}, {{11.006e-9, 11.38e-9}});
    near(overlap_width(p.time, p.a, p.b, 0.6, 10e-9), 364e-12, 0.5e-12, "a rises first");

    // b first, a last to fall
    p = pulses({{11.02e-9, 11.45e-9}}, {{10.99e-9, 11.41e-9}});
    near(overlap_width(p.time, p.a, p.b, 0.6, 10e-9), 390e-12, 0.5e-12, "b rises first");
    near(overlap_width(p.time, p.b, p.a, 0.6, 10e-9), 390e-12, 0.5e-12, "inputs swapped");

    // the start picks the pulse
    p = pulses({{1e-9, 1.2e-9}, {21e-9, 21.5e-9}}, {{1e-9, 1.2e-9}, {21e-9, 21.5e-9}});
    near(overlap_width(p.time, p.a, p.b, 0.6, 0.5e-9), 200e-12, 0.5e-12, "first pulse");
    near(overlap_width(p.time, p.a, p.b, 0.6, 20e-9), 500e-12, 0.5e-12, "second pulse");
}

void overlap_garbled() {
    const Pulses apart = pulses({{11e-9, 11.2e-9}}, {{11.5e-9, 11.8e-9}});
    throws([&] { overlap_width(apart.time, apart.a, apart.b, 0.6, 10e-9); }, "pulses apart");
    const Pulses early = pulses({{1e-9, 1.4e-9}}, {{1e-9, 1.4e-9}});
    throws([&] { overlap_width(early.time, early.a, early.b, 0.6, 10e-9); }, "no pulse after start");
    const Pulses open = pulses({{11e-9, 40e-9}}, {{11e-9, 11.3e-9}});
    throws([&] { overlap_width(open.time, open.a, open.b, 0.6, 10e-9); }, "pulse without fall");
    throws([&] {
        std::vector<double> shorter(open.a.begin(), open.a.end() - 5);
        overlap_width(open.time, shorter, open.b, 0.6, 10e-9);
    }, "short column");
}

// divider

void divider_known() {
    const DividerEdges edges = divider_edges({18.5421e-9, 38.5421e-9}, {19.7451e-9, 39.7451e-9},
                                             {17.3888e-9, 37.3888e-9}, 20e-9);
    near(edges.strobe_delay, 1.2030e-9, 1e-13, "strobe delay");
    near(edges.early_lead, 1.1533e-9, 1e-13, "early lead");

    // the last feedback edge has no strobe yet, so the one before is used
    const DividerEdges earlier = divider_edges({18.5e-9, 38.5e-9}, {19.7e-9}, {17.4e-9, 37.4e-9}, 20e-9);
    near(earlier.strobe_delay, 1.2e-9, 1e-13, "strobe delay before the last edge");
    near(earlier.early_lead, 1.1e-9, 1e-13, "early lead before the last edge");
}

void divider_garbled() {
    throws([] { divider_edges({18.5e-9, 38.5e-9}, {17.4e-9, 37.4e-9}, {19.7e-9, 39.7e-9}, 20e-9); },
           "strobe and early swapped");
    throws([] { divider_edges({18.5e-9}, {19.7e-9}, {}, 20e-9); }, "no early edge");
    throws([] { divider_edges({18.5e-9}, {}, {17.4e-9}, 20e-9); }, "no strobe edge");
    throws([] { divider_edges({}, {19.7e-9}, {17.4e-9}, 20e-9); }, "no feedback edge");
    throws([] { divider_edges({18.5e-9}, {24.0e-9}, {17.4e-9}, 20e-9); }, "strobe a quarter late");
}

// park settling

struct Wave {
    std::vector<double> time, value;
};

Wave exponential(double start, double end, double tau, double stop) {
    Wave w;
    for (int k = 0; k <= 4000; ++k) {
        const double t = stop * k / 4000.0;
        w.time.push_back(t);
        w.value.push_back(t < 20e-9 ? start : end + (start - end) * std::exp(-(t - 20e-9) / tau));
    }
    return w;
}

void settling_known() {
    const Wave rising = exponential(0.45, 0.65, 2e-6, 30e-6);
    near(settling_time_constant(rising.time, rising.value, 20e-9), 2e-6, 0.01e-6, "rising");
    const Wave falling = exponential(0.85, 0.65, 0.5e-6, 30e-6);
    near(settling_time_constant(falling.time, falling.value, 20e-9), 0.5e-6, 0.0025e-6, "falling");
}

void settling_garbled() {
    const Wave slow = exponential(0.45, 0.65, 10e-6, 16e-6);
    throws([&] { settling_time_constant(slow.time, slow.value, 20e-9); }, "unsettled");
    const Wave flat = exponential(0.65, 0.65, 1e-6, 16e-6);
    throws([&] { settling_time_constant(flat.time, flat.value, 20e-9); }, "no step");
    throws([&] { settling_time_constant(flat.time, flat.value, 20e-6); }, "start after the end");
    Wave bad = exponential(0.45, 0.65, 1e-6, 16e-6);
    bad.value[100] = NAN;
    throws([&] { settling_time_constant(bad.time, bad.value, 20e-9); }, "nan sample");
}

// pump sweep

void pump_known() {
    const auto sweep = spicerun::read_wrdata(cases + "/pump_sweep.txt", "v-sweep");
    const PumpCurve four = pump_curve(sweep, 4, "i(vm_up4)", "i(vm_dn4)");
    check(four.m_code == 4, "m code kept");
    check(four.vctrl.size() == 5, "five points");
    near(four.vctrl[2], 0.55, 1e-12, "vctrl");
    near(four.up[1], 60e-6, 1e-12, "up at 0.45 V");
    near(four.up[3], 58e-6, 1e-12, "up at 0.65 V");
    near(four.down[1], 58e-6, 1e-12, "dn at 0.45 V");
    near(four.down[3], 60e-6, 1e-12, "dn at 0.65 V");
    near(four.up[4], -0.2e-6, 1e-12, "up reversed above the window");
    const PumpCurve zero = pump_curve(sweep, 0, "i(vm_up0)", "i(vm_dn0)");
    near(zero.up[2], 29.5e-6, 1e-12, "up at m = 0");
    near(zero.down[3], 30e-6, 1e-12, "dn at m = 0");
    near(zero.down[0], 27.5e-6, 1e-12, "dn below the window");
}

void pump_garbled() {
    throws([] {
        pump_curve(spicerun::read_wrdata(cases + "/pump_sign.txt", "v-sweep"), 4, "i(vm_up4)", "i(vm_dn4)");
    }, "up current of the wrong sign");
    throws([] {
        pump_curve(spicerun::read_wrdata(cases + "/pump_falling.txt", "v-sweep"), 4, "i(vm_up4)", "i(vm_dn4)");
    }, "falling sweep");
    throws([] {
        pump_curve(spicerun::read_wrdata(cases + "/pump_outside.txt", "v-sweep"), 4, "i(vm_up4)", "i(vm_dn4)");
    }, "sweep below the window");
    throws([] { spicerun::read_wrdata(cases + "/pump_garbled.txt", "v-sweep"); }, "garbled sweep");
    throws([] { spicerun::read_wrdata(cases + "/missing.txt", "v-sweep"); }, "missing sweep");
    throws([] {
        pump_curve(spicerun::read_wrdata(cases + "/pump_sweep.txt", "v-sweep"), 4, "i(vm_up8)", "i(vm_dn4)");
    }, "missing column");
}

void largest_both_orders() {
    near(largest_magnitude({1e-12, -3e-12, 2e-12}), -3e-12, 1e-18, "negative largest");
    near(largest_magnitude({-3e-12, 4e-12, 2e-12}), 4e-12, 1e-18, "positive largest");
    near(largest_magnitude({4e-12, -3e-12}), 4e-12, 1e-18, "first largest");
    throws([] { largest_magnitude({}); }, "empty");
    throws([] { largest_magnitude({1.0, NAN}); }, "nan");
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: characterise_test CASES\n";
        return 2;
    }
    cases = argv[1];
    const std::map<std::string, std::function<void()>> tests = {
        {"filter_plan", filter_plan},         {"filter_swapped", filter_swapped},
        {"filter_residual", filter_residual}, {"filter_garbled", filter_garbled},
        {"load_known", load_known},
        {"overlap_orders", overlap_orders},   {"overlap_garbled", overlap_garbled},
        {"divider_known", divider_known},     {"divider_garbled", divider_garbled},
        {"settling_known", settling_known},   {"settling_garbled", settling_garbled},
        {"pump_known", pump_known},           {"pump_garbled", pump_garbled},
        {"largest_both_orders", largest_both_orders},
    };
    for (const auto& [name, body] : tests) {
        const int before = failures;
        try {
            body();
        } catch (const std::exception& error) {
            ++failures;
            std::cerr << name << ": unexpected exception: " << error.what() << "\n";
        }
        if (failures != before) std::cerr << "FAIL " << name << "\n";
    }
    std::cout << "characterise: " << tests.size() << " cases, " << failures << " failures\n";
    return failures == 0 ? 0 : 1;
}
