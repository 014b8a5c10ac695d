#include <algorithm>
#include <cmath>
#include <complex>

#include "failure.hpp"
#include "oscillator.hpp"

namespace velring::vcobench {

namespace {

void check_edges(const std::vector<double>& edges, const std::string& what) {
    for (std::size_t k = 0; k < edges.size(); ++k) {
        if (!std::isfinite(edges[k])) fail(what + ": edge time is not finite");
        if (k > 0 && !(edges[k] > edges[k - 1])) fail(what + ": edge times do not rise");
    }
}

void check_cycles(int cycles, const std::string& what) {
    if (cycles < 1) fail(what + ": at least one cycle is needed");
}

void check_settled(double settled_hz, const std::string& what) {
    if (!std::isfinite(settled_hz) || !(settled_hz > 0.0)) fail(what + ": no settled frequency");
}

double degrees(double radians) {
    return radians * 180.0 / M_PI;
}

}  // namespace

FrequencyTrace running_frequency(const std::vector<double>& edges, int cycles) {
    check_cycles(cycles, "running_frequency");
    check_edges(edges, "running_frequency");
    const std::size_t span = static_cast<std::size_t>(cycles);
    FrequencyTrace trace;
    for (std::size_t k = 0; k + span < edges.size(); ++k) {
        trace.from.push_back(edges[k]);
        trace.to.push_back(edges[k + span]);
        trace.hz.push_back(static_cast<double>(cycles) / (edges[k + span] - edges[k]));
    }
    return trace;
}

Excursion largest_excursion(const std::vector<double>& edges, int cycles, double settled_hz,
                            double from, double to) {
    check_settled(settled_hz, "largest_excursion");
    if (!(to > from)) fail("largest_excursion: the window ends before it starts");
    const FrequencyTrace trace = running_frequency(edges, cycles);

    Excursion result{0.0, 0.0, 0.0};
    int inside = 0;
    for (std::size_t k = 0; k < trace.hz.size(); ++k) {
        if (trace.from[k] < from || trace.to[k] > to) continue;
        const double pct = 100.0 * (trace.hz[k] - settled_hz) / settled_hz;
        if (inside == 0 || std::fabs(pct) > std::fabs(result.pct))
            result = {pct, 0.5 * (trace.from[k] + trace.to[k]), 0.0};
        result.end_pct = pct;
        ++inside;
    }

    // a window of fewer than two spans cannot show a tail
    if (inside < 2)
        fail("largest_excursion: " + std::to_string(inside) + " spans of " + std::to_string(cycles) +
             " cycles from " + text(from) + " to " + text(to) + " s");
    return result;
}

double error_from(const std::vector<double>& edges, double at, int cycles, double settled_hz) {
    check_cycles(cycles, "error_from");
    check_edges(edges, "error_from");
    check_settled(settled_hz, "error_from");
    const auto first = std::lower_bound(edges.begin(), edges.end(), at);
    if (edges.end() - first <= cycles)
        fail("error_from: fewer than " + std::to_string(cycles) + " cycles after " + text(at) + " s");
    const double hz = cycles / (*(first + cycles) - *first);
    return 100.0 * (hz - settled_hz) / settled_hz;
}

double error_until(const std::vector<double>& edges, double at, int cycles, double settled_hz) {
    check_cycles(cycles, "error_until");
    check_edges(edges, "error_until");
    check_settled(settled_hz, "error_until");
    const auto after = std::upper_bound(edges.begin(), edges.end(), at);
    if (after - edges.begin() <= cycles)
        fail("error_until: fewer than " + std::to_string(cycles) + " cycles before " + text(at) + " s");
    const double hz = cycles / (*(after - 1) - *(after - 1 - cycles));
    return 100.0 * (hz - settled_hz) / settled_hz;
}

LoopMargin loop_margin(const std::vector<double>& frequency, const std::vector<double>& real,
                       const std::vector<double>& imag) {
    const std::size_t size = frequency.size();
    if (size < 3 || real.size() != size || imag.size() != size)
        fail("loop_margin: needs matching frequency, real and imaginary columns of three samples or more");
    for (std::size_t k = 0; k < size; ++k) {
        if (!std::isfinite(frequency[k]) || !std::isfinite(real[k]) || !std::isfinite(imag[k]))
            fail("loop_margin: a sample is not finite");
        if (!(frequency[k] > 0.0) || (k > 0 && !(frequency[k] > frequency[k - 1])))
            fail("loop_margin: frequency does not rise from above zero");
        if (real[k] == 0.0 && imag[k] == 0.0) fail("loop_margin: no returned signal at " + text(frequency[k]) + " Hz");
    }

    // the loop inverts once around, so the loop gain is the negative of returned over injected
    std::vector<std::complex<double>> gain;
    for (std::size_t k = 0; k < size; ++k) gain.push_back(-std::complex<double>(real[k], imag[k]));
    const auto decibels = [&](std::size_t k) { return 20.0 * std::log10(std::abs(gain[k])); };

    const double first_phase = degrees(std::arg(gain.front()));
    if (std::fabs(first_phase) > 45.0)
        fail("loop_margin: loop gain phase " + text(first_phase) + " deg at the lowest frequency, "
             "so the loop does not feed back negatively there");
    if (std::fabs(decibels(1) - decibels(0)) > 0.1)
        fail("loop_margin: the gain is not flat at the lowest frequencies");
    if (!(decibels(0) > 0.0)) fail("loop_margin: the loop gain starts below unity");

    // phase unwrapped sample to sample up to the first crossing of unity
    LoopMargin margin{decibels(0), 0.0, 0.0};
    double phase = first_phase;
    for (std::size_t k = 1; k < size; ++k) {
        const double turn = degrees(std::arg(gain[k] / gain[k - 1]));
        if (std::fabs(turn) > 60.0)
            fail("loop_margin: phase turns " + text(turn) + " deg between " + text(frequency[k - 1]) +
                 " and " + text(frequency[k]) + " Hz");
        const double next = phase + turn;
        if (decibels(k) <= 0.0) {
            const double weight = decibels(k - 1) / (decibels(k - 1) - decibels(k));
            const double low = std::log(frequency[k - 1]);
            margin.unity_hz = std::exp(low + weight * (std::log(frequency[k]) - low));
            // the opened loop still closes a second path through the replica's input gates and
            // v_low, which turns its phase by up to 250 degrees below the crossing, so the margin
            // is taken from the phase at the crossing alone, brought into -360 to 0 degrees
            double crossing = std::fmod(phase + weight * turn, 360.0);
            if (crossing > 0.0) crossing -= 360.0;
            margin.margin_deg = 180.0 + crossing;
            return margin;
        }
        phase = next;
    }
    fail("loop_margin: the loop gain does not fall to unity by " + text(frequency.back()) + " Hz");
}

LoopMargin worst_margin(const std::vector<LoopMargin>& margins) {
    if (margins.empty()) fail("worst_margin: no loop measured");
    LoopMargin worst = margins.front();
    for (const LoopMargin& margin : margins) {
        if (!std::isfinite(margin.gain_db) || !std::isfinite(margin.unity_hz) ||
            !std::isfinite(margin.margin_deg))
            fail("worst_margin: a figure is not finite");
        worst.gain_db = std::min(worst.gain_db, margin.gain_db);
        worst.unity_hz = std::min(worst.unity_hz, margin.unity_hz);
        worst.margin_deg = std::min(worst.margin_deg, margin.margin_deg);
    }
    return worst;
}

}  // namespace velring::vcobench
