// ------------------------------------------------------------------
// characterise.hpp  Cells to Liberty at one corner
// ------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <filesystem>
#include <optional>
#include <string>
#include <vector>

#include "common/corners.hpp"
#include "common/plan.hpp"
#include "liberty/grid.hpp"
#include "liberty/header.hpp"
#include "liberty/model.hpp"
#include "liberty/writer.hpp"
#include "logic/logic.hpp"
#include "netlist/netlist.hpp"
#include "solver/driver_edge.hpp"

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
    std::vector<int> conditions;   // when condition of each side state, 0 in a group with when
};

// Groups of a cell's arcs: one per when condition, and for an arc with several
// conditions one more without when, the default group
std::vector<GroupPlan> plan_groups(const CellLogic& logic);

// Input edge that makes the output move in the given direction
bool input_rises_for(Sense sense, bool output_rises);

// Level of a three-state group's input that drives the output: from the sense
// of an enable group, and the opposite of a disable group's
bool enabling_level(const GroupPlan& group);

// The side states of a group that give one of its tables. A combinational
// table takes the states whose output edge it is; a three_state_enable table
// the data states whose enabled level it rises or falls to; a
// three_state_disable table the data states whose enabled level it leaves
// (cell_rise 0 to Z, cell_fall 1 to Z). None is an error naming the group.
std::vector<std::pair<Assignment, Sense>> table_states(const CellLogic& logic, const GroupPlan& group,
                                                      bool output_rises);

// Adds a three-state output's own capacitance to the load index of each of
// its tables, rise capacitance to cell_rise and rise_transition, fall
// capacitance to the others, so that the index is external load plus pin
// capacitance as OpenSTA loads the net (Architecture, Section 9)
void add_pin_capacitance(TimingGroup& group, double rise_capacitance, double fall_capacitance);

// Delay and transition of one edge at one point
struct EdgeValue {
    double delay = 0.0;
    double transition = 0.0;
};

// A group with when: the slowest side state, with that state's own transition
EdgeValue slowest(const std::vector<EdgeValue>& candidates);

// A default group: the delay of the slowest side state and the largest
// transition of them all. The slowest state's own transition would jump
// where the slowest state changes, which no grid resolves.
EdgeValue slowest_and_largest(const std::vector<EdgeValue>& candidates);

// The rule of the group: slowest_and_largest without when, else slowest
EdgeValue group_edge(const GroupPlan& group, const std::vector<EdgeValue>& candidates);

// ------------------------------------------------------------------
// Merged side states
// ------------------------------------------------------------------

// The side states merged into one when condition differ only in inputs that
// touch no path node. values[edge][point][state] holds each state's delay and
// transition in s at the four corners of the base grid, on both edges. Where
// every state lies within a tenth of the bound (0.5% or 0.2 ps) of the
// slowest in delay and transition at every point of both edges, only the
// state that is slowest at most points is kept (the first on a tie);
// otherwise every state is kept. A missing or non-finite result is an error.
std::vector<std::size_t> merged_states_kept(
    const std::vector<std::vector<std::vector<EdgeValue>>>& values);

// Largest transition of any table at its largest load
double largest_transition_at_largest_load(const std::vector<CellData>& cells);

// ------------------------------------------------------------------
// Open intervals and pending arc rows
// ------------------------------------------------------------------

// What becomes of one timing group after refinement
struct GroupOutcome {
    std::optional<TimingGroup> timing;   // empty when the group is left out
    std::vector<std::string> open;       // intervals open within the bound, described
    std::string miss;                    // worst miss beyond the bound, as miss_text gives it
    bool listed = false;                 // a pending row names the group
};

// Tables of a refined group, or none when an open interval misses beyond the
// specification's bound. The grid holds cell_rise, cell_fall, rise_transition
// and fall_transition in that order. A pending row naming a group that passes
// is stale and an error naming the row.
GroupOutcome judge_group(const GroupPlan& group, const std::string& key, const RefinedGrid& grid,
                         const BuildPlan& plan);

// Every arc row of the plan names a timing group of its cell, else an error
// naming the row
void check_arc_rows(const BuildPlan& plan);

// ------------------------------------------------------------------
// Corner
// ------------------------------------------------------------------

// Programs that must read every library
struct LibraryReaders {
    std::string opensta = "sta";
    std::string yosys   = "yosys";
};

// Writes the corner's library into the stage under its temporary name and has
// OpenSTA and Yosys read it with no error or warning
std::filesystem::path stage_library(LibraryStage& stage, const LibertyHeader& header, const Corner& corner,
                                    const std::vector<CellData>& cells, const InputEdges& edges,
                                    const LibraryReaders& readers = {});

struct CharacteriseResult {
    std::filesystem::path staged;              // temporary library, renamed when the stage publishes
    std::vector<CellData> cells;
    std::vector<std::string> open_intervals;   // open within the bound, by cell and group
    std::vector<std::string> left_out;         // beyond the bound and named by a pending row
    std::vector<std::string> rows_to_add;      // beyond the bound and named by no row
};

// Characterises the plan's cells at one corner and stages the corner's
// Liberty, read by OpenSTA and Yosys. Each timing group prints its lines as
// it ends.
CharacteriseResult characterise(const BuildPlan& plan, const Corner& corner, LibraryStage& stage,
                                int workers);

}  // namespace oa
