// ------------------------------------------------------------------
// logic.hpp  Stages, switch-level functions and timing arcs
// ------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "logic/arcs.hpp"
#include "logic/expression.hpp"
#include "logic/functions.hpp"
#include "logic/stages.hpp"
#include "logic/switch_level.hpp"
#include "netlist/netlist.hpp"

namespace oa {

struct CellLogic {
    std::string cell;
    Cell netlist;                          // the transistors the stages index
    std::vector<std::string> inputs;       // in port order
    std::vector<std::string> outputs;
    std::vector<Stage> stages;             // ordered from the cell inputs
    std::map<std::string, std::string> function;      // output -> Liberty expression
    std::map<std::string, std::string> three_state;   // output -> Liberty expression, if any
    std::vector<Arc> arcs;

    // Switch-level value of every node for one input vector
    std::map<std::string, Level> evaluate(const Assignment& inputs) const;
};

// Stages, functions and arcs of one cell. A loop between stages is refused as
// sequential, and X on an output is an error; both name the cell.
CellLogic analyse(const Cell& cell);

// Input pin levels, shared with the arcs
Levels input_levels(const CellLogic& logic, const Assignment& inputs);

// Rail of every stage output once a capacitance bench's pin has made its
// edge at one side state (true for VDD). Nodes at Z or X are left out, and so
// is an output pin, which the bench drives.
Assignment rails_after_edge(const CellLogic& logic, const std::string& pin, bool rises,
                            const Assignment& side);

}  // namespace oa
