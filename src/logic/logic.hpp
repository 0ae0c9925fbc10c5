// ------------------------------------------------------------------
// logic.hpp  Stages, switch-level functions and timing arcs
// ------------------------------------------------------------------
#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

#include "logic/expression.hpp"
#include "netlist/netlist.hpp"

namespace oa {

enum class Level { Zero, One, Z, X };
enum class Sense { PositiveUnate, NegativeUnate, NonUnate };
enum class TimingType { Combinational, ThreeStateEnable, ThreeStateDisable };

std::string liberty_name(Sense sense);        // positive_unate, ...
std::string liberty_name(TimingType type);    // combinational, ...

// Channel-connected component, VDD and VSS as boundaries
struct Stage {
    std::vector<int> transistors;          // indices into Cell::transistors
    std::vector<std::string> inputs;       // nets on its gates
    std::vector<std::string> nodes;        // channel nets other than the supplies
    std::vector<std::string> outputs;      // nodes read by later stages or cell ports
};

// One when condition of an arc
struct WhenCondition {
    Assignment kept;                       // side inputs that touch a path node
    std::string liberty;                   // "!B&C"; empty when the arc needs none
    std::string sdf;                       // "B == 1'b0 && C == 1'b1"
    Sense sense = Sense::PositiveUnate;
    std::vector<Assignment> side_states;   // every full side state merged here
};

struct Arc {
    std::string input;                     // related_pin
    std::string output;
    TimingType type = TimingType::Combinational;
    Sense sense = Sense::PositiveUnate;    // union over the conditions
    std::vector<WhenCondition> conditions;
};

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

// Side state at which an input's capacitance is taken: the first side state
// of its first arc, other inputs low. An input with no arc is an error.
Assignment capacitance_side_state(const CellLogic& logic, const std::string& pin);

// Switching nodes from which the output is reached while input toggles at one
// side state (every other input set)
std::set<std::string> path_nodes(const CellLogic& logic, const std::string& input,
                                 const std::string& output, const Assignment& side);

}  // namespace oa
