// ------------------------------------------------------------------
// pin_stage.hpp  Input capacitance in the stage of the input edges
// ------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "solver/arc_bench.hpp"
#include "solver/driver_edge.hpp"

namespace oa {

// ------------------------------------------------------------------
// Stage
// ------------------------------------------------------------------

// The edge driver on the corner's input edge drives a node that carries the
// pin under test, or a capacitor in its place, kStageNodeInputs charges over
// swing of the driver's input and a second driver, whose output carries
// kEdgeFanout of them. The node's fanout is four inputs, as in the edge
// derivation, so the driver's input edge is the one it gives itself.
constexpr double kStageNodeInputs = 2.0;

struct EdgeStage {
    const Cell* driver = nullptr;
    std::string input;                // the driver's input and output
    std::string output;
    double input_capacitance = 0.0;   // F, charge over swing of the driver's input
    double rise_slew = 0.0;           // s, the driver's own rising output edge
    double fall_slew = 0.0;           // s
};

// What the node carries besides its fixed load: a kit cell's pin with its
// side inputs held and `load` on every output, or a capacitor when cell is null
struct StageReceiver {
    const Cell* cell = nullptr;
    std::string pin;
    Assignment side;
    double load = 0.0;        // F, on every output of the cell
    double capacitor = 0.0;   // F, without a cell
};

// Delay from the driver's input threshold to the second driver's output
// threshold, for a node that rises (falling driver input) or falls. A bad
// stage or receiver, or an output that never passes its thresholds, fails
// by name.
double stage_delay(const EdgeStage& stage, const DeviceLookup& lookup, const BenchSettings& settings,
                   bool node_rises, const StageReceiver& receiver, const std::string& label);

// ------------------------------------------------------------------
// Capacitor ladder
// ------------------------------------------------------------------

// Capacitors kLadderRatio apart from kLadderLow to kLadderHigh times the
// driver's input capacitance
constexpr double kLadderRatio = 1.05;
constexpr double kLadderLow   = 0.1;
constexpr double kLadderHigh  = 20.0;

std::vector<double> ladder_capacitances(double input_capacitance, double ratio = kLadderRatio,
                                        double low = kLadderLow, double high = kLadderHigh);

struct StageLadder {
    std::vector<double> capacitance;   // F, rising
    std::vector<double> rise_delay;    // s, node rising
    std::vector<double> fall_delay;    // s, node falling
};

// Stage delays with each capacitor of the ladder, on `workers` threads
StageLadder stage_ladder(const EdgeStage& stage, const DeviceLookup& lookup, const BenchSettings& settings,
                         int workers, const std::string& label);

// Capacitance whose stage delay is `delay`, linear between ladder steps. A
// delay that does not rise with the capacitance, or one outside the ladder,
// is an error.
double ladder_capacitance(const std::vector<double>& capacitance, const std::vector<double>& delay,
                          double target, const std::string& label);

// ------------------------------------------------------------------
// Centred input capacitance (Design, Section 9)
// ------------------------------------------------------------------

// Stage delays of a pin with its outputs unloaded and at heavy_load, for a
// rising and a falling node
struct ReceiverDelays {
    double light_rise = 0.0;   // s
    double heavy_rise = 0.0;
    double light_fall = 0.0;
    double heavy_fall = 0.0;
};

ReceiverDelays receiver_delays(const Cell& cell, const DeviceLookup& lookup, const BenchSettings& settings,
                               const std::string& pin, const Assignment& side, const EdgeStage& stage,
                               double heavy_load, const std::string& label);

// The ladder's capacitance at the mean of the light and heavy delay of each
// edge
PinCapacitance centred_capacitance(const ReceiverDelays& delays, const StageLadder& ladder,
                                   const std::string& label);

}  // namespace oa
