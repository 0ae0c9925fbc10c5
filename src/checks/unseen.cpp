// ------------------------------------------------------------------
// unseen.cpp  Liberty tables against ngspice between grid points
// ------------------------------------------------------------------
#include "checks/unseen.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <tuple>

#include "checks/disable.hpp"
#include "checks/reference.hpp"
#include "common/error.hpp"
#include "common/kit.hpp"
#include "common/workers.hpp"
#include "liberty/table.hpp"
#include "logic/logic.hpp"
#include "solver/stimulus.hpp"

namespace oa::checks {

// ------------------------------------------------------------------
// Error rule
// ------------------------------------------------------------------

PointError judge_point(double library, double spice) {
    if (!std::isfinite(library) || !std::isfinite(spice)) throw Error("a compared value is not finite");
    PointError point;
    point.library = library;
    point.spice = spice;
    point.error = std::abs(library - spice);
    point.allowed = std::max(kRelativeLimit * std::abs(spice), kAbsoluteLimit);
    point.pass = point.error <= point.allowed;
    return point;
}

std::string format_ps(double seconds) {
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%10.3f", seconds * 1e12);
    return buffer;
}

std::string format_value(double value, const char* format) {
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, format, value);
    return buffer;
}

size_t worst_point(const std::vector<PointError>& errors) {
    if (errors.empty()) throw Error("no points to pick the worst from");
    size_t worst = 0;
    for (size_t n = 1; n < errors.size(); ++n) {
        if (errors[n].ratio() > errors[worst].ratio()) worst = n;
    }
    return worst;
}

// ------------------------------------------------------------------
// Reference of one table point
// ------------------------------------------------------------------

PointComparison compare_point(double library_delay, double library_transition, const StateTimings& states,
                              bool default_group) {
    if (states.empty()) throw Error("no side state to compare a table point with");
    for (size_t s = 0; s < states.size(); ++s) {
        if (!states[s]) throw Error("side state " + std::to_string(s) + " has no ngspice result");
        if (!std::isfinite(states[s]->delay) || !std::isfinite(states[s]->transition)) {
            throw Error("side state " + std::to_string(s) + " has a result that is not finite");
        }
    }

    PointComparison compared;
    for (size_t s = 1; s < states.size(); ++s) {
        if (states[s]->delay > states[compared.delay_state]->delay) compared.delay_state = s;
    }
    compared.transition_state = compared.delay_state;
    if (default_group) {
        for (size_t s = 0; s < states.size(); ++s) {
            if (states[s]->transition > states[compared.transition_state]->transition) compared.transition_state = s;
        }
    }
    compared.delay = judge_point(library_delay, states[compared.delay_state]->delay);
    compared.transition = judge_point(library_transition, states[compared.transition_state]->transition);
    return compared;
}

// ------------------------------------------------------------------
// Points
// ------------------------------------------------------------------

namespace {

double inside(const std::vector<double>& axis, size_t interval, double fraction) {
    return axis[interval] + fraction * (axis[interval + 1] - axis[interval]);
}

}  // namespace

std::vector<TablePoint> unseen_points(const TimingTable& table) {
    const std::vector<double>& slews = table.index_1;
    const std::vector<double>& loads = table.index_2;
    if (slews.size() < 2 || loads.size() < 2) throw Error("table too small for unseen points");
    size_t slew_intervals = slews.size() - 1;
    size_t load_intervals = loads.size() - 1;

    // Interval and fraction pairs: early slew with mid load, mid slew with early load, last with last
    return {
        {inside(slews, slew_intervals / 4, 0.5), inside(loads, load_intervals / 2, 0.3)},
        {inside(slews, slew_intervals / 2, 0.6), inside(loads, load_intervals / 4, 0.5)},
        {inside(slews, slew_intervals - 1, 0.5), inside(loads, load_intervals - 1, 0.5)},
    };
}

// ------------------------------------------------------------------
// Side states
// ------------------------------------------------------------------

