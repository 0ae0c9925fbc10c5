// ------------------------------------------------------------------
// stimulus.cpp  Arc stimulus, input ramp and timing result
// ------------------------------------------------------------------
#include "solver/stimulus.hpp"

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

Pwl input_ramp(double vdd, bool rises, double slew, const SwitchThresholds& thresholds) {
    const double length = ramp_time(slew, thresholds);
    return rises ? Pwl{{0.0, length}, {0.0, vdd}} : Pwl{{0.0, length}, {vdd, 0.0}};
}

}  // namespace oa
