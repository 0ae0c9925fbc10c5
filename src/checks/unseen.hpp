// ------------------------------------------------------------------
// unseen.hpp  Liberty tables against ngspice between grid points
// ------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <functional>
#include <map>
#include <optional>
#include <ostream>
#include <string>
#include <vector>

#include "common/corners.hpp"
#include "liberty/reader.hpp"
#include "netlist/netlist.hpp"
#include "solver/stimulus.hpp"

namespace oa::checks {

namespace fs = std::filesystem;

// ------------------------------------------------------------------
// Error rule
// ------------------------------------------------------------------

constexpr double kRelativeLimit = 0.05;
constexpr double kAbsoluteLimit = 2e-12;   // s
constexpr double kStepMove      = 0.002;
constexpr int    kStepDoublings = 3;

struct PointError {
    double library = 0.0;   // s
    double spice = 0.0;     // s
    double error = 0.0;     // |library - spice|
    double allowed = 0.0;   // max(5% of |spice|, 2 ps)
    bool pass = false;

    double ratio() const { return error / allowed; }
};

PointError judge_point(double library, double spice);

// "   123.456" picoseconds, and a value in a printf format, for report lines
std::string format_ps(double seconds);
std::string format_value(double value, const char* format);

// Index of the point with the largest error over its allowance; the first on a tie
size_t worst_point(const std::vector<PointError>& errors);

// ------------------------------------------------------------------
// Reference of one table point
// ------------------------------------------------------------------

// ngspice result of each side state of an edge at one point, in the order of
// its states; none where a state has no result
using StateTimings = std::vector<std::optional<ArcTiming>>;

// Step rule: every deck of a kind runs at the step divisor and again at half
// that step. The divisor doubles by count until halving moves no delay by
// over 0.2%, because at 0.4 V one 200th of a settled run still moves some
// delays by 0.4%. The timings at the passing divisor are the check's.
struct StepResult {
    int divisor = 200;
    double move = 0.0;
    bool pass = false;
};

// Largest relative delay move between two runs of the same points. Runs of
// other lengths, a point with a delay in one run only, or a zero delay fail,
// naming the point.
double timing_move(const StateTimings& first, const StateTimings& second, const std::vector<std::string>& names);

// Runs run_at at 200 and each doubling of it, up to kStepDoublings, until the
// move to the next doubling passes; timings receives the run at the divisor
// returned, which is the last tried when none passes
StepResult stepped_run(const std::function<StateTimings(int)>& run_at, const std::vector<std::string>& names,
                       StateTimings& timings);

struct PointComparison {
    PointError delay;
    PointError transition;
    size_t delay_state = 0;        // slowest side state, the first on a tie
    size_t transition_state = 0;   // state whose transition is compared
};

// A group with when is compared with its slowest side state, delay and
// transition alike. A default group (no when) is compared with the delay of
// its slowest state and the largest transition of all its states, as it is
// written. A state without a result is an error.
PointComparison compare_point(double library_delay, double library_transition, const StateTimings& states,
                              bool default_group);

// ------------------------------------------------------------------
// Points and side states
// ------------------------------------------------------------------

// In the units of the table, SI in the check
struct TablePoint {
    double slew = 0.0;
    double load = 0.0;   // index value
};

// Three fixed points off the grid in both axes, the last in the last
// interval of both axes
std::vector<TablePoint> unseen_points(const TimingTable& table);

struct SideState {
    Assignment side;
    bool input_rises = true;
};

// Side states and input edges that move the output to the given edge, inside
// the when condition and the timing sense. A three_state_enable edge goes
// from Z to the output's level and a three_state_disable edge leaves it
// (cell_rise leaves 0); both tables of such a group share one input edge,
// rising when positive_unate. None is an error naming the arc.
std::vector<SideState> sensitising_states(const CellData& cell, const PinData& output,
                                          const TimingGroup& timing, bool output_rises);

// ------------------------------------------------------------------
// Check
// ------------------------------------------------------------------

// Prints every point and the worst figure; 0 when every point passes and the
// step checks hold, 1 otherwise. Each point is judged by compare_point.
// Three-state loads are the index less the pin's rise or fall capacitance,
// and disable edges compare the delay alone. An unreadable Liberty, a failed
// run or a state without a result throws.
int run_unseen_check(const fs::path& liberty, const Corner& corner, std::ostream& out);

}  // namespace oa::checks
