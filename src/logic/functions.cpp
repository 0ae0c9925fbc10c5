// ------------------------------------------------------------------
// functions.cpp  Truth table and Liberty functions of a cell
// ------------------------------------------------------------------
#include "logic/functions.hpp"

#include <algorithm>
#include <set>

#include "common/error.hpp"
#include "logic/expression.hpp"
#include "logic/logic.hpp"

namespace oa {

Assignment assignment_of(const std::vector<std::string>& names, unsigned row) {
    Assignment assignment;
    const size_t width = names.size();
    for (size_t index = 0; index < width; ++index) {
        assignment[names[index]] = ((row >> (width - 1 - index)) & 1u) != 0;
    }
    return assignment;
}

unsigned row_of(const std::vector<std::string>& names, const Assignment& assignment) {
    unsigned row = 0;
    for (const auto& name : names) row = (row << 1) | (assignment.at(name) ? 1u : 0u);
    return row;
}

std::vector<Levels> truth_table(const CellLogic& logic) {
    std::set<std::string> gate_nets;
    for (const auto& stage : logic.stages) gate_nets.insert(stage.inputs.begin(), stage.inputs.end());

    std::vector<Levels> rows;
    const unsigned count = 1u << logic.inputs.size();
    for (unsigned row = 0; row < count; ++row) {
        const Assignment inputs = assignment_of(logic.inputs, row);
        Levels levels = logic.evaluate(inputs);
        for (const auto& stage : logic.stages) {
            for (const auto& node : stage.outputs) {
                if (levels.at(node) == Level::X) {
                    throw Error(logic.cell + ": net " + node + " reaches both VDD and VSS at " +
                                assignment_text(inputs));
                }
                if (levels.at(node) == Level::Z && gate_nets.count(node) > 0) {
                    throw Error(logic.cell + ": net " + node + " floats and drives gates at " +
                                assignment_text(inputs));
                }
            }
        }
        rows.push_back(std::move(levels));
    }
    return rows;
}

void write_functions(CellLogic& logic, const std::vector<Levels>& rows) {
    for (const auto& output : logic.outputs) {
        std::vector<Truth> value;
        std::vector<Truth> floating;
        for (const auto& levels : rows) {
            const Level level = levels.at(output);
            value.push_back(level == Level::One    ? Truth::True
                            : level == Level::Zero ? Truth::False
                                                   : Truth::DontCare);
            floating.push_back(level == Level::Z ? Truth::True : Truth::False);
        }
        if (std::all_of(value.begin(), value.end(), [](Truth t) { return t == Truth::DontCare; })) {
            throw Error(logic.cell + ": output " + output + " is never driven");
        }
        logic.function[output] = liberty_expression(logic.inputs, value);
        if (std::find(floating.begin(), floating.end(), Truth::True) != floating.end()) {
            logic.three_state[output] = liberty_expression(logic.inputs, floating);
        }
    }
}

}  // namespace oa
