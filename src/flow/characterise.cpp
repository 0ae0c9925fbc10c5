// ------------------------------------------------------------------
// characterise.cpp  Cells to Liberty at one corner
// ------------------------------------------------------------------
#include "flow/characterise.hpp"

#include <algorithm>
#include <iostream>
#include <memory>

#include "common/error.hpp"
#include "common/kit.hpp"
#include "common/workers.hpp"
#include "device/device_library.hpp"
#include "liberty/grid.hpp"
#include "liberty/lef.hpp"
#include "liberty/tool_check.hpp"
#include "liberty/writer.hpp"
#include "solver/arc_bench.hpp"

namespace oa {

namespace fs = std::filesystem;

namespace {

// Table order of every group's evaluator
enum TableSlot { kCellRise = 0, kCellFall = 1, kRiseTransition = 2, kFallTransition = 3 };

std::string edge_name(bool rises) { return rises ? "rise" : "fall"; }

std::string describe_state(const Assignment& side) {
    std::string text;
    for (const auto& [pin, level] : side) {
        text += (text.empty() ? "" : " ") + pin + "=" + (level ? "1" : "0");
    }
    return text.empty() ? "no side input" : text;
}

}  // namespace

SwitchThresholds bench_thresholds(const LibertyHeader& header) {
    const Thresholds& pct = header.thresholds;
    if (pct.input_threshold_pct_rise != pct.input_threshold_pct_fall ||
        pct.output_threshold_pct_rise != pct.output_threshold_pct_fall ||
        pct.slew_lower_threshold_pct_rise != pct.slew_lower_threshold_pct_fall ||
        pct.slew_upper_threshold_pct_rise != pct.slew_upper_threshold_pct_fall) {
        throw Error(header.source + ": rise and fall thresholds differ, which the bench does not model");
    }
    if (pct.slew_derate_from_library != 1.0) {
        throw Error(header.source + ": slew_derate_from_library is not 1");
    }
    SwitchThresholds thresholds;
    thresholds.input = pct.input_threshold_pct_rise / 100.0;
    thresholds.output = pct.output_threshold_pct_rise / 100.0;
    thresholds.slew_low = pct.slew_lower_threshold_pct_rise / 100.0;
    thresholds.slew_high = pct.slew_upper_threshold_pct_rise / 100.0;
    return thresholds;
}

EdgeValue slowest(const std::vector<EdgeValue>& candidates) {
    if (candidates.empty()) throw Error("no side state to take the slowest of");
    EdgeValue worst = candidates.front();
    for (const auto& candidate : candidates) {
        if (candidate.delay > worst.delay) worst = candidate;
    }
    return worst;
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

std::vector<GroupPlan> plan_groups(const CellLogic& logic) {
    std::vector<GroupPlan> groups;
    for (const auto& arc : logic.arcs) {
        GroupPlan whole{arc.input, arc.output, arc.type, arc.sense, "", "", {}};
        for (const auto& condition : arc.conditions) {
            GroupPlan group{arc.input, arc.output, arc.type, condition.sense,
                            condition.liberty, condition.sdf, {}};
            for (const auto& side : condition.side_states) {
                group.side_states.emplace_back(side, condition.sense);
                whole.side_states.emplace_back(side, condition.sense);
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

CharacteriseResult characterise(const Corner& corner, const std::vector<std::string>& cell_names,
                                const std::filesystem::path& folder, int workers) {
    const LibertyHeader header = read_liberty_header(kit::typical_liberty());
    const fs::path spice = kit::stdcell_spice();

    // Netlists and logic
    std::vector<Cell> cells;
    std::vector<CellLogic> logics;
    for (const auto& name : cell_names) {
        cells.push_back(read_spice_cell(spice, name));
        logics.push_back(analyse(cells.back()));
    }

    // Device tables
    DeviceLibrary library;
    library.prepare(geometries(cells), corner.temp);
    DeviceLookup lookup = [&library, &corner](const Geometry& geometry) -> const DeviceModel* {
        return library.table(geometry, corner.temp).get();
    };

    BenchSettings settings;
    settings.vdd = corner.vdd;
    settings.thresholds = bench_thresholds(header);

    const std::vector<double>& slews = header.delay_template.index_1;   // ns
    const std::vector<double>& loads = header.delay_template.index_2;   // pF

    CharacteriseResult result;
    for (std::size_t index = 0; index < cells.size(); ++index) {
        const Cell& cell = cells[index];
        const CellLogic& logic = logics[index];
        CellData data;
        data.name = cell.name;
        data.area = read_cell_size(kit::stdcell_lef(), cell.name).area();

        // Input pins: charge over swing at the first sensitising state
        for (const auto& pin : logic.inputs) {
            Assignment side = capacitance_side_state(logic, pin);
            PinData input;
            input.name = pin;
            input.direction = "input";
            const std::string label = cell.name + "/" + pin + " at " + corner.name;
            PinCapacitance swing = pin_capacitance_edges(
                cell, lookup, settings, pin, side, slews.front() * 1e-9, loads.front() * 1e-12,
                label);
            input.rise_capacitance = swing.rise * 1e12;
            input.fall_capacitance = swing.fall * 1e12;
            input.capacitance = 0.5 * (input.rise_capacitance + input.fall_capacitance);
            data.pins.push_back(input);
        }

        // Output pins and their timing groups
        std::vector<GroupPlan> groups = plan_groups(logic);
        for (const auto& output : logic.outputs) {
            PinData pin;
            pin.name = output;
            pin.direction = "output";
            pin.function = logic.function.at(output);
            if (logic.three_state.count(output)) pin.three_state = logic.three_state.at(output);
            pin.max_capacitance = loads.back();

            for (const auto& group : groups) {
                if (group.output != output) continue;
                if (group.type != TimingType::Combinational) {
                    throw Error(cell.name + ": " + liberty_name(group.type) +
                                " arcs are not characterised in this release");
                }
                const std::string group_label = cell.name + " " + group.related_pin + "->" +
                                                output + (group.when.empty() ? "" : " when " + group.when) +
                                                " at " + corner.name;

                PointEvaluator point = [&](const GridSample& sample, int) {
                    GridValues values(4, 0.0);
                    for (bool output_rises : {true, false}) {
                        std::vector<EdgeValue> edges;
                        for (const auto& [side, sense] : group.side_states) {
                            ArcStimulus stimulus{group.related_pin, input_rises_for(sense, output_rises),
                                                 output, side};
                            const std::string label = group_label + " " + edge_name(output_rises) +
                                                      " slew " + std::to_string(sample.slew) +
                                                      " ns load " + std::to_string(sample.load) +
                                                      " pF from " + describe_state(side) + ", sample 0";
                            ArcTiming timing = simulate_arc(cell, lookup, settings, stimulus,
                                                            sample.slew * 1e-9, sample.load * 1e-12, label);
                            if (timing.output_rises != output_rises) {
                                throw Error(label + ": the output moved the other way");
                            }
                            edges.push_back({timing.delay, timing.transition});
                        }
                        EdgeValue worst = slowest(edges);
                        values[output_rises ? kCellRise : kCellFall] = worst.delay * 1e9;
                        values[output_rises ? kRiseTransition : kFallTransition] = worst.transition * 1e9;
                    }
                    return values;
                };
                RefinedGrid grid = refine_grid(slews, loads, parallel_evaluator(point, workers));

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
                    result.open_intervals.push_back(group_label + ": " + describe(open));
                }
                std::cout << group_label << ": " << grid.index_1.size() << " by "
                          << grid.index_2.size() << " points, " << grid.evaluations
                          << " evaluations, " << grid.open.size() << " intervals open\n";
                pin.timing.push_back(timing);
            }
            data.pins.push_back(pin);
        }
        result.cells.push_back(data);
    }

    // The slew index extension of low supplies is not built, so a corner whose
    // transitions pass the last slew entry is refused rather than extrapolated
    const double largest = largest_transition_at_largest_load(result.cells);
    if (largest > slews.back()) {
        throw Error(corner.name + ": largest output transition " + std::to_string(largest) +
                    " ns passes the last slew index entry " + std::to_string(slews.back()) + " ns");
    }

    fs::create_directories(folder);
    result.liberty = write_library(header, corner, result.cells, folder);

    // Readers
    fs::path scratch = kit::build_dir() / "runs" / "liberty" / corner.name;
    fs::create_directories(scratch);
    check_with_opensta(result.liberty, scratch);
    check_with_yosys(result.liberty, scratch);
    return result;
}

}  // namespace oa
