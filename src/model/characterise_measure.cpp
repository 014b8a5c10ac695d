#include <algorithm>
#include <cmath>
#include <complex>

#include "characterise.hpp"
#include "meas.hpp"

namespace velring::model {

namespace {

constexpr double window_low = 0.45;
constexpr double window_high = 0.85;

[[noreturn]] void fail(const std::string& message) {
    throw CharacteriseError(message);
}

bool finite(const std::vector<double>& values) {
    return std::all_of(values.begin(), values.end(), [](double value) { return std::isfinite(value); });
}

// least squares by householder reflections, columns scaled to unit length first
std::vector<double> least_squares(std::vector<std::vector<double>> rows, std::vector<double> rhs) {
    const std::size_t count = rows.front().size();
    std::vector<double> scale(count, 0.0);
    for (const auto& row : rows)
        for (std::size_t j = 0; j < count; ++j) scale[j] += row[j] * row[j];
    for (std::size_t j = 0; j < count; ++j) {
        if (!(scale[j] > 0.0)) fail("filter fit: an unknown has no equation");
        scale[j] = std::sqrt(scale[j]);
        for (auto& row : rows) row[j] /= scale[j];
    }

    const std::size_t size = rows.size();
    for (std::size_t j = 0; j < count; ++j) {
        double norm = 0.0;
        for (std::size_t i = j; i < size; ++i) norm += rows[i][j] * rows[i][j];
        norm = std::sqrt(norm);
        if (!(norm > 1e-12)) fail("filter fit: the samples do not determine R, C1 and C2");
        const double alpha = rows[j][j] > 0.0 ? -norm : norm;
        std::vector<double> v(size, 0.0);
        for (std::size_t i = j; i < size; ++i) v[i] = rows[i][j];
        v[j] -= alpha;
        double vv = 0.0;
        for (std::size_t i = j; i < size; ++i) vv += v[i] * v[i];
        for (std::size_t k = j; k < count; ++k) {
            double dot = 0.0;
            for (std::size_t i = j; i < size; ++i) dot += v[i] * rows[i][k];
            for (std::size_t i = j; i < size; ++i) rows[i][k] -= 2.0 * dot / vv * v[i];
        }
        double dot = 0.0;
        for (std::size_t i = j; i < size; ++i) dot += v[i] * rhs[i];
        for (std::size_t i = j; i < size; ++i) rhs[i] -= 2.0 * dot / vv * v[i];
    }

    std::vector<double> x(count, 0.0);
    for (std::size_t j = count; j-- > 0;) {
        double sum = rhs[j];
        for (std::size_t k = j + 1; k < count; ++k) sum -= rows[j][k] * x[k];
        x[j] = sum / rows[j][j];
    }
    for (std::size_t j = 0; j < count; ++j) x[j] /= scale[j];
    return x;
}

double first_after(const std::vector<double>& edges, double from) {
    const auto found = std::upper_bound(edges.begin(), edges.end(), from);
    return found == edges.end() ? NAN : *found;
}

double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at) {
    const auto upper = std::upper_bound(x.begin(), x.end(), at);
    std::size_t k = static_cast<std::size_t>(upper - x.begin());
    k = std::clamp<std::size_t>(k, 1, x.size() - 1);
    const double weight = (at - x[k - 1]) / (x[k] - x[k - 1]);
    return y[k - 1] + weight * (y[k] - y[k - 1]);
}

}  // namespace

FilterFit fit_filter(const std::vector<double>& frequency, const std::vector<double>& conductance,
                     const std::vector<double>& susceptance) {
    const std::size_t size = frequency.size();
    if (size < 8 || conductance.size() != size || susceptance.size() != size)
        fail("filter fit needs at least eight admittance samples");
    if (!finite(frequency) || !finite(conductance) || !finite(susceptance))
        fail("filter fit: a sample is not finite");

    // Y (1 + jwa) = G (1 + jwa) + jwb - w^2 c with a = RC1, b = C1 + C2, c = RC1C2, which is
    // linear in G, a, b + aG and c. each sample is weighted by 1/|Y|.
    std::vector<std::vector<double>> rows;
    std::vector<double> rhs;
    for (std::size_t k = 0; k < size; ++k) {
        const double w = 2.0 * M_PI * frequency[k];
        const double real = conductance[k];
        const double imaginary = susceptance[k];
        const double weight = 1.0 / std::hypot(real, imaginary);
        if (!(w > 0.0) || !std::isfinite(weight)) fail("filter fit: a sample at zero");
        rows.push_back({weight, weight * w * imaginary, 0.0, -weight * w * w});
        rhs.push_back(weight * real);
        rows.push_back({0.0, -weight * w * real, weight * w, 0.0});
        rhs.push_back(weight * imaginary);
    }
    const std::vector<double> x = least_squares(rows, rhs);

    FilterFit fit;
    fit.conductance = x[0];
    const double a = x[1];
    const double b = x[2] - a * x[0];
    const double c = x[3];
    if (!(a > 0.0) || !(c > 0.0)) fail("filter fit found no zero and pole");
    fit.c2 = c / a;
    fit.c1 = b - fit.c2;
    if (!(fit.c1 > 0.0)) fail("filter fit found no series capacitor");
    fit.resistance = a / fit.c1;

    for (std::size_t k = 0; k < size; ++k) {
        const double w = 2.0 * M_PI * frequency[k];
        const std::complex<double> j(0.0, 1.0);
        const std::complex<double> fitted =
            fit.conductance + j * w * fit.c2 + j * w * fit.c1 / (1.0 + j * w * fit.resistance * fit.c1);
        const std::complex<double> sample(conductance[k], susceptance[k]);
        fit.residual = std::max(fit.residual, std::abs(sample - fitted) / std::abs(sample));
    }
    return fit;
}

