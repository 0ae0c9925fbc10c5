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

namespace {

// ------------------------------------------------------------------
// Steps
// ------------------------------------------------------------------

// Table order of every group's evaluator
enum TableSlot { kCellRise = 0, kCellFall = 1, kRiseTransition = 2, kFallTransition = 3 };

std::string edge_name(bool rises) { return rises ? "rise" : "fall"; }

// What every bench of one corner shares
struct CornerBench {
    const Corner& corner;
    DeviceLookup lookup;
    BenchSettings settings;
    std::vector<double> slews;   // ns, the header's delay template
    std::vector<double> loads;   // pF
    int workers = 1;
};

// Charge over swing at the first sensitising state, first slew and load entry
PinData input_pin(const Cell& cell, const CellLogic& logic, const std::string& name,
                  const CornerBench& bench) {
    const Assignment side = capacitance_side_state(logic, name);
    const std::string label = cell.name + "/" + name + " at " + bench.corner.name;
    const PinCapacitance swing =
        pin_capacitance_edges(cell, bench.lookup, bench.settings, name, side,
                              bench.slews.front() * 1e-9, bench.loads.front() * 1e-12, label);
    PinData pin;
    pin.name = name;
    pin.direction = "input";
    pin.rise_capacitance = swing.rise * 1e12;
    pin.fall_capacitance = swing.fall * 1e12;
    pin.capacitance = 0.5 * (pin.rise_capacitance + pin.fall_capacitance);
    return pin;
}

// Refined NLDM tables of one group, each point the slowest of its side states
TimingGroup timing_group(const Cell& cell, const GroupPlan& group, const CornerBench& bench,
                         std::vector<std::string>& open_intervals) {
    if (group.type != TimingType::Combinational) {
        throw Error(cell.name + ": " + liberty_name(group.type) +
                    " arcs are not characterised in this release");
    }
    const std::string group_label = cell.name + " " + group.related_pin + "->" + group.output +
                                    (group.when.empty() ? "" : " when " + group.when) + " at " +
                                    bench.corner.name;

    PointEvaluator point = [&](const GridSample& sample, int) {
        GridValues values(4, 0.0);
        for (bool output_rises : {true, false}) {
            std::vector<EdgeValue> edges;
            for (const auto& [side, sense] : group.side_states) {
                const ArcStimulus stimulus{group.related_pin, input_rises_for(sense, output_rises),
                                           group.output, output_rises, side};
                const std::string label = group_label + " " + edge_name(output_rises) + " slew " +
                                          std::to_string(sample.slew) + " ns load " +
                                          std::to_string(sample.load) + " pF from " +
                                          assignment_text(side) + ", sample 0";
                const ArcTiming timing = simulate_arc(cell, bench.lookup, bench.settings, stimulus,
                                                      sample.slew * 1e-9, sample.load * 1e-12, label);
                edges.push_back({timing.delay, timing.transition});
            }
            const EdgeValue worst = slowest(edges);
            values[output_rises ? kCellRise : kCellFall] = worst.delay * 1e9;
            values[output_rises ? kRiseTransition : kFallTransition] = worst.transition * 1e9;
        }
        return values;
    };
    const RefinedGrid grid =
        refine_grid(bench.slews, bench.loads, parallel_evaluator(point, bench.workers));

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
        open_intervals.push_back(group_label + ": " + describe(open));
    }
    std::cout << group_label << ": " << grid.index_1.size() << " by " << grid.index_2.size()
              << " points, " << grid.evaluations << " evaluations, " << grid.open.size()
              << " intervals open\n";
    return timing;
}

PinData output_pin(const Cell& cell, const CellLogic& logic, const std::string& name,
                   const std::vector<GroupPlan>& groups, const CornerBench& bench,
                   std::vector<std::string>& open_intervals) {
    PinData pin;
    pin.name = name;
    pin.direction = "output";
    pin.function = logic.function.at(name);
    if (logic.three_state.count(name)) pin.three_state = logic.three_state.at(name);
    pin.max_capacitance = bench.loads.back();
    for (const auto& group : groups) {
        if (group.output == name) pin.timing.push_back(timing_group(cell, group, bench, open_intervals));
    }
    return pin;
}

// extend_slew_index exists and is tested, but the flow does not call it yet.
// Until it does, a corner whose largest transition passes the last slew
// entry is refused rather than left to STA's extrapolation.
void check_slew_index(const Corner& corner, const std::vector<CellData>& cells,
                      const std::vector<double>& slews) {
    const double largest = largest_transition_at_largest_load(cells);
    if (largest > slews.back()) {
        throw Error(corner.name + ": largest output transition " + std::to_string(largest) +
                    " ns passes the last slew index entry " + std::to_string(slews.back()) + " ns");
    }
}

}  // namespace

// ------------------------------------------------------------------
// Corner
// ------------------------------------------------------------------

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
    library.prepare(geometries(cells), corner.process, corner.temp);

    CornerBench bench{corner, {}, {}, header.delay_template.index_1, header.delay_template.index_2,
                      workers};
    bench.lookup = [&library, &corner](const Geometry& geometry) -> const DeviceModel* {
        return library.table(geometry, corner.process, corner.temp).get();
    };
    bench.settings.vdd = corner.vdd;
    bench.settings.thresholds = bench_thresholds(header.thresholds, header.source);

    // Cells
    CharacteriseResult result;
    for (std::size_t index = 0; index < cells.size(); ++index) {
        const Cell& cell = cells[index];
        const CellLogic& logic = logics[index];
        CellData data;
        data.name = cell.name;
        data.area = read_cell_size(kit::stdcell_lef(), cell.name).area();
        for (const auto& pin : logic.inputs) data.pins.push_back(input_pin(cell, logic, pin, bench));
        const std::vector<GroupPlan> groups = plan_groups(logic);
        for (const auto& output : logic.outputs) {
            data.pins.push_back(output_pin(cell, logic, output, groups, bench, result.open_intervals));
        }
        result.cells.push_back(data);
    }
    check_slew_index(corner, result.cells, bench.slews);

    fs::create_directories(folder);
    result.liberty = write_library(header, corner, result.cells, folder);

    // Readers
    fs::path scratch = kit::run_root() / "liberty" / corner.name;
    fs::create_directories(scratch);
    check_with_opensta(result.liberty, scratch);
    check_with_yosys(result.liberty, scratch);
    return result;
}

}  // namespace oa
