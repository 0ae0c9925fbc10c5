// ------------------------------------------------------------------
// characterise.cpp  Cells to Liberty at one corner
// ------------------------------------------------------------------
#include "flow/characterise.hpp"

#include <algorithm>
#include <cmath>
#include <atomic>
#include <chrono>
#include <cstdio>
#include <ctime>
#include <map>
#include <memory>
#include <mutex>

#include "common/error.hpp"
#include "common/kit.hpp"
#include "common/progress.hpp"
#include "common/workers.hpp"
#include "device/device_library.hpp"
#include "liberty/grid.hpp"
#include "liberty/lef.hpp"
#include "liberty/tool_check.hpp"
#include "liberty/writer.hpp"
#include "solver/arc_bench.hpp"
#include "solver/driver_edge.hpp"
#include "solver/pin_stage.hpp"

namespace oa {

namespace fs = std::filesystem;

// ------------------------------------------------------------------
// Group planning and side states
// ------------------------------------------------------------------

EdgeValue slowest(const std::vector<EdgeValue>& candidates) {
    if (candidates.empty()) throw Error("no side state to take the slowest of");
    EdgeValue worst = candidates.front();
    for (const auto& candidate : candidates) {
        if (candidate.delay > worst.delay) worst = candidate;
    }
    return worst;
}

EdgeValue slowest_and_largest(const std::vector<EdgeValue>& candidates) {
    EdgeValue value = slowest(candidates);
    for (const auto& candidate : candidates) value.transition = std::max(value.transition, candidate.transition);
    return value;
}

EdgeValue group_edge(const GroupPlan& group, const std::vector<EdgeValue>& candidates) {
    return group.when.empty() ? slowest_and_largest(candidates) : slowest(candidates);
}

std::vector<std::size_t> merged_states_kept(
    const std::vector<std::vector<std::vector<EdgeValue>>>& values) {
    // A tenth of the table bound, in s
    const double relative = 0.1 * AccuracyBound{}.relative;
    const double absolute = 0.1 * AccuracyBound{}.absolute * 1e-9;
    auto near = [&](double slowest, double other) {
        return std::abs(slowest - other) <= std::max(relative * std::abs(slowest), absolute);
    };

    std::size_t states = 0;
    if (!values.empty() && !values.front().empty()) states = values.front().front().size();
    if (states == 0) throw Error("merged side states: no result");
    std::vector<int> wins(states, 0);
    bool close = true;
    for (const auto& edge : values) {
        if (edge.empty()) throw Error("merged side states: an edge has no result");
        for (const auto& point : edge) {
            if (point.size() != states) {
                throw Error("merged side states: " + std::to_string(point.size()) + " results, expected " +
                            std::to_string(states));
            }
            for (const auto& value : point) {
                if (!std::isfinite(value.delay) || !std::isfinite(value.transition)) {
                    throw Error("merged side states: a result is not finite");
                }
            }
            std::size_t worst = 0;
            for (std::size_t k = 1; k < states; ++k) {
                if (point[k].delay > point[worst].delay) worst = k;
            }
            ++wins[worst];
            for (const auto& value : point) {
                close = close && near(point[worst].delay, value.delay) &&
                        near(point[worst].transition, value.transition);
            }
        }
    }

    std::vector<std::size_t> kept;
    if (!close) {
        for (std::size_t k = 0; k < states; ++k) kept.push_back(k);
        return kept;
    }
    std::size_t most = 0;
    for (std::size_t k = 1; k < states; ++k) {
        if (wins[k] > wins[most]) most = k;
    }
    kept.push_back(most);
    return kept;
}

double largest_transition_at_largest_load(const std::vector<CellData>& cells) {
    double largest = 0.0;
    bool found = false;
    for (const auto& cell : cells) {
        for (const auto& pin : cell.pins) {
            for (const auto& timing : pin.timing) {
                for (const auto* table : {&timing.rise_transition, &timing.fall_transition}) {
                    if (!table->has_value()) continue;
                    for (const auto& row : (*table)->values) {
                        if (row.empty()) throw Error(cell.name + "/" + pin.name + ": empty transition row");
                        largest = std::max(largest, row.back());
                        found = true;
                    }
                }
            }
        }
    }
    if (!found) throw Error("no transition table to take the largest transition of");
    return largest;
}

bool input_rises_for(Sense sense, bool output_rises) {
    if (sense == Sense::NonUnate) throw Error("a side state needs a unate sense");
    return sense == Sense::PositiveUnate ? output_rises : !output_rises;
}

bool enabling_level(const GroupPlan& group) { return enabling_level(group.type, group.sense); }

std::vector<std::pair<Assignment, Sense>> table_states(const CellLogic& logic, const GroupPlan& group,
                                                      bool output_rises) {
    std::vector<std::pair<Assignment, Sense>> states;
    if (group.type == TimingType::Combinational) {
        states = group.side_states;
    } else {
        const bool enable = enabling_level(group);
        for (const auto& [side, sense] : group.side_states) {
            Assignment enabled = side;
            enabled[group.related_pin] = enable;
            const Level level = logic.evaluate(enabled).at(group.output);
            if (level != Level::Zero && level != Level::One) {
                throw Error(logic.cell + ": " + group.related_pin + " to " + group.output + " at " +
                            assignment_text(side) + " does not drive the output");
            }
            const bool high = level == Level::One;
            // Enable: the output rises to 1; disable: cell_rise leaves 0
            const bool wanted = group.type == TimingType::ThreeStateEnable ? high == output_rises
                                                                           : high != output_rises;
            if (wanted) states.emplace_back(side, sense);
        }
    }
    if (states.empty()) {
        throw Error(logic.cell + ": " + group.related_pin + " to " + group.output + " " +
                    liberty_name(group.type) + (output_rises ? " rise" : " fall") + " has no side state");
    }
    return states;
}

void add_pin_capacitance(TimingGroup& group, double rise_capacitance, double fall_capacitance) {
    if (!(rise_capacitance > 0.0) || !(fall_capacitance > 0.0)) {
        throw Error(group.related_pin + " group: a three-state pin capacitance is not positive");
    }
    for (auto* table : {&group.cell_rise, &group.rise_transition}) {
        if (table->has_value()) {
            for (double& load : (*table)->index_2) load += rise_capacitance;
        }
    }
    for (auto* table : {&group.cell_fall, &group.fall_transition}) {
        if (table->has_value()) {
            for (double& load : (*table)->index_2) load += fall_capacitance;
        }
    }
}

std::vector<GroupPlan> plan_groups(const CellLogic& logic) {
    std::vector<GroupPlan> groups;
    for (const auto& arc : logic.arcs) {
        GroupPlan whole{arc.input, arc.output, arc.type, arc.sense, "", "", {}, {}};
        for (std::size_t index = 0; index < arc.conditions.size(); ++index) {
            const auto& condition = arc.conditions[index];
            GroupPlan group{arc.input, arc.output, arc.type, condition.sense,
                            condition.liberty, condition.sdf, {}, {}};
            for (const auto& side : condition.side_states) {
                group.side_states.emplace_back(side, condition.sense);
                group.conditions.push_back(0);
                whole.side_states.emplace_back(side, condition.sense);
                whole.conditions.push_back(static_cast<int>(index));
            }
            if (group.side_states.empty()) {
                throw Error(logic.cell + ": arc " + arc.input + " to " + arc.output +
                            " has a condition with no side state");
            }
            groups.push_back(group);
        }
        if (arc.conditions.size() > 1) groups.push_back(whole);
    }
    return groups;
}

namespace {

// Table order of every group's evaluator
enum TableSlot { kCellRise = 0, kCellFall = 1, kRiseTransition = 2, kFallTransition = 3 };

}  // namespace

// ------------------------------------------------------------------
// Open intervals and pending arc rows
// ------------------------------------------------------------------

GroupOutcome judge_group(const GroupPlan& group, const std::string& key, const RefinedGrid& grid,
                         const BuildPlan& plan) {
    if (grid.values.size() != 4) {
        throw Error(key + ": a refined group needs 4 tables, not " + std::to_string(grid.values.size()));
    }

    GroupOutcome outcome;
    const ArcRow* row = plan.arc_row(key);
    outcome.listed = row != nullptr;
    const int worst = worst_beyond(grid.open);
    if (worst >= 0) {
        outcome.miss = miss_text(grid.open[static_cast<std::size_t>(worst)]);
        return outcome;
    }
    if (row != nullptr) {
        throw Error(plan.pending.string(), row->line,
                    "arc:" + key + " passes, with no open interval beyond the bound, so the row must be removed");
    }

    TimingGroup timing;
    timing.related_pin = group.related_pin;
    timing.timing_sense = liberty_name(group.sense);
    timing.timing_type = liberty_name(group.type);
    timing.when = group.when;
    timing.sdf_cond = group.sdf;
    timing.cell_rise = grid.table(kCellRise);
    timing.cell_fall = grid.table(kCellFall);
    timing.rise_transition = grid.table(kRiseTransition);
    timing.fall_transition = grid.table(kFallTransition);
    for (const auto& open : grid.open) {
        timing.open_intervals.push_back(describe(open));
        outcome.open.push_back(describe(open));
    }
    outcome.timing = timing;
    return outcome;
}

void check_arc_rows(const BuildPlan& plan) {
    std::map<std::string, std::vector<GroupPlan>> groups_of;
    for (const auto& row : plan.arcs_left_out) {
        if (groups_of.count(row.cell) == 0) {
            groups_of[row.cell] = plan_groups(analyse(read_spice_cell(kit::stdcell_spice(), row.cell)));
        }
        bool found = false;
        for (const auto& group : groups_of[row.cell]) {
            found |= arc_key(row.cell, row.corner, group.related_pin, group.output, group.when,
                             liberty_name(group.type)) == row.key;
        }
        if (!found) {
            throw Error(plan.pending.string(), row.line,
                        "arc:" + row.key + " names no timing group of " + row.cell + ", so the row must be removed");
        }
    }
}

namespace {

// ------------------------------------------------------------------
// Steps
// ------------------------------------------------------------------

std::string edge_name(bool rises) { return rises ? "rise" : "fall"; }

// Edges already solved at one corner. The default group of an arc repeats the
// side states and most grid points of its when groups, so they are solved once.
class EdgeCache {
public:
    template <typename Solve>
    EdgeValue get(const std::string& key, Solve solve) {
        {
            std::lock_guard<std::mutex> lock(mutex_);
            auto found = values_.find(key);
            if (found != values_.end()) return found->second;
        }
        const EdgeValue value = solve();
        std::lock_guard<std::mutex> lock(mutex_);
        values_.emplace(key, value);
        return value;
    }

private:
    std::mutex mutex_;
    std::map<std::string, EdgeValue> values_;
};

// Transients of one cell and the CPU time of their threads
struct SolveTally {
    std::atomic<long> transients{0};
    std::atomic<long long> cpu_ns{0};
};

long long thread_cpu_ns() {
    timespec now{};
    clock_gettime(CLOCK_THREAD_CPUTIME_ID, &now);
    return static_cast<long long>(now.tv_sec) * 1000000000LL + now.tv_nsec;
}

// What every bench of one corner shares
struct CornerBench {
    const Corner& corner;
    DeviceLookup lookup;
    BenchSettings settings;
    std::vector<double> slews;   // ns, the header's delay template, extended
    std::vector<double> loads;   // pF
    int workers = 1;
    // The stage of the input edges and its capacitor ladder, for the pins
    EdgeStage stage;
    StageLadder ladder;
    std::shared_ptr<EdgeCache> cache = std::make_shared<EdgeCache>();
    std::shared_ptr<SolveTally> tally = std::make_shared<SolveTally>();
};

EdgeRails pin_rails(const CellLogic& logic, const std::string& pin, const Assignment& side) {
    return {rails_after_edge(logic, pin, true, side), rails_after_edge(logic, pin, false, side)};
}

PinData capacitance_pin(const std::string& name, const PinCapacitance& edges) {
    PinData pin;
    pin.name = name;
    pin.direction = "input";
    pin.rise_capacitance = edges.rise * 1e12;
    pin.fall_capacitance = edges.fall * 1e12;
    pin.capacitance = 0.5 * (pin.rise_capacitance + pin.fall_capacitance);
    return pin;
}

// Charge over swing at the first sensitising state, first slew and load entry
PinCapacitance swing_capacitance(const Cell& cell, const CellLogic& logic, const std::string& name,
                                 const CornerBench& bench) {
    const Assignment side = capacitance_side_state(logic, name);
    const std::string label = cell.name + "/" + name + " at " + bench.corner.name;
    return pin_capacitance_edges(cell, bench.lookup, bench.settings, name, side, pin_rails(logic, name, side),
                                 bench.slews.front() * 1e-9, bench.loads.front() * 1e-12, label);
}

// Written input capacitance (Design, Section 9): at the first side state of
// the pin's first arc, the capacitor that gives the stage of the input edges
// the mean of its delays with the pin's outputs unloaded and at
// max_capacitance. A pin whose first arc is a three-state arc keeps the
// charge over swing.
PinData input_pin(const Cell& cell, const CellLogic& logic, const std::string& name,
                  const CornerBench& bench) {
    if (!capacitance_output(logic, name)) return capacitance_pin(name, swing_capacitance(cell, logic, name, bench));
    const Assignment side = capacitance_side_state(logic, name);
    const std::string label = cell.name + "/" + name + " at " + bench.corner.name;
    const ReceiverDelays delays = receiver_delays(cell, bench.lookup, bench.settings, name, side, bench.stage,
                                                  bench.loads.back() * 1e-12, label);
    return capacitance_pin(name, centred_capacitance(delays, bench.ladder, label));
}

// Points per table axis. The enable arc of sg13g2_ebufn_2 bends sharply at
// small loads and slow edges, where 16 points left 3.7 ps open. At 0.4 V the
// slew index starts with 18 entries, and 24 left fifteen groups with slew
// intervals between 2.5% and 4.8% open.
constexpr std::size_t kGridPoints = 32;

// Points per axis for intervals still past the accuracy bound once an axis
// holds kGridPoints. At tt_0p60V_125C the enable delay of sg13g2_ebufn_2
// falls steeply and bends between slews of 9.9 ns and 20 ns, where the slew
// axis was full with 19 intervals open.
constexpr std::size_t kBeyondPoints = 48;

std::string group_label(const Cell& cell, const GroupPlan& group, const Corner& corner) {
    return cell.name + " " + group.related_pin + "->" + group.output +
           (group.type == TimingType::Combinational ? "" : " " + liberty_name(group.type)) +
           (group.when.empty() ? "" : " when " + group.when) + " at " + corner.name;
}

// Side states of one group's tables, each solved once per point and edge
class GroupBench {
public:
    GroupBench(const Cell& cell, const CellLogic& logic, const GroupPlan& group, const CornerBench& bench)
        : cell_(cell), group_(group), bench_(bench), label_(group_label(cell, group, bench.corner)) {
        for (bool output_rises : {true, false}) {
            for (const auto& [side, sense] : table_states(logic, group, output_rises)) {
                State state;
                state.side = side;
                if (group.type == TimingType::Combinational) {
                    state.input_rises = input_rises_for(sense, output_rises);
                } else {
                    const bool level = enabling_level(group);
                    state.input_rises = group.type == TimingType::ThreeStateEnable ? level : !level;
                }
                if (group.type == TimingType::ThreeStateDisable) {
                    state.transistor = enable_gated_transistor(logic, group.related_pin, group.output, side,
                                                               enabling_level(group));
                }
                states_[output_rises].push_back(state);
            }
            kept_[output_rises].assign(states_[output_rises].size(), true);
        }
    }

