// ------------------------------------------------------------------
// stimulus.hpp  Arc stimulus, input ramp and timing result
// ------------------------------------------------------------------
#pragma once

#include <string>

#include "netlist/netlist.hpp"
#include "solver/circuit.hpp"
#include "solver/thresholds.hpp"

namespace oa {

// One edge of an arc at one side state. The output edge is the expected one,
// and a run whose output starts at the rail that edge ends on fails.
struct ArcStimulus {
    std::string input;
    bool input_rises = true;
    std::string output;
    bool output_rises = false;
    Assignment side;   // every other input, held
};

struct ArcPoint {
    ArcStimulus stimulus;
    double slew = 0.0;   // s, table slew of the input
    double load = 0.0;   // F
};

struct ArcTiming {
    double delay        = 0.0;   // s, input threshold to output threshold
    double transition   = 0.0;   // s, between the slew thresholds
    bool   output_rises = false;
};

// Full 0-100% time of a straight ramp whose time between the slew thresholds
// is `slew`
double ramp_time(double slew, const SwitchThresholds& thresholds);

// That ramp from t = 0
Pwl input_ramp(double vdd, bool rises, double slew, const SwitchThresholds& thresholds);

}  // namespace oa
