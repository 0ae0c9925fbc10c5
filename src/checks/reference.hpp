// ------------------------------------------------------------------
// reference.hpp  Direct ngspice arc runs on the kit netlist
// ------------------------------------------------------------------
#pragma once

#include <filesystem>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "common/corners.hpp"
#include "common/spice_run.hpp"
#include "liberty/reader.hpp"
#include "netlist/netlist.hpp"

namespace oa::checks {

namespace fs = std::filesystem;

struct RefStimulus {
    std::string input;
    bool input_rises = true;
    std::string output;
    bool output_rises = false;             // expected edge, confirmed by the run
    std::map<std::string, bool> side;      // every other input pin
};

struct RefTiming {
    double delay = 0.0;        // s, input threshold to output threshold
    double transition = 0.0;   // s, between the slew thresholds
    bool output_rises = false;
};

struct RefPoint {
    RefStimulus stimulus;
    double slew = 0.0;         // s, table slew of the input
    double load = 0.0;         // F
};

// ------------------------------------------------------------------
// Run settings
// ------------------------------------------------------------------

struct RefSettings {
    int step_divisor    = 200;   // transient step is the run length over this
    int longer_runs     = 6;     // reruns, each twice as long, before a point fails
    int benches_per_run = 12;
    std::string deck_name;       // deck file stem; the cell name when empty
};

// ------------------------------------------------------------------
// Template parts
// ------------------------------------------------------------------

// Head, one testbench and tail of a deck template, cut at the lines
// "* bench begin" and "* bench end"
struct DeckParts {
    std::string head;
    std::string bench;
    std::string tail;
};

DeckParts split_template(const fs::path& path);

// Instance nodes in subcircuit port order. Supplies go to their rails, the
// named ports to their bench nodes and side inputs to a rail; an output not
// named is left open on a node of its own, and an input with no level fails.
std::string bench_instance_nodes(const Cell& cell, const std::vector<std::string>& outputs,
                                 const std::map<std::string, std::string>& named,
                                 const std::map<std::string, bool>& side, const std::string& bench,
                                 const std::string& label);

// Head with the corner's models, netlist, temperature and supply, then the
// benches, then the tail's transient step and stop
std::string assemble_deck(const DeckParts& parts, const fs::path& template_path,
                          const Corner& corner, double vdd, const std::string& benches,
                          double step, double stop);

// ------------------------------------------------------------------
// Library and levels
// ------------------------------------------------------------------

// Read-back of a written library whose nom_voltage and nom_temperature must
// be those of the corner
LibraryTables read_corner_library(const fs::path& liberty, const Corner& corner);

// Voltage of a threshold given in percent of the supply
double threshold_level(double percent, double vdd);

// Full 0-100% ramp time of an input whose table slew is slew_s
double ramp_time(const Thresholds& thresholds, bool input_rises, double slew_s);

// First run length tried for a point; reruns extend it
double first_run_length(const Corner& corner, double slew_s, double load_f);

// Deck text for a set of points, one testbench each, rendered from
// spice/arc_reference.sp. Bench n measures bN_delay, bN_transition, the time
// of its last slew threshold bN_last and the output level before and after.
std::string reference_deck(const std::string& cell, const std::vector<RefPoint>& points,
                           const Corner& corner, const Thresholds& thresholds,
                           const std::vector<double>& run_lengths, int step_divisor);

// ------------------------------------------------------------------
// Runs
// ------------------------------------------------------------------

// run_ngspice that keeps going when only measures failed: their names go to
// failed and the output is returned. Any other error is rethrown.
SpiceResult run_measures(const fs::path& folder, const std::string& deck_name,
                         const std::string& deck_text, std::set<std::string>& failed);

RefTiming ngspice_arc(const std::string& cell, const RefStimulus& stimulus, const Corner& corner,
                      const Thresholds& thresholds, double slew_s, double load_f,
                      const fs::path& folder, const RefSettings& settings = {});

// Runs the points in decks of settings.benches_per_run testbenches, in order,
// inside one folder. A point that never crosses its thresholds fails by name.
std::vector<RefTiming> ngspice_arcs(const std::string& cell, const std::vector<RefPoint>& points,
                                    const Corner& corner, const Thresholds& thresholds,
                                    const fs::path& folder, const RefSettings& settings = {});

// Largest relative delay move when the transient step is halved from the
// run length over step_divisor
double step_halving_move(const std::string& cell, const std::vector<RefPoint>& points,
                         const Corner& corner, const Thresholds& thresholds,
                         const fs::path& folder, int step_divisor = 200);

}  // namespace oa::checks