    std::size_t count(bool output_rises) const { return states_.at(output_rises).size(); }

    // Side states solved in refinement, per edge
    std::size_t kept(bool output_rises) const {
        const auto& kept = kept_.at(output_rises);
        return static_cast<std::size_t>(std::count(kept.begin(), kept.end(), true));
    }

    // Merged states of each when condition at the four corners of the base
    // grid. Both edges of a combinational group hold the same side states in
    // the same order, so a state is kept or dropped on both. Three-state
    // groups keep every state.
    void drop_merged_states() {
        if (group_.type != TimingType::Combinational) return;
        if (group_.conditions.size() != count(true) || count(true) != count(false)) {
            throw Error(label_ + ": side states and conditions do not pair up");
        }
        const double corners[4][2] = {{bench_.slews.front(), bench_.loads.front()},
                                      {bench_.slews.front(), bench_.loads.back()},
                                      {bench_.slews.back(), bench_.loads.front()},
                                      {bench_.slews.back(), bench_.loads.back()}};
        std::map<int, std::vector<std::size_t>> members;
        for (std::size_t index = 0; index < group_.conditions.size(); ++index) {
            members[group_.conditions[index]].push_back(index);
        }
        for (const auto& [condition, states] : members) {
            if (states.size() < 2) continue;
            std::vector<std::vector<std::vector<EdgeValue>>> values;
            for (bool output_rises : {true, false}) {
                std::vector<std::vector<EdgeValue>> points;
                for (const auto& corner : corners) {
                    std::vector<EdgeValue> results;
                    for (std::size_t index : states) {
                        results.push_back(solve(output_rises, index, corner[0], corner[1]));
                    }
                    points.push_back(results);
                }
                values.push_back(points);
            }
            const std::vector<std::size_t> kept = merged_states_kept(values);
            for (bool output_rises : {true, false}) {
                for (std::size_t index : states) kept_[output_rises][index] = false;
                for (std::size_t k : kept) kept_[output_rises][states[k]] = true;
            }
        }
    }

