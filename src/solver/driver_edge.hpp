// ------------------------------------------------------------------
// driver_edge.hpp  Input edges of a self-driven cell
// ------------------------------------------------------------------
#pragma once

#include <string>

#include "solver/arc_bench.hpp"

namespace oa {

// Driver of the input edges, sg13g2_inv_1 into four of its own inputs
constexpr const char* kEdgeDriver       = "sg13g2_inv_1";
constexpr const char* kEdgeDriverInput  = "A";
constexpr const char* kEdgeDriverOutput = "Y";
constexpr double      kEdgeFanout       = 4.0;

struct DriverEdges {
    InputEdges edges;
    double rise_slew = 0.0;   // s, of the last rising output
    double fall_slew = 0.0;   // s, of the last falling output
    int rounds = 0;
};

constexpr int kDriverRounds = 12;
// Rounds differ by up to 0.0026 slews once settled, from the solver's steps
constexpr double kDriverShapeTolerance = 0.005;   // slews

// Edge shapes of `driver` driving `load` from `input` to `output` when its
// input is its own output edge. Each round runs a rising and a falling input
// with the shapes of the round before, from a straight ramp at first_slew,
// and the shapes are taken once no point moves by more than
// kDriverShapeTolerance between rounds. The driver must have one input.
DriverEdges derive_driver_edges(const Cell& driver, const std::string& input, const std::string& output,
                                const DeviceLookup& lookup, const BenchSettings& settings, double load,
                                double first_slew, const std::string& label);

}  // namespace oa
