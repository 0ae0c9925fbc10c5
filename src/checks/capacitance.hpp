// ------------------------------------------------------------------
// capacitance.hpp  Pin capacitance against ngspice charge
// ------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <ostream>
#include <string>
#include <utility>
#include <vector>

#include "common/corners.hpp"
#include "common/spice_run.hpp"
#include "liberty/header.hpp"
#include "liberty/reader.hpp"
#include "logic/logic.hpp"
#include "netlist/netlist.hpp"
#include "solver/driver_edge.hpp"
#include "solver/pin_stage.hpp"
#include "solver/stimulus.hpp"

namespace oa::checks {

namespace fs = std::filesystem;

// ------------------------------------------------------------------
// Error rule
// ------------------------------------------------------------------

constexpr double kCapacitanceLimit    = 0.05;
constexpr double kChargeStepMove      = 0.002;
constexpr int    kChargeStepDoublings = 3;

struct CapacitanceError {
    double library = 0.0;   // F
    double spice   = 0.0;   // F
    double error   = 0.0;   // |library - spice| / spice
    bool   pass    = false;
};

CapacitanceError judge_capacitance(double library, double spice);

// Index of the largest relative error; the first on a tie
size_t worst_capacitance(const std::vector<CapacitanceError>& errors);

// ------------------------------------------------------------------
// Bench point
// ------------------------------------------------------------------

struct ChargePoint {
    double slew = 0.0;   // s, between the slew thresholds
    double load = 0.0;   // F, on every output
};

// First slew and first load entry of the header's delay template. A header
// not in ns and pF is an error.
ChargePoint charge_point(const LibertyHeader& header);

// Last load entry of the header's delay template, where the libraries write
// max_capacitance
double heavy_load(const LibertyHeader& header);

// ------------------------------------------------------------------
// ngspice benches
// ------------------------------------------------------------------

struct ChargeBench {
    std::string pin;
    bool rises = true;
    Assignment side;   // every other input
};

struct ChargeSettings {
    int step_divisor = 200;   // transient step is the run length over this
    int longer_runs  = 24;    // doublings of the run before a bench fails
    std::string deck_name;    // deck file stem; the cell name when empty
    bool swing_only  = false; // only the pins whose written figure is the swing
};

// Cell nets whose end slope decides that a bench has settled: the outputs
// and every inner channel net, in a fixed order
std::vector<std::string> settle_nets(const Cell& cell);

// Deck text rendered from spice/pin_charge.sp, one testbench per bench. A
// bench pin that is an output is driven by the source and carries no load.
// Bench n prints bN_charge, the integrator voltage (charge over 1 fF), and
// bN_sK_end and bN_sK_early, the level of settle net K at the end of the run
// and one settle window before.
std::string pin_charge_deck(const Cell& cell, const std::vector<std::string>& outputs,
                            const std::vector<ChargeBench>& benches, const Corner& corner,
                            const SwitchThresholds& thresholds, const ChargePoint& point,
                            double run_length, int step_divisor);

struct BenchReading {
    double charge  = 0.0;   // C delivered into the pin, negative on a falling edge
    double fastest = 0.0;   // V/s, largest end slope of the settle nets
    std::string fastest_net;
    std::map<std::string, double> end_levels;   // V, each settle net at the end
};

// First net of a bench's rails whose end level lies further than kRailShare
// of VDD from its rail, or empty when none does. A bench whose stage outputs
// are still off their rails is rerun longer, as the solver's pin bench is. A
// rail net that the reading lacks is an error.
std::string net_off_rail(const BenchReading& reading, const Assignment& rails, double vdd);

// Readings of bench_count benches with net_count settle nets each over a
// window of window_s. A missing or failed value is an error.
std::vector<BenchReading> read_bench_readings(const SpiceResult& result, size_t bench_count,
                                              const std::vector<std::string>& nets, double window_s);

struct CellCharges {
    std::map<std::string, double> rise;   // pin -> F, charge over swing
    std::map<std::string, double> fall;
    std::map<std::string, Assignment> side;
    double longest_run = 0.0;             // s
};

// Charge over swing of every input of a kit cell at its
// capacitance_side_state and of every three-state output at its
// driver_off_state, run until every settle net moves by less than
// 0.1% of VDD per ramp time. A bench still moving after the longer runs
// fails by name.
CellCharges ngspice_pin_charges(const std::string& cell, const Corner& corner,
                                const SwitchThresholds& thresholds, const ChargePoint& point,
                                const fs::path& folder, const ChargeSettings& settings = {});

// Largest relative move of any bench's charge when the step is halved from
// the longest settled run over step_divisor
double charge_step_move(const std::string& cell, const Corner& corner,
                        const SwitchThresholds& thresholds, const ChargePoint& point,
                        const fs::path& folder, int step_divisor = 200);

// ------------------------------------------------------------------
// Charge until the output has switched (Design, Section 9)
// ------------------------------------------------------------------

// The stage of the library's input edges: the edge driver into kEdgeFanout
// times the charge over swing of its input. Each input follows the library's edge at
// the slew of the output edge of its own direction in the round before, from
// the first slew of the template, until neither slew moves by more than
// kReferenceSlewMove. No settling within kReferenceRounds is an error.
constexpr double kReferenceSlewMove = 1e-3;
constexpr int    kReferenceRounds   = 12;

struct ReferenceStage {
    double rise_slew = 0.0;   // s, of the rising output edge
    double fall_slew = 0.0;   // s
    double load = 0.0;        // F, charge over swing of one input of the driver
    int rounds = 0;
};

// Slews of one round of spice/reference_stage.sp: the rising output from the
// falling input at fall_input_slew, the falling output from the rising input
ReferenceStage reference_round(const Corner& corner, const SwitchThresholds& thresholds, double input_capacitance,
                               double rise_input_slew, double fall_input_slew, const fs::path& folder,
                               const std::string& deck_name);

ReferenceStage ngspice_reference_stage(const Corner& corner, const SwitchThresholds& thresholds,
                                       double input_capacitance, double first_slew, const fs::path& folder);

// ------------------------------------------------------------------
// Centred input capacitance (Design, Section 9)
// ------------------------------------------------------------------

// True when a pin's written capacitance is centred in the stage of the input
// edges: an input whose first arc is combinational
bool centred_pin(const CellLogic& logic, const std::string& pin);

// One copy of the stage: the cell's pin with its side inputs held and `load`
// on every output, or with no pin a capacitor in its place
struct StageBench {
    std::string pin;
    bool node_rises = true;
    Assignment side;
    double load = 0.0;        // F
    double capacitor = 0.0;   // F
};

// Benches of every centred pin of a cell at its capacitance side state, with
// the outputs unloaded and at heavy_load, for a rising and a falling node
std::vector<StageBench> receiver_benches(const CellLogic& logic, double heavy_load);

// The check's ladder is coarser than the solver's, because each of its
// steps is an ngspice run of its own. Against steps 5% apart, no ngspice
// figure moved by more than 0.013% at tt_0p80V_25C.
constexpr double kCheckLadderRatio = 1.10;
constexpr double kCheckLadderLow   = 0.2;
constexpr double kCheckLadderHigh  = 10.0;

std::vector<double> check_ladder_capacitances(double input_capacitance);

// Benches of the check's capacitor ladder, rising then falling
std::vector<StageBench> ladder_benches(double input_capacitance);

// Deck text rendered from spice/pin_stage.sp with the reference stage's
// driver, slews and loads. cell is null when every bench is a capacitor.
// Bench n prints bN_delay, the driver's input threshold to the second
// driver's output threshold, and bN_last, when that output passes its last
// threshold.
std::string pin_stage_deck(const Cell* cell, const std::vector<StageBench>& benches, const Corner& corner,
                           const SwitchThresholds& thresholds, const ReferenceStage& reference, double stop,
                           int step_divisor);

struct StageRun {
    std::vector<double> delay;   // s, per bench
    std::vector<double> stops;   // s, per bench, of the run that gave its delay
    double stop = 0.0;           // s, the longest of them
};

// Delays of the benches, one deck each, run on the workers. A deck's
// time steps follow every bench in it, so one bench a deck keeps a figure
// the same whatever else is measured with it. Each deck starts at
// first_stop, or at its entry of `stops` when that is given, and runs twice
// as long while the second driver's output has not passed its last
// threshold, up to settings.longer_runs times. A non-positive delay fails
// by name.
StageRun ngspice_stage_delays(const Cell* cell, const std::vector<StageBench>& benches, const Corner& corner,
                              const SwitchThresholds& thresholds, const ReferenceStage& reference,
                              double first_stop, const fs::path& folder, const std::string& stem,
                              const ChargeSettings& settings, int workers,
                              const std::vector<double>* stops = nullptr);

// Run length of a stage deck before any doubling
double stage_run_length(const Corner& corner, const SwitchThresholds& thresholds, const ReferenceStage& reference);

// The capacitor ladder in ngspice
StageLadder ngspice_stage_ladder(const Corner& corner, const SwitchThresholds& thresholds,
                                 const ReferenceStage& reference, const fs::path& folder,
                                 const ChargeSettings& settings, int workers);

// Centred capacitance of every centred pin of a kit cell: the ladder's
// capacitance at the mean of its delays with the outputs unloaded and at
// heavy_load, per edge
CellCharges ngspice_centred_capacitances(const std::string& cell, const Corner& corner,
                                         const SwitchThresholds& thresholds, const ReferenceStage& reference,
                                         const StageLadder& ladder, double heavy_load, const fs::path& folder,
                                         const ChargeSettings& settings = {});

// Largest relative move of any centred capacitance of the cell when the step
// is halved. The cell's benches and the ladder steps around each of its
// figures run at both steps, at the length that the coarser step needed.
double centred_step_move(const std::string& cell, const Corner& corner, const SwitchThresholds& thresholds,
                         const ReferenceStage& reference, const StageLadder& ladder, double heavy_load,
                         const fs::path& folder, int step_divisor, int workers);

// ------------------------------------------------------------------
// Comparison
// ------------------------------------------------------------------

using PinKey = std::pair<std::string, std::string>;   // cell, pin

struct SpiceCapacitance {
    double rise = 0.0;   // F
    double fall = 0.0;
};

struct CapacitanceRow {
    std::string cell;
    std::string pin;
    std::string kind;   // rise_capacitance, fall_capacitance, capacitance
    CapacitanceError error;
};

struct CapacitanceReport {
    std::vector<CapacitanceRow> rows;
    size_t worst = 0;
    bool pass = false;
};

// Pins of a Liberty cell against the kit netlist's logic. An input on one
// side only, a three_state on one side only, an input or three-state output
// without capacitance, rise_capacitance or fall_capacitance, or another
// output with a capacitance is an error.
void match_pins(const LibraryTables& library, const CellData& cell, const CellLogic& logic);

// Inputs in file order, then the outputs that carry three_state
std::vector<std::string> charged_pins(const CellData& cell);

// Rise against the rising swing, fall against the falling swing and
// capacitance against their mean, for every charged pin of every cell
CapacitanceReport compare_capacitances(const LibraryTables& library,
                                       const std::map<PinKey, SpiceCapacitance>& spice);

// ------------------------------------------------------------------
// Check
// ------------------------------------------------------------------

// Prints every pin and the worst figure; 0 when every pin passes and the
// step check holds, 1 otherwise. An unreadable Liberty or a failed run throws.
int run_capacitance_check(const fs::path& liberty, const Corner& corner, std::ostream& out);

}  // namespace oa::checks
