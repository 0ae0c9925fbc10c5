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

// True when a pin's written capacitance is the charge until its first arc's
// output has switched: an input whose first arc is combinational
bool switching_pin(const CellLogic& logic, const std::string& pin);

struct SwitchingBench {
    std::string pin;
    bool rises = true;
    Assignment side;            // every other input
    std::string output;
    bool output_rises = true;
    double slew = 0.0;          // s
};

// Benches of every switching pin of a cell: its capacitance side state, the
// output of its first arc and that output's direction after each edge, at the
// reference stage's slew of the pin's edge. An output that the logic does not
// switch both ways is an error.
std::vector<SwitchingBench> switching_benches(const CellLogic& logic, const ReferenceStage& reference);

// Deck text rendered from spice/pin_switching.sp. Bench n prints bN_start, the
// output level at time 0, and bN_charge, the integrator voltage (charge over
// 1 fF) when the output passes its far slew threshold.
std::string pin_switching_deck(const Cell& cell, const std::vector<std::string>& outputs,
                               const std::vector<SwitchingBench>& benches, const Corner& corner,
                               const SwitchThresholds& thresholds, double load, double stop, int step_divisor);

// Charge until the output has switched, over the swing, of every switching
// pin of a kit cell, each output loaded with the reference stage's load. A
// bench whose output does not pass its threshold is rerun at twice the length;
// past settings.longer_runs, an output that starts past its first slew
// threshold, or a charge the wrong way fails by name.
CellCharges ngspice_switching_charges(const std::string& cell, const Corner& corner,
                                      const SwitchThresholds& thresholds, const ReferenceStage& reference,
                                      const fs::path& folder, const ChargeSettings& settings = {});

// Largest relative move of any switching bench's charge when the step is
// halved, both runs at the longest length that ngspice_switching_charges took
double switching_step_move(const std::string& cell, const Corner& corner, const SwitchThresholds& thresholds,
                           const ReferenceStage& reference, const fs::path& folder, int step_divisor = 200);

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
