// ------------------------------------------------------------------
// switch_level.cpp  Switch-level levels of the nodes of a cell
// ------------------------------------------------------------------
#include "logic/switch_level.hpp"

#include <deque>
#include <set>

#include "common/error.hpp"

namespace oa {

namespace {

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

}  // namespace

// ------------------------------------------------------------------
// Public functions
// ------------------------------------------------------------------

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

Levels settle(const Cell& cell, const std::vector<Stage>& stages, Levels levels) {
    for (const auto& stage : stages) settle_stage(cell, stage, levels);
    return levels;
}

}  // namespace oa
