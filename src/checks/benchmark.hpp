// ------------------------------------------------------------------
// benchmark.hpp  Solver speed against batched ngspice
// ------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <filesystem>
#include <optional>
#include <ostream>
#include <string>
#include <vector>

#include "checks/reference.hpp"
#include "checks/unseen.hpp"
#include "common/corners.hpp"
#include "solver/stimulus.hpp"

namespace oa::checks {

namespace fs = std::filesystem;

// Analysis time of ngspice over that of the solver, on the same points
constexpr double kSpeedBudget = 20.0;

// ------------------------------------------------------------------
// Points and figures
// ------------------------------------------------------------------

// The four corners and the middle entry of a slew and load index, in its
// units. Fewer than three entries on an axis is an error.
std::vector<TablePoint> benchmark_points(const std::vector<double>& slews, const std::vector<double>& loads);

// ngspice analysis seconds over solver analysis seconds. Either figure not
// positive and finite is an error naming it.
double speed_ratio(double solver_seconds, double ngspice_seconds);

// Seconds on the one "Total analysis time (seconds) = X" line that
// "rusage time" prints at the end of a benchmark deck. A missing, repeated or
// garbled line is an error naming origin and the line, never a zero.
double analysis_seconds(const std::string& output, const std::string& origin);

// The bench that an ngspice output stopped in: the last "benchmark bench N"
// line before the first aborted analysis or error other than a failed
// measure. None when no such error or no bench line precedes it.
std::optional<std::size_t> stopped_bench(const std::string& output);

// ------------------------------------------------------------------
// Deck and runs
// ------------------------------------------------------------------

// Deck text rendered from spice/arc_benchmark.sp. The cell is placed once
// with every input on a source of its own, and a .control block sets the
// sources and the load of each point and runs its own transient, with a step
// of its run length over step_divisor. Bench n measures as the reference
// deck does. A cell with more than one output is an error.
std::string benchmark_deck(const std::string& cell, const std::vector<ArcPoint>& points,
                           const Corner& corner, const SwitchThresholds& thresholds,
                           const std::vector<double>& run_lengths, int step_divisor);

// One timed ngspice process
struct TimedRun {
    double analysis_seconds = 0.0;   // ngspice's own figure, elapsed time
    double process_seconds = 0.0;    // CPU time of the whole process
};

struct BatchResult {
    std::vector<ArcTiming> timings;
    std::vector<double> run_lengths;   // s, settled length of each point
    std::vector<TimedRun> runs;
    fs::path deck;
};

// Settles every point's run length with run_until_settled, one ngspice
// process per round, then runs every point at its settled length in one
// deck, `repeats` times. A point that stops an analysis or does not settle in
// a timed run is an error naming it. So is a run whose analysis time passes
// its process CPU time, because ngspice 45 reports elapsed time and such a
// run waited for its core.
BatchResult ngspice_batch(const std::string& cell, const std::vector<ArcPoint>& points,
                          const Corner& corner, const SwitchThresholds& thresholds,
                          const fs::path& folder, int repeats, const RefSettings& settings = {});

// ------------------------------------------------------------------
// Report
// ------------------------------------------------------------------

// Each pass times every point once; the fastest pass of each tool counts
struct SpeedFigures {
    std::string corner;
    std::size_t points = 0;
    std::vector<double> solver_passes;    // s, CPU time of the solver's analyses
    std::vector<double> ngspice_passes;   // s, ngspice's analysis time
    PointError worst;                     // largest delay difference over its allowance
    std::string worst_point;

    double solver_seconds() const;
    double ngspice_seconds() const;
    double ratio() const { return speed_ratio(solver_seconds(), ngspice_seconds()); }
};

// Smallest of a set of pass times; none is an error
double fastest(const std::vector<double>& passes);

// Per-corner lines of the benchmark. The ratio is printed beside the budget
// and does not decide the return of the command.
void print_speed(const SpeedFigures& figures, std::ostream& out);

}  // namespace oa::checks
