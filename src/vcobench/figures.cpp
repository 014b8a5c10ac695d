#include <algorithm>
#include <cmath>
#include <limits>

#include "failure.hpp"
#include "meas.hpp"
#include "oscillator.hpp"

namespace velring::vcobench {

namespace {

void check_table(const TuningTable& table, const std::string& what) {
    if (table.bands.empty() || table.vctrl.size() < 2)
        fail(what + ": table needs a band and two control voltages");
    if (table.mhz.size() != table.bands.size())
        fail(what + ": " + std::to_string(table.mhz.size()) + " rows for " +
             std::to_string(table.bands.size()) + " bands");
    for (std::size_t k = 0; k < table.vctrl.size(); ++k) {
        if (!std::isfinite(table.vctrl[k])) fail(what + ": control voltage is not finite");
        if (k > 0 && !(table.vctrl[k] > table.vctrl[k - 1]))
            fail(what + ": control voltages do not rise");
    }
    for (std::size_t b = 0; b < table.bands.size(); ++b) {
        if (b > 0 && !(table.bands[b] > table.bands[b - 1])) fail(what + ": band codes do not rise");
        if (table.mhz[b].size() != table.vctrl.size())
            fail(what + ": band " + std::to_string(table.bands[b]) + " has " +
                 std::to_string(table.mhz[b].size()) + " points");
        for (double value : table.mhz[b])
            if (!std::isfinite(value) || !(value > 0.0))
                fail(what + ": band " + std::to_string(table.bands[b]) + " has frequency " +
                     text(value));
    }
}

std::size_t band_index(const TuningTable& table, int band, const std::string& what) {
    const auto found = std::find(table.bands.begin(), table.bands.end(), band);
    if (found == table.bands.end()) fail(what + ": band " + std::to_string(band) + " not in the table");
    return static_cast<std::size_t>(found - table.bands.begin());
}

std::size_t control_index(const TuningTable& table, double vctrl, const std::string& what) {
    for (std::size_t k = 0; k < table.vctrl.size(); ++k)
        if (std::fabs(table.vctrl[k] - vctrl) < 1e-9) return k;
    fail(what + ": no column at " + text(vctrl) + " V");
}

// frequency range of one band over the window ends of the table
struct Range {
    double low;
    double high;
};

Range band_range(const TuningTable& table, std::size_t index, const std::string& what) {
    const std::size_t low = control_index(table, window_low, what);
    const std::size_t high = control_index(table, window_high, what);
    return {table.mhz[index][low], table.mhz[index][high]};
}

}  // namespace

std::vector<WindowFrequency> window_frequencies(const spicerun::Table& table,
                                                const std::string& clock, double threshold,
                                                const std::vector<Window>& windows,
                                                int least_edges) {
    if (least_edges < 3) fail("window_frequencies: at least three edges are needed");
    const auto edges = meas::crossings(table.column("time"), table.column(clock), threshold,
                                       meas::Edge::rising);
    std::vector<WindowFrequency> result;
    for (const Window& window : windows) {
        std::vector<double> inside;
        for (double time : edges)
            if (time >= window.from && time <= window.to) inside.push_back(time);
        if (inside.size() < static_cast<std::size_t>(least_edges))
            fail(clock + ": " + std::to_string(inside.size()) + " edges from " + text(window.from) +
                 " to " + text(window.to) + " s");

        const double periods = static_cast<double>(inside.size() - 1);
        const double hz = periods / (inside.back() - inside.front());

        // mean frequency of the second half of the periods against the first
        const std::size_t middle = (inside.size() - 1) / 2;
        const std::size_t last = inside.size() - 1;
        const double first_hz = static_cast<double>(middle) / (inside[middle] - inside.front());
        const double second_hz = static_cast<double>(last - middle) / (inside[last] - inside[middle]);
        result.push_back({hz, 100.0 * (second_hz - first_hz) / hz});
    }
    return result;
}

double low_mhz(const TuningTable& table) {
    check_table(table, "low_mhz");
    const auto& band = table.mhz.front();
    return *std::min_element(band.begin(), band.end());
}

double high_mhz(const TuningTable& table) {
    check_table(table, "high_mhz");
    const auto& band = table.mhz.back();
    return *std::max_element(band.begin(), band.end());
}

Overlap overlap(const TuningTable& table) {
    check_table(table, "overlap");
    if (table.bands.size() < 2) fail("overlap: fewer than two bands");
    Overlap worst{std::numeric_limits<double>::infinity(), -1};
    for (std::size_t b = 0; b + 1 < table.bands.size(); ++b) {
        if (table.bands[b + 1] != table.bands[b] + 1)
            fail("overlap: bands " + std::to_string(table.bands[b]) + " and " +
                 std::to_string(table.bands[b + 1]) + " are not neighbours");
        const Range lower = band_range(table, b, "overlap");
        const Range upper = band_range(table, b + 1, "overlap");
        const double narrower = std::min(lower.high - lower.low, upper.high - upper.low);
        if (!(narrower > 0.0))
            fail("overlap: band " + std::to_string(table.bands[b]) + " or its neighbour does not tune up");

        const double reversal = std::max(lower.low - upper.low, lower.high - upper.high);
        const double pct = reversal >= 0.0 ? -100.0 - 100.0 * reversal / narrower
                                           : 100.0 * (lower.high - upper.low) / narrower;
        if (pct < worst.pct) worst = {pct, table.bands[b]};
    }
    return worst;
}

GainRange local_gains(const TuningTable& table, const std::vector<int>& bands) {
    check_table(table, "local_gains");
    if (bands.empty()) fail("local_gains: no bands");
    GainRange range{std::numeric_limits<double>::infinity(), -1,
                    -std::numeric_limits<double>::infinity(), -1};
    for (int band : bands) {
        const auto& mhz = table.mhz[band_index(table, band, "local_gains")];
        for (std::size_t k = 1; k < table.vctrl.size(); ++k) {
            const double slope = (mhz[k] - mhz[k - 1]) / (table.vctrl[k] - table.vctrl[k - 1]);
            if (slope < range.lowest) range = {slope, band, range.highest, range.highest_band};
            if (slope > range.highest) range = {range.lowest, range.lowest_band, slope, band};
        }
    }
    return range;
}

BandStep band_step(const TuningTable& table, double vctrl) {
    check_table(table, "band_step");
    if (table.bands.size() < 2) fail("band_step: fewer than two bands");
    const std::size_t column = control_index(table, vctrl, "band_step");
    std::vector<double> steps;
    for (std::size_t b = 0; b + 1 < table.bands.size(); ++b) {
        if (table.bands[b + 1] != table.bands[b] + 1) fail("band_step: bands are not neighbours");
        steps.push_back(table.mhz[b + 1][column] - table.mhz[b][column]);
    }
    if (steps.size() < 3) fail("band_step: fewer than four bands");
    double sum = 0.0;
    for (double step : steps) sum += step;
    const double mean = sum / static_cast<double>(steps.size());

    // each step against the mean of its neighbours, so a smooth trend over the codes drops out
    double square = 0.0;
    for (std::size_t k = 1; k + 1 < steps.size(); ++k) {
        const double residual = steps[k] - 0.5 * (steps[k - 1] + steps[k + 1]);
        square += residual * residual;
    }
    const double rms = std::sqrt(square / static_cast<double>(steps.size() - 2));
    return {mean, *std::min_element(steps.begin(), steps.end()),
            *std::max_element(steps.begin(), steps.end()), 100.0 * rms / std::fabs(mean)};
}

double control_for(const std::vector<double>& vctrl, const std::vector<double>& mhz,
                   double target_mhz) {
    if (vctrl.size() != mhz.size() || vctrl.size() < 2)
        fail("control_for: needs matching points, at least two");
    if (!std::isfinite(target_mhz)) fail("control_for: target is not finite");
    for (std::size_t k = 1; k < vctrl.size(); ++k) {
        if (!(vctrl[k] > vctrl[k - 1])) fail("control_for: control voltages do not rise");
        if (!(mhz[k] > mhz[k - 1])) fail("control_for: frequency does not rise with vctrl");
    }
    if (target_mhz < mhz.front() || target_mhz > mhz.back())
        fail("control_for: " + text(target_mhz) + " MHz outside " + text(mhz.front()) + " to " +
             text(mhz.back()));
    for (std::size_t k = 1; k < vctrl.size(); ++k)
        if (target_mhz <= mhz[k])
            return vctrl[k - 1] +
                   (target_mhz - mhz[k - 1]) * (vctrl[k] - vctrl[k - 1]) / (mhz[k] - mhz[k - 1]);
    return vctrl.back();
}

Calibration calibrate(const TuningTable& table, double target_mhz) {
    check_table(table, "calibrate");
    Calibration best{-1, 0.0};
    double distance = std::numeric_limits<double>::infinity();
    for (std::size_t b = 0; b < table.bands.size(); ++b) {
        const auto& mhz = table.mhz[b];
        if (target_mhz < mhz.front() || target_mhz > mhz.back()) continue;
        const double vctrl = control_for(table.vctrl, mhz, target_mhz);
        if (std::fabs(vctrl - window_mid) < distance) {
            distance = std::fabs(vctrl - window_mid);
            best = {table.bands[b], vctrl};
        }
    }
    if (best.band < 0) fail("calibrate: no band reaches " + text(target_mhz) + " MHz in the window");
    return best;
}

DriftMargin drift_margin(const std::vector<double>& targets_mhz, const TuningTable& nominal,
                         const std::vector<TuningTable>& drifted) {
    if (targets_mhz.empty() || drifted.empty()) fail("drift_margin: no targets or no drift");
    DriftMargin worst{std::numeric_limits<double>::infinity(), 0.0, -1, -1};
    for (double target : targets_mhz) {
        const Calibration calibration = calibrate(nominal, target);
        for (std::size_t c = 0; c < drifted.size(); ++c) {
            check_table(drifted[c], "drift_margin");
            const Range range = band_range(
                drifted[c], band_index(drifted[c], calibration.band, "drift_margin"), "drift_margin");
            const double left = std::min(range.high - target, target - range.low);
            const double pct = 100.0 * left / target;
            if (pct < worst.pct) worst = {pct, target, calibration.band, static_cast<int>(c)};
        }
    }
    return worst;
}

Sensitivity sensitivity(const Condition& corner, double nominal_mhz,
                        const std::vector<Condition>& conditions, const std::vector<double>& mhz) {
    if (conditions.size() != 4 || mhz.size() != 4)
        fail("sensitivity: four drift conditions and four frequencies expected");
    if (!(nominal_mhz > 0.0)) fail("sensitivity: nominal frequency must be positive");
    for (double value : mhz)
        if (!std::isfinite(value) || !(value > 0.0)) fail("sensitivity: bad frequency " + text(value));
    const double supply_high = conditions[0].supply;
    const double supply_low = conditions[2].supply;
    const double temp_high = conditions[0].temp;
    const double temp_low = conditions[1].temp;
    if (conditions[1].supply != supply_high || conditions[3].supply != supply_low ||
        conditions[2].temp != temp_high || conditions[3].temp != temp_low)
        fail("sensitivity: conditions are not in the order of drift_conditions");
    if (!(supply_high > supply_low) || !(temp_high > temp_low))
        fail("sensitivity: drift conditions do not span supply and temperature");

    const double supply_effect = 0.5 * ((mhz[0] + mhz[1]) - (mhz[2] + mhz[3])) / nominal_mhz;
    const double temp_effect = 0.5 * ((mhz[0] + mhz[2]) - (mhz[1] + mhz[3])) / nominal_mhz;
    return {supply_effect / ((supply_high - supply_low) / corner.supply),
            100.0 * temp_effect / (temp_high - temp_low)};
}

FrequencyMap::FrequencyMap(std::vector<double> tail, std::vector<double> mhz) {
    if (tail.size() != mhz.size() || tail.size() < 2)
        fail("FrequencyMap: needs matching anchors, at least two");
    std::vector<std::size_t> order(tail.size());
    for (std::size_t k = 0; k < order.size(); ++k) order[k] = k;
    std::sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) { return tail[a] < tail[b]; });
    for (std::size_t k : order) {
        if (!std::isfinite(tail[k]) || !std::isfinite(mhz[k]))
            fail("FrequencyMap: anchor is not finite");
        tail_.push_back(tail[k]);
        mhz_.push_back(mhz[k]);
    }
    for (std::size_t k = 1; k < tail_.size(); ++k) {
        if (!(tail_[k] - tail_[k - 1] > 1e-6))
            fail("FrequencyMap: two anchors at " + text(tail_[k]) + " V");
        if (!(mhz_[k] > mhz_[k - 1]))
            fail("FrequencyMap: frequency falls from " + text(mhz_[k - 1]) + " to " +
                 text(mhz_[k]) + " MHz as the tail current rises to " + text(tail_[k]) + " V");
    }

    // three-point slopes, exact for a parabola, then limited so the curve stays monotone
    const std::size_t n = tail_.size();
    std::vector<double> h(n - 1);
    std::vector<double> secant(n - 1);
    for (std::size_t k = 0; k + 1 < n; ++k) {
        h[k] = tail_[k + 1] - tail_[k];
        secant[k] = (mhz_[k + 1] - mhz_[k]) / h[k];
    }
    slope_.assign(n, secant.front());
    if (n > 2) {
        for (std::size_t k = 1; k + 1 < n; ++k)
            slope_[k] = (h[k] * secant[k - 1] + h[k - 1] * secant[k]) / (h[k - 1] + h[k]);
        slope_.front() = ((2 * h[0] + h[1]) * secant[0] - h[0] * secant[1]) / (h[0] + h[1]);
        const std::size_t m = n - 2;
        slope_.back() = ((2 * h[m] + h[m - 1]) * secant[m] - h[m] * secant[m - 1]) / (h[m] + h[m - 1]);
    }
    for (std::size_t k = 0; k + 1 < n; ++k) {
        slope_[k] = std::max(slope_[k], 0.0);
        slope_[k + 1] = std::max(slope_[k + 1], 0.0);
        const double a = slope_[k] / secant[k];
        const double b = slope_[k + 1] / secant[k];
        if (a * a + b * b > 9.0) {
            const double scale = 3.0 / std::sqrt(a * a + b * b);
            slope_[k] = scale * a * secant[k];
            slope_[k + 1] = scale * b * secant[k];
        }
    }
}

