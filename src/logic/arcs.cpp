// ------------------------------------------------------------------
// arcs.cpp  Timing arcs and their when conditions
// ------------------------------------------------------------------
#include "logic/arcs.hpp"

#include <algorithm>
#include <functional>
#include <iterator>

#include "common/error.hpp"
#include "logic/functions.hpp"
#include "logic/logic.hpp"

namespace oa {

namespace {

// ------------------------------------------------------------------
// Senses and conditions
// ------------------------------------------------------------------

Sense sense_union(Sense first, Sense second) {
    return first == second ? first : Sense::NonUnate;
}

struct SideState {
    Sense sense = Sense::PositiveUnate;
    Assignment kept;
    Assignment side;
};

std::string when_liberty(const std::vector<std::string>& order, const Assignment& kept) {
    std::string text;
    for (const auto& name : order) {
        auto found = kept.find(name);
        if (found == kept.end()) continue;
        if (!text.empty()) text += "&";
        text += (found->second ? "" : "!") + name;
    }
    return text;
}

std::string when_sdf(const std::vector<std::string>& order, const Assignment& kept) {
    std::string text;
    for (const auto& name : order) {
        auto found = kept.find(name);
        if (found == kept.end()) continue;
        if (!text.empty()) text += " && ";
        text += name + " == 1'b" + (found->second ? "1" : "0");
    }
    return text;
}

// Side states of one sense that agree on their kept inputs share a condition
Arc build_arc(const CellLogic& logic, const std::string& input, const std::string& output,
              TimingType type, const std::vector<SideState>& states) {
    Arc arc;
    arc.input = input;
    arc.output = output;
    arc.type = type;

    for (const auto& state : states) {
        auto same = std::find_if(arc.conditions.begin(), arc.conditions.end(),
                                 [&](const WhenCondition& condition) {
                                     return condition.sense == state.sense &&
                                            condition.kept == state.kept;
                                 });
        if (same == arc.conditions.end()) {
            WhenCondition condition;
            condition.kept = state.kept;
            condition.sense = state.sense;
            condition.liberty = when_liberty(logic.inputs, state.kept);
            condition.sdf = when_sdf(logic.inputs, state.kept);
            arc.conditions.push_back(condition);
            same = std::prev(arc.conditions.end());
        }
        same->side_states.push_back(state.side);
    }

    arc.sense = arc.conditions.front().sense;
    for (const auto& condition : arc.conditions) arc.sense = sense_union(arc.sense, condition.sense);

    if (arc.conditions.size() == 1) {
        arc.conditions.front().liberty.clear();
        arc.conditions.front().sdf.clear();
    }
    return arc;
}

// ------------------------------------------------------------------
// Kept side inputs
// ------------------------------------------------------------------

// Steady nets that hold a gate of a path transistor, with the on channels and
// gates that set them. A side input seen only through such a net (an inverted
// select, say) still changes which path conducts, so it is kept as well.
std::set<std::string> holding_nodes(const CellLogic& logic, const std::string& input,
                                    const Assignment& side, const std::set<std::string>& path) {
    const Cell& cell = logic.netlist;
    Assignment full = side;
    full[input] = false;
    const Levels low = logic.evaluate(full);
    full[input] = true;
    const Levels high = logic.evaluate(full);

    auto steady_level = [&](const std::string& net) -> const Level* {
        auto before = low.find(net);
        auto after = high.find(net);
        if (before == low.end() || after == high.end() || before->second != after->second) return nullptr;
        return &before->second;
    };
    auto internal = [&](const std::string& net) {
        return !cell.is_supply(net) && side.count(net) == 0 && net != input && path.count(net) == 0 &&
               steady_level(net) != nullptr;
    };
    auto conducts = [&](const Transistor& transistor) {
        if (cell.is_supply(transistor.gate)) {
            return conduction(transistor.geometry.type, gate_level(cell, low, transistor.gate)) !=
                   Conduction::Off;
        }
        const Level* level = steady_level(transistor.gate);
        return level == nullptr || conduction(transistor.geometry.type, *level) != Conduction::Off;
    };

    std::set<std::string> holding;
    for (const auto& transistor : cell.transistors) {
        const bool on_path = path.count(transistor.drain) > 0 || path.count(transistor.source) > 0;
        if (on_path && conducts(transistor) && internal(transistor.gate)) holding.insert(transistor.gate);
    }
    for (bool grown = true; grown;) {
        grown = false;
        for (const auto& transistor : cell.transistors) {
            if (!conducts(transistor)) continue;
            if (holding.count(transistor.drain) == 0 && holding.count(transistor.source) == 0) continue;
            for (const std::string& net : {transistor.drain, transistor.source, transistor.gate}) {
                if (internal(net) && holding.insert(net).second) grown = true;
            }
        }
    }
    return holding;
}

Assignment kept_inputs(const CellLogic& logic, const std::string& input, const Assignment& side,
                       const std::set<std::string>& path) {
    std::set<std::string> touched = path;
    const std::set<std::string> holding = holding_nodes(logic, input, side, path);
    touched.insert(holding.begin(), holding.end());

    Assignment kept;
    for (const auto& transistor : logic.netlist.transistors) {
        if (transistor.gate == input || side.count(transistor.gate) == 0) continue;
        if (touched.count(transistor.drain) > 0 || touched.count(transistor.source) > 0) {
            kept[transistor.gate] = side.at(transistor.gate);
        }
    }
    return kept;
}

// Inputs that only pick the enabled level are left out of a three-state
// condition, so that the rise and fall tables of one group come from its
// data states
void drop_data_inputs(const CellLogic& logic, const std::vector<Levels>& rows,
                      const std::string& input, const std::string& output, bool enabling,
                      SideState& state) {
    Assignment full = state.side;
    full[input] = enabling;
    const Level driven = rows[row_of(logic.inputs, full)].at(output);
    const Level other = driven == Level::One ? Level::Zero : Level::One;
    for (auto kept = state.kept.begin(); kept != state.kept.end();) {
        Assignment flipped = full;
        flipped[kept->first] = !flipped[kept->first];
        const bool data = rows[row_of(logic.inputs, flipped)].at(output) == other;
        kept = data ? state.kept.erase(kept) : std::next(kept);
    }
}

}  // namespace

// ------------------------------------------------------------------
// Public functions
// ------------------------------------------------------------------

std::string liberty_name(Sense sense) {
    switch (sense) {
        case Sense::PositiveUnate: return "positive_unate";
        case Sense::NegativeUnate: return "negative_unate";
        case Sense::NonUnate:      return "non_unate";
    }
    throw Error("unknown timing sense");
}

std::string liberty_name(TimingType type) {
    switch (type) {
        case TimingType::Combinational:     return "combinational";
        case TimingType::ThreeStateEnable:  return "three_state_enable";
        case TimingType::ThreeStateDisable: return "three_state_disable";
    }
    throw Error("unknown timing type");
}

Sense opposite(Sense sense) {
    if (sense == Sense::PositiveUnate) return Sense::NegativeUnate;
    if (sense == Sense::NegativeUnate) return Sense::PositiveUnate;
    return sense;
}

std::vector<std::string> side_inputs(const CellLogic& logic, const std::string& input) {
    std::vector<std::string> side;
    for (const auto& name : logic.inputs) {
        if (name != input) side.push_back(name);
    }
    return side;
}

std::set<std::string> path_nodes(const CellLogic& logic, const std::string& input,
                                 const std::string& output, const Assignment& side) {
    if (std::find(logic.outputs.begin(), logic.outputs.end(), output) == logic.outputs.end()) {
        throw Error(logic.cell + " has no output " + output);
    }
    if (side.count(input) > 0) throw Error(logic.cell + ": side state sets " + input);
    // A node switches when its level is unknown with the input at X. This also
    // takes in nodes that carry the output's charge without changing level
    // (net1 and net3 of sg13g2_a221oi_1 for C1), so their side inputs stay.
    Assignment probe = side;
    probe[input] = false;
    Levels levels = input_levels(logic, probe);
    levels[input] = Level::X;
    levels = settle(logic.netlist, logic.stages, levels);

    const Cell& cell = logic.netlist;
    auto switching = [&](const std::string& net) {
        if (cell.is_supply(net) || net == input) return false;
        auto found = levels.find(net);
        return found != levels.end() && found->second == Level::X;
    };

    std::set<std::string> path;
    if (switching(output)) path.insert(output);
    for (bool grown = true; grown;) {
        grown = false;
        for (const auto& transistor : cell.transistors) {
            const Level gate = gate_level(cell, levels, transistor.gate);
            if (conduction(transistor.geometry.type, gate) == Conduction::Off) continue;
            if (path.count(transistor.drain) == 0 && path.count(transistor.source) == 0) continue;
            for (const std::string& net : {transistor.drain, transistor.source, transistor.gate}) {
                if (switching(net) && path.insert(net).second) grown = true;
            }
        }
    }
    return path;
}

void find_arcs(CellLogic& logic, const std::vector<Levels>& rows) {
    for (const auto& output : logic.outputs) {
        for (const auto& input : logic.inputs) {
            const std::vector<std::string> side_names = side_inputs(logic, input);

            std::vector<SideState> combinational;
            std::vector<SideState> three_state;
            const unsigned count = 1u << side_names.size();
            for (unsigned row = 0; row < count; ++row) {
                const Assignment side = assignment_of(side_names, row);
                Assignment full = side;
                full[input] = false;
                const Level low = rows[row_of(logic.inputs, full)].at(output);
                full[input] = true;
                const Level high = rows[row_of(logic.inputs, full)].at(output);

                const bool low_driven = low == Level::Zero || low == Level::One;
                const bool high_driven = high == Level::Zero || high == Level::One;
                if (low == high || (!low_driven && !high_driven)) continue;

                SideState state;
                state.side = side;
                state.kept = kept_inputs(logic, input, side, path_nodes(logic, input, output, side));
                if (low_driven && high_driven) {
                    state.sense = high == Level::One ? Sense::PositiveUnate : Sense::NegativeUnate;
                    combinational.push_back(state);
                } else {
                    // The level of the input that drives the output gives the sense
                    state.sense = high_driven ? Sense::PositiveUnate : Sense::NegativeUnate;
                    drop_data_inputs(logic, rows, input, output, high_driven, state);
                    three_state.push_back(state);
                }
            }

            if (!combinational.empty()) {
                logic.arcs.push_back(
                    build_arc(logic, input, output, TimingType::Combinational, combinational));
            }
            if (!three_state.empty()) {
                logic.arcs.push_back(
                    build_arc(logic, input, output, TimingType::ThreeStateEnable, three_state));
                for (auto& state : three_state) state.sense = opposite(state.sense);
                logic.arcs.push_back(
                    build_arc(logic, input, output, TimingType::ThreeStateDisable, three_state));
            }
        }
    }
}

bool enabling_level(TimingType type, Sense sense) {
    if (sense == Sense::NonUnate) throw Error("a three-state arc needs a unate sense");
    if (type == TimingType::ThreeStateEnable) return sense == Sense::PositiveUnate;
    if (type == TimingType::ThreeStateDisable) return sense != Sense::PositiveUnate;
    throw Error("a combinational arc has no enabling level");
}

Assignment driver_off_state(const CellLogic& logic, const std::string& output) {
    for (const auto& arc : logic.arcs) {
        if (arc.output != output || arc.type == TimingType::Combinational) continue;
        Assignment side;
        for (const auto& input : logic.inputs) side[input] = false;
        side[arc.input] = !enabling_level(arc.type, arc.sense);
        if (logic.evaluate(side).at(output) != Level::Z) {
            throw Error(logic.cell + ": " + output + " is not Z at " + assignment_text(side));
        }
        return side;
    }
    throw Error(logic.cell + ": " + output + " has no three-state arc");
}

std::string enable_gated_transistor(const CellLogic& logic, const std::string& input,
                                    const std::string& output, const Assignment& side,
                                    bool enabling_level) {
    if (std::find(logic.outputs.begin(), logic.outputs.end(), output) == logic.outputs.end()) {
        throw Error(logic.cell + " has no output " + output);
    }
    if (side.count(input) > 0) throw Error(logic.cell + ": side state sets " + input);
    const std::string where = logic.cell + " " + input + " to " + output + " at " + assignment_text(side);

    Assignment enabled = side;
    enabled[input] = enabling_level;
    Assignment disabled = side;
    disabled[input] = !enabling_level;
    const Cell& cell = logic.netlist;
    const Levels before = logic.evaluate(enabled);
    const Levels after = logic.evaluate(disabled);
    const Level driven = before.at(output);
    if (driven != Level::Zero && driven != Level::One) {
        throw Error(where + ": the output is not driven with " + input + " at its enabling level");
    }
    if (after.at(output) != Level::Z) {
        throw Error(where + ": the output is not Z with " + input + " at its disabling level");
    }
    const std::string rail = driven == Level::One ? cell.power() : cell.ground();

    auto on = [&](const Transistor& transistor, const Levels& levels) {
        return conduction(transistor.geometry.type, gate_level(cell, levels, transistor.gate)) ==
               Conduction::On;
    };

    // Transistors on a simple path of conducting channels from the output to the rail
    std::set<std::string> on_path;
    std::vector<std::string> trail;
    std::set<std::string> visited{output};
    std::function<void(const std::string&)> walk = [&](const std::string& net) {
        for (const auto& transistor : cell.transistors) {
            if (!on(transistor, before)) continue;
            std::string next;
            if (transistor.drain == net) {
                next = transistor.source;
            } else if (transistor.source == net) {
                next = transistor.drain;
            } else {
                continue;
            }
            trail.push_back(transistor.name);
            if (next == rail) {
                on_path.insert(trail.begin(), trail.end());
            } else if (!cell.is_supply(next) && visited.insert(next).second) {
                walk(next);
                visited.erase(next);
            }
            trail.pop_back();
        }
    };
    walk(output);

    std::vector<std::string> gated;
    for (const auto& transistor : cell.transistors) {
        if (on_path.count(transistor.name) > 0 && !on(transistor, after)) gated.push_back(transistor.name);
    }
    if (gated.size() != 1) {
        std::string names;
        for (const auto& name : gated) names += (names.empty() ? "" : ", ") + name;
        throw Error(where + ": the disable delay needs one enable-gated transistor between the output and " +
                    rail + ", found " + std::to_string(gated.size()) + (names.empty() ? "" : " (" + names + ")"));
    }
    return gated.front();
}

const Arc& capacitance_arc(const CellLogic& logic, const std::string& pin) {
    for (const auto& arc : logic.arcs) {
        if (arc.input == pin && !arc.conditions.empty() && !arc.conditions.front().side_states.empty()) {
            return arc;
        }
    }
    throw Error(logic.cell + ": input " + pin + " has no arc to take its capacitance at");
}

Assignment capacitance_side_state(const CellLogic& logic, const std::string& pin) {
    Assignment side = capacitance_arc(logic, pin).conditions.front().side_states.front();
    for (const auto& other : logic.inputs) {
        if (other != pin && !side.count(other)) side[other] = false;
    }
    return side;
}

std::optional<CapacitanceOutput> capacitance_output(const CellLogic& logic, const std::string& pin) {
    const Arc& arc = capacitance_arc(logic, pin);
    if (arc.type != TimingType::Combinational) return std::nullopt;
    const Assignment side = capacitance_side_state(logic, pin);
    const Assignment after_rise = rails_after_edge(logic, pin, true, side);
    const Assignment after_fall = rails_after_edge(logic, pin, false, side);
    const auto high_after_rise = after_rise.find(arc.output);
    const auto high_after_fall = after_fall.find(arc.output);
    if (high_after_rise == after_rise.end() || high_after_fall == after_fall.end() ||
        high_after_rise->second == high_after_fall->second) {
        throw Error(logic.cell + ": " + arc.output + " does not switch with " + pin + " at its first side state");
    }
    return CapacitanceOutput{arc.output, high_after_rise->second};
}

}  // namespace oa
