// ------------------------------------------------------------------
// thresholds.hpp  Bench switching thresholds and input edge shapes
// ------------------------------------------------------------------
#pragma once

#include <vector>

namespace oa {

// Input edge in units of the table slew: the share of the swing made, rising
// from 0 to 1, against the time from the input threshold. The slew
// thresholds lie one slew apart. An empty shape is a straight ramp.
struct EdgeShape {
    std::vector<double> time;
    std::vector<double> share;

    bool empty() const { return time.empty(); }
};

struct InputEdges {
    EdgeShape rise;
    EdgeShape fall;
};

// Fractions of VDD
struct SwitchThresholds {
    double input     = 0.5;
    double output    = 0.5;
    double slew_low  = 0.2;
    double slew_high = 0.8;
    InputEdges edges;
};

}  // namespace oa
