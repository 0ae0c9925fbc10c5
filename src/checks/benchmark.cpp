// ------------------------------------------------------------------
// benchmark.cpp  Solver speed against batched ngspice
// ------------------------------------------------------------------
#include "checks/benchmark.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <regex>
#include <set>
#include <sstream>

#include "common/error.hpp"
#include "common/files.hpp"
#include "common/kit.hpp"
#include "common/spice_run.hpp"
#include "deck/deck.hpp"
#include "netlist/netlist.hpp"

namespace oa::checks {

// ------------------------------------------------------------------
// Points and figures
// ------------------------------------------------------------------

std::vector<TablePoint> benchmark_points(const std::vector<double>& slews, const std::vector<double>& loads) {
    if (slews.size() < 3 || loads.size() < 3) {
        throw Error("benchmark points need at least three slew and three load entries, not " +
                    std::to_string(slews.size()) + " and " + std::to_string(loads.size()));
    }
    const double slew_middle = slews[slews.size() / 2];
    const double load_middle = loads[loads.size() / 2];
    return {
        {slews.front(), loads.front()},
        {slews.front(), loads.back()},
        {slews.back(),  loads.front()},
        {slews.back(),  loads.back()},
        {slew_middle,   load_middle},
    };
}

double speed_ratio(double solver_seconds, double ngspice_seconds) {
    if (!std::isfinite(solver_seconds) || !(solver_seconds > 0.0)) {
        throw Error("solver analysis time " + std::to_string(solver_seconds) + " s is not a positive time");
    }
    if (!std::isfinite(ngspice_seconds) || !(ngspice_seconds > 0.0)) {
        throw Error("ngspice analysis time " + std::to_string(ngspice_seconds) + " s is not a positive time");
    }
    return ngspice_seconds / solver_seconds;
}

double analysis_seconds(const std::string& output, const std::string& origin) {
    const std::string label = "Total analysis time (seconds)";
    const std::regex pattern("^\\s*Total analysis time \\(seconds\\)\\s*=\\s*(\\S+)\\s*$");
    std::istringstream lines(output);
    std::string line;
    std::vector<std::string> found;
    double seconds = 0.0;
    while (std::getline(lines, line)) {
        if (line.find(label) == std::string::npos) continue;
        found.push_back(line);
        std::smatch match;
        size_t used = 0;
        const std::string text = std::regex_search(line, match, pattern) ? match[1].str() : "";
        try {
            seconds = std::stod(text, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (text.empty() || used != text.size() || !std::isfinite(seconds) || seconds < 0.0) {
            throw Error(origin + ": garbled ngspice analysis time: " + line);
        }
    }
    if (found.empty()) throw Error(origin + ": ngspice printed no line \"" + label + " = ...\"");
    if (found.size() > 1) {
        throw Error(origin + ": ngspice printed \"" + label + "\" " + std::to_string(found.size()) +
                    " times, where the deck asks for it once");
    }
    return seconds;
}

std::optional<std::size_t> stopped_bench(const std::string& output) {
    const std::regex bench_line("^benchmark bench (\\d+)\\s*$");
    std::optional<std::size_t> current;
    std::istringstream lines(output);
    std::string line;
    while (std::getline(lines, line)) {
        std::smatch match;
        if (std::regex_search(line, match, bench_line)) {
            current = std::stoul(match[1].str());
            continue;
        }
        const bool measure = line.rfind("Error: measure", 0) == 0;
        const bool error = line.rfind("Error", 0) == 0 && !measure;
        if (error || line.find("aborted") != std::string::npos || line.find("Timestep too small") != std::string::npos) {
            return current;
        }
    }
    return std::nullopt;
}

// ------------------------------------------------------------------
// Deck
// ------------------------------------------------------------------

std::string benchmark_deck(const std::string& cell_name, const std::vector<ArcPoint>& points,
                           const Corner& corner, const SwitchThresholds& thresholds,
                           const std::vector<double>& run_lengths, int step_divisor) {
    if (points.empty()) throw Error("benchmark deck for " + cell_name + " has no points");
    if (run_lengths.size() != points.size()) throw Error("one run length per point is needed");

    const fs::path template_path = spice_template("arc_benchmark.sp");
    const std::string origin = template_path.string();
    const DeckParts whole = split_template(template_path);
    const DeckParts head = split_text(whole.head, origin, "source");
    const DeckParts bench = split_text(whole.bench, origin, "level");

    const Cell cell = read_spice_cell(kit::stdcell_spice(), cell_name);
    const std::vector<std::string> inputs = cell_inputs(cell);
    const std::vector<std::string> outputs = cell_outputs(cell);
    if (outputs.size() != 1) {
        throw Error(cell_name + " has " + std::to_string(outputs.size()) +
                    " outputs; the benchmark deck loads exactly one");
    }
    const std::string output_node = "out_" + outputs.front();
    std::map<std::string, std::string> named = {{outputs.front(), output_node}};
    for (const auto& pin : inputs) named[pin] = "in_" + pin;

    // Cell and sources
    std::map<std::string, std::string> head_values = corner_values(corner);
    head_values["nodes"] = bench_instance_nodes(cell, outputs, named, {}, "", cell_name + " benchmark");
    head_values["cell"] = cell_name;
    head_values["output"] = output_node;
    std::string sources;
    for (const auto& pin : inputs) sources += render_text(head.bench, origin, {{"pin", pin}});
    std::string deck = render_text(head.head, origin, head_values) + sources;
    deck += render_text(head.tail, origin, {});

    // Points
    const double vdd = corner.vdd;
    for (size_t n = 0; n < points.size(); ++n) {
        const ArcPoint& point = points[n];
        const ArcStimulus& stimulus = point.stimulus;
        const std::string label = describe_point(cell_name, point);
        if (named.count(stimulus.input) == 0 || stimulus.input == outputs.front()) {
            throw Error(label + ": " + stimulus.input + " is not an input of " + cell_name);
        }
        if (stimulus.output != outputs.front()) throw Error(label + ": " + stimulus.output + " is not the output");
        const DeckTiming timing = deck_timing({point.slew}, {run_lengths[n]}, thresholds, step_divisor);

        // Input edge, and every side input checked to have a level
        const std::map<std::string, std::string> edge =
            bench_values(cell, n, stimulus.input, stimulus.input_rises, stimulus.output, stimulus.side, point.slew,
                         point.load, vdd, thresholds, label);

        std::string levels;
        for (const auto& pin : inputs) {
            std::string points = edge.at("input_points");
            if (pin != stimulus.input) {
                const std::string level = spice_number(stimulus.side.at(pin) ? vdd : 0.0);
                points = "0 " + level + " 1 " + level;
            }
            levels += render_text(bench.bench, origin, {{"pin", pin}, {"points", points}});
        }

        std::map<std::string, std::string> values = measure_values(stimulus, vdd, thresholds, timing.stop);
        values.insert({
            {"bench",      edge.at("bench")},
            {"load",       edge.at("load")},
            {"step",       spice_number(timing.step)},
            {"stop",       spice_number(timing.stop)},
            {"input",      named.at(stimulus.input)},
            {"output",     output_node},
            {"edge_start", spice_number(edge_start(point.slew, thresholds, stimulus.input_rises))},
        });
        deck += render_text(bench.head, origin, {{"bench", edge.at("bench")}}) + levels +
                render_text(bench.tail, origin, values);
    }
    return deck + render_text(whole.tail, origin, {});
}

// ------------------------------------------------------------------
// Runs
// ------------------------------------------------------------------

namespace {

struct PointsRun {
    SpiceResult result;
    std::set<std::string> failed;   // measures that found no crossing
    fs::path deck;
};

// A stopped analysis is named by its point, because the run's own message
// names the deck only
PointsRun run_points(const std::string& cell, const std::vector<ArcPoint>& points, const Corner& corner,
                     const SwitchThresholds& thresholds, const std::vector<double>& lengths, int step_divisor,
                     const fs::path& folder, const std::string& deck_name) {
    PointsRun run;
    run.deck = folder / deck_name;
    const std::string deck = benchmark_deck(cell, points, corner, thresholds, lengths, step_divisor);
    try {
        run.result = run_measures(folder, deck_name, deck, run.failed);
    } catch (const Error& error) {
        const fs::path output = spice_output(folder, deck_name);
        if (fs::exists(output)) {
            const std::optional<std::size_t> bench = stopped_bench(read_whole_file(output, "ngspice output"));
            if (bench && *bench < points.size()) {
                throw Error(describe_point(cell, points[*bench]) + ": ngspice stopped on this point: " + error.what());
            }
        }
        throw;
    }
    return run;
}

}  // namespace

BatchResult ngspice_batch(const std::string& cell, const std::vector<ArcPoint>& points,
                          const Corner& corner, const SwitchThresholds& thresholds,
                          const fs::path& folder, int repeats, const RefSettings& settings) {
    if (points.empty()) throw Error("no benchmark points for " + cell);
    if (repeats < 1) throw Error("the benchmark needs at least one timed run");
    std::vector<double> lengths;
    std::vector<double> ramps;
    for (const auto& point : points) {
        lengths.push_back(first_run_length(corner, point.slew, point.load));
        ramps.push_back(edge_time(point.slew, thresholds, point.stimulus.input_rises));
    }
    auto label = [&](size_t index) { return describe_point(cell, points[index]); };

    // Settling rounds, not timed
    BatchResult batch;
    batch.run_lengths.assign(points.size(), 0.0);
    auto run_batch = [&](const std::vector<size_t>& indexes, const std::vector<double>& batch_lengths, int attempt) {
        std::vector<ArcPoint> subset;
        for (size_t index : indexes) subset.push_back(points[index]);
        const PointsRun run = run_points(cell, subset, corner, thresholds, batch_lengths, settings.step_divisor,
                                         folder, "settle_" + std::to_string(attempt) + ".sp");
        std::vector<BenchOutcome> outcomes;
        for (size_t n = 0; n < subset.size(); ++n) {
            outcomes.push_back(read_outcome(run.result, run.failed, n, cell, subset[n], corner));
            batch.run_lengths[indexes[n]] = batch_lengths[n];
        }
        return outcomes;
    };
    run_until_settled(lengths, ramps, settings, run_batch, label, "output did not settle");

    // Timed runs of every point at its settled length
    for (int repeat = 0; repeat < repeats; ++repeat) {
        const std::string deck_name = "timed_" + std::to_string(repeat) + ".sp";
        const PointsRun run = run_points(cell, points, corner, thresholds, batch.run_lengths, settings.step_divisor,
                                         folder, deck_name);
        std::vector<ArcTiming> timings;
        for (size_t n = 0; n < points.size(); ++n) {
            const BenchOutcome outcome = read_outcome(run.result, run.failed, n, cell, points[n], corner);
            if (!outcome.settled) throw Error(label(n) + ": output did not settle in the timed ngspice run");
            timings.push_back(outcome.timing);
        }
        if (repeat == 0) batch.timings = timings;

        TimedRun timed;
        timed.analysis_seconds = analysis_seconds(run.result.output, spice_output(folder, deck_name).string());
        timed.process_seconds = run.result.cpu_seconds;
        if (timed.analysis_seconds > timed.process_seconds) {
            throw Error(run.deck.string() + ": ngspice analysis time " + format_value(timed.analysis_seconds, "%.3f") +
                        " s passes the CPU time of its whole process, " + format_value(timed.process_seconds, "%.3f") +
                        " s, so it waited for its core and the figure is void");
        }
        batch.runs.push_back(timed);
        batch.deck = run.deck;
    }
    return batch;
}

// ------------------------------------------------------------------
// Report
// ------------------------------------------------------------------

double fastest(const std::vector<double>& passes) {
    if (passes.empty()) throw Error("no timed pass to take the fastest of");
    return *std::min_element(passes.begin(), passes.end());
}

double SpeedFigures::solver_seconds() const { return fastest(solver_passes); }
double SpeedFigures::ngspice_seconds() const { return fastest(ngspice_passes); }

namespace {

std::string pass_list(const std::vector<double>& passes) {
    std::string text;
    for (double seconds : passes) text += (text.empty() ? "" : " ") + format_value(seconds, "%.3f");
    return text;
}

}  // namespace

void print_speed(const SpeedFigures& figures, std::ostream& out) {
    const double ratio = figures.ratio();
    const std::string head = "benchmark " + figures.corner + ": ";
    out << head << "points                  " << figures.points << "\n";
    out << head << "solver analysis CPU     " << format_value(figures.solver_seconds(), "%9.3f")
        << " s, fastest of " << pass_list(figures.solver_passes) << "\n";
    out << head << "ngspice analysis        " << format_value(figures.ngspice_seconds(), "%9.3f")
        << " s, fastest of " << pass_list(figures.ngspice_passes) << "\n";
    out << head << "ratio                   " << format_value(ratio, "%9.2f") << "   budget at least "
        << format_value(kSpeedBudget, "%.0f") << ", " << (ratio >= kSpeedBudget ? "met" : "NOT met") << "\n";
    out << head << "worst delay difference  " << format_value(figures.worst.error * 1e12, "%9.3f") << " ps ("
        << format_value(100.0 * figures.worst.error / std::abs(figures.worst.spice), "%.2f") << "% of ngspice) at "
        << figures.worst_point << "\n";
}

}  // namespace oa::checks
