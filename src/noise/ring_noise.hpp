#pragma once

#include <string>
#include <vector>

namespace velring::noise {

// rising edges of v(clk_out) in a wrdata file of a transient
std::vector<double> clock_edges(const std::string& path, double threshold);

// noisy minus clean time of every clean edge from `from` on; each clean edge must find a noisy
// edge within a quarter period, or an edge was lost or gained
std::vector<double> edge_deviation(const std::vector<double>& clean, const std::vector<double>& noisy, double from);

// variance of the deviation's change over 1 to `lags` periods
struct VarianceGrowth {
    std::vector<double> delay;      // s
    std::vector<double> variance;   // s^2
};
VarianceGrowth variance_growth(const std::vector<double>& deviation, double period, int lags);

// variance = floor + slope delay, least squares weighted by 1 / delay^2
struct GrowthFit {
    double slope = 0.0;   // s^2 per s of delay
    double floor = 0.0;   // s^2, edge noise that does not accumulate
};
GrowthFit fit_growth(const VarianceGrowth& growth);

// single-sideband phase noise, linear, of a free-running oscillator at `carrier` whose timing
// variance grows by `slope` s^2 per s
double phase_noise_from_growth(double slope, double carrier, double offset);

}  // namespace velring::noise
