// ------------------------------------------------------------------
// stages.hpp  Channel-connected stages of a cell
// ------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "netlist/netlist.hpp"

namespace oa {

// Channel-connected component, VDD and VSS as boundaries
struct Stage {
    std::vector<int> transistors;          // indices into Cell::transistors
    std::vector<std::string> inputs;       // nets on its gates
    std::vector<std::string> nodes;        // channel nets other than the supplies
    std::vector<std::string> outputs;      // nodes read by later stages or cell ports
};

// Stage building
std::vector<Stage> channel_components(const Cell& cell);

// Loops refused as sequential
std::vector<Stage> order_stages(const Cell& cell, const std::vector<Stage>& stages);

// Nodes read by a later stage or a port
void mark_stage_outputs(const Cell& cell, std::vector<Stage>& stages);

}  // namespace oa
