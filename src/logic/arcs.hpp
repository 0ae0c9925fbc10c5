// ------------------------------------------------------------------
// arcs.hpp  Timing arcs and their when conditions
// ------------------------------------------------------------------
#pragma once

#include <optional>
#include <set>
#include <string>
#include <vector>

#include "logic/switch_level.hpp"
#include "netlist/netlist.hpp"

namespace oa {

struct CellLogic;

enum class Sense { PositiveUnate, NegativeUnate, NonUnate };
enum class TimingType { Combinational, ThreeStateEnable, ThreeStateDisable };

std::string liberty_name(Sense sense);        // positive_unate, ...
std::string liberty_name(TimingType type);    // combinational, ...

// Sense of the disable arc from that of the enable arc; non_unate stays
Sense opposite(Sense sense);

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

// Inputs other than the arc's own, in port order
std::vector<std::string> side_inputs(const CellLogic& logic, const std::string& input);

// Switching nodes from which the output is reached while input toggles at one
// side state (every other input set)
std::set<std::string> path_nodes(const CellLogic& logic, const std::string& input,
                                 const std::string& output, const Assignment& side);

// Arcs from the truth table
void find_arcs(CellLogic& logic, const std::vector<Levels>& rows);

// Level of a three-state arc's input that drives the output: from the sense
// of an enable arc, and the opposite of a disable arc's. A combinational arc
// or a non_unate sense is an error.
bool enabling_level(TimingType type, Sense sense);

// Side state at which a three-state output's capacitance is taken: the
// enable input of its first three-state arc at its disabling level, every
// other input low. The output must be Z there.
Assignment driver_off_state(const CellLogic& logic, const std::string& output);

// The enable-gated output transistor of a three-state arc at one data side
// state: the one transistor that conducts on a path between the output and a
// rail while `input` is at its enabling level and is off at the other level.
// Its conductance defines the disable delay (Architecture, Section 6). No such
// transistor, or more than one, is an error naming the cell and state.
std::string enable_gated_transistor(const CellLogic& logic, const std::string& input,
                                    const std::string& output, const Assignment& side,
                                    bool enabling_level);

// The arc at which an input's capacitance is taken: its first arc that has a
// side state. An input with no arc is an error.
const Arc& capacitance_arc(const CellLogic& logic, const std::string& pin);

// Side state at which an input's capacitance is taken: the first side state
// of its first arc, other inputs low. An input with no arc is an error.
Assignment capacitance_side_state(const CellLogic& logic, const std::string& pin);

// Output whose switching ends an input's capacitance bench: the output of its
// capacitance arc, and whether it ends high after a rising edge. None when
// that arc is a three-state arc, whose disabling edge switches no output. A
// combinational output that does not switch both ways at the capacitance
// side state is an error.
struct CapacitanceOutput {
    std::string output;
    bool rises_on_rise = false;
};

std::optional<CapacitanceOutput> capacitance_output(const CellLogic& logic, const std::string& pin);

}  // namespace oa