    // One side state at one point, in s
    EdgeValue solve(bool output_rises, std::size_t index, double slew, double load) const {
        const State& state = states_.at(output_rises)[index];
        char point_text[64];
        std::snprintf(point_text, sizeof point_text, " %.17g %.17g", slew, load);
        const std::string key = cell_.name + " " + liberty_name(group_.type) + " " + group_.related_pin + " " +
                                group_.output + " " + assignment_text(state.side) +
                                (state.input_rises ? " r" : " f") + (output_rises ? "r" : "f") + point_text;
        return bench_.cache->get(key, [&]() -> EdgeValue {
            const long long start = thread_cpu_ns();
            struct Count {
                SolveTally& tally;
                long long start;
                ~Count() {
                    tally.transients += 1;
                    tally.cpu_ns += thread_cpu_ns() - start;
                }
            } count{*bench_.tally, start};
            const std::string label = label_ + " " + edge_name(output_rises) + " slew " + std::to_string(slew) +
                                      " ns load " + std::to_string(load) + " pF from " +
                                      assignment_text(state.side) + ", sample 0";
            if (group_.type == TimingType::ThreeStateDisable) {
                const DisableStimulus stimulus{group_.related_pin, state.input_rises, group_.output, !output_rises,
                                               state.side, state.transistor};
                const ArcTiming timing = simulate_disable(cell_, bench_.lookup, bench_.settings, stimulus,
                                                          slew * 1e-9, load * 1e-12, label);
                return {timing.delay, timing.transition};
            }
            const ArcStimulus stimulus{group_.related_pin, state.input_rises, group_.output, output_rises,
                                       state.side};
            // An enable edge starts with the output held at the other rail
            std::map<std::string, double> initial;
            if (group_.type == TimingType::ThreeStateEnable) {
                initial[group_.output] = output_rises ? 0.0 : bench_.settings.vdd;
            }
            const ArcTiming timing = simulate_arc(cell_, bench_.lookup, bench_.settings, stimulus, slew * 1e-9,
                                                  load * 1e-12, label, {}, initial);
            return {timing.delay, timing.transition};
        });
    }

