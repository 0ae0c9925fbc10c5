// ------------------------------------------------------------------
// circuit.cpp  Piecewise-linear source values
// ------------------------------------------------------------------
#include "solver/circuit.hpp"

#include <algorithm>
#include <cmath>

#include "common/error.hpp"

namespace oa {

double Pwl::at(double t) const {
    if (time.empty() || time.size() != value.size()) {
        throw Error("PWL source needs equal, non-empty time and value lists");
    }
    for (size_t k = 1; k < time.size(); ++k) {
        if (!(time[k] >= time[k - 1])) throw Error("PWL source times must not decrease");
    }

    if (t <= time.front()) return value.front();
    if (t >= time.back()) return value.back();

    const size_t upper = static_cast<size_t>(std::upper_bound(time.begin(), time.end(), t) - time.begin());
    const size_t lower = upper - 1;
    const double span = time[upper] - time[lower];
    if (span <= 0.0) return value[upper];
    return value[lower] + (value[upper] - value[lower]) * (t - time[lower]) / span;
}

}  // namespace oa