double FrequencyMap::operator()(double tail) const {
    const double span = tail_.back() - tail_.front();
    if (!std::isfinite(tail) || tail < tail_.front() - 0.2 * span || tail > tail_.back() + 0.2 * span)
        fail("FrequencyMap: the tail current = " + text(tail) + " V is outside the anchors " +
             text(tail_.front()) + " to " + text(tail_.back()) + " V");
    if (tail <= tail_.front()) return mhz_.front() + slope_.front() * (tail - tail_.front());
    if (tail >= tail_.back()) return mhz_.back() + slope_.back() * (tail - tail_.back());
    const std::size_t k =
        static_cast<std::size_t>(std::upper_bound(tail_.begin(), tail_.end(), tail) - tail_.begin()) - 1;
    const double h = tail_[k + 1] - tail_[k];
    const double t = (tail - tail_[k]) / h;
    const double t2 = t * t;
    const double t3 = t2 * t;
    return (2 * t3 - 3 * t2 + 1) * mhz_[k] + (t3 - 2 * t2 + t) * h * slope_[k] +
           (-2 * t3 + 3 * t2) * mhz_[k + 1] + (t3 - t2) * h * slope_[k + 1];
}

std::vector<Slot> spread_anchors(const BiasTable& bias, int count) {
    if (count < 2) fail("spread_anchors: at least two anchors");
    if (bias.tail_ua.empty() || bias.vctrl.empty()) fail("spread_anchors: empty bias table");
    struct Point {
        double tail;
        Slot slot;
    };
    std::vector<Point> points;
    for (std::size_t b = 0; b < bias.tail_ua.size(); ++b) {
        if (bias.tail_ua[b].size() != bias.vctrl.size()) fail("spread_anchors: ragged bias table");
        for (std::size_t k = 0; k < bias.vctrl.size(); ++k) {
            if (!std::isfinite(bias.tail_ua[b][k])) fail("spread_anchors: the tail current is not finite");
            points.push_back({bias.tail_ua[b][k], {static_cast<int>(b), bias.vctrl[k]}});
        }
    }
    const auto [lowest, highest] = std::minmax_element(
        points.begin(), points.end(), [](const Point& a, const Point& b) { return a.tail < b.tail; });
    const double from = lowest->tail;
    const double to = highest->tail;
    if (!(from > 0.0)) fail("spread_anchors: tail current not positive");
    if (!(to > from)) fail("spread_anchors: the tail current does not move with the code");

    std::vector<Slot> anchors;
    std::vector<double> used;
    for (int k = 0; k < count; ++k) {
        const double aim = from * std::pow(to / from, static_cast<double>(k) / (count - 1));
        const auto nearest = std::min_element(points.begin(), points.end(), [&](const Point& a, const Point& b) {
            return std::fabs(a.tail - aim) < std::fabs(b.tail - aim);
        });
        if (std::find(used.begin(), used.end(), nearest->tail) != used.end()) continue;
        used.push_back(nearest->tail);
        anchors.push_back(nearest->slot);
    }
    return anchors;
}

