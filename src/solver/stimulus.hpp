// ------------------------------------------------------------------
// stimulus.hpp  Arc stimulus, input edge and timing result
// ------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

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

// ------------------------------------------------------------------
// Shaped input edges
// ------------------------------------------------------------------

// The straight ramp as a shape
EdgeShape ramp_shape(const SwitchThresholds& thresholds);

// The shape of that edge, the straight ramp when none is set
EdgeShape edge_shape(const SwitchThresholds& thresholds, bool rises);

// Fails unless the shape holds two or more finite points, shares rise
// strictly from 0 to 1, times rise strictly, the input threshold lies at time
// 0 and the slew thresholds one slew apart
void check_edge_shape(const EdgeShape& shape, const SwitchThresholds& thresholds, const std::string& what);

// Time of a share of the swing, linear between points
double shape_time(const EdgeShape& shape, double share);

// Full 0-100% time of the edge at `slew`
double edge_time(double slew, const SwitchThresholds& thresholds, bool rises);

// The edge at `slew` from t = 0
Pwl input_edge(double vdd, bool rises, double slew, const SwitchThresholds& thresholds);

// Shares at which a recorded edge is sampled: the listed ones and the
// thresholds, in order
std::vector<double> shape_shares(const SwitchThresholds& thresholds);

// Shape of a recorded edge at the shares of shape_shares. Each share is
// taken where the running greatest share first reaches it, so an early bump
// the wrong way or a later bounce moves no point. Shares 0 and 1 are placed
// one step before the first and after the last inner point. An edge that does
// not pass every inner share, or whose slew thresholds coincide, is an error.
EdgeShape recorded_shape(const std::vector<double>& time, const std::vector<double>& volts, double vdd,
                         bool rises, const SwitchThresholds& thresholds, const std::string& what);

// Slew of a recorded edge between its thresholds, in s
double recorded_slew(const std::vector<double>& time, const std::vector<double>& volts, double vdd,
                     bool rises, const SwitchThresholds& thresholds, const std::string& what);

}  // namespace oa