std::vector<SideState> sensitising_states(const CellData& cell, const PinData& output,
                                          const TimingGroup& timing, bool output_rises) {
    std::string arc = cell.name + " " + timing.related_pin + " -> " + output.name +
                      (timing.when.empty() ? "" : " when " + timing.when);
    if (output.function.empty()) throw Error(arc + ": output has no function");
    const bool enable = timing.timing_type == "three_state_enable";
    const bool disable = timing.timing_type == "three_state_disable";
    if (timing.timing_type != "combinational" && !enable && !disable) {
        throw Error(arc + ": timing_type " + timing.timing_type + " has no unseen-point bench");
    }
    if ((enable || disable) && output.three_state.empty()) {
        throw Error(arc + ": " + timing.timing_type + " on an output without three_state");
    }

    std::vector<std::string> side_pins;
    bool related_found = false;
    for (const auto& pin : input_pins(cell)) {
        if (pin == timing.related_pin) {
            related_found = true;
        } else {
            side_pins.push_back(pin);
        }
    }
    if (!related_found) throw Error(arc + ": related pin is not an input");
    if (side_pins.size() > 16) throw Error(arc + ": too many side inputs to enumerate");

    std::vector<SideState> states;
    for (unsigned long code = 0; code < (1ul << side_pins.size()); ++code) {
        Assignment values;
        for (size_t bit = 0; bit < side_pins.size(); ++bit) values[side_pins[bit]] = (code >> bit) & 1u;

        for (bool input_rises : {true, false}) {
            // Both tables of a three-state group share one input edge, rising when positive_unate
            const bool sense_rises = enable || disable ? true : output_rises;
            if (timing.timing_sense == "positive_unate" && input_rises != sense_rises) continue;
            if (timing.timing_sense == "negative_unate" && input_rises == sense_rises) continue;

            Assignment before = values;
            Assignment after = values;
            before[timing.related_pin] = !input_rises;
            after[timing.related_pin] = input_rises;
            if (!timing.when.empty() && !evaluate_expression(timing.when, before)) continue;

            const bool off_before = !output.three_state.empty() && evaluate_expression(output.three_state, before);
            const bool off_after = !output.three_state.empty() && evaluate_expression(output.three_state, after);
            if (enable) {
                // Z to the enabled level
                if (!off_before || off_after) continue;
                if (evaluate_expression(output.function, after) != output_rises) continue;
            } else if (disable) {
                // cell_rise leaves 0, cell_fall leaves 1
                if (off_before || !off_after) continue;
                if (evaluate_expression(output.function, before) == output_rises) continue;
            } else {
                if (off_before || off_after) continue;
                if (evaluate_expression(output.function, before) == output_rises) continue;
                if (evaluate_expression(output.function, after) != output_rises) continue;
            }
            states.push_back({values, input_rises});
        }
    }
    if (states.empty()) throw Error(arc + (output_rises ? " rise" : " fall") + ": no side state sensitises it");
    return states;
}

// ------------------------------------------------------------------
// Check
// ------------------------------------------------------------------

namespace {

struct EdgeCase {
    std::string cell;
    std::string arc;
    std::string input;
    std::string output;
    std::string type;                  // timing_type
    bool default_group = false;        // no when
    bool output_rises = false;
    TimingTable delay;                 // s and F
    TimingTable transition;
    std::vector<TablePoint> points;
    double pin_capacitance = 0.0;      // F, subtracted from three-state loads
    std::vector<SideState> states;
    std::vector<std::string> transistors;   // enable-gated, one per state of a disable edge
    size_t first_job = 0;              // job index of point 0, state 0

    bool enable() const { return type == "three_state_enable"; }
    bool disable() const { return type == "three_state_disable"; }
};

struct Job {
    std::string cell;
    bool hold = false;   // three_state_enable: output starts at the rail it leaves
    ArcPoint point;
};

struct DisableJob {
    std::string cell;
    DisablePoint point;
};


std::string step_line(const std::string& name, const StepResult& step) {
    return name + ": step of run length / " + std::to_string(step.divisor) +
           ", halving it moves the delay by at most " + format_value(100.0 * step.move, "%.4f") + "% (limit 0.2%) " +
           (step.pass ? "pass" : "FAIL") + "\n";
}

}  // namespace

double timing_move(const StateTimings& first, const StateTimings& second, const std::vector<std::string>& names) {
    if (first.size() != second.size() || first.size() != names.size()) {
        throw Error("step check: the two runs hold different point counts");
    }
    double worst = 0.0;
    for (size_t n = 0; n < first.size(); ++n) {
        if (first[n].has_value() != second[n].has_value()) {
            throw Error(names[n] + ": ngspice gave a delay at one step and none at the other");
        }
        if (!first[n]) continue;
        if (first[n]->delay == 0.0) throw Error(names[n] + ": zero delay in the step check");
        worst = std::max(worst, std::abs(second[n]->delay - first[n]->delay) / std::abs(first[n]->delay));
    }
    return worst;
}