TuningTable mapped_tuning(const BiasTable& bias, const FrequencyMap& map) {
    TuningTable table;
    table.vctrl = bias.vctrl;
    for (std::size_t b = 0; b < bias.tail_ua.size(); ++b) {
        table.bands.push_back(static_cast<int>(b));
        std::vector<double> row;
        for (double tail : bias.tail_ua[b]) row.push_back(map(tail));
        table.mhz.push_back(row);
    }
    return table;
}

namespace {

double bias_at(const BiasTable& bias, const Slot& slot, const std::string& what) {
    if (slot.band < 0 || static_cast<std::size_t>(slot.band) >= bias.tail_ua.size())
        fail(what + ": band " + std::to_string(slot.band) + " not in the bias table");
    for (std::size_t k = 0; k < bias.vctrl.size(); ++k)
        if (std::fabs(bias.vctrl[k] - slot.vctrl) < 1e-9) {
            if (bias.tail_ua[slot.band].size() != bias.vctrl.size()) fail(what + ": ragged bias table");
            const double tail = bias.tail_ua[slot.band][k];
            if (!std::isfinite(tail))
                fail(what + ": no bias for band " + std::to_string(slot.band) + " at " +
                     text(slot.vctrl) + " V");
            return tail;
        }
    fail(what + ": no bias at " + text(slot.vctrl) + " V");
}

}  // namespace

