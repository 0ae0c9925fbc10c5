// ------------------------------------------------------------------
// thresholds.hpp  Bench switching thresholds as supply fractions
// ------------------------------------------------------------------
#pragma once

namespace oa {

// Fractions of VDD
struct SwitchThresholds {
    double input     = 0.5;
    double output    = 0.5;
    double slew_low  = 0.2;
    double slew_high = 0.8;
};

}  // namespace oa
