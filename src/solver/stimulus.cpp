// ------------------------------------------------------------------
// stimulus.cpp  Arc stimulus, input edge and timing result
// ------------------------------------------------------------------
#include "solver/stimulus.hpp"

#include <algorithm>
#include <cmath>

#include "common/error.hpp"

namespace oa {

double ramp_time(double slew, const SwitchThresholds& thresholds) {
    if (!(thresholds.slew_low < thresholds.slew_high)) {
        throw Error("lower slew threshold is not below the upper one");
    }
    if (!(slew > 0.0) || !std::isfinite(slew)) throw Error("input slew must be positive");
    return slew / (thresholds.slew_high - thresholds.slew_low);
}

// ------------------------------------------------------------------
// Shapes
// ------------------------------------------------------------------

EdgeShape ramp_shape(const SwitchThresholds& thresholds) {
    const double span = thresholds.slew_high - thresholds.slew_low;
    if (!(span > 0.0)) throw Error("lower slew threshold is not below the upper one");
    return {{-thresholds.input / span, (1.0 - thresholds.input) / span}, {0.0, 1.0}};
}

EdgeShape edge_shape(const SwitchThresholds& thresholds, bool rises) {
    const EdgeShape& shape = rises ? thresholds.edges.rise : thresholds.edges.fall;
    return shape.empty() ? ramp_shape(thresholds) : shape;
}

double shape_time(const EdgeShape& shape, double share) {
    if (shape.time.size() < 2 || shape.share.size() != shape.time.size()) throw Error("edge shape has no points");
    if (!(share >= shape.share.front() && share <= shape.share.back())) {
        throw Error("share " + std::to_string(share) + " lies outside the edge shape");
    }
    auto upper = std::lower_bound(shape.share.begin(), shape.share.end(), share);
    std::size_t k = static_cast<std::size_t>(upper - shape.share.begin());
    if (k == 0) return shape.time.front();
    const double part = (share - shape.share[k - 1]) / (shape.share[k] - shape.share[k - 1]);
    return shape.time[k - 1] + part * (shape.time[k] - shape.time[k - 1]);
}

void check_edge_shape(const EdgeShape& shape, const SwitchThresholds& thresholds, const std::string& what) {
    if (shape.time.size() < 2 || shape.share.size() != shape.time.size()) {
        throw Error(what + ": an edge shape needs two or more points with one share each");
    }
    for (std::size_t k = 0; k < shape.time.size(); ++k) {
        if (!std::isfinite(shape.time[k]) || !std::isfinite(shape.share[k])) {
            throw Error(what + ": edge shape point " + std::to_string(k) + " is not finite");
        }
        if (k > 0 && !(shape.time[k] > shape.time[k - 1] && shape.share[k] > shape.share[k - 1])) {
            throw Error(what + ": edge shape times and shares must rise strictly (point " + std::to_string(k) + ")");
        }
    }
    if (shape.share.front() != 0.0 || shape.share.back() != 1.0) {
        throw Error(what + ": edge shape shares must run from 0 to 1");
    }

    // Times are in slews from the input threshold
    const double tolerance = 1e-4;
    const double middle = shape_time(shape, thresholds.input);
    const double span = shape_time(shape, thresholds.slew_high) - shape_time(shape, thresholds.slew_low);
    if (std::abs(middle) > tolerance || std::abs(span - 1.0) > tolerance) {
        throw Error(what + ": edge shape puts the input threshold at " + std::to_string(middle) +
                    " and the slew thresholds " + std::to_string(span) + " slews apart, not 0 and 1");
    }
}

double edge_time(double slew, const SwitchThresholds& thresholds, bool rises) {
    if (!(slew > 0.0) || !std::isfinite(slew)) throw Error("input slew must be positive");
    const EdgeShape shape = edge_shape(thresholds, rises);
    return (shape.time.back() - shape.time.front()) * slew;
}

Pwl input_edge(double vdd, bool rises, double slew, const SwitchThresholds& thresholds) {
    if (!(slew > 0.0) || !std::isfinite(slew)) throw Error("input slew must be positive");
    const EdgeShape shape = edge_shape(thresholds, rises);
    Pwl edge;
    for (std::size_t k = 0; k < shape.time.size(); ++k) {
        edge.time.push_back((shape.time[k] - shape.time.front()) * slew);
        edge.value.push_back(rises ? shape.share[k] * vdd : (1.0 - shape.share[k]) * vdd);
    }
    return edge;
}

// ------------------------------------------------------------------
// Recorded edges
// ------------------------------------------------------------------

namespace {

// Inner shares of a recorded edge, dense at both ends for the subthreshold tails
constexpr double kInnerShares[] = {0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4,  0.5,
                                   0.6,   0.7,   0.8,   0.9,  0.95, 0.98, 0.99, 0.995, 0.998, 0.999};

// First time at which the running greatest share reaches each share, linear
// within the interval that passes it
std::vector<double> first_times(const std::vector<double>& time, const std::vector<double>& volts, double vdd,
                                bool rises, const std::vector<double>& shares, const std::string& what) {
    if (time.size() < 2 || volts.size() != time.size()) throw Error(what + ": the recorded edge has no points");
    if (!(vdd > 0.0)) throw Error(what + ": supply must be positive");

    std::vector<double> greatest(time.size());
    for (std::size_t k = 0; k < time.size(); ++k) {
        const double share = rises ? volts[k] / vdd : 1.0 - volts[k] / vdd;
        greatest[k] = k == 0 ? share : std::max(greatest[k - 1], share);
    }

    std::vector<double> times;
    for (double share : shares) {
        auto found = std::lower_bound(greatest.begin(), greatest.end(), share);
        if (found == greatest.end()) {
            throw Error(what + ": the recorded edge does not reach " + std::to_string(100.0 * share) +
                        "% of the swing");
        }
        const std::size_t k = static_cast<std::size_t>(found - greatest.begin());
        if (k == 0) {
            throw Error(what + ": the recorded edge starts past " + std::to_string(100.0 * share) +
                        "% of the swing");
        }
        const double part = (share - greatest[k - 1]) / (greatest[k] - greatest[k - 1]);
        times.push_back(time[k - 1] + part * (time[k] - time[k - 1]));
    }
    return times;
}

}  // namespace

std::vector<double> shape_shares(const SwitchThresholds& thresholds) {
    std::vector<double> shares(std::begin(kInnerShares), std::end(kInnerShares));
    for (double mark : {thresholds.input, thresholds.slew_low, thresholds.slew_high}) {
        if (!(mark > kInnerShares[0] && mark < kInnerShares[std::size(kInnerShares) - 1])) {
            throw Error("threshold " + std::to_string(mark) + " lies outside the shares of a recorded edge");
        }
        shares.push_back(mark);
    }
    std::sort(shares.begin(), shares.end());
    shares.erase(std::unique(shares.begin(), shares.end(),
                             [](double a, double b) { return std::abs(a - b) < 1e-12; }),
                 shares.end());
    return shares;
}

EdgeShape recorded_shape(const std::vector<double>& time, const std::vector<double>& volts, double vdd,
                         bool rises, const SwitchThresholds& thresholds, const std::string& what) {
    const std::vector<double> shares = shape_shares(thresholds);
    const std::vector<double> times = first_times(time, volts, vdd, rises, shares, what);
    auto at = [&](double share) {
        for (std::size_t k = 0; k < shares.size(); ++k) {
            if (std::abs(shares[k] - share) < 1e-12) return times[k];
        }
        throw Error(what + ": no point at share " + std::to_string(share));
    };
    const double middle = at(thresholds.input);
    const double slew = at(thresholds.slew_high) - at(thresholds.slew_low);
    if (!(slew > 0.0)) throw Error(what + ": the slew thresholds of the recorded edge coincide");

    EdgeShape shape;
    for (std::size_t k = 0; k < shares.size(); ++k) {
        shape.time.push_back((times[k] - middle) / slew);
        shape.share.push_back(shares[k]);
    }
    for (std::size_t k = 1; k < shape.time.size(); ++k) {
        if (!(shape.time[k] > shape.time[k - 1])) {
            throw Error(what + ": the recorded edge passes two shares at one time; record it more finely");
        }
    }

    // Ends, one step out
    const std::size_t last = shape.time.size() - 1;
    shape.time.insert(shape.time.begin(), 2.0 * shape.time[0] - shape.time[1]);
    shape.share.insert(shape.share.begin(), 0.0);
    shape.time.push_back(2.0 * shape.time[last + 1] - shape.time[last]);
    shape.share.push_back(1.0);
    return shape;
}

double recorded_slew(const std::vector<double>& time, const std::vector<double>& volts, double vdd,
                     bool rises, const SwitchThresholds& thresholds, const std::string& what) {
    const std::vector<double> marks = {thresholds.slew_low, thresholds.slew_high};
    const std::vector<double> times = first_times(time, volts, vdd, rises, marks, what);
    return times[1] - times[0];
}

}  // namespace oa
