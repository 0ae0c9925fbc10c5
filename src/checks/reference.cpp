// ------------------------------------------------------------------
// reference.cpp  Direct ngspice arc runs on the kit netlist
// ------------------------------------------------------------------
#include "checks/reference.hpp"

#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>

#include "common/error.hpp"
#include "common/kit.hpp"
#include "common/spice_run.hpp"
#include "deck/deck.hpp"
#include "netlist/netlist.hpp"

namespace oa::checks {

std::string describe_point(const std::string& cell, const ArcPoint& point) {
    std::ostringstream text;
    text << cell << " " << point.stimulus.input << (point.stimulus.input_rises ? " rise" : " fall")
         << " -> " << point.stimulus.output << (point.stimulus.output_rises ? " rise" : " fall")
         << " slew " << point.slew << " s load " << point.load << " F side "
         << assignment_text(point.stimulus.side);
    return text.str();
}

// ------------------------------------------------------------------
// Library and run length
// ------------------------------------------------------------------

LibraryTables read_corner_library(const fs::path& liberty, const Corner& corner) {
    LibraryTables library = read_library_tables(liberty);
    if (std::abs(library.nom_voltage - corner.vdd) > 1e-9 ||
        std::abs(library.nom_temperature - corner.temp) > 1e-9) {
        throw Error(liberty.string() + ": nom_voltage and nom_temperature do not match corner " + corner.name);
    }
    return library;
}

// The settling term assumes a 20 kOhm driver at 1.2 V that weakens with the
// fourth power of the supply. It only sets the first try, reruns do the rest.
double first_run_length(const Corner& corner, double slew_s, double load_f) {
    if (!(corner.vdd > 0.0)) throw Error("corner " + corner.name + " has no supply");
    double resistance = 20e3 * std::pow(1.2 / corner.vdd, 4);
    double settle = 4.0 * resistance * (load_f + 5e-15);
    return 1.05 * slew_s / 0.6 + settle;
}

// ------------------------------------------------------------------
// Deck
// ------------------------------------------------------------------

DeckTiming deck_timing(const std::vector<double>& slews, const std::vector<double>& run_lengths,
                       const SwitchThresholds& thresholds, int step_divisor) {
    if (slews.empty() || run_lengths.size() != slews.size()) throw Error("one run length per bench is needed");
    if (step_divisor < 1) throw Error("step divisor must be positive");
    DeckTiming timing;
    for (size_t n = 0; n < slews.size(); ++n) {
        const double edge = longest_edge_time(slews[n], thresholds);
        const double length = std::max(run_lengths[n], 1.1 * (edge + edge / 20.0));
        timing.stop = std::max(timing.stop, length);
        timing.step = n == 0 ? length / step_divisor : std::min(timing.step, length / step_divisor);
    }
    return timing;
}

double longest_edge_time(double slew, const SwitchThresholds& thresholds) {
    return std::max(edge_time(slew, thresholds, true), edge_time(slew, thresholds, false));
}

double edge_start(double slew, const SwitchThresholds& thresholds, bool rises) {
    return edge_time(slew, thresholds, rises) / 20.0;
}

std::string edge_points(double vdd, bool rises, double slew, const SwitchThresholds& thresholds, double start) {
    const Pwl edge = input_edge(vdd, rises, slew, thresholds);
    std::string text = "0 " + spice_number(edge.value.front());
    for (std::size_t k = 0; k < edge.time.size(); ++k) {
        text += " " + spice_number(start + edge.time[k]) + " " + spice_number(edge.value[k]);
    }
    return text;
}

std::map<std::string, std::string> bench_values(const Cell& cell, size_t bench, const std::string& input,
                                                bool input_rises, const std::string& output,
                                                const Assignment& side, double slew, double load, double vdd,
                                                const SwitchThresholds& thresholds, const std::string& label) {
    const std::string index = std::to_string(bench);
    const double start = edge_start(slew, thresholds, input_rises);
    return {
        {"bench",        index},
        {"input_points", edge_points(vdd, input_rises, slew, thresholds, start)},
        {"nodes",       bench_instance_nodes(cell, cell_outputs(cell),
                                             {{input, "b" + index + "_in"}, {output, "b" + index + "_out"}},
                                             side, index, label)},
        {"cell",        cell.name},
        {"load",        spice_number(load)},
    };
}

std::map<std::string, std::string> measure_values(const ArcStimulus& stimulus, double vdd,
                                                  const SwitchThresholds& thresholds, double stop) {
    const double first = stimulus.output_rises ? thresholds.slew_low : thresholds.slew_high;
    const double second = stimulus.output_rises ? thresholds.slew_high : thresholds.slew_low;
    return {
        {"input_level",  spice_number(thresholds.input * vdd)},
        {"input_edge",   stimulus.input_rises ? "rise" : "fall"},
        {"output_level", spice_number(thresholds.output * vdd)},
        {"output_edge",  stimulus.output_rises ? "rise" : "fall"},
        {"first_level",  spice_number(first * vdd)},
        {"second_level", spice_number(second * vdd)},
        {"final_time",   spice_number(0.999 * stop)},
    };
}

ReferenceBenches reference_benches(const Cell& cell, const std::vector<ArcPoint>& points,
                                   const Corner& corner, const SwitchThresholds& thresholds,
                                   const std::vector<double>& run_lengths, int step_divisor,
                                   bool hold_output) {
    if (points.empty()) throw Error("reference deck for " + cell.name + " has no points");
    if (run_lengths.size() != points.size()) throw Error("one run length per point is needed");
    if (step_divisor < 1) throw Error("step divisor must be positive");

    fs::path template_path = spice_template("arc_reference.sp");
    DeckParts parts = split_template(template_path);
    const double vdd = corner.vdd;

    std::vector<double> slews;
    for (const auto& point : points) slews.push_back(point.slew);
    ReferenceBenches benches;
    benches.timing = deck_timing(slews, run_lengths, thresholds, step_divisor);

    for (size_t n = 0; n < points.size(); ++n) {
        const ArcPoint& point = points[n];
        const ArcStimulus& stimulus = point.stimulus;
        const std::string bench = std::to_string(n);

        std::map<std::string, std::string> values =
            bench_values(cell, n, stimulus.input, stimulus.input_rises, stimulus.output, stimulus.side, point.slew,
                         point.load, vdd, thresholds, describe_point(cell.name, point));
        values.merge(measure_values(stimulus, vdd, thresholds, benches.timing.stop));
        values["edge_start"] = spice_number(edge_start(point.slew, thresholds, stimulus.input_rises));
        values["initial"] = hold_output ? ".ic v(b" + bench + "_out)=" + spice_number(stimulus.output_rises ? 0.0 : vdd)
                                        : "";
        benches.text += render_text(parts.bench, template_path.string(), values);
    }
    return benches;
}

std::string reference_deck(const std::string& cell_name, const std::vector<ArcPoint>& points,
                           const Corner& corner, const SwitchThresholds& thresholds,
                           const std::vector<double>& run_lengths, int step_divisor,
                           bool hold_output) {
    fs::path template_path = spice_template("arc_reference.sp");
    DeckParts parts = split_template(template_path);
    Cell cell = read_spice_cell(kit::stdcell_spice(), cell_name);
    const ReferenceBenches benches =
        reference_benches(cell, points, corner, thresholds, run_lengths, step_divisor, hold_output);
    return assemble_deck(parts, template_path, corner, benches.text, benches.timing.step, benches.timing.stop);
}

// ------------------------------------------------------------------
// Runs
// ------------------------------------------------------------------

std::vector<ArcTiming> run_until_settled(std::vector<double> lengths, const std::vector<double>& ramps,
                                         const RefSettings& settings, const BatchRun& run_batch,
                                         const std::function<std::string(size_t)>& label,
                                         const std::string& unsettled) {
    if (ramps.size() != lengths.size()) throw Error("run lengths and ramps differ in count");
    std::vector<int> extensions(lengths.size(), 0);
    std::vector<bool> tightened(lengths.size(), false);
    std::vector<ArcTiming> timings(lengths.size());
    std::vector<size_t> pending(lengths.size());
    for (size_t n = 0; n < pending.size(); ++n) pending[n] = n;

    for (int attempt = 0; !pending.empty(); ++attempt) {
        std::vector<double> batch_lengths;
        for (size_t index : pending) batch_lengths.push_back(lengths[index]);
        const std::vector<BenchOutcome> outcomes = run_batch(pending, batch_lengths, attempt);
        if (outcomes.size() != pending.size()) throw Error(label(pending.front()) + ": benches missing from a run");

        std::vector<size_t> still_pending;
        for (size_t n = 0; n < pending.size(); ++n) {
            const size_t index = pending[n];
            const BenchOutcome& outcome = outcomes[n];

            // Not settled
            if (!outcome.settled) {
                if (++extensions[index] > settings.longer_runs) {
                    throw Error(label(index) + ": " + unsettled + " after " + std::to_string(settings.longer_runs) +
                                " longer runs");
                }
                lengths[index] *= 2.0;
                still_pending.push_back(index);
                continue;
            }

            // Loose run
            const double ramp = ramps[index];
            const double tight = std::max(2.0 * outcome.last, 1.1 * (ramp + ramp / 20.0));
            if (!tightened[index] && lengths[index] > 1.25 * tight) {
                tightened[index] = true;
                lengths[index] = tight;
                still_pending.push_back(index);
                continue;
            }
            timings[index] = outcome.timing;
        }
        pending = still_pending;
    }
    return timings;
}

BenchOutcome read_outcome(const SpiceResult& result, const std::set<std::string>& failed, size_t bench_index,
                          const std::string& cell, const ArcPoint& point, const Corner& corner) {
    const std::string bench = "b" + std::to_string(bench_index);
    const double before = spice_value(result, bench + "_before");
    const double after = spice_value(result, bench + "_after");

    // Wrong start level
    const double start_rail = point.stimulus.output_rises ? 0.0 : corner.vdd;
    if (std::abs(before - start_rail) > 0.1 * corner.vdd) {
        throw Error(describe_point(cell, point) + ": output starts at " + spice_number(before) +
                    " V, not at the rail the arc leaves");
    }

    BenchOutcome outcome;
    const double end_rail = point.stimulus.output_rises ? corner.vdd : 0.0;
    outcome.settled = !failed.count(bench + "_delay") && !failed.count(bench + "_transition") &&
                      !failed.count(bench + "_last") && std::abs(after - end_rail) <= 0.05 * corner.vdd;
    if (outcome.settled) {
        outcome.last = spice_value(result, bench + "_last");
        outcome.timing.delay = spice_value(result, bench + "_delay");
        outcome.timing.transition = spice_value(result, bench + "_transition");
        outcome.timing.output_rises = after > before;
    }
    return outcome;
}

namespace {

// One deck of arc benches, run until each output has settled
std::vector<ArcTiming> run_group(const std::string& cell, const std::vector<ArcPoint>& points,
                                 const Corner& corner, const SwitchThresholds& thresholds,
                                 const fs::path& folder, const RefSettings& settings,
                                 const std::string& deck_stem) {
    std::vector<double> lengths;
    std::vector<double> ramps;
    for (const auto& point : points) {
        lengths.push_back(first_run_length(corner, point.slew, point.load));
        ramps.push_back(edge_time(point.slew, thresholds, point.stimulus.input_rises));
    }

    auto run_batch = [&](const std::vector<size_t>& indexes, const std::vector<double>& batch_lengths, int attempt) {
        std::vector<ArcPoint> batch;
        for (size_t index : indexes) batch.push_back(points[index]);
        const std::string deck = settings.deck ? settings.deck(batch, batch_lengths)
                                               : reference_deck(cell, batch, corner, thresholds, batch_lengths,
                                                                settings.step_divisor, settings.hold_output);
        std::set<std::string> failed;
        const SpiceResult result =
            run_measures(folder, deck_stem + "_" + std::to_string(attempt) + ".sp", deck, failed);

        std::vector<BenchOutcome> outcomes;
        for (size_t n = 0; n < batch.size(); ++n) {
            outcomes.push_back(read_outcome(result, failed, n, cell, batch[n], corner));
        }
        return outcomes;
    };
    return run_until_settled(lengths, ramps, settings, run_batch,
                             [&](size_t index) { return describe_point(cell, points[index]); },
                             "output did not settle");
}

}  // namespace

std::vector<ArcTiming> ngspice_arcs(const std::string& cell, const std::vector<ArcPoint>& points,
                                    const Corner& corner, const SwitchThresholds& thresholds,
                                    const fs::path& folder, const RefSettings& settings) {
    if (settings.benches_per_run < 1) throw Error("benches_per_run must be positive");

    std::vector<size_t> order(points.size());
    for (size_t n = 0; n < order.size(); ++n) order[n] = n;
    std::stable_sort(order.begin(), order.end(), [&](size_t a, size_t b) {
        return first_run_length(corner, points[a].slew, points[a].load) <
               first_run_length(corner, points[b].slew, points[b].load);
    });

    // Decks hold points whose first run lengths are within a factor of two
    std::string stem = settings.deck_name.empty() ? cell : settings.deck_name;
    std::vector<std::vector<size_t>> groups;
    double group_length = 0.0;
    for (size_t index : order) {
        double length = first_run_length(corner, points[index].slew, points[index].load);
        if (groups.empty() || groups.back().size() >= static_cast<size_t>(settings.benches_per_run) ||
            length > 2.0 * group_length) {
            groups.emplace_back();
            group_length = length;
        }
        groups.back().push_back(index);
    }

    std::vector<ArcTiming> timings(points.size());
    for (size_t group = 0; group < groups.size(); ++group) {
        std::vector<ArcPoint> batch;
        for (size_t index : groups[group]) batch.push_back(points[index]);
        std::vector<ArcTiming> result = run_group(cell, batch, corner, thresholds, folder, settings,
                                                  stem + "_" + std::to_string(group));
        for (size_t n = 0; n < result.size(); ++n) timings[groups[group][n]] = result[n];
    }
    return timings;
}

ArcTiming ngspice_arc(const std::string& cell, const ArcStimulus& stimulus, const Corner& corner,
                      const SwitchThresholds& thresholds, double slew_s, double load_f,
                      const fs::path& folder, const RefSettings& settings) {
    return ngspice_arcs(cell, {ArcPoint{stimulus, slew_s, load_f}}, corner, thresholds, folder, settings)
        .front();
}

double step_halving_move(const std::string& cell, const std::vector<ArcPoint>& points,
                         const Corner& corner, const SwitchThresholds& thresholds,
                         const fs::path& folder, int step_divisor, bool hold_output) {
    RefSettings normal;
    normal.step_divisor = step_divisor;
    normal.hold_output = hold_output;
    RefSettings halved = normal;
    halved.step_divisor = 2 * step_divisor;
    std::string name = "divisor" + std::to_string(step_divisor);
    std::vector<ArcTiming> first = ngspice_arcs(cell, points, corner, thresholds, folder / name, normal);
    std::vector<ArcTiming> second = ngspice_arcs(cell, points, corner, thresholds, folder / (name + "_half"), halved);

    double worst = 0.0;
    for (size_t n = 0; n < points.size(); ++n) {
        if (first[n].delay == 0.0) throw Error(describe_point(cell, points[n]) + ": zero delay in the step check");
        worst = std::max(worst, std::abs(second[n].delay - first[n].delay) / std::abs(first[n].delay));
    }
    return worst;
}

}  // namespace oa::checks
