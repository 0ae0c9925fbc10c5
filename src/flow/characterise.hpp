// ------------------------------------------------------------------
// characterise.hpp  Cells to Liberty at one corner
// ------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "common/corners.hpp"
#include "liberty/header.hpp"
#include "liberty/model.hpp"
#include "logic/logic.hpp"
#include "netlist/netlist.hpp"

namespace oa {

// One timing group to characterise: the side states it covers and, for each,
// the sense that maps an output edge to its input edge
struct GroupPlan {
    std::string related_pin;
    std::string output;
    TimingType type = TimingType::Combinational;
    Sense sense = Sense::PositiveUnate;
    std::string when;
    std::string sdf;
    std::vector<std::pair<Assignment, Sense>> side_states;
};

// Groups of a cell's arcs: one per when condition, and for an arc with several
// conditions one more without when that carries the slowest of them
std::vector<GroupPlan> plan_groups(const CellLogic& logic);

// Input edge that makes the output move in the given direction
bool input_rises_for(Sense sense, bool output_rises);

// The slowest of several side states, with that state's own transition
struct EdgeValue {
    double delay = 0.0;
    double transition = 0.0;
};
EdgeValue slowest(const std::vector<EdgeValue>& candidates);

// Largest transition of any table at its largest load
double largest_transition_at_largest_load(const std::vector<CellData>& cells);

struct CharacteriseResult {
    std::filesystem::path liberty;
    std::vector<CellData> cells;
    std::vector<std::string> open_intervals;   // refinement left open, by cell and group
};

// Characterises the cells at one corner and writes the corner's Liberty into
// folder. OpenSTA and Yosys must read the file with no error or warning.
CharacteriseResult characterise(const Corner& corner, const std::vector<std::string>& cells,
                                const std::filesystem::path& folder, int workers);

}  // namespace oa
