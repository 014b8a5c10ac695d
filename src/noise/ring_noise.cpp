#include "ring_noise.hpp"

#include <algorithm>
#include <cmath>

#include "meas.hpp"
#include "phase_noise.hpp"
#include "spicerun.hpp"

namespace velring::noise {

std::vector<double> clock_edges(const std::string& path, double threshold) {
    const spicerun::Table table = spicerun::read_wrdata(path);
    return meas::crossings(table.column("time"), table.column("v(clk_out)"), threshold, meas::Edge::rising);
}

std::vector<double> edge_deviation(const std::vector<double>& clean, const std::vector<double>& noisy, double from) {
    for (const auto* edges : {&clean, &noisy})
        for (std::size_t k = 1; k < edges->size(); ++k)
            if (!((*edges)[k] > (*edges)[k - 1])) throw NoiseError("edge deviation: edges out of order");

    std::vector<double> used;
    for (double edge : clean)
        if (edge >= from) used.push_back(edge);
    if (used.size() < 3) throw NoiseError("edge deviation: fewer than three clean edges after the start");
    const double period = (used.back() - used.front()) / static_cast<double>(used.size() - 1);

    // the last clean edge may have no noisy partner yet when the run ends
    if (!noisy.empty() && used.back() > noisy.back() + 0.25 * period) used.pop_back();

    std::vector<double> deviation;
    std::size_t first = noisy.size();
    std::size_t previous = noisy.size();
    for (double edge : used) {
        const auto upper = std::lower_bound(noisy.begin(), noisy.end(), edge);
        std::size_t nearest = static_cast<std::size_t>(upper - noisy.begin());
        if (nearest == noisy.size() || (nearest > 0 && edge - noisy[nearest - 1] < noisy[nearest] - edge)) --nearest;
        if (noisy.empty() || std::fabs(noisy[nearest] - edge) >= 0.25 * period || nearest == previous)
            throw NoiseError("edge deviation: no noisy edge within a quarter period of the clean edge at " +
                             std::to_string(edge * 1e9) + " ns");
        if (first == noisy.size()) first = nearest;
        previous = nearest;
        deviation.push_back(noisy[nearest] - edge);
    }
    if (previous - first + 1 != deviation.size()) throw NoiseError("edge deviation: the noisy run has an extra edge");
    return deviation;
}

VarianceGrowth variance_growth(const std::vector<double>& deviation, double period, int lags) {
    if (!(period > 0.0)) throw NoiseError("variance growth: period not positive");
    if (lags < 2) throw NoiseError("variance growth: fewer than two lags");
    // the variance at the longest lag should rest on ten or more independent stretches
    if (deviation.size() < static_cast<std::size_t>(10 * lags))
        throw NoiseError("variance growth: " + std::to_string(deviation.size()) + " edges for " +
                         std::to_string(lags) + " lags");
    VarianceGrowth growth;
    for (int lag = 1; lag <= lags; ++lag) {
        double sum = 0.0, square = 0.0;
        const std::size_t count = deviation.size() - static_cast<std::size_t>(lag);
        for (std::size_t n = 0; n < count; ++n) {
            const double change = deviation[n + lag] - deviation[n];
            sum += change;
            square += change * change;
        }
        const double mean = sum / count;
        growth.delay.push_back(lag * period);
        growth.variance.push_back(square / count - mean * mean);
    }
    return growth;
}

GrowthFit fit_growth(const VarianceGrowth& growth) {
    if (growth.delay.size() < 2 || growth.delay.size() != growth.variance.size())
        throw NoiseError("growth fit: need two or more delays");
    double w = 0.0, wx = 0.0, wxx = 0.0, wy = 0.0, wxy = 0.0;
    for (std::size_t k = 0; k < growth.delay.size(); ++k) {
        const double x = growth.delay[k];
        const double y = growth.variance[k];
        if (!(x > 0.0) || !std::isfinite(y)) throw NoiseError("growth fit: bad point");
        const double weight = 1.0 / (x * x);
        w += weight;
        wx += weight * x;
        wxx += weight * x * x;
        wy += weight * y;
        wxy += weight * x * y;
    }
    const double determinant = w * wxx - wx * wx;
    if (!(determinant > 0.0)) throw NoiseError("growth fit: delays do not differ");
    GrowthFit fit;
    fit.slope = (w * wxy - wx * wy) / determinant;
    fit.floor = (wy - fit.slope * wx) / w;
    if (!(fit.slope > 0.0)) throw NoiseError("growth fit: the timing variance does not grow");
    return fit;
}

// the timing error is a random walk of variance slope * delay, so the phase diffuses at
// d = (2 pi f0)^2 slope rad^2/s and has the one-sided density d / (2 pi^2 offset^2). The
// single-sideband L is half of that, f0^2 slope / offset^2. With the slope taken per cycle of
// delay instead of per second, the same line is the often quoted f0^3 c / offset^2.
double phase_noise_from_growth(double slope, double carrier, double offset) {
    if (!(slope > 0.0 && carrier > 0.0 && offset > 0.0)) throw NoiseError("phase noise from growth: bad input");
    return carrier * carrier * slope / (offset * offset);
}

}  // namespace velring::noise