TuningTable drifted_tuning(const BiasTable& drift_bias, const FrequencyMap& nominal,
                           const std::vector<Slot>& anchors, const std::vector<double>& anchor_mhz,
                           const std::vector<int>& bands) {
    if (anchors.size() != anchor_mhz.size() || anchors.empty())
        fail("drifted_tuning: needs matching anchors, at least one");
    std::vector<std::pair<double, double>> ratio;
    for (std::size_t k = 0; k < anchors.size(); ++k) {
        const double tail = bias_at(drift_bias, anchors[k], "drifted_tuning");
        if (!std::isfinite(anchor_mhz[k]) || !(anchor_mhz[k] > 0.0))
            fail("drifted_tuning: anchor frequency " + text(anchor_mhz[k]));
        ratio.push_back({tail, anchor_mhz[k] / nominal(tail)});
    }
    std::sort(ratio.begin(), ratio.end());
    for (std::size_t k = 1; k < ratio.size(); ++k)
        if (!(ratio[k].first - ratio[k - 1].first > 1e-6))
            fail("drifted_tuning: two anchors at the same the tail current");

    const auto scale = [&](double tail) {
        if (ratio.size() == 1) return ratio.front().second;
        std::size_t k = 1;
        while (k + 1 < ratio.size() && tail > ratio[k].first) ++k;
        const auto& a = ratio[k - 1];
        const auto& b = ratio[k];
        return a.second + (b.second - a.second) * (tail - a.first) / (b.first - a.first);
    };

    TuningTable table;
    table.bands = bands;
    table.vctrl = {window_low, window_high};
    for (int band : bands) {
        std::vector<double> row;
        for (double vctrl : table.vctrl) {
            const double tail = bias_at(drift_bias, {band, vctrl}, "drifted_tuning");
            row.push_back(nominal(tail) * scale(tail));
        }
        table.mhz.push_back(row);
    }
    return table;
}

