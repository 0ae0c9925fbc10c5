// ------------------------------------------------------------------
// reference.hpp  Direct ngspice arc runs on the kit netlist
// ------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <functional>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "common/corners.hpp"
#include "common/spice_run.hpp"
#include "liberty/reader.hpp"
#include "netlist/netlist.hpp"
#include "solver/stimulus.hpp"

namespace oa::checks {

namespace fs = std::filesystem;

// ------------------------------------------------------------------
// Run settings
// ------------------------------------------------------------------

struct RefSettings {
    int step_divisor    = 200;   // transient step is the run length over this
    int longer_runs     = 6;     // reruns, each twice as long, before a point fails
    int benches_per_run = 12;
    std::string deck_name;       // deck file stem; the cell name when empty
    bool hold_output    = false;   // output held at the rail it leaves until t = 0

    // Deck of a batch of points and their run lengths; reference_deck when empty
    std::function<std::string(const std::vector<ArcPoint>&, const std::vector<double>&)> deck;
};

// "CELL A rise -> Y fall slew S s load L F side B=0 C=0", for messages
std::string describe_point(const std::string& cell, const ArcPoint& point);

// ------------------------------------------------------------------
// Library and run length
// ------------------------------------------------------------------

// Read-back of a written library whose nom_voltage and nom_temperature must
// be those of the corner
LibraryTables read_corner_library(const fs::path& liberty, const Corner& corner);

// First run length tried for a point; reruns extend it
double first_run_length(const Corner& corner, double slew_s, double load_f);

// Input edge of a deck: held at its first level until a twentieth of the
// edge's length, then the edge's points. The longer of the two edges at a
// slew sets run lengths.
double longest_edge_time(double slew, const SwitchThresholds& thresholds);
double edge_start(double slew, const SwitchThresholds& thresholds, bool rises);
std::string edge_points(double vdd, bool rises, double slew, const SwitchThresholds& thresholds, double start);

// Transient step and stop of a deck of benches. Each run is at least 1.1
// times its input edge and lead, and the step follows the shortest bench, so
// no bench gets fewer than the divisor's steps.
struct DeckTiming {
    double step = 0.0;   // s
    double stop = 0.0;   // s
};
DeckTiming deck_timing(const std::vector<double>& slews, const std::vector<double>& run_lengths,
                       const SwitchThresholds& thresholds, int step_divisor);

// Template values that every bench of a reference or disable deck carries:
// bench, the input edge, instance nodes with the driven input on bN_in and
// the output on bN_out, cell and load
std::map<std::string, std::string> bench_values(const Cell& cell, size_t bench, const std::string& input,
                                                bool input_rises, const std::string& output,
                                                const Assignment& side, double slew, double load, double vdd,
                                                const SwitchThresholds& thresholds, const std::string& label);

// Template values of a bench's delay and transition measures: input and
// output thresholds and edges, the two slew levels and the final time
std::map<std::string, std::string> measure_values(const ArcStimulus& stimulus, double vdd,
                                                  const SwitchThresholds& thresholds, double stop);

// Deck text for a set of points, one testbench each, rendered from
// spice/arc_reference.sp. Bench n measures bN_delay, bN_transition, the time
// of its last slew threshold bN_last and the output level before and after.
// With hold_output an .ic line starts each output at the rail its edge leaves,
// as a three_state_enable edge starts from Z.
std::string reference_deck(const std::string& cell, const std::vector<ArcPoint>& points,
                           const Corner& corner, const SwitchThresholds& thresholds,
                           const std::vector<double>& run_lengths, int step_divisor,
                           bool hold_output = false);

// The benches of reference_deck and the step and stop of their deck, for a
// deck template of another head and tail
struct ReferenceBenches {
    std::string text;
    DeckTiming timing;
};
ReferenceBenches reference_benches(const Cell& cell, const std::vector<ArcPoint>& points,
                                   const Corner& corner, const SwitchThresholds& thresholds,
                                   const std::vector<double>& run_lengths, int step_divisor,
                                   bool hold_output = false);

// ------------------------------------------------------------------
// Runs
// ------------------------------------------------------------------

// One bench of a deck run
struct BenchOutcome {
    bool settled = false;   // the bench saw its last crossing; else it is rerun twice as long
    double last = 0.0;      // s, time of that crossing
    ArcTiming timing;
};

// Outcome of bench bN of a finished deck from its measures bN_delay,
// bN_transition, bN_last, bN_before and bN_after. An output that does not
// start at the rail its edge leaves is an error naming the point.
BenchOutcome read_outcome(const SpiceResult& result, const std::set<std::string>& failed, size_t bench,
                          const std::string& cell, const ArcPoint& point, const Corner& corner);

// Runs one set of benches until each has settled. A bench that has not is
// rerun twice as long, and fails after settings.longer_runs such runs with
// `unsettled` in its message. A bench that settled well inside a long run is
// rerun once at twice its last crossing, because the step follows the run
// length and a loose run leaves too few steps on the edge (0.3% on a 1.2 V
// fall edge in a 3 ns run). run_batch takes the indexes of the benches still
// to run, their run lengths and the attempt number, and returns their
// outcomes in that order.
using BatchRun = std::function<std::vector<BenchOutcome>(const std::vector<size_t>& indexes,
                                                         const std::vector<double>& lengths, int attempt)>;
std::vector<ArcTiming> run_until_settled(std::vector<double> lengths, const std::vector<double>& ramps,
                                         const RefSettings& settings, const BatchRun& run_batch,
                                         const std::function<std::string(size_t)>& label,
                                         const std::string& unsettled);

ArcTiming ngspice_arc(const std::string& cell, const ArcStimulus& stimulus, const Corner& corner,
                      const SwitchThresholds& thresholds, double slew_s, double load_f,
                      const fs::path& folder, const RefSettings& settings = {});

// Runs the points in decks of settings.benches_per_run testbenches, in order,
// inside one folder. A point that never crosses its thresholds fails by name.
std::vector<ArcTiming> ngspice_arcs(const std::string& cell, const std::vector<ArcPoint>& points,
                                    const Corner& corner, const SwitchThresholds& thresholds,
                                    const fs::path& folder, const RefSettings& settings = {});

// Largest relative delay move when the transient step is halved from the
// run length over step_divisor
double step_halving_move(const std::string& cell, const std::vector<ArcPoint>& points,
                         const Corner& corner, const SwitchThresholds& thresholds,
                         const fs::path& folder, int step_divisor = 200, bool hold_output = false);

}  // namespace oa::checks