StepResult stepped_run(const std::function<StateTimings(int)>& run_at, const std::vector<std::string>& names,
                       StateTimings& timings) {
    StepResult result;
    timings = run_at(result.divisor);
    for (int doubling = 0;; ++doubling) {
        StateTimings finer = run_at(2 * result.divisor);
        result.move = timing_move(timings, finer, names);
        result.pass = result.move <= kStepMove;
        if (result.pass || doubling >= kStepDoublings) return result;
        result.divisor *= 2;
        timings = std::move(finer);
    }
}

int run_unseen_check(const fs::path& liberty, const Corner& corner, std::ostream& out) {
    LibraryTables library = read_corner_library(liberty, corner);
    const LibraryUnits& units = library.units;
    const SwitchThresholds thresholds = library_thresholds(library);

    // Edges and their candidate side states, with tables in SI from here on
    std::vector<EdgeCase> edges;
    std::map<std::string, CellLogic> logics;
    for (const auto& cell : library.cells) {
        for (const auto& pin : cell.pins) {
            for (const auto& timing : pin.timing) {
                std::string arc = timing.related_pin + " -> " + pin.name +
                                  (timing.timing_type == "combinational" ? "" : " " + timing.timing_type) +
                                  (timing.when.empty() ? "" : " when " + timing.when);
                const bool disable = timing.timing_type == "three_state_disable";
                for (bool output_rises : {true, false}) {
                    std::string delay_kind = output_rises ? "cell_rise" : "cell_fall";
                    std::string transition_kind = output_rises ? "rise_transition" : "fall_transition";
                    const auto& delay = output_rises ? timing.cell_rise : timing.cell_fall;
                    const auto& transition = output_rises ? timing.rise_transition : timing.fall_transition;
                    TableKey key{cell.name, pin.name, timing.related_pin, timing.timing_type, timing.when, ""};
                    if (!delay && !transition) {
                        if (disable) throw Error(liberty.string() + ": " + cell.name + " " + arc + " has no " + delay_kind);
                        continue;
                    }
                    if (!delay || !transition) {
                        key.kind = delay ? delay_kind : transition_kind;
                        throw Error(liberty.string(), library.lines.at(key),
                                    cell.name + " " + arc + " has " + key.kind + " alone");
                    }
                    EdgeCase edge;
                    edge.cell = cell.name;
                    edge.arc = arc;
                    edge.input = timing.related_pin;
                    edge.output = pin.name;
                    edge.type = timing.timing_type;
                    edge.default_group = timing.when.empty();
                    edge.output_rises = output_rises;
                    edge.delay = units.in_si(*delay);
                    edge.transition = units.in_si(*transition);
                    edge.points = unseen_points(edge.delay);

                    // Three-state tables are indexed by external load plus the pin's own capacitance of that edge
                    if (!pin.three_state.empty()) {
                        edge.pin_capacitance =
                            (output_rises ? pin.rise_capacitance : pin.fall_capacitance) * units.capacitance;
                        for (const auto& point : edge.points) {
                            external_load(point.load, edge.pin_capacitance, cell.name + " " + arc + " " + delay_kind);
                        }
                    }
                    if (disable) {
                        if (logics.count(cell.name) == 0) {
                            logics.emplace(cell.name, analyse(read_spice_cell(kit::stdcell_spice(), cell.name)));
                        }
                        for (const auto& state : disable_states(cell, pin, timing, output_rises, logics.at(cell.name))) {
                            edge.states.push_back({state.side, state.input_rises});
                            edge.transistors.push_back(state.transistor);
                        }
                    } else {
                        edge.states = sensitising_states(cell, pin, timing, output_rises);
                    }
                    edges.push_back(std::move(edge));
                }
            }
        }
    }
    if (edges.empty()) throw Error(liberty.string() + ": no timing tables to check");

    // One ngspice point per edge, table point and side state
    std::vector<Job> jobs;
    std::vector<DisableJob> disable_jobs;
    for (auto& edge : edges) {
        edge.first_job = edge.disable() ? disable_jobs.size() : jobs.size();
        for (const auto& point : edge.points) {
            const double load = point.load - edge.pin_capacitance;
            for (size_t s = 0; s < edge.states.size(); ++s) {
                const SideState& state = edge.states[s];
                if (edge.disable()) {
                    const DisableStimulus stimulus{edge.input, state.input_rises, edge.output, !edge.output_rises,
                                                   state.side, edge.transistors[s]};
                    disable_jobs.push_back({edge.cell, {stimulus, point.slew, load}});
                    continue;
                }
                ArcPoint arc;
                arc.stimulus = {edge.input, state.input_rises, edge.output, edge.output_rises, state.side};
                arc.slew = point.slew;
                arc.load = load;
                jobs.push_back({edge.cell, edge.enable(), arc});
            }
        }
    }

    fs::path run_root = kit::run_root() / "unseen" / corner.name / liberty.stem();

    // Decks of one cell and start each, spread over the workers
    std::vector<size_t> order(jobs.size());
    for (size_t n = 0; n < order.size(); ++n) order[n] = n;
    auto length = [&](size_t n) { return first_run_length(corner, jobs[n].point.slew, jobs[n].point.load); };
    std::stable_sort(order.begin(), order.end(), [&](size_t a, size_t b) {
        if (jobs[a].cell != jobs[b].cell) return jobs[a].cell < jobs[b].cell;
        if (jobs[a].hold != jobs[b].hold) return jobs[b].hold;
        return length(a) < length(b);
    });
    std::vector<std::vector<size_t>> decks;
    for (size_t n : order) {
        if (decks.empty() || jobs[decks.back().front()].cell != jobs[n].cell ||
            jobs[decks.back().front()].hold != jobs[n].hold ||
            decks.back().size() >= static_cast<size_t>(RefSettings{}.benches_per_run) ||
            length(n) > 2.0 * length(decks.back().front())) {
            decks.emplace_back();
        }
        decks.back().push_back(n);
    }
    std::vector<std::vector<size_t>> disable_decks;
    for (size_t n = 0; n < disable_jobs.size(); ++n) {
        if (disable_decks.empty() || disable_jobs[disable_decks.back().front()].cell != disable_jobs[n].cell ||
            disable_decks.back().size() >= static_cast<size_t>(RefSettings{}.benches_per_run)) {
            disable_decks.emplace_back();
        }
        disable_decks.back().push_back(n);
    }

    // Every deck at the step divisor and at half its step, arcs and disable
    // benches apart, each kind with the divisor that all its decks need
    auto job_name = [&](const std::string& cell, const std::string& input, double slew, double load) {
        return cell + " " + input + " at slew " + format_value(slew * 1e9, "%.5f") + " ns, load " +
               format_value(load * 1e12, "%.6f") + " pF";
    };
    std::vector<std::string> arc_names;
    for (const auto& job : jobs) {
        arc_names.push_back(job_name(job.cell, job.point.stimulus.input, job.point.slew, job.point.load));
    }
    std::vector<std::string> disable_names;
    for (const auto& job : disable_jobs) {
        disable_names.push_back(job_name(job.cell, job.point.stimulus.input, job.point.slew, job.point.load));
    }

    StateTimings timings;
    StepResult arc_step;
    arc_step.pass = true;
    if (!jobs.empty()) {
        arc_step = stepped_run([&](int divisor) {
            StateTimings run(jobs.size());
            run_jobs(decks.size(), worker_count(), [&](size_t index, int worker) {
                fs::path folder = run_root / ("worker" + std::to_string(worker));
                std::vector<ArcPoint> points;
                for (size_t job : decks[index]) points.push_back(jobs[job].point);
                RefSettings deck_settings;
                deck_settings.step_divisor = divisor;
                deck_settings.hold_output = jobs[decks[index].front()].hold;
                deck_settings.deck_name = "deck" + std::to_string(index) + "_divisor" + std::to_string(divisor);
                std::vector<ArcTiming> result =
                    ngspice_arcs(jobs[decks[index].front()].cell, points, corner, thresholds, folder, deck_settings);
                for (size_t n = 0; n < result.size() && n < points.size(); ++n) run[decks[index][n]] = result[n];
            });
            return run;
        }, arc_names, timings);
    }

    StateTimings disable_timings;
    StepResult disable_step;
    disable_step.pass = true;
    if (!disable_jobs.empty()) {
        disable_step = stepped_run([&](int divisor) {
            StateTimings run(disable_jobs.size());
            run_jobs(disable_decks.size(), worker_count(), [&](size_t index, int worker) {
                fs::path folder = run_root / ("worker" + std::to_string(worker));
                const std::vector<size_t>& deck = disable_decks[index];
                std::vector<DisablePoint> points;
                for (size_t job : deck) points.push_back(disable_jobs[job].point);
                RefSettings deck_settings;
                deck_settings.step_divisor = divisor;
                deck_settings.deck_name = "disable" + std::to_string(index) + "_divisor" + std::to_string(divisor);
                std::vector<ArcTiming> result =
                    ngspice_disables(disable_jobs[deck.front()].cell, points, corner, thresholds, folder, deck_settings);
                for (size_t n = 0; n < result.size() && n < points.size(); ++n) run[deck[n]] = result[n];
            });
            return run;
        }, disable_names, disable_timings);
    }

    // Compare each point with its reference states
    out << "unseen-point check " << liberty.filename().string() << " corner " << corner.name << "\n";
    out << "cell              arc                                  edge  slew_ns   load_pF   side           kind"
           "        lib_ps   spice_ps   error_ps allowed_ps\n";
    std::vector<PointError> errors;
    std::vector<std::string> labels;
    bool all_pass = true;
    for (const auto& edge : edges) {
        for (size_t p = 0; p < edge.points.size(); ++p) {
            const size_t base = edge.first_job + p * edge.states.size();
            const StateTimings& results = edge.disable() ? disable_timings : timings;
            const StateTimings states(results.begin() + static_cast<std::ptrdiff_t>(base),
                                      results.begin() + static_cast<std::ptrdiff_t>(base + edge.states.size()));
            const std::string where = edge.cell + " " + edge.arc + (edge.output_rises ? " rise" : " fall");
            for (const auto& state : states) {
                if (state && !edge.disable() && state->output_rises != edge.output_rises) {
                    throw Error(where + ": ngspice output moved the other way");
                }
            }

            const TablePoint& point = edge.points[p];
            PointComparison compared;
            try {
                compared = compare_point(table_value(edge.delay, point.slew, point.load),
                                         table_value(edge.transition, point.slew, point.load), states,
                                         edge.default_group);
            } catch (const Error& error) {
                throw Error(where + " at slew " + format_value(point.slew * 1e9, "%.5f") + " ns: " + error.what());
            }
            const std::tuple<std::string, PointError, size_t> rows[] = {
                {"delay", compared.delay, compared.delay_state},
                {"transition", compared.transition, compared.transition_state},
            };
            for (const auto& [kind, error, state] : rows) {
                char line[512];
                std::snprintf(line, sizeof line, "%-17s %-36s %-5s %8.5f %9.6f   %-14s %-10s %s %s %s %s  %s\n",
                              edge.cell.c_str(), edge.arc.c_str(), edge.output_rises ? "rise" : "fall",
                              point.slew * 1e9, point.load * 1e12, assignment_text(edge.states[state].side).c_str(),
                              kind.c_str(), format_ps(error.library).c_str(), format_ps(error.spice).c_str(),
                              format_ps(error.error).c_str(), format_ps(error.allowed).c_str(),
                              error.pass ? "pass" : "FAIL");
                out << line;
                errors.push_back(error);
                labels.push_back(edge.cell + " " + edge.arc + " " + (edge.output_rises ? "rise " : "fall ") + kind +
                                 " at slew " + format_value(point.slew * 1e9, "%.5f") + " ns load " +
                                 format_value(point.load * 1e12, "%.6f") + " pF");
                all_pass = all_pass && error.pass;
            }
        }
    }

    size_t worst = worst_point(errors);
    out << "worst: " << labels[worst] << ", error " << format_value(errors[worst].error * 1e12, "%.3f")
        << " ps of " << format_value(errors[worst].allowed * 1e12, "%.3f") << " ps allowed ("
        << format_value(100.0 * errors[worst].error / std::abs(errors[worst].spice), "%.2f") << "% of ngspice)\n";
    if (!jobs.empty()) out << step_line("step check", arc_step);
    if (!disable_jobs.empty()) out << step_line("disable step check", disable_step);

    bool pass = all_pass && arc_step.pass && disable_step.pass;
    out << "unseen-point check " << (pass ? "PASS" : "FAIL") << "\n";
    return pass ? 0 : 1;
}

}  // namespace oa::checks
