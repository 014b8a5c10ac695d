#include "phase_noise.hpp"

#include <algorithm>
#include <cmath>

namespace velring::noise {

namespace {

constexpr double pi = 3.14159265358979323846;

// least squares of y = a + b x + c step
struct StepFit {
    double offset;
    double period;
    double step;
};

StepFit fit_step(const std::vector<double>& index, const std::vector<double>& time, const std::vector<double>& step) {
    double m[3][4] = {};
    for (std::size_t k = 0; k < index.size(); ++k) {
        const double row[3] = {1.0, index[k], step[k]};
        for (int i = 0; i < 3; ++i) {
            for (int j = 0; j < 3; ++j) m[i][j] += row[i] * row[j];
            m[i][3] += row[i] * time[k];
        }
    }
    for (int column = 0; column < 3; ++column) {
        int pivot = column;
        for (int row = column + 1; row < 3; ++row)
            if (std::fabs(m[row][column]) > std::fabs(m[pivot][column])) pivot = row;
        if (std::fabs(m[pivot][column]) < 1e-30) throw NoiseError("kick fit: singular");
        for (int j = 0; j < 4; ++j) std::swap(m[column][j], m[pivot][j]);
        for (int row = 0; row < 3; ++row) {
            if (row == column) continue;
            const double factor = m[row][column] / m[column][column];
            for (int j = 0; j < 4; ++j) m[row][j] -= factor * m[column][j];
        }
    }
    return {m[0][3] / m[0][0], m[1][3] / m[1][1], m[2][3] / m[2][2]};
}

}  // namespace

std::vector<IsfSample> impulse_sensitivity(const std::vector<double>& edges, const std::vector<double>& kicks,
                                           double charge, double settle, double largest_gap) {
    if (kicks.empty()) throw NoiseError("impulse sensitivity: no kicks");
    if (!(std::fabs(charge) > 0.0)) throw NoiseError("impulse sensitivity: zero kick charge");
    for (std::size_t k = 1; k < edges.size(); ++k)
        if (!(edges[k] > edges[k - 1])) throw NoiseError("impulse sensitivity: edges out of order");
    for (std::size_t k = 1; k < kicks.size(); ++k)
        if (!(kicks[k] > kicks[k - 1])) throw NoiseError("impulse sensitivity: kicks out of order");

    // period from the clean edges before the first kick
    std::vector<double> periods;
    for (std::size_t k = 1; k < edges.size() && edges[k] < kicks.front(); ++k) periods.push_back(edges[k] - edges[k - 1]);
    if (periods.size() < 3) throw NoiseError("impulse sensitivity: fewer than four edges before the first kick");
    std::nth_element(periods.begin(), periods.begin() + periods.size() / 2, periods.end());
    const double period = periods[periods.size() / 2];

    std::vector<IsfSample> samples;
    for (std::size_t k = 0; k < kicks.size(); ++k) {
        const double from = k == 0 ? kicks[k] - 4.0 * period : kicks[k - 1] + settle * period;
        const double to = k + 1 < kicks.size() ? kicks[k + 1] : kicks[k] + 6.0 * period;
        std::vector<double> index;
        std::vector<double> time;
        std::vector<double> step;
        int before = 0;
        int after = 0;
        double last_before = -1.0;
        for (std::size_t e = 0; e < edges.size(); ++e) {
            const double t = edges[e];
            if (t > from && t < kicks[k]) {
                ++before;
                last_before = t;
                step.push_back(0.0);
            } else if (t > kicks[k] + settle * period && t < to) {
                ++after;
                step.push_back(1.0);
            } else {
                continue;
            }
            index.push_back(static_cast<double>(e));
            time.push_back(t);
        }
        if (before < 2 || after < 2)
            throw NoiseError("impulse sensitivity: kick " + std::to_string(k) + " has " + std::to_string(before) +
                             " edges before and " + std::to_string(after) + " after");
        const StepFit fit = fit_step(index, time, step);
        double phase = (kicks[k] - last_before) / fit.period;
        phase -= std::floor(phase);
        samples.push_back({phase, -2.0 * pi * fit.step / fit.period / charge});
    }
    std::sort(samples.begin(), samples.end(), [](const IsfSample& a, const IsfSample& b) { return a.phase < b.phase; });
    double gap = samples.front().phase + 1.0 - samples.back().phase;
    for (std::size_t k = 1; k < samples.size(); ++k) gap = std::max(gap, samples[k].phase - samples[k - 1].phase);
    if (samples.size() > 1 && gap > largest_gap)
        throw NoiseError("impulse sensitivity: the kicks leave " + std::to_string(gap) + " of the cycle unsampled");
    return samples;
}

double sensitivity_at(const std::vector<IsfSample>& samples, double phase) {
    if (samples.empty()) throw NoiseError("sensitivity: no samples");
    phase -= std::floor(phase);
    const auto upper = std::upper_bound(samples.begin(), samples.end(), phase,
                                        [](double value, const IsfSample& sample) { return value < sample.phase; });
    const IsfSample& high = upper == samples.end() ? samples.front() : *upper;
    const IsfSample& low = upper == samples.begin() ? samples.back() : *(upper - 1);
    double span = high.phase - low.phase;
    if (span <= 0.0) span += 1.0;
    double position = phase - low.phase;
    if (position < 0.0) position += 1.0;
    return low.sensitivity + (high.sensitivity - low.sensitivity) * position / span;
}

NoiseFit fit_white_flicker(const std::vector<double>& frequency, const std::vector<double>& density, double from,
                           double to) {
    if (frequency.size() != density.size()) throw NoiseError("noise fit: unequal columns");
    // minimise sum (a u + b v - 1)^2 with u = 1 / S, v = 1 / (f S)
    double uu = 0.0, uv = 0.0, vv = 0.0, u1 = 0.0, v1 = 0.0;
    int used = 0;
    for (std::size_t k = 0; k < frequency.size(); ++k) {
        if (frequency[k] < from || frequency[k] > to) continue;
        if (!(density[k] > 0.0) || !std::isfinite(density[k])) throw NoiseError("noise fit: density not positive");
        const double u = 1.0 / density[k];
        const double v = 1.0 / (frequency[k] * density[k]);
        uu += u * u;
        uv += u * v;
        vv += v * v;
        u1 += u;
        v1 += v;
        ++used;
    }
    if (used < 3) throw NoiseError("noise fit: fewer than three points in the band");
    const double determinant = uu * vv - uv * uv;
    NoiseFit fit;
    if (std::fabs(determinant) > 1e-12 * uu * vv) {
        fit.white = (u1 * vv - v1 * uv) / determinant;
        fit.flicker = (v1 * uu - u1 * uv) / determinant;
    }
    if (!(fit.white > 0.0 && fit.flicker >= 0.0)) {
        const double white = u1 / uu;
        const double flicker = v1 / vv;
        if (fit.white <= 0.0 && fit.flicker > 0.0) {
            fit = {0.0, flicker};
        } else if (fit.flicker < 0.0 && fit.white > 0.0) {
            fit = {white, 0.0};
        } else {
            // compare the two one-term fits
            double white_error = 0.0, flicker_error = 0.0;
            for (std::size_t k = 0; k < frequency.size(); ++k) {
                if (frequency[k] < from || frequency[k] > to) continue;
                white_error += std::pow(white / density[k] - 1.0, 2);
                flicker_error += std::pow(flicker / (frequency[k] * density[k]) - 1.0, 2);
            }
            fit = white_error <= flicker_error ? NoiseFit{white, 0.0} : NoiseFit{0.0, flicker};
        }
    }
    return fit;
}

double RingNoise::thermal_dbc(double offset) const {
    return nodes * white_term / (8.0 * pi * pi * offset * offset);
}

double RingNoise::flicker_dbc(double offset) const {
    return nodes * flicker_term / (8.0 * pi * pi * offset * offset * offset);
}

RingNoise ring_noise(const std::vector<NoiseFit>& currents, const std::vector<double>& sensitivity, int nodes) {
    if (currents.empty() || currents.size() != sensitivity.size())
        throw NoiseError("ring noise: need one sensitivity for each noise point");
    if (nodes < 1) throw NoiseError("ring noise: no nodes");
    double white = 0.0;
    double flicker = 0.0;
    for (std::size_t k = 0; k < currents.size(); ++k) {
        white += sensitivity[k] * sensitivity[k] * currents[k].white;
        flicker += sensitivity[k] * std::sqrt(currents[k].flicker);
    }
    const double count = static_cast<double>(currents.size());
    RingNoise noise;
    noise.white_term = white / count;
    noise.flicker_term = std::pow(flicker / count, 2);
    noise.nodes = nodes;
    return noise;
}

double phase_noise_from_frequency(double frequency_density, double offset) {
    return frequency_density / (2.0 * offset * offset);
}

double oscillator_shaping(const model::LoopGain& gain, double offset) {
    return std::norm(1.0 / (1.0 + model::open_loop(gain, offset)));
}

double vctrl_current_shaping(const model::LoopGain& gain, double offset) {
    if (!(gain.pump_current > 0.0)) throw NoiseError("shaping: pump current not positive");
    const std::complex<double> loop = model::open_loop(gain, offset);
    const std::complex<double> delay = std::exp(std::complex<double>(0.0, -2.0 * pi * offset * gain.sampling_delay));
    const std::complex<double> forward = loop * 2.0 * pi * static_cast<double>(gain.ratio) / (gain.pump_current * delay);
    return std::norm(forward / (1.0 + loop));
}

std::vector<double> offsets(double from, double to, int per_decade) {
    if (!(from > 0.0 && to > from && per_decade > 0)) throw NoiseError("offsets: bad range");
    const double decades = std::log10(to / from);
    const int steps = std::max(1, static_cast<int>(std::ceil(decades * per_decade - 1e-9)));
    std::vector<double> grid;
    for (int k = 0; k <= steps; ++k) grid.push_back(from * std::pow(to / from, static_cast<double>(k) / steps));
    grid.back() = to;
    return grid;
}

double spectrum_at(const std::vector<double>& frequency, const std::vector<double>& density, double at) {
    if (frequency.empty() || frequency.size() != density.size()) throw NoiseError("spectrum: empty or unequal columns");
    if (at <= frequency.front()) return density.front();
    if (at >= frequency.back()) return density.back();
    const auto upper = std::upper_bound(frequency.begin(), frequency.end(), at);
    const std::size_t k = static_cast<std::size_t>(upper - frequency.begin());
    const double low = density[k - 1];
    const double high = density[k];
    const double share = std::log(at / frequency[k - 1]) / std::log(frequency[k] / frequency[k - 1]);
    if (low > 0.0 && high > 0.0) return low * std::pow(high / low, share);
    return low + (high - low) * share;
}

double rms_jitter(const std::vector<double>& offset, const std::vector<double>& phase_noise, double carrier) {
    if (offset.size() < 2 || offset.size() != phase_noise.size()) throw NoiseError("jitter: need two or more points");
    if (!(carrier > 0.0)) throw NoiseError("jitter: carrier not positive");
    double integral = 0.0;
    for (std::size_t k = 1; k < offset.size(); ++k) {
        if (!(offset[k] > offset[k - 1] && offset[k - 1] > 0.0)) throw NoiseError("jitter: offsets must rise");
        if (phase_noise[k] < 0.0 || phase_noise[k - 1] < 0.0) throw NoiseError("jitter: negative phase noise");
        integral += 0.5 * (phase_noise[k] * offset[k] + phase_noise[k - 1] * offset[k - 1]) *
                    std::log(offset[k] / offset[k - 1]);
    }
    return std::sqrt(2.0 * integral) / (2.0 * pi * carrier);
}

double to_dbc(double linear) {
    return 10.0 * std::log10(std::max(linear, 1e-300));
}

}  // namespace velring::noise
