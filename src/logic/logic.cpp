// ------------------------------------------------------------------
// logic.cpp  Stages, switch-level evaluation and timing arcs
// ------------------------------------------------------------------
#include "logic/logic.hpp"

#include <algorithm>
#include <deque>
#include <numeric>

#include "common/error.hpp"

namespace oa {

namespace {

using Levels = std::map<std::string, Level>;

// Row bits: names[0] is the most significant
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

// ------------------------------------------------------------------
// Stages
// ------------------------------------------------------------------

class Components {
public:
    explicit Components(size_t count) : parent_(count) {
        std::iota(parent_.begin(), parent_.end(), 0);
    }
    size_t root(size_t index) {
        while (parent_[index] != index) index = parent_[index] = parent_[parent_[index]];
        return index;
    }
    void join(size_t first, size_t second) { parent_[root(first)] = root(second); }

private:
    std::vector<size_t> parent_;
};

std::vector<Stage> channel_components(const Cell& cell) {
    const size_t count = cell.transistors.size();
    Components components(count);
    std::map<std::string, size_t> first_on_net;
    for (size_t index = 0; index < count; ++index) {
        const Transistor& transistor = cell.transistors[index];
        for (const std::string& net : {transistor.drain, transistor.source}) {
            if (cell.is_supply(net)) continue;
            auto [found, fresh] = first_on_net.emplace(net, index);
            if (!fresh) components.join(index, found->second);
        }
    }

    std::map<size_t, size_t> stage_of_root;
    std::vector<Stage> stages;
    for (size_t index = 0; index < count; ++index) {
        auto [found, fresh] = stage_of_root.emplace(components.root(index), stages.size());
        if (fresh) stages.emplace_back();
        stages[found->second].transistors.push_back(static_cast<int>(index));
    }

    for (auto& stage : stages) {
        std::set<std::string> inputs;
        std::set<std::string> nodes;
        for (int index : stage.transistors) {
            const Transistor& transistor = cell.transistors[index];
            if (!cell.is_supply(transistor.gate)) inputs.insert(transistor.gate);
            for (const std::string& net : {transistor.drain, transistor.source}) {
                if (!cell.is_supply(net)) nodes.insert(net);
            }
        }
        stage.inputs.assign(inputs.begin(), inputs.end());
        stage.nodes.assign(nodes.begin(), nodes.end());
    }
    return stages;
}

// Kahn's order from the cell inputs. Stages left over sit on or behind a loop.
std::vector<Stage> order_stages(const Cell& cell, const std::vector<Stage>& stages) {
    std::map<std::string, size_t> producer;
    for (size_t index = 0; index < stages.size(); ++index) {
        for (const auto& node : stages[index].nodes) producer[node] = index;
    }

    std::vector<std::set<size_t>> feeds(stages.size());
    std::vector<size_t> waiting(stages.size(), 0);
    for (size_t index = 0; index < stages.size(); ++index) {
        std::set<size_t> sources;
        for (const auto& input : stages[index].inputs) {
            auto found = producer.find(input);
            if (found == producer.end()) continue;
            if (found->second == index) {
                throw Error(cell.name + " is sequential: node " + input +
                            " drives a gate of its own stage; feedback is refused");
            }
            sources.insert(found->second);
        }
        for (size_t source : sources) feeds[source].insert(index);
        waiting[index] = sources.size();
    }

    std::vector<Stage> ordered;
    std::vector<bool> placed(stages.size(), false);
    std::deque<size_t> ready;
    for (size_t index = 0; index < stages.size(); ++index) {
        if (waiting[index] == 0) ready.push_back(index);
    }
    while (!ready.empty()) {
        const size_t index = ready.front();
        ready.pop_front();
        placed[index] = true;
        ordered.push_back(stages[index]);
        for (size_t target : feeds[index]) {
            if (--waiting[target] == 0) ready.push_back(target);
        }
    }
    if (ordered.size() == stages.size()) return ordered;

    // Trim stages that feed nothing unplaced until only the loop remains
    std::set<size_t> loop;
    for (size_t index = 0; index < stages.size(); ++index) {
        if (!placed[index]) loop.insert(index);
    }
    for (bool trimmed = true; trimmed;) {
        trimmed = false;
        for (auto index = loop.begin(); index != loop.end();) {
            const bool feeds_loop = std::any_of(feeds[*index].begin(), feeds[*index].end(),
                                                [&](size_t target) { return loop.count(target) > 0; });
            if (feeds_loop) {
                ++index;
            } else {
                index = loop.erase(index);
                trimmed = true;
            }
        }
    }
    std::set<std::string> nets;
    for (size_t index : loop) {
        for (const auto& input : stages[index].inputs) {
            auto found = producer.find(input);
            if (found != producer.end() && loop.count(found->second) > 0) nets.insert(input);
        }
    }
    std::string names;
    for (const auto& net : nets) names += (names.empty() ? "" : ", ") + net;
    throw Error(cell.name + " is sequential: loop between stages through " + names +
                "; only combinational cells are analysed");
}

// ------------------------------------------------------------------
// Switch-level evaluation
// ------------------------------------------------------------------

// Maybe is a transistor whose gate is unknown, as while its input toggles
enum class Conduction { Off, On, Maybe };

Conduction conduction(MosType type, Level gate) {
    if (gate == Level::Z || gate == Level::X) return Conduction::Maybe;
    const bool high = gate == Level::One;
    return (type == MosType::Nmos) == high ? Conduction::On : Conduction::Off;
}

Level gate_level(const Cell& cell, const Levels& levels, const std::string& net) {
    if (net == cell.power()) return Level::One;
    if (net == cell.ground()) return Level::Zero;
    auto found = levels.find(net);
    if (found == levels.end()) throw Error(cell.name + ": gate net " + net + " has no level");
    return found->second;
}

// Nets reached from a rail through conducting channels; the other rail is a boundary
std::set<std::string> reach(const Cell& cell, const Stage& stage,
                            const std::vector<Conduction>& states, const std::string& rail,
                            bool include_maybe) {
    std::set<std::string> reached = {rail};
    std::deque<std::string> frontier = {rail};
    while (!frontier.empty()) {
        const std::string net = frontier.front();
        frontier.pop_front();
        if (net != rail && cell.is_supply(net)) continue;
        for (size_t k = 0; k < stage.transistors.size(); ++k) {
            if (states[k] == Conduction::Off) continue;
            if (states[k] == Conduction::Maybe && !include_maybe) continue;
            const Transistor& transistor = cell.transistors[stage.transistors[k]];
            std::string other;
            if (transistor.drain == net) other = transistor.source;
            if (transistor.source == net) other = transistor.drain;
            if (other.empty() || cell.is_supply(other)) continue;
            if (reached.insert(other).second) frontier.push_back(other);
        }
    }
    return reached;
}

void settle_stage(const Cell& cell, const Stage& stage, Levels& levels) {
    std::vector<Conduction> states;
    for (int index : stage.transistors) {
        const Transistor& transistor = cell.transistors[index];
        states.push_back(conduction(transistor.geometry.type,
                                    gate_level(cell, levels, transistor.gate)));
    }

    const auto sure_high = reach(cell, stage, states, cell.power(), false);
    const auto maybe_high = reach(cell, stage, states, cell.power(), true);
    const auto sure_low = reach(cell, stage, states, cell.ground(), false);
    const auto maybe_low = reach(cell, stage, states, cell.ground(), true);

    for (const auto& node : stage.nodes) {
        const bool high = maybe_high.count(node) > 0;
        const bool low = maybe_low.count(node) > 0;
        Level level = Level::X;
        if (!high && !low) level = Level::Z;
        if (sure_high.count(node) > 0 && !low) level = Level::One;
        if (sure_low.count(node) > 0 && !high) level = Level::Zero;
        levels[node] = level;
    }
}

Levels settle(const Cell& cell, const std::vector<Stage>& stages, Levels levels) {
    for (const auto& stage : stages) settle_stage(cell, stage, levels);
    return levels;
}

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

// ------------------------------------------------------------------
// Stage outputs and truth table
// ------------------------------------------------------------------

void mark_stage_outputs(const Cell& cell, std::vector<Stage>& stages) {
    std::set<std::string> read;
    for (const auto& stage : stages) read.insert(stage.inputs.begin(), stage.inputs.end());
    std::set<std::string> ports(cell.ports.begin(), cell.ports.end());
    for (auto& stage : stages) {
        for (const auto& node : stage.nodes) {
            if (read.count(node) > 0 || ports.count(node) > 0) stage.outputs.push_back(node);
        }
    }
}

// Levels of every node for every input row; X on a stage output or cell
// output, or Z on a net that drives gates, is an error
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

// ------------------------------------------------------------------
// Arcs
// ------------------------------------------------------------------

Sense sense_union(Sense first, Sense second) {
    return first == second ? first : Sense::NonUnate;
}

Sense opposite(Sense sense) {
    if (sense == Sense::PositiveUnate) return Sense::NegativeUnate;
    if (sense == Sense::NegativeUnate) return Sense::PositiveUnate;
    return sense;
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

void find_arcs(CellLogic& logic, const std::vector<Levels>& rows) {
    for (const auto& output : logic.outputs) {
        for (const auto& input : logic.inputs) {
            std::vector<std::string> side_names;
            for (const auto& name : logic.inputs) {
                if (name != input) side_names.push_back(name);
            }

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

std::map<std::string, Level> CellLogic::evaluate(const Assignment& inputs) const {
    return settle(netlist, stages, input_levels(*this, inputs));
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

Assignment capacitance_side_state(const CellLogic& logic, const std::string& pin) {
    for (const auto& arc : logic.arcs) {
        if (arc.input != pin || arc.conditions.empty() ||
            arc.conditions.front().side_states.empty()) {
            continue;
        }
        Assignment side = arc.conditions.front().side_states.front();
        for (const auto& other : logic.inputs) {
            if (other != pin && !side.count(other)) side[other] = false;
        }
        return side;
    }
    throw Error(logic.cell + ": input " + pin + " has no arc to take its capacitance at");
}

}  // namespace oa
