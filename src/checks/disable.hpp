// ------------------------------------------------------------------
// disable.hpp  Disable delays against ngspice channel conductance
// ------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <ostream>
#include <string>
#include <vector>

#include "checks/reference.hpp"
#include "checks/unseen.hpp"
#include "common/corners.hpp"
#include "device/raw_file.hpp"
#include "liberty/reader.hpp"
#include "logic/logic.hpp"
#include "solver/arc_bench.hpp"

namespace oa::checks {

namespace fs = std::filesystem;

// ------------------------------------------------------------------
// Benches
// ------------------------------------------------------------------

struct DisablePoint {
    DisableStimulus stimulus;
    double slew = 0.0;   // s, table slew of the input
    double load = 0.0;   // F, external load
};

// Conductance vector of the enable-gated transistor of bench n, as ngspice
// names the PSP op variable (@n.xb0.xp2.nsg13_lv_pmos[gds]). A transistor
// that the cell lacks is an error naming both.
std::string conductance_vector(const Cell& cell, const std::string& transistor, size_t bench);

// Deck text for a set of points of one cell, one testbench each, rendered
// from spice/disable_reference.sp. The deck writes disable.raw.
std::string disable_deck(const std::string& cell, const std::vector<DisablePoint>& points,
                         const Corner& corner, const SwitchThresholds& thresholds,
                         const std::vector<double>& run_lengths, int step_divisor);

constexpr char kDisableRaw[] = "disable.raw";

struct DisableMeasure {
    bool crossed = false;   // the conductance fell to its target within the run
    double before = 0.0;    // S, conductance before the edge
    double off_time = 0.0;  // s from the start, when crossed
    double delay = 0.0;     // s, input threshold to off_time; negative when the gate leads
    double transition = 0.0;  // s, zero once the output is seen to hold its level
};

// One bench of a transient plot. A missing vector, an output that does not
// start at the level the stimulus names, a conductance that is not positive
// before the edge, or an output that passes its first slew threshold fails
// by label.
DisableMeasure measure_disable(const RawPlot& plot, size_t bench, const Cell& cell, const DisablePoint& point,
                               double vdd, const SwitchThresholds& thresholds, const std::string& label);

// Delays and transitions of the points, in decks of settings.benches_per_run testbenches run
// in order inside one folder. A conductance that has not fallen after
// settings.longer_runs doublings of the run fails by name.
std::vector<ArcTiming> ngspice_disables(const std::string& cell, const std::vector<DisablePoint>& points,
                                     const Corner& corner, const SwitchThresholds& thresholds,
                                     const fs::path& folder, const RefSettings& settings = {});

// Largest relative delay move when the step of run length / step_divisor is halved
double disable_step_move(const std::string& cell, const std::vector<DisablePoint>& points,
                         const Corner& corner, const SwitchThresholds& thresholds,
                         const fs::path& folder, int step_divisor);

// ------------------------------------------------------------------
// Edges
// ------------------------------------------------------------------

struct DisableState {
    Assignment side;
    bool input_rises = true;
    std::string transistor;   // enable-gated, named as in the cell
};

// Side states of one table of a three_state_disable group (cell_rise leaves
// 0, cell_fall leaves 1), each with its enable-gated transistor from the
// kit netlist's logic
std::vector<DisableState> disable_states(const CellData& cell, const PinData& output, const TimingGroup& timing,
                                         bool output_rises, const CellLogic& logic);

// Middle entry of both indexes
TablePoint middle_point(const TimingTable& table);

// Index value less the pin's own capacitance, all in F; not positive is an error
double external_load(double index, double pin_capacitance, const std::string& label);

// ------------------------------------------------------------------
// Check
// ------------------------------------------------------------------

// Every three_state_disable group of the library at the middle point of
// cell_rise and cell_fall. Prints every point and the worst figure; 0 when
// every point passes and the step check holds, 1 otherwise.
int run_disable_check(const fs::path& liberty, const Corner& corner, std::ostream& out);

}  // namespace oa::checks
