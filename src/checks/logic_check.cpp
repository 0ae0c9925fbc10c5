// ------------------------------------------------------------------
// logic_check.cpp  Derived functions and arcs against the kit
// ------------------------------------------------------------------
#include "checks/logic_check.hpp"

#include <algorithm>
#include <map>
#include <regex>
#include <set>
#include <sstream>

#include "common/error.hpp"
#include "liberty/reader.hpp"
#include "logic/expression.hpp"

namespace oa::checks {

namespace {

// ------------------------------------------------------------------
// Small helpers
// ------------------------------------------------------------------

std::string joined(const std::vector<std::string>& words) {
    std::string text;
    for (const auto& word : words) text += (text.empty() ? "" : " ") + word;
    return text;
}

std::string level_text(Level level) {
    switch (level) {
        case Level::Zero: return "0";
        case Level::One:  return "1";
        case Level::Z:    return "Z";
        case Level::X:    return "X";
    }
    return "?";
}

std::vector<std::string> output_pins(const CellData& kit) {
    std::vector<std::string> pins;
    for (const auto& pin : kit.pins) {
        if (pin.direction == "output") pins.push_back(pin.name);
    }
    return pins;
}

std::vector<std::string> sorted(std::vector<std::string> names) {
    std::sort(names.begin(), names.end());
    return names;
}

// Kit level of an output on one input row
Level kit_level(const PinData& pin, const Assignment& row) {
    if (!pin.three_state.empty() && evaluate_expression(pin.three_state, row)) return Level::Z;
    return evaluate_expression(pin.function, row) ? Level::One : Level::Zero;
}

bool driven(Level level) { return level == Level::Zero || level == Level::One; }

std::string arc_name(const std::string& input, const std::string& output, const std::string& type) {
    return input + " to " + output + " " + type;
}

// ------------------------------------------------------------------
// States that switch an output in the kit function
// ------------------------------------------------------------------

// Side-state row -> sense of the arc there
std::map<unsigned, Sense> kit_switching_states(const CellLogic& logic, const PinData& pin,
                                               const std::string& input, TimingType type) {
    const std::vector<std::string> side = side_inputs(logic, input);
    std::map<unsigned, Sense> states;
    for (unsigned row = 0; row < (1u << side.size()); ++row) {
        Assignment full = assignment_of(side, row);
        full[input] = false;
        const Level low = kit_level(pin, full);
        full[input] = true;
        const Level high = kit_level(pin, full);
        if (type == TimingType::Combinational) {
            if (driven(low) && driven(high) && low != high) {
                states[row] = high == Level::One ? Sense::PositiveUnate : Sense::NegativeUnate;
            }
        } else if (driven(low) != driven(high)) {
            const Sense enabling = driven(high) ? Sense::PositiveUnate : Sense::NegativeUnate;
            states[row] = type == TimingType::ThreeStateEnable ? enabling : opposite(enabling);
        }
    }
    return states;
}

// Side-state rows where a when text holds; an empty text holds everywhere
std::set<unsigned> rows_where(const std::vector<std::string>& side, const std::string& when,
                              bool sdf) {
    std::set<unsigned> rows;
    for (unsigned row = 0; row < (1u << side.size()); ++row) {
        const Assignment values = assignment_of(side, row);
        const bool holds = when.empty() || (sdf ? evaluate_sdf_condition(when, values)
                                                : evaluate_expression(when, values));
        if (holds) rows.insert(row);
    }
    return rows;
}

std::set<unsigned> condition_rows(const std::vector<std::string>& side, const WhenCondition& condition) {
    std::set<unsigned> rows;
    for (const auto& state : condition.side_states) rows.insert(row_of(side, state));
    return rows;
}

// ------------------------------------------------------------------
// Derived conditions against the kit function
// ------------------------------------------------------------------

void check_conditions(const CellLogic& logic, const Arc& arc, const PinData& pin,
                      std::vector<std::string>& failures) {
    const std::string name = arc_name(arc.input, arc.output, liberty_name(arc.type));
    const std::vector<std::string> side = side_inputs(logic, arc.input);
    const std::map<unsigned, Sense> expected = kit_switching_states(logic, pin, arc.input, arc.type);

    std::set<unsigned> seen;
    for (const auto& condition : arc.conditions) {
        for (const auto& state : condition.side_states) {
            const unsigned row = row_of(side, state);
            const std::string where = name + " at " + assignment_text(state);
            auto found = expected.find(row);
            if (found == expected.end()) {
                failures.push_back(where + ": the kit function does not switch " + arc.output + " there");
            } else if (found->second != condition.sense) {
                failures.push_back(where + ": sense " + liberty_name(condition.sense) + ", kit function " +
                                   liberty_name(found->second));
            }
            if (!seen.insert(row).second) failures.push_back(where + ": the state is in two conditions");
        }

        if (arc.conditions.size() == 1) {
            if (!condition.liberty.empty() || !condition.sdf.empty()) {
                failures.push_back(name + ": a single condition carries when \"" + condition.liberty + "\"");
            }
            continue;
        }
        const std::set<unsigned> rows = condition_rows(side, condition);
        if (condition.liberty.empty() || rows_where(side, condition.liberty, false) != rows) {
            failures.push_back(name + ": when \"" + condition.liberty + "\" does not hold exactly its states");
        }
        if (condition.sdf.empty() || rows_where(side, condition.sdf, true) != rows) {
            failures.push_back(name + ": sdf_cond \"" + condition.sdf + "\" does not hold exactly its states");
        }
    }
    for (const auto& [row, sense] : expected) {
        if (seen.count(row) == 0) {
            failures.push_back(name + " at " + assignment_text(assignment_of(side, row)) +
                               ": the kit function switches " + arc.output + " there, no condition holds it");
        }
    }
}

}  // namespace

// ------------------------------------------------------------------
// Netlist forms
// ------------------------------------------------------------------

std::vector<std::string> form_differences(const Cell& spice, const Cell& cdl) {
    std::vector<std::string> differences;
    const std::string cell = spice.name;
    if (spice.name != cdl.name) differences.push_back(cell + ": CDL cell is named " + cdl.name);
    if (spice.ports != cdl.ports) {
        differences.push_back(cell + ": ports " + joined(spice.ports) + " in SPICE, " + joined(cdl.ports) + " in CDL");
    }

    auto base = [](const std::string& name) { return name.size() > 1 ? name.substr(1) : name; };
    std::map<std::string, const Transistor*> in_cdl;
    for (const auto& transistor : cdl.transistors) in_cdl[base(transistor.name)] = &transistor;
    for (const auto& transistor : spice.transistors) {
        auto found = in_cdl.find(base(transistor.name));
        if (found == in_cdl.end()) {
            differences.push_back(cell + ": " + transistor.name + " has no CDL instance");
            continue;
        }
        const Transistor& other = *found->second;
        const std::vector<std::string> nets = {transistor.drain, transistor.gate, transistor.source, transistor.bulk};
        const std::vector<std::string> other_nets = {other.drain, other.gate, other.source, other.bulk};
        if (nets != other_nets) {
            differences.push_back(cell + ": " + transistor.name + " on " + joined(nets) + ", " + other.name +
                                  " on " + joined(other_nets));
        }
        if (transistor.geometry.key() != other.geometry.key()) {
            differences.push_back(cell + ": " + transistor.name + " is " + transistor.geometry.key() + ", " +
                                  other.name + " is " + other.geometry.key());
        }
        in_cdl.erase(found);
    }
    for (const auto& [name, transistor] : in_cdl) {
        differences.push_back(cell + ": " + transistor->name + " has no SPICE instance");
    }

    std::map<std::string, const Diode*> diodes;
    for (const auto& diode : cdl.diodes) diodes[base(diode.name)] = &diode;
    for (const auto& diode : spice.diodes) {
        auto found = diodes.find(base(diode.name));
        if (found == diodes.end()) {
            differences.push_back(cell + ": " + diode.name + " has no CDL instance");
            continue;
        }
        const Diode& other = *found->second;
        if (diode.anode != other.anode || diode.cathode != other.cathode || diode.model != other.model) {
            differences.push_back(cell + ": diode " + diode.name + " differs from " + other.name);
        }
        diodes.erase(found);
    }
    for (const auto& [name, diode] : diodes) differences.push_back(cell + ": " + diode->name + " has no SPICE instance");
    return differences;
}

std::vector<std::string> logic_differences(const CellLogic& spice, const CellLogic& cdl) {
    std::vector<std::string> differences;
    const std::string& cell = spice.cell;
    if (spice.inputs != cdl.inputs) differences.push_back(cell + ": the forms give other inputs");
    if (spice.outputs != cdl.outputs) differences.push_back(cell + ": the forms give other outputs");
    if (spice.function != cdl.function) differences.push_back(cell + ": the forms give other functions");
    if (spice.three_state != cdl.three_state) differences.push_back(cell + ": the forms give other three_state");
    if (spice.arcs.size() != cdl.arcs.size()) {
        differences.push_back(cell + ": " + std::to_string(spice.arcs.size()) + " arcs from SPICE, " +
                              std::to_string(cdl.arcs.size()) + " from CDL");
        return differences;
    }
    for (size_t index = 0; index < spice.arcs.size(); ++index) {
        const Arc& first = spice.arcs[index];
        const Arc& second = cdl.arcs[index];
        bool same = first.input == second.input && first.output == second.output && first.type == second.type &&
                    first.sense == second.sense && first.conditions.size() == second.conditions.size();
        for (size_t k = 0; same && k < first.conditions.size(); ++k) {
            const WhenCondition& a = first.conditions[k];
            const WhenCondition& b = second.conditions[k];
            same = a.liberty == b.liberty && a.sdf == b.sdf && a.sense == b.sense && a.kept == b.kept &&
                   a.side_states == b.side_states;
        }
        if (!same) {
            differences.push_back(cell + ": arc " + arc_name(first.input, first.output, liberty_name(first.type)) +
                                  " differs between the forms");
        }
    }
    return differences;
}

// ------------------------------------------------------------------
// Function check
// ------------------------------------------------------------------

FunctionComparison compare_functions(const CellLogic& logic, const CellData& kit) {
    FunctionComparison result;
    result.cell = logic.cell;
    if (sorted(input_pins(kit)) != sorted(logic.inputs)) {
        throw Error(logic.cell + ": kit inputs " + joined(input_pins(kit)) + ", netlist inputs " +
                    joined(logic.inputs));
    }
    if (sorted(output_pins(kit)) != sorted(logic.outputs)) {
        throw Error(logic.cell + ": kit outputs " + joined(output_pins(kit)) + ", netlist outputs " +
                    joined(logic.outputs));
    }

    result.rows = 1u << logic.inputs.size();
    for (const auto& output : logic.outputs) {
        const PinData& pin = find_pin(kit, output);
        if (pin.function.empty()) throw Error(logic.cell + ": the kit gives " + output + " no function");
        const std::string& function = logic.function.at(output);
        auto three_state = logic.three_state.find(output);

        for (unsigned row = 0; row < result.rows; ++row) {
            const Assignment inputs = assignment_of(logic.inputs, row);
            const Level level = logic.evaluate(inputs).at(output);
            const bool derived_value = evaluate_expression(function, inputs);
            const bool derived_z = three_state != logic.three_state.end() &&
                                   evaluate_expression(three_state->second, inputs);
            const bool kit_value = evaluate_expression(pin.function, inputs);
            const bool kit_z = !pin.three_state.empty() && evaluate_expression(pin.three_state, inputs);

            const bool level_agrees = kit_z ? level == Level::Z : level == (kit_value ? Level::One : Level::Zero);
            if (level_agrees && derived_value == kit_value && derived_z == kit_z) continue;
            result.differences.push_back(
                logic.cell + " " + output + " at " + assignment_text(inputs) + ": switch level " + level_text(level) +
                ", function " + (derived_value ? "1" : "0") + ", three_state " + (derived_z ? "1" : "0") +
                "; kit function " + (kit_value ? "1" : "0") + ", three_state " + (kit_z ? "1" : "0"));
        }
    }
    return result;
}

// ------------------------------------------------------------------
// Arcs check
// ------------------------------------------------------------------

bool evaluate_sdf_condition(const std::string& condition, const Assignment& values) {
    static const std::regex term(R"(\s*([A-Za-z_][A-Za-z0-9_]*)\s*==\s*1'b([01])\s*)");
    if (condition.find_first_not_of(" \t") == std::string::npos) {
        throw Error("sdf_cond \"" + condition + "\" is empty");
    }
    bool value = true;
    size_t start = 0;
    while (true) {
        const size_t split = condition.find("&&", start);
        const std::string text = condition.substr(start, split == std::string::npos ? std::string::npos : split - start);
        std::smatch match;
        if (!std::regex_match(text, match, term)) {
            throw Error("sdf_cond \"" + condition + "\": garbled term \"" + text + "\"");
        }
        auto found = values.find(match[1].str());
        if (found == values.end()) throw Error("sdf_cond \"" + condition + "\": no value for pin " + match[1].str());
        value = value && found->second == (match[2].str() == "1");
        if (split == std::string::npos) return value;
        start = split + 2;
    }
}

ArcComparison compare_arcs(const CellLogic& logic, const CellData& kit) {
    ArcComparison result;
    result.cell = logic.cell;

    for (const auto& output : logic.outputs) {
        const PinData& pin = find_pin(kit, output);
        if (pin.function.empty()) throw Error(logic.cell + ": the kit gives " + output + " no function");

        // Shipped groups of this output, taken as they are matched
        std::vector<const TimingGroup*> shipped;
        for (const auto& group : pin.timing) shipped.push_back(&group);
        auto take_kit = [&](const std::string& related, const std::string& type, auto&& accepts) -> const TimingGroup* {
            for (auto it = shipped.begin(); it != shipped.end(); ++it) {
                const TimingGroup* group = *it;
                if (group->related_pin == related && group->timing_type == type && accepts(*group)) {
                    shipped.erase(it);
                    return group;
                }
            }
            return nullptr;
        };

        for (const auto& arc : logic.arcs) {
            if (arc.output != output) continue;
            const std::string type = liberty_name(arc.type);
            const std::string name = arc_name(arc.input, output, type);
            const std::vector<std::string> side = side_inputs(logic, arc.input);
            check_conditions(logic, arc, pin, result.failures);

            // Conditions with when
            if (arc.conditions.size() > 1) {
                for (const auto& condition : arc.conditions) {
                    GroupRow row{arc.input, output, type, condition.liberty, liberty_name(condition.sense), "", ""};
                    const std::set<unsigned> rows = condition_rows(side, condition);
                    // A group of the same states and sense is taken before one of the same states only
                    const std::string sense = liberty_name(condition.sense);
                    const TimingGroup* group = take_kit(arc.input, type, [&](const TimingGroup& candidate) {
                        return !candidate.when.empty() && candidate.timing_sense == sense &&
                               rows_where(side, candidate.when, false) == rows;
                    });
                    if (group == nullptr) {
                        group = take_kit(arc.input, type, [&](const TimingGroup& candidate) {
                            return !candidate.when.empty() && rows_where(side, candidate.when, false) == rows;
                        });
                    }
                    if (group != nullptr) {
                        row.kit_when = group->when;
                        row.kit_sense = group->timing_sense;
                        if (group->timing_sense != row.derived_sense) {
                            result.failures.push_back(name + " when " + group->when + ": sense " + row.derived_sense +
                                                      ", kit " + group->timing_sense);
                        }
                    } else {
                        result.derived_only.push_back(name + " when " + condition.liberty);
                    }
                    result.rows.push_back(row);
                }
            }

            // Group without when
            GroupRow row{arc.input, output, type, "-", liberty_name(arc.sense), "", ""};
            const TimingGroup* group = take_kit(arc.input, type, [](const TimingGroup& candidate) {
                return candidate.when.empty();
            });
            if (group != nullptr) {
                row.kit_when = "-";
                row.kit_sense = group->timing_sense;
                if (group->timing_sense != row.derived_sense) {
                    result.failures.push_back(name + ": sense " + row.derived_sense + ", kit " + group->timing_sense);
                }
            } else {
                result.derived_only.push_back(name + " without when");
            }
            result.rows.push_back(row);
        }

        // Shipped groups left over
        for (const TimingGroup* group : shipped) {
            const std::string name = arc_name(group->related_pin, output, group->timing_type);
            result.rows.push_back({group->related_pin, output, group->timing_type, "", "",
                                   group->when.empty() ? "-" : group->when, group->timing_sense});
            if (group->when.empty()) {
                result.failures.push_back("kit arc " + name + " not derived");
                continue;
            }
            // A when naming the related pin or an unknown pin is an error here
            bool related_known = std::find(logic.inputs.begin(), logic.inputs.end(), group->related_pin) !=
                                 logic.inputs.end();
            if (!related_known) throw Error(logic.cell + ": kit arc " + name + " from a pin that is no input");
            rows_where(side_inputs(logic, group->related_pin), group->when, false);
            result.failures.push_back("kit when " + group->when + " of " + name + " not derived");
        }
    }
    return result;
}

// ------------------------------------------------------------------
// Generated document
// ------------------------------------------------------------------

std::string arcs_document(const std::vector<ArcComparison>& cells, const std::string& kit_liberty,
                          const std::string& command) {
    // Rows derived, shipped, on both sides, derived only and shipped only
    auto counts = [](const ArcComparison& cell) {
        std::vector<size_t> totals(5, 0);
        for (const auto& row : cell.rows) {
            const bool in_derived = !row.derived_when.empty();
            const bool in_kit = !row.kit_when.empty();
            totals[0] += in_derived;
            totals[1] += in_kit;
            totals[2] += in_derived && in_kit;
            totals[3] += in_derived && !in_kit;
            totals[4] += in_kit && !in_derived;
        }
        return totals;
    };
    auto underline = [](const std::string& title, char mark) { return std::string(title.size(), mark); };
    auto cell_text = [](const std::string& text) { return text.empty() ? std::string("     -\n") : "     - " + text + "\n"; };
    // When texts as literals, because the kit's "*" would read as emphasis
    auto when_text = [](const std::string& when) { return when == "-" ? std::string("none") : "``" + when + "``"; };

    std::ostringstream doc;
    doc << "..\n"
        << "   ------------------------------------------------------------------\n"
        << "   arcs_vs_kit.rst  Derived timing arcs against the kit Liberty\n"
        << "   ------------------------------------------------------------------\n"
        << "   Generated by the command below. Do not edit it by hand, because CI\n"
        << "   fails while it differs from the tool's output.\n"
        << "   " << command << "\n\n";
    const std::string title = "OperandArcs Timing Arcs Against the Kit";
    doc << underline(title, '=') << "\n" << title << "\n" << underline(title, '=') << "\n\n";

    doc << "1. Comparison\n=============\n\n"
        << "The timing groups that the logic module derives from the kit netlists are\n"
        << "compared here with those of the kit Liberty " << kit_liberty << ".\n"
        << "A shipped group without when is found by related pin and timing type,\n"
        << "and its sense must equal the union of the derived senses. A shipped\n"
        << "group with when is found by a derived condition of the\n"
        << "same arc that holds exactly the side states where the kit's when holds,\n"
        << "with the same sense, so the two texts may be written differently. The\n"
        << "check fails when a shipped group is not found, when the SPICE and CDL\n"
        << "forms give different arcs, or when a derived condition does not agree\n"
        << "with the kit's function. Groups derived but not shipped are listed and\n"
        << "do not fail it.\n\n";

    doc << "The groups of each cell are counted below.\n\n"
        << ".. list-table:: Timing groups per cell\n"
        << "   :header-rows: 1\n\n"
        << "   * - Cell\n     - Derived\n     - Shipped\n     - Found on both sides\n"
        << "     - Derived only\n     - Shipped only\n";
    for (const auto& cell : cells) {
        doc << "   * - " << cell.cell << "\n";
        for (size_t total : counts(cell)) doc << "     - " << total << "\n";
    }
    doc << "\n";

    doc << "2. Cells\n========\n\n"
        << "Each table gives one timing group a row. A group without when is\n"
        << "marked none, and a group found on one side only is marked not derived\n"
        << "or not shipped.\n";
    int section = 0;
    for (const auto& cell : cells) {
        const std::string heading = "2." + std::to_string(++section) + " " + cell.cell;
        doc << "\n" << heading << "\n" << underline(heading, '-') << "\n\n"
            << "The timing groups of " << cell.cell << " are listed below.\n\n"
            << ".. list-table:: " << cell.cell << "\n"
            << "   :header-rows: 1\n\n"
            << "   * - Related pin\n     - Output\n     - Timing type\n     - Derived when\n"
            << "     - Derived sense\n     - Kit when\n     - Kit sense\n";
        for (const auto& row : cell.rows) {
            const bool in_derived = !row.derived_when.empty();
            const bool in_kit = !row.kit_when.empty();
            doc << "   * - " << row.related_pin << "\n"
                << "     - " << row.output << "\n"
                << "     - " << row.timing_type << "\n"
                << cell_text(in_derived ? when_text(row.derived_when) : "not derived")
                << cell_text(in_derived ? row.derived_sense : "")
                << cell_text(in_kit ? when_text(row.kit_when) : "not shipped")
                << cell_text(in_kit ? row.kit_sense : "");
        }
    }
    return doc.str();
}

size_t first_differing_line(const std::string& first, const std::string& second) {
    std::istringstream a(first);
    std::istringstream b(second);
    std::string line_a;
    std::string line_b;
    for (size_t line = 1;; ++line) {
        const bool more_a = static_cast<bool>(std::getline(a, line_a));
        const bool more_b = static_cast<bool>(std::getline(b, line_b));
        if (!more_a && !more_b) return first.size() == second.size() ? 0 : line;
        if (more_a != more_b || line_a != line_b) return line;
    }
}

}  // namespace oa::checks