    // Table values at a grid point in ns
    GridValues values(const GridSample& sample) const {
        GridValues values(4, 0.0);
        for (bool output_rises : {true, false}) {
            std::vector<EdgeValue> candidates;
            for (std::size_t index = 0; index < count(output_rises); ++index) {
                if (!kept_.at(output_rises)[index]) continue;
                candidates.push_back(solve(output_rises, index, sample.slew, sample.load));
            }
            const EdgeValue edge = group_edge(group_, candidates);
            values[output_rises ? kCellRise : kCellFall] = edge.delay * 1e9;
            values[output_rises ? kRiseTransition : kFallTransition] = edge.transition * 1e9;
        }
        return values;
    }

private:
    struct State {
        Assignment side;
        bool input_rises = true;
        std::string transistor;   // enable-gated, disable tables only
    };

    const Cell& cell_;
    GroupPlan group_;
    const CornerBench& bench_;
    std::string label_;
    std::map<bool, std::vector<State>> states_;
    std::map<bool, std::vector<bool>> kept_;
};

PointEvaluator group_evaluator(const std::shared_ptr<const GroupBench>& states) {
    return [states](const GridSample& sample, int) { return states->values(sample); };
}

// Refined NLDM tables of one group. A group that misses beyond the bound is
// left out and returns none. A three-state output's tables get its pin
// capacitance added to their load index afterwards.
std::optional<TimingGroup> timing_group(const Cell& cell, const CellLogic& logic, const GroupPlan& group,
                                        const CornerBench& bench, const BuildPlan& plan,
                                        CharacteriseResult& result) {
    const std::string label = group_label(cell, group, bench.corner);
    auto bench_states = std::make_shared<GroupBench>(cell, logic, group, bench);
    bench_states->drop_merged_states();
    const std::shared_ptr<const GroupBench> states = bench_states;
    const PointEvaluator point = group_evaluator(states);
    const std::string key =
        arc_key(cell.name, bench.corner.name, group.related_pin, group.output, group.when, liberty_name(group.type));

    GridLimits limits;
    limits.max_points = kGridPoints;
    limits.beyond_points = kBeyondPoints;
    const RefinedGrid grid = refine_grid(bench.slews, bench.loads, parallel_evaluator(point, bench.workers), limits);

    // Summary and verdict
    progress(label + ": " + std::to_string(grid.index_1.size()) + " by " +
             std::to_string(grid.index_2.size()) + " points, " + std::to_string(grid.evaluations) +
             " evaluations, " + std::to_string(grid.open.size()) + " intervals open, " +
             std::to_string(states->kept(true)) + " of " + std::to_string(states->count(true)) +
             " side states kept");
    GroupOutcome outcome = judge_group(group, key, grid, plan);
    for (const auto& open : outcome.open) {
        progress("open: " + label + ": " + open);
        result.open_intervals.push_back(label + ": " + open);
    }
    if (outcome.timing) return outcome.timing;
    if (outcome.listed) {
        progress("left out: arc " + key + " " + outcome.miss);
        result.left_out.push_back(key);
    } else {
        const std::string row = "arc:" + key + "   " + outcome.miss;
        progress("no pending row, add: " + row);
        result.rows_to_add.push_back(row);
    }
    return std::nullopt;
}

PinData output_pin(const Cell& cell, const CellLogic& logic, const std::string& name,
                   const std::vector<GroupPlan>& groups, const CornerBench& bench, const BuildPlan& plan,
                   CharacteriseResult& result) {
    PinData pin;
    pin.name = name;
    pin.direction = "output";
    pin.function = logic.function.at(name);
    if (logic.three_state.count(name)) pin.three_state = logic.three_state.at(name);
    pin.max_capacitance = bench.loads.back();
    if (!pin.three_state.empty()) {
        // Charge over swing with the driver off
        const Assignment side = driver_off_state(logic, name);
        const PinCapacitance swing = pin_capacitance_edges(
            cell, bench.lookup, bench.settings, name, side, pin_rails(logic, name, side),
            bench.slews.front() * 1e-9,
            bench.loads.front() * 1e-12, cell.name + "/" + name + " driver off at " + bench.corner.name);
        pin.rise_capacitance = swing.rise * 1e12;
        pin.fall_capacitance = swing.fall * 1e12;
        pin.capacitance = 0.5 * (pin.rise_capacitance + pin.fall_capacitance);
    }
    bool planned = false;
    for (const auto& group : groups) {
        if (group.output != name) continue;
        planned = true;
        if (auto timing = timing_group(cell, logic, group, bench, plan, result)) {
            if (!pin.three_state.empty()) add_pin_capacitance(*timing, pin.rise_capacitance, pin.fall_capacitance);
            pin.timing.push_back(*timing);
        }
    }
    if (planned && pin.timing.empty()) {
        throw Error(cell.name + "/" + name + " at " + bench.corner.name +
                    ": every timing group misses beyond the bound, so the cell must be left out at this corner");
    }
    return pin;
}

// Slew index extended until it holds the largest output transition that any
// group gives at the last slew and load entry. A longer input slew lengthens
// that transition, so the probe repeats at each new last entry.
constexpr int kSlewRounds = 8;

std::vector<double> covering_slew_index(const std::vector<Cell>& cells, const std::vector<CellLogic>& logics,
                                        const CornerBench& bench) {
    std::vector<PointEvaluator> probes;
    for (std::size_t index = 0; index < cells.size(); ++index) {
        for (const auto& group : plan_groups(logics[index])) {
            probes.push_back(group_evaluator(std::make_shared<const GroupBench>(cells[index], logics[index], group, bench)));
        }
    }

    std::vector<double> slews = bench.slews;
    for (int round = 0; round < kSlewRounds; ++round) {
        std::vector<double> largest(probes.size(), 0.0);
        const GridSample corner_point{slews.back(), bench.loads.back()};
        run_jobs(probes.size(), bench.workers, [&](std::size_t index, int worker) {
            const GridValues values = probes[index](corner_point, worker);
            largest[index] = std::max(values[kRiseTransition], values[kFallTransition]);
        });
        const double transition = *std::max_element(largest.begin(), largest.end());
        if (transition <= slews.back()) {
            if (slews.size() > bench.slews.size()) {
                progress(bench.corner.name + ": slew index extended to " + std::to_string(slews.size()) +
                         " entries, last " + std::to_string(slews.back()) + " ns");
            }
            return slews;
        }
        slews = extend_slew_index(slews, transition);
    }
    throw Error(bench.corner.name + ": the slew index does not cover the largest transition after " +
                std::to_string(kSlewRounds) + " extensions");
}

// A written table whose largest transition still passes the last slew entry
// is refused rather than left to STA's extrapolation
void check_slew_index(const Corner& corner, const std::vector<CellData>& cells,
                      const std::vector<double>& slews) {
    const double largest = largest_transition_at_largest_load(cells);
    if (largest > slews.back()) {
        throw Error(corner.name + ": largest output transition " + std::to_string(largest) +
                    " ns passes the last slew index entry " + std::to_string(slews.back()) + " ns");
    }
}

// Lookups of the corner's solves that left a table's grid by more than
// DeviceTable::kExcursionLimit, per table and in all
void report_excursions(const Corner& corner, const std::vector<Cell>& cells,
                       DeviceLibrary& library) {
    std::uint64_t total = 0;
    for (const auto& geometry : geometries(cells)) {
        const auto table = library.table(geometry, corner.process, corner.temp, corner.vdd);
        total += table->excursions();
        if (table->excursions() > 0) {
            progress(corner.name + ": " + std::to_string(table->excursions()) +
                     " lookups outside the grid of " + geometry.key());
        }
    }
    char text[128];
    std::snprintf(text, sizeof text, ": %llu device lookups more than %g V outside the grids to %.2f V",
                  static_cast<unsigned long long>(total), DeviceTable::kExcursionLimit,
                  sweep_top(corner.vdd));
    progress(corner.name + text);
}

// Every table is timed with the edge that the driver gives into its fanout
// of four when driven by that same edge, so the input of a table is the
// output of a library cell into a capacitor, as STA joins them. The stage's
// slews and one input's charge over swing are kept for the pin benches.
InputEdges driver_edges(const Cell& driver, CornerBench& bench) {
    const CellLogic logic = analyse(driver);
    const PinCapacitance swing = swing_capacitance(driver, logic, kEdgeDriverInput, bench);
    const double load = kEdgeFanout * 0.5 * (swing.rise + swing.fall);
    const std::string label = driver.name + " edges at " + bench.corner.name;
    const DriverEdges found = derive_driver_edges(driver, kEdgeDriverInput, kEdgeDriverOutput, bench.lookup,
                                                  bench.settings, load, bench.slews.front() * 1e-9, label);
    char text[200];
    std::snprintf(text, sizeof text, " into %.3g fF: %d rounds, rising %.4g ns, falling %.4g ns", load * 1e15,
                  found.rounds, found.rise_slew * 1e9, found.fall_slew * 1e9);
    progress(label + text);
    bench.stage.driver = &driver;
    bench.stage.input = kEdgeDriverInput;
    bench.stage.output = kEdgeDriverOutput;
    bench.stage.input_capacitance = load / kEdgeFanout;
    bench.stage.rise_slew = found.rise_slew;
    bench.stage.fall_slew = found.fall_slew;
    return found.edges;
}

}  // namespace

// ------------------------------------------------------------------
// Corner
// ------------------------------------------------------------------

std::filesystem::path stage_library(LibraryStage& stage, const LibertyHeader& header, const Corner& corner,
                                    const std::vector<CellData>& cells, const InputEdges& edges,
                                    const LibraryReaders& readers) {
    const fs::path staged = stage.write(header, corner, cells, edges);

    // Readers
    const fs::path scratch = kit::run_root() / "liberty" / corner.name;
    fs::create_directories(scratch);
    check_with_opensta(staged, scratch, readers.opensta);
    check_with_yosys(staged, scratch, readers.yosys);
    return staged;
}

CharacteriseResult characterise(const BuildPlan& plan, const Corner& corner, LibraryStage& stage,
                                int workers) {
    const LibertyHeader header = read_liberty_header(kit::typical_liberty());
    const fs::path spice = kit::stdcell_spice();

    // Netlists and logic
    std::vector<Cell> cells;
    std::vector<CellLogic> logics;
    for (const auto& name : plan.cells_at(corner.name)) {
        cells.push_back(read_spice_cell(spice, name));
        logics.push_back(analyse(cells.back()));
    }

    // Device tables, the edge driver's too
    const Cell driver = read_spice_cell(spice, kEdgeDriver);
    std::vector<Cell> swept = cells;
    swept.push_back(driver);
    DeviceLibrary library;
    library.prepare(geometries(swept), corner.process, corner.temp, corner.vdd);

    CornerBench bench{corner, {}, {}, header.delay_template.index_1, header.delay_template.index_2,
                      workers};
    bench.lookup = [&library, &corner](const Geometry& geometry) -> const DeviceModel* {
        return library.table(geometry, corner.process, corner.temp, corner.vdd).get();
    };
    bench.settings.vdd = corner.vdd;
    bench.settings.thresholds = bench_thresholds(header.thresholds, header.source);
    bench.settings.thresholds.edges = driver_edges(driver, bench);
    const auto ladder_start = std::chrono::steady_clock::now();
    bench.ladder = stage_ladder(bench.stage, bench.lookup, bench.settings, workers, "stage ladder at " + corner.name);
    char ladder_text[128];
    std::snprintf(ladder_text, sizeof ladder_text, ": %zu capacitors, both edges, %.1f s",
                  bench.ladder.capacitance.size(),
                  std::chrono::duration<double>(std::chrono::steady_clock::now() - ladder_start).count());
    progress("stage ladder at " + corner.name + ladder_text);

    if (!cells.empty()) bench.slews = covering_slew_index(cells, logics, bench);

    // Cells
    CharacteriseResult result;
    for (std::size_t index = 0; index < cells.size(); ++index) {
        const Cell& cell = cells[index];
        const CellLogic& logic = logics[index];
        CellData data;
        data.name = cell.name;
        data.area = read_cell_size(kit::stdcell_lef(), cell.name).area();
        const auto pins_start = std::chrono::steady_clock::now();
        std::vector<PinData> inputs(logic.inputs.size());
        run_jobs(inputs.size(), workers, [&](std::size_t pin, int) {
            inputs[pin] = input_pin(cell, logic, logic.inputs[pin], bench);
        });
        data.pins = inputs;
        char pins_text[128];
        std::snprintf(pins_text, sizeof pins_text, ": %zu input pins, %.1f s", inputs.size(),
                      std::chrono::duration<double>(std::chrono::steady_clock::now() - pins_start).count());
        progress(cell.name + " at " + corner.name + pins_text);
        const std::vector<GroupPlan> groups = plan_groups(logic);
        bench.tally->transients = 0;
        bench.tally->cpu_ns = 0;
        for (const auto& output : logic.outputs) {
            data.pins.push_back(output_pin(cell, logic, output, groups, bench, plan, result));
        }
        result.cells.push_back(data);

        // Cost of the cell's table transients, pin benches left out
        const long transients = bench.tally->transients;
        const double cpu = 1e-9 * static_cast<double>(bench.tally->cpu_ns);
        char text[160];
        std::snprintf(text, sizeof text, ": %ld transients, %.1f CPU s, %.2f ms each", transients, cpu,
                      transients > 0 ? 1e3 * cpu / transients : 0.0);
        progress(cell.name + " at " + corner.name + text);
    }
    check_slew_index(corner, result.cells, bench.slews);
    report_excursions(corner, cells, library);

    result.staged = stage_library(stage, header, corner, result.cells, bench.settings.thresholds.edges);
    return result;
}

}  // namespace oa
