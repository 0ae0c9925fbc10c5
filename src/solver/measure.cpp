// ------------------------------------------------------------------
// measure.cpp  Threshold crossings, delay and transition
// ------------------------------------------------------------------
#include "solver/measure.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

#include "common/error.hpp"

namespace oa {

namespace {

std::string format(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

// Slope at sample j from its neighbours, exact for a quadratic
double sample_slope(const std::vector<double>& time, const std::vector<double>& value, size_t j) {
    const size_t last = time.size() - 1;
    auto secant = [&](size_t k) {
        const double span = time[k + 1] - time[k];
        return span > 0.0 ? (value[k + 1] - value[k]) / span : 0.0;
    };
    if (last == 1) return secant(0);

    if (j == 0 || j == last) {
        const size_t near = j == 0 ? 0 : last - 1;
        const size_t far = j == 0 ? 1 : last - 2;
        const double h0 = time[near + 1] - time[near];
        const double h1 = time[far + 1] - time[far];
        if (h0 <= 0.0 || h1 <= 0.0) return secant(near);
        return ((2.0 * h0 + h1) * secant(near) - h0 * secant(far)) / (h0 + h1);
    }
    const double h0 = time[j] - time[j - 1];
    const double h1 = time[j + 1] - time[j];
    if (h0 <= 0.0 || h1 <= 0.0) return h0 > 0.0 ? secant(j - 1) : secant(j);
    return (h1 * secant(j - 1) + h0 * secant(j)) / (h0 + h1);
}

// Root of the monotone Hermite cubic on [time[k], time[k + 1]]
double interpolate_crossing(const std::vector<double>& time, const std::vector<double>& value,
                            size_t k, double level) {
    const double span = time[k + 1] - time[k];
    if (span <= 0.0) return time[k + 1];
    const double v0 = value[k];
    const double v1 = value[k + 1];
    const double secant = (v1 - v0) / span;
    double m0 = sample_slope(time, value, k);
    double m1 = sample_slope(time, value, k + 1);

    // Fritsch-Carlson limits keep the cubic monotone inside the step
    if (m0 * secant <= 0.0) m0 = 0.0;
    if (m1 * secant <= 0.0) m1 = 0.0;
    const double alpha = m0 / secant;
    const double beta = m1 / secant;
    const double size = alpha * alpha + beta * beta;
    if (size > 9.0) {
        const double scale = 3.0 / std::sqrt(size);
        m0 = scale * alpha * secant;
        m1 = scale * beta * secant;
    }

    auto cubic = [&](double s) {
        const double s2 = s * s;
        const double s3 = s2 * s;
        return (2 * s3 - 3 * s2 + 1) * v0 + (s3 - 2 * s2 + s) * span * m0 + (-2 * s3 + 3 * s2) * v1 +
               (s3 - s2) * span * m1;
    };
    const bool rising = v1 > v0;
    double low = 0.0;
    double high = 1.0;
    for (int halving = 0; halving < 60; ++halving) {
        const double middle = 0.5 * (low + high);
        const bool below = cubic(middle) < level;
        if (below == rising) {
            low = middle;
        } else {
            high = middle;
        }
    }
    return time[k] + 0.5 * (low + high) * span;
}

void check_thresholds(const SwitchThresholds& thresholds, double vdd, const std::string& label) {
    for (double fraction : {thresholds.input, thresholds.output, thresholds.slew_low, thresholds.slew_high}) {
        if (!(fraction > 0.0 && fraction < 1.0)) {
            throw Error(label + ": threshold " + format(fraction) + " is not inside (0, 1)");
        }
    }
    if (!(thresholds.slew_low < thresholds.slew_high)) {
        throw Error(label + ": lower slew threshold is not below the upper one");
    }
    if (!(vdd > 0.0)) throw Error(label + ": supply " + format(vdd) + " V is not positive");
}

}  // namespace

// ------------------------------------------------------------------
// Crossings
// ------------------------------------------------------------------
double crossing_time(const std::vector<double>& time, const std::vector<double>& value,
                     double level, bool rising, double after, const std::string& label) {
    if (time.size() < 2 || time.size() != value.size()) {
        throw Error(label + ": waveform needs two or more samples with one value each");
    }
    for (size_t k = 0; k < time.size(); ++k) {
        if (!std::isfinite(time[k]) || !std::isfinite(value[k])) {
            throw Error(label + ": waveform has a sample that is not finite");
        }
        if (k > 0 && time[k] < time[k - 1]) throw Error(label + ": waveform times decrease");
    }

    for (size_t k = 0; k + 1 < time.size(); ++k) {
        if (time[k + 1] < after) continue;
        const bool passes = rising ? value[k] < level && value[k + 1] >= level
                                   : value[k] > level && value[k + 1] <= level;
        if (!passes) continue;
        const double crossing = interpolate_crossing(time, value, k, level);
        if (crossing >= after) return crossing;
    }
    throw Error(label + ": no " + (rising ? "rising" : "falling") + " crossing of " + format(level) +
                " V after " + format(after) + " s");
}

double last_threshold(const SwitchThresholds& thresholds, bool output_rises) {
    const double low = std::min({thresholds.output, thresholds.slew_low, thresholds.slew_high});
    const double high = std::max({thresholds.output, thresholds.slew_low, thresholds.slew_high});
    return output_rises ? high : low;
}

// ------------------------------------------------------------------
// Delay and transition
// ------------------------------------------------------------------
EdgeTiming measure_edge(const Waveforms& waves, const std::string& input, bool input_rises,
                        const std::string& output, bool output_rises, double vdd,
                        const SwitchThresholds& thresholds, const std::string& label) {
    check_thresholds(thresholds, vdd, label);
    const std::vector<double>& time = waves.time;
    const std::vector<double>& input_wave = waves.net(input);
    const std::vector<double>& output_wave = waves.net(output);
    if (time.empty()) throw Error(label + ": empty waveforms");
    const double start = time.front();

    EdgeTiming timing;
    timing.input_time = crossing_time(time, input_wave, thresholds.input * vdd, input_rises, start,
                                      label + ", input " + input);
    timing.output_time = crossing_time(time, output_wave, thresholds.output * vdd, output_rises,
                                       start, label + ", output " + output);
    timing.delay = timing.output_time - timing.input_time;

    const double first = output_rises ? thresholds.slew_low : thresholds.slew_high;
    const double second = output_rises ? thresholds.slew_high : thresholds.slew_low;
    const double first_time = crossing_time(time, output_wave, first * vdd, output_rises, start,
                                            label + ", output " + output);
    const double second_time = crossing_time(time, output_wave, second * vdd, output_rises,
                                             first_time, label + ", output " + output);
    timing.transition = second_time - first_time;
    return timing;
}

}  // namespace oa