namespace {

// edges after the step as cycles of phase against time, for one tau: the least-squares final
// frequency and the squared residual
struct LagFit {
    double after_hz;
    double residual;
};

LagFit fit_for(const std::vector<double>& times, const std::vector<double>& phase, double before_hz,
               double tau) {
    double numerator = 0.0;
    double denominator = 0.0;
    std::vector<double> basis(times.size());
    std::vector<double> known(times.size());
    for (std::size_t k = 0; k < times.size(); ++k) {
        const double settled = tau * (1.0 - std::exp(-times[k] / tau));
        basis[k] = times[k] - settled;
        known[k] = phase[k] - before_hz * settled;
        numerator += basis[k] * known[k];
        denominator += basis[k] * basis[k];
    }
    const double after = numerator / denominator;
    double residual = 0.0;
    for (std::size_t k = 0; k < times.size(); ++k) {
        const double error = known[k] - after * basis[k];
        residual += error * error;
    }
    return {after, residual};
}

}  // namespace

Lag fit_lag(const std::vector<double>& edges, double step_time) {
    std::vector<double> before;
    std::vector<double> after;
    for (std::size_t k = 0; k < edges.size(); ++k) {
        if (!std::isfinite(edges[k])) fail("fit_lag: edge time is not finite");
        if (k > 0 && !(edges[k] > edges[k - 1])) fail("fit_lag: edge times do not rise");
        (edges[k] < step_time ? before : after).push_back(edges[k]);
    }
    if (before.size() < 4) fail("fit_lag: fewer than four edges before the step");
    if (after.size() < 8) fail("fit_lag: fewer than eight edges after the step");

    // line through the edges before the step: phase in cycles against time
    const double n = static_cast<double>(before.size());
    double mean_t = 0.0;
    double mean_k = 0.0;
    for (std::size_t k = 0; k < before.size(); ++k) {
        mean_t += before[k] / n;
        mean_k += static_cast<double>(k) / n;
    }
    double sxy = 0.0;
    double sxx = 0.0;
    for (std::size_t k = 0; k < before.size(); ++k) {
        sxy += (before[k] - mean_t) * (static_cast<double>(k) - mean_k);
        sxx += (before[k] - mean_t) * (before[k] - mean_t);
    }
    const double before_hz = sxy / sxx;
    const double phase_at_step = mean_k + before_hz * (step_time - mean_t);

    std::vector<double> times;
    std::vector<double> phase;
    for (std::size_t k = 0; k < after.size(); ++k) {
        times.push_back(after[k] - step_time);
        phase.push_back(static_cast<double>(before.size() + k) - phase_at_step);
    }

    // golden section on log tau, from a coarse grid
    const double period = 1.0 / before_hz;
    const double shortest = std::log(0.05 * period);
    const double longest = std::log(times.back());
    int best = 0;
    const int grid = 60;
    std::vector<double> residual(grid + 1);
    for (int k = 0; k <= grid; ++k) {
        residual[k] = fit_for(times, phase, before_hz,
                              std::exp(shortest + (longest - shortest) * k / grid)).residual;
        if (residual[k] < residual[best]) best = k;
    }
    double low = shortest + (longest - shortest) * std::max(best - 1, 0) / grid;
    double high = shortest + (longest - shortest) * std::min(best + 1, grid) / grid;
    const double ratio = 0.5 * (std::sqrt(5.0) - 1.0);
    for (int iteration = 0; iteration < 60; ++iteration) {
        const double a = high - ratio * (high - low);
        const double b = low + ratio * (high - low);
        if (fit_for(times, phase, before_hz, std::exp(a)).residual <
            fit_for(times, phase, before_hz, std::exp(b)).residual)
            high = b;
        else
            low = a;
    }
    const double tau = std::exp(0.5 * (low + high));
    const LagFit fit = fit_for(times, phase, before_hz, tau);
    if (!(std::fabs(fit.after_hz - before_hz) > 1e-6 * before_hz))
        fail("fit_lag: the frequency did not move at the step");
    if (best == grid || tau > 0.999 * times.back())
        fail("fit_lag: the lag is longer than the record after the step");
    return {tau, before_hz, fit.after_hz};
}

}  // namespace velring::vcobench
