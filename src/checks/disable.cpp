// ------------------------------------------------------------------
// disable.cpp  Disable delays against ngspice channel conductance
// ------------------------------------------------------------------
#include "checks/disable.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <map>
#include <sstream>

#include "common/error.hpp"
#include "common/kit.hpp"
#include "common/spice_run.hpp"
#include "common/workers.hpp"
#include "deck/deck.hpp"
#include "liberty/table.hpp"
#include "solver/measure.hpp"

namespace oa::checks {

namespace {

std::string describe(const std::string& cell, const DisablePoint& point) {
    std::ostringstream text;
    text << cell << " " << point.stimulus.input << (point.stimulus.input_rises ? " rise" : " fall") << " -> "
         << point.stimulus.output << (point.stimulus.output_high ? " 1 to Z" : " 0 to Z") << " slew " << point.slew
         << " s load " << point.load << " F side " << assignment_text(point.stimulus.side) << " by "
         << point.stimulus.transistor;
    return text.str();
}

std::string lower(std::string text) {
    for (auto& character : text) character = static_cast<char>(std::tolower(static_cast<unsigned char>(character)));
    return text;
}

// Linear value of a sampled trace at time t inside the run
double value_at(const std::vector<double>& time, const std::vector<double>& trace, double t) {
    if (time.empty() || t < time.front() || t > time.back()) throw Error("time outside the run");
    auto upper = std::lower_bound(time.begin(), time.end(), t);
    size_t k = static_cast<size_t>(upper - time.begin());
    if (k == 0) return trace[0];
    const double span = time[k] - time[k - 1];
    const double share = span > 0.0 ? (t - time[k - 1]) / span : 1.0;
    return trace[k - 1] + share * (trace[k] - trace[k - 1]);
}

std::vector<double> column(const RawPlot& plot, const std::string& vector, const std::string& label) {
    size_t index = 0;
    try {
        index = plot.index(vector);
    } catch (const Error&) {
        throw Error(label + ": ngspice wrote no vector " + vector);
    }
    std::vector<double> values(plot.points);
    for (size_t point = 0; point < plot.points; ++point) values[point] = plot.value(point, index);
    return values;
}


}  // namespace

// ------------------------------------------------------------------
// Benches
// ------------------------------------------------------------------

std::string conductance_vector(const Cell& cell, const std::string& transistor, size_t bench) {
    for (const auto& device : cell.transistors) {
        if (device.name != transistor) continue;
        const std::string model = device.geometry.type == MosType::Pmos ? "nsg13_lv_pmos" : "nsg13_lv_nmos";
        return "@n.xb" + std::to_string(bench) + "." + lower(transistor) + "." + model + "[gds]";
    }
    throw Error(cell.name + " has no transistor " + transistor);
}

std::string disable_deck(const std::string& cell_name, const std::vector<DisablePoint>& points,
                         const Corner& corner, const SwitchThresholds& thresholds,
                         const std::vector<double>& run_lengths, int step_divisor) {
    if (points.empty()) throw Error("disable deck for " + cell_name + " has no points");
    if (run_lengths.size() != points.size()) throw Error("one run length per point is needed");
    if (step_divisor < 1) throw Error("step divisor must be positive");

    const fs::path template_path = spice_template("disable_reference.sp");
    const DeckParts parts = split_template(template_path);
    const Cell cell = read_spice_cell(kit::stdcell_spice(), cell_name);
    std::vector<double> slews;
    for (const auto& point : points) slews.push_back(point.slew);
    const DeckTiming timing = deck_timing(slews, run_lengths, thresholds, step_divisor);

    std::string benches;
    for (size_t n = 0; n < points.size(); ++n) {
        const DisableStimulus& stimulus = points[n].stimulus;
        std::map<std::string, std::string> values =
            bench_values(cell, n, stimulus.input, stimulus.input_rises, stimulus.output, stimulus.side,
                         points[n].slew, points[n].load, corner.vdd, thresholds, describe(cell_name, points[n]));
        values["conductance"] = conductance_vector(cell, stimulus.transistor, n);
        benches += render_text(parts.bench, template_path.string(), values);
    }
    return assemble_deck(parts, template_path, corner, benches, timing.step, timing.stop);
}

DisableMeasure measure_disable(const RawPlot& plot, size_t bench, const Cell& cell, const DisablePoint& point,
                               double vdd, const SwitchThresholds& thresholds, const std::string& label) {
    const std::string prefix = "v(b" + std::to_string(bench);
    const std::vector<double> time = column(plot, "time", label);
    const std::vector<double> input = column(plot, prefix + "_in)", label);
    const std::vector<double> output = column(plot, prefix + "_out)", label);
    const std::vector<double> conductance =
        column(plot, conductance_vector(cell, point.stimulus.transistor, bench), label);
    if (time.size() < 2) throw Error(label + ": ngspice wrote fewer than two time points");
    for (size_t k = 0; k < time.size(); ++k) {
        if (!std::isfinite(time[k]) || !std::isfinite(input[k]) || !std::isfinite(output[k]) ||
            !std::isfinite(conductance[k]) || (k > 0 && time[k] < time[k - 1])) {
            throw Error(label + ": garbled transient at point " + std::to_string(k));
        }
    }

    // Start level and conductance before the edge
    const double lead = edge_start(point.slew, thresholds, point.stimulus.input_rises);
    const double start = value_at(time, output, lead);
    const double rail = point.stimulus.output_high ? vdd : 0.0;
    if (std::abs(start - rail) > 0.1 * vdd) {
        throw Error(label + ": output starts at " + spice_number(start) + " V, not at the rail it leaves");
    }
    DisableMeasure measure;
    measure.before = value_at(time, conductance, lead);
    if (!(measure.before > 0.0)) {
        throw Error(label + ": conductance of " + point.stimulus.transistor + " before the edge is " +
                    spice_number(measure.before) + " S");
    }

    // The conductance can fall before the input reaches its threshold, so
    // both crossings are searched from the start of the run
    const double target = kDisableConductanceShare * measure.before;
    const bool below = std::any_of(conductance.begin(), conductance.end(), [&](double g) { return g <= target; });
    if (!below) return measure;
    measure.crossed = true;
    measure.off_time = crossing_time(time, conductance, target, false, 0.0, label + " conductance");

    // The output holds its level, so the edge launches no slew
    BenchSettings levels;
    levels.vdd = vdd;
    levels.thresholds = thresholds;
    const double edge_end = lead + edge_time(point.slew, thresholds, point.stimulus.input_rises);
    check_output_holds(time, output, point.stimulus.output_high, std::max(measure.off_time, edge_end), levels,
                       label);
    measure.transition = 0.0;
    const double input_time =
        crossing_time(time, input, thresholds.input * vdd, point.stimulus.input_rises, 0.0, label + " input");
    measure.delay = measure.off_time - input_time;
    return measure;
}

namespace {

// One deck of disable benches, run until each conductance has fallen
std::vector<ArcTiming> run_disable_group(const std::string& cell_name, const std::vector<DisablePoint>& points,
                                         const Corner& corner, const SwitchThresholds& thresholds,
                                         const fs::path& folder, const RefSettings& settings,
                                         const std::string& deck_stem) {
    const Cell cell = read_spice_cell(kit::stdcell_spice(), cell_name);
    std::vector<double> lengths;
    std::vector<double> ramps;
    for (const auto& point : points) {
        lengths.push_back(first_run_length(corner, point.slew, point.load));
        ramps.push_back(edge_time(point.slew, thresholds, point.stimulus.input_rises));
    }

    auto run_batch = [&](const std::vector<size_t>& indexes, const std::vector<double>& batch_lengths, int attempt) {
        std::vector<DisablePoint> batch;
        for (size_t index : indexes) batch.push_back(points[index]);
        const std::string deck = disable_deck(cell_name, batch, corner, thresholds, batch_lengths,
                                              settings.step_divisor);
        fs::create_directories(folder);
        fs::remove(folder / kDisableRaw);
        const SpiceResult result = run_ngspice(folder, deck_stem + "_" + std::to_string(attempt) + ".sp", deck);
        const std::vector<RawPlot> plots = read_raw(result.folder / kDisableRaw);
        if (plots.size() != 1) {
            throw Error(describe(cell_name, batch.front()) + ": " + std::to_string(plots.size()) +
                        " plots in " + kDisableRaw + ", one expected");
        }

        std::vector<BenchOutcome> outcomes;
        for (size_t n = 0; n < batch.size(); ++n) {
            const DisablePoint& point = batch[n];
            const DisableMeasure measure =
                measure_disable(plots.front(), n, cell, point, corner.vdd, thresholds, describe(cell_name, point));
            BenchOutcome outcome;
            outcome.settled = measure.crossed;
            outcome.last = measure.off_time;
            outcome.timing.delay = measure.delay;
            outcome.timing.transition = measure.transition;
            outcome.timing.output_rises = !point.stimulus.output_high;
            outcomes.push_back(outcome);
        }
        return outcomes;
    };
    return run_until_settled(lengths, ramps, settings, run_batch,
                             [&](size_t index) { return describe(cell_name, points[index]); },
                             "conductance did not fall to " + spice_number(100.0 * kDisableConductanceShare) + "%");
}

}  // namespace

std::vector<ArcTiming> ngspice_disables(const std::string& cell, const std::vector<DisablePoint>& points,
                                     const Corner& corner, const SwitchThresholds& thresholds,
                                     const fs::path& folder, const RefSettings& settings) {
    if (settings.benches_per_run < 1) throw Error("benches_per_run must be positive");
    auto length = [&](size_t n) { return first_run_length(corner, points[n].slew, points[n].load); };

    std::vector<size_t> order(points.size());
    for (size_t n = 0; n < order.size(); ++n) order[n] = n;
    std::stable_sort(order.begin(), order.end(), [&](size_t a, size_t b) { return length(a) < length(b); });

    // Decks hold points whose first run lengths are within a factor of two
    std::vector<std::vector<size_t>> groups;
    double group_length = 0.0;
    for (size_t index : order) {
        if (groups.empty() || groups.back().size() >= static_cast<size_t>(settings.benches_per_run) ||
            length(index) > 2.0 * group_length) {
            groups.emplace_back();
            group_length = length(index);
        }
        groups.back().push_back(index);
    }

    const std::string stem = "disable_" + (settings.deck_name.empty() ? cell : settings.deck_name);
    std::vector<ArcTiming> timings(points.size());
    for (size_t group = 0; group < groups.size(); ++group) {
        std::vector<DisablePoint> batch;
        for (size_t index : groups[group]) batch.push_back(points[index]);
        const std::vector<ArcTiming> result = run_disable_group(cell, batch, corner, thresholds, folder, settings,
                                                                stem + "_" + std::to_string(group));
        for (size_t n = 0; n < result.size(); ++n) timings[groups[group][n]] = result[n];
    }
    return timings;
}

double disable_step_move(const std::string& cell, const std::vector<DisablePoint>& points,
                         const Corner& corner, const SwitchThresholds& thresholds,
                         const fs::path& folder, int step_divisor) {
    RefSettings normal;
    normal.step_divisor = step_divisor;
    RefSettings halved;
    halved.step_divisor = 2 * step_divisor;
    const std::string name = "divisor" + std::to_string(step_divisor);
    const std::vector<ArcTiming> first = ngspice_disables(cell, points, corner, thresholds, folder / name, normal);
    const std::vector<ArcTiming> second =
        ngspice_disables(cell, points, corner, thresholds, folder / (name + "_half"), halved);

    double worst = 0.0;
    for (size_t n = 0; n < points.size(); ++n) {
        if (first[n].delay == 0.0) throw Error(describe(cell, points[n]) + ": zero delay in the step check");
        worst = std::max(worst, std::abs(second[n].delay - first[n].delay) / std::abs(first[n].delay));
    }
    return worst;
}

// ------------------------------------------------------------------
// Edges
// ------------------------------------------------------------------

std::vector<DisableState> disable_states(const CellData& cell, const PinData& output, const TimingGroup& timing,
                                         bool output_rises, const CellLogic& logic) {
    if (timing.timing_type != "three_state_disable") {
        throw Error(cell.name + " " + timing.related_pin + " -> " + output.name + ": timing_type " +
                    timing.timing_type + " is not three_state_disable");
    }
    std::vector<DisableState> states;
    for (const auto& state : sensitising_states(cell, output, timing, output_rises)) {
        // The disabling edge leaves the enabling level
        const std::string transistor =
            enable_gated_transistor(logic, timing.related_pin, output.name, state.side, !state.input_rises);
        states.push_back({state.side, state.input_rises, transistor});
    }
    return states;
}

TablePoint middle_point(const TimingTable& table) {
    if (table.index_1.empty() || table.index_2.empty()) throw Error("table has an empty index");
    return {table.index_1[table.index_1.size() / 2], table.index_2[table.index_2.size() / 2]};
}

double external_load(double index, double pin_capacitance, const std::string& label) {
    if (!(pin_capacitance > 0.0)) throw Error(label + ": three-state pin capacitance is not positive");
    const double load = index - pin_capacitance;
    if (!(load > 0.0)) {
        throw Error(label + ": load index " + spice_number(index) + " F is not above the pin capacitance " +
                    spice_number(pin_capacitance) + " F");
    }
    return load;
}

// ------------------------------------------------------------------
// Check
// ------------------------------------------------------------------

namespace {

struct DisableEdge {
    std::string cell;
    std::string arc;
    bool output_rises = false;   // cell_rise, 0 to Z
    TimingTable delay;           // s and F
    TimingTable transition;
    TablePoint point;            // index values
    std::vector<DisablePoint> points;   // one per side state
    std::vector<ArcTiming> timings;
};

}  // namespace

int run_disable_check(const fs::path& liberty, const Corner& corner, std::ostream& out) {
    const LibraryTables library = read_corner_library(liberty, corner);
    const LibraryUnits& units = library.units;
    const SwitchThresholds thresholds = library_thresholds(library);

    // Edges, with tables in SI from here on
    std::vector<DisableEdge> edges;
    std::map<std::string, CellLogic> logics;
    for (const auto& cell : library.cells) {
        for (const auto& pin : cell.pins) {
            for (const auto& timing : pin.timing) {
                if (timing.timing_type != "three_state_disable") continue;
                const std::string arc = timing.related_pin + " -> " + pin.name +
                                        (timing.when.empty() ? "" : " when " + timing.when);
                if (logics.count(cell.name) == 0) {
                    logics.emplace(cell.name, analyse(read_spice_cell(kit::stdcell_spice(), cell.name)));
                }
                for (bool output_rises : {true, false}) {
                    const std::string kind = output_rises ? "cell_rise" : "cell_fall";
                    const auto& table = output_rises ? timing.cell_rise : timing.cell_fall;
                    const auto& transition = output_rises ? timing.rise_transition : timing.fall_transition;
                    if (!table || !transition) {
                        throw Error(liberty.string() + ": " + cell.name + " " + arc + " three_state_disable has no " +
                                    (table ? (output_rises ? "rise_transition" : "fall_transition") : kind));
                    }
                    DisableEdge edge;
                    edge.cell = cell.name;
                    edge.arc = arc;
                    edge.output_rises = output_rises;
                    edge.delay = units.in_si(*table);
                    edge.transition = units.in_si(*transition);
                    edge.point = middle_point(edge.delay);
                    const double pin_capacitance =
                        (output_rises ? pin.rise_capacitance : pin.fall_capacitance) * units.capacitance;
                    const double load = external_load(edge.point.load, pin_capacitance,
                                                      cell.name + " " + arc + " " + kind);
                    for (const auto& state : disable_states(cell, pin, timing, output_rises, logics.at(cell.name))) {
                        const DisableStimulus stimulus{timing.related_pin, state.input_rises, pin.name, !output_rises,
                                                       state.side, state.transistor};
                        edge.points.push_back({stimulus, edge.point.slew, load});
                    }
                    edges.push_back(std::move(edge));
                }
            }
        }
    }
    if (edges.empty()) throw Error(liberty.string() + ": no three_state_disable group to check");

    // Step check, once per corner, on the edges of the first group
    const fs::path run_root = kit::run_root() / "disable" / corner.name / liberty.stem();
    std::vector<DisablePoint> step_points;
    for (const auto& edge : edges) {
        if (edge.cell == edges.front().cell && edge.arc == edges.front().arc) {
            step_points.insert(step_points.end(), edge.points.begin(), edge.points.end());
        }
    }
    RefSettings settings;
    double move = 0.0;
    bool step_pass = false;
    for (int doubling = 0; doubling <= kStepDoublings && !step_pass; ++doubling) {
        if (doubling > 0) settings.step_divisor *= 2;
        move = disable_step_move(edges.front().cell, step_points, corner, thresholds, run_root / "step",
                                 settings.step_divisor);
        step_pass = move <= kStepMove;
    }

    // One deck per edge, spread over the workers
    run_jobs(edges.size(), worker_count(), [&](size_t index, int worker) {
        RefSettings deck_settings = settings;
        deck_settings.deck_name = "edge" + std::to_string(index);
        const fs::path folder = run_root / ("worker" + std::to_string(worker));
        edges[index].timings =
            ngspice_disables(edges[index].cell, edges[index].points, corner, thresholds, folder, deck_settings);
    });

    // Compare, slowest side state per edge
    out << "disable check " << liberty.filename().string() << " corner " << corner.name << "\n";
    out << "cell              arc                      table      slew_ns  index_pF  load_pF  side        "
           "transistor kind           lib_ps   spice_ps   error_ps allowed_ps\n";
    std::vector<PointError> errors;
    std::vector<std::string> labels;
    bool all_pass = true;
    for (const auto& edge : edges) {
        if (edge.timings.size() != edge.points.size()) throw Error(edge.cell + " " + edge.arc + ": delays missing");
        size_t slowest = 0;
        for (size_t s = 1; s < edge.timings.size(); ++s) {
            if (edge.timings[s].delay > edge.timings[slowest].delay) slowest = s;
        }
        const DisablePoint& point = edge.points[slowest];
        const ArcTiming& spice = edge.timings[slowest];
        const std::string kind = edge.output_rises ? "cell_rise" : "cell_fall";
        const std::pair<std::string, PointError> compared[] = {
            {"delay", judge_point(table_value(edge.delay, edge.point.slew, edge.point.load), spice.delay)},
            {"transition", judge_point(table_value(edge.transition, edge.point.slew, edge.point.load),
                                       spice.transition)},
        };
        for (const auto& [figure, error] : compared) {
            char line[512];
            std::snprintf(line, sizeof line, "%-17s %-24s %-9s %8.5f %9.6f %8.6f  %-11s %-10s %-10s %s %s %s %s  %s\n",
                          edge.cell.c_str(), edge.arc.c_str(), kind.c_str(), edge.point.slew * 1e9,
                          edge.point.load * 1e12, point.load * 1e12, assignment_text(point.stimulus.side).c_str(),
                          point.stimulus.transistor.c_str(), figure.c_str(), format_ps(error.library).c_str(),
                          format_ps(error.spice).c_str(), format_ps(error.error).c_str(),
                          format_ps(error.allowed).c_str(), error.pass ? "pass" : "FAIL");
            out << line;
            errors.push_back(error);
            labels.push_back(edge.cell + " " + edge.arc + " " + kind + " " + figure + " at slew " +
                             format_value(edge.point.slew * 1e9, "%.5f") + " ns index " +
                             format_value(edge.point.load * 1e12, "%.6f") + " pF");
            all_pass = all_pass && error.pass;
        }
    }

    const size_t worst = worst_point(errors);
    out << "worst: " << labels[worst] << ", error " << format_value(errors[worst].error * 1e12, "%.3f")
        << " ps of " << format_value(errors[worst].allowed * 1e12, "%.3f") << " ps allowed ("
        << format_value(100.0 * errors[worst].error / std::abs(errors[worst].spice), "%.2f") << "% of ngspice)\n";
    out << "step check: step of run length / " << settings.step_divisor << ", halving it moves the delay by at most "
        << format_value(100.0 * move, "%.4f") << "% (limit 0.2%) " << (step_pass ? "pass" : "FAIL") << "\n";

    const bool pass = all_pass && step_pass;
    out << "disable check " << (pass ? "PASS" : "FAIL") << "\n";
    return pass ? 0 : 1;
}

}  // namespace oa::checks
