// ------------------------------------------------------------------
// measure.hpp  Threshold crossings, delay and transition
// ------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "solver/thresholds.hpp"
#include "solver/transient.hpp"

namespace oa {

// First time at or after `after` where the samples pass `level` in the given
// direction, interpolated inside the step by a monotone cubic. No crossing is
// an error that names the label.
double crossing_time(const std::vector<double>& time, const std::vector<double>& value,
                     double level, bool rising, double after, const std::string& label);

struct EdgeTiming {
    double delay       = 0.0;   // s
    double transition  = 0.0;   // s
    double input_time  = 0.0;   // s, input threshold
    double output_time = 0.0;   // s, output threshold
};

// Input threshold to output threshold, and the output's time between its slew
// thresholds. Output crossings are searched from the start of the run, so a
// slow input can give a negative delay.
EdgeTiming measure_edge(const Waveforms& waves, const std::string& input, bool input_rises,
                        const std::string& output, bool output_rises, double vdd,
                        const SwitchThresholds& thresholds, const std::string& label);

// Level that the output reaches last among the output and slew thresholds
double last_threshold(const SwitchThresholds& thresholds, bool output_rises);

}  // namespace oa
