#include "bands.hpp"

#include <cmath>

namespace velring::logicbench {

std::vector<int> expected_bands(const OscillatorSetup& setup, int n_code)
{
    if (!(std::isfinite(setup.band0) && std::isfinite(setup.step) && setup.step > 0.0 &&
          std::isfinite(setup.factor) && setup.factor > 0.0) ||
        n_code < 0 || n_code > 4) {
        throw std::invalid_argument("expected bands: unusable band table or n_code");
    }
    const double ratio = 2.0 * (n_code + 4);
    const double goal = ratio * 50e6;
    const double count = goal / 256.0;
    const auto distance = [&](int band) {
        return std::fabs(setup.factor * (setup.band0 + setup.step * band) - goal);
    };

    int best = 0;
    for (int band = 1; band < 64; ++band) {
        if (distance(band) < distance(best)) {
            best = band;
        }
    }
    std::vector<int> bands{best};
    for (int other : {best - 1, best + 1}) {
        if (other >= 0 && other <= 63 && distance(other) - distance(best) < 2.0 * count) {
            bands.push_back(other);
        }
    }
    return bands;
}

double first_edge_from(double from, double period)
{
    if (!(std::isfinite(from) && std::isfinite(period) && period > 0.0)) {
        throw std::invalid_argument("first edge: time or period is not usable");
    }
    return std::max(1.0, std::ceil(from / period - 1e-9)) * period;
}

}  // namespace velring::logicbench