double load_capacitance(const std::vector<double>& frequency, const std::vector<double>& top,
                        const std::vector<double>& alone, double at) {
    const std::size_t size = frequency.size();
    if (size < 2 || top.size() != size || alone.size() != size)
        fail("load capacitance needs matching susceptance columns");
    if (!finite(frequency) || !finite(top) || !finite(alone)) fail("load capacitance: a sample is not finite");
    std::vector<double> capacitance;
    for (std::size_t k = 0; k < size; ++k) {
        if (!(frequency[k] > 0.0) || (k > 0 && !(frequency[k] > frequency[k - 1])))
            fail("load capacitance: frequency not rising");
        capacitance.push_back((top[k] - alone[k]) / (2.0 * M_PI * frequency[k]));
    }
    if (!(at >= frequency.front() && at <= frequency.back()))
        fail("load capacitance asked outside the sweep");
    const double load = interpolate(frequency, capacitance, at);
    if (!(load > 0.0)) fail("the top takes no capacitance from vctrl");
    return load;
}

double overlap_width(const std::vector<double>& time, const std::vector<double>& a,
                     const std::vector<double>& b, double level, double from) {
    using meas::Edge;
    const double a_rise = first_after(meas::crossings(time, a, level, Edge::rising), from);
    const double b_rise = first_after(meas::crossings(time, b, level, Edge::rising), from);
    if (std::isnan(a_rise) || std::isnan(b_rise)) fail("a pulse does not rise after the start");
    const double a_fall = first_after(meas::crossings(time, a, level, Edge::falling), a_rise);
    const double b_fall = first_after(meas::crossings(time, b, level, Edge::falling), b_rise);
    if (std::isnan(a_fall) || std::isnan(b_fall)) fail("a pulse does not fall before the end");
    const double width = std::min(a_fall, b_fall) - std::max(a_rise, b_rise);
    if (!(width > 0.0)) fail("the two pulses do not overlap");
    return width;
}

DividerEdges divider_edges(const std::vector<double>& feedback, const std::vector<double>& strobe,
                           const std::vector<double>& early, double feedback_period) {
    if (!(feedback_period > 0.0)) fail("divider edges need the feedback period");
    for (auto it = feedback.rbegin(); it != feedback.rend(); ++it) {
        const double next_strobe = first_after(strobe, *it);
        if (std::isnan(next_strobe)) continue;
        const auto before = std::lower_bound(early.begin(), early.end(), *it);
        if (before == early.begin()) fail("no early edge before the feedback edge");
        DividerEdges edges;
        edges.strobe_delay = next_strobe - *it;
        edges.early_lead = *it - *(before - 1);
        const double limit = 0.25 * feedback_period;
        if (!(edges.strobe_delay < limit) || !(edges.early_lead > 0.0 && edges.early_lead < limit))
            fail("strobe or early edge is not next to the feedback edge");
        return edges;
    }
    fail("no feedback edge with a strobe edge after it");
}

double settling_time_constant(const std::vector<double>& time, const std::vector<double>& value,
                              double from) {
    if (time.size() < 3 || value.size() != time.size() || !finite(value))
        fail("settling waveform is missing or garbled");
    if (!(from > time.front() && from < time.back())) fail("settling starts outside the run");
    const double start = interpolate(time, value, from);
    const double end = value.back();
    const double step = end - start;
    if (!(std::fabs(step) > 1e-6)) fail("no settling step after the start");

    const double tail = time.back() - 0.1 * (time.back() - from);
    if (std::fabs(end - interpolate(time, value, tail)) > 0.02 * std::fabs(step))
        fail("still settling at the end of the run");

    const meas::Edge edge = step > 0.0 ? meas::Edge::rising : meas::Edge::falling;
    const double t10 = first_after(meas::crossings(time, value, start + 0.1 * step, edge), from);
    const double t90 = first_after(meas::crossings(time, value, start + 0.9 * step, edge), from);
    if (std::isnan(t10) || std::isnan(t90) || !(t90 > t10)) fail("settling has no 10% to 90% span");
    return (t90 - t10) / std::log(9.0);
}

PumpCurve pump_curve(const spicerun::Table& sweep, int m_code, const std::string& up_column,
                     const std::string& down_column) {
    PumpCurve curve;
    curve.m_code = m_code;
    curve.vctrl = sweep.column("v-sweep");
    for (double current : sweep.column(up_column)) curve.up.push_back(-current);
    curve.down = sweep.column(down_column);

    // outside the window a source near its rail may carry nothing or reverse, and that is kept
    std::size_t inside = 0;
    for (std::size_t k = 0; k < curve.vctrl.size(); ++k) {
        if (k > 0 && !(curve.vctrl[k] > curve.vctrl[k - 1])) fail("pump sweep vctrl not rising");
        if (curve.vctrl[k] < window_low - 1e-9 || curve.vctrl[k] > window_high + 1e-9) continue;
        ++inside;
        if (!(curve.up[k] > 0.0) || !(curve.down[k] > 0.0))
            fail("pump current at m = " + std::to_string(m_code) + " flows the wrong way at " +
                 std::to_string(curve.vctrl[k]) + " V");
    }
    if (inside < 2) fail("pump sweep does not cover the control window");
    return curve;
}

double largest_magnitude(const std::vector<double>& values) {
    if (values.empty() || !finite(values)) fail("no finite values to take the largest of");
    return *std::max_element(values.begin(), values.end(),
                             [](double x, double y) { return std::fabs(x) < std::fabs(y); });
}

}  // namespace velring::model
