// ------------------------------------------------------------------
// logic.cpp  Cell logic from its transistor netlist
// ------------------------------------------------------------------
#include "logic/logic.hpp"

#include <algorithm>

#include "common/error.hpp"

namespace oa {

Levels input_levels(const CellLogic& logic, const Assignment& inputs) {
    Levels levels;
    for (const auto& [name, value] : inputs) {
        if (std::find(logic.inputs.begin(), logic.inputs.end(), name) == logic.inputs.end()) {
            throw Error(logic.cell + " has no input " + name);
        }
        levels[name] = value ? Level::One : Level::Zero;
    }
    for (const auto& name : logic.inputs) {
        if (inputs.count(name) == 0) throw Error(logic.cell + ": input " + name + " not set");
    }
    return levels;
}

std::map<std::string, Level> CellLogic::evaluate(const Assignment& inputs) const {
    return settle(netlist, stages, input_levels(*this, inputs));
}

Assignment rails_after_edge(const CellLogic& logic, const std::string& pin, bool rises,
                            const Assignment& side) {
    const bool input = std::find(logic.inputs.begin(), logic.inputs.end(), pin) != logic.inputs.end();
    Assignment inputs = side;
    if (input) inputs[pin] = rises;
    const Levels levels = logic.evaluate(inputs);

    Assignment rails;
    for (const auto& stage : logic.stages) {
        for (const auto& node : stage.outputs) {
            const Level level = levels.at(node);
            if (node != pin && (level == Level::One || level == Level::Zero)) rails[node] = level == Level::One;
        }
    }
    return rails;
}

CellLogic analyse(const Cell& cell) {
    if (cell.transistors.empty()) throw Error(cell.file, cell.line, cell.name + " has no transistors");

    CellLogic logic;
    logic.cell = cell.name;
    logic.netlist = cell;
    logic.inputs = cell_inputs(cell);
    logic.outputs = cell_outputs(cell);
    if (logic.outputs.empty()) throw Error(cell.file, cell.line, cell.name + " drives no port");
    check_gates(cell);

    logic.stages = order_stages(cell, channel_components(cell));
    mark_stage_outputs(cell, logic.stages);

    const std::vector<Levels> rows = truth_table(logic);
    write_functions(logic, rows);
    find_arcs(logic, rows);
    return logic;
}

}  // namespace oa
